# ------------------------------------------------------------------------------
# test_crossings.py
# Crossing post scripts on known inputs
# ------------------------------------------------------------------------------

import glob
import os
import re
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "crossings"))
import crossing_post  # noqa: E402
from synthetic import signoff_dir, write_raw  # noqa: E402

CORE = """.subckt lna_core VREG RFIN RFOUT FAST VSS
XQ1 c1 base VSS VSS npn13G2 Nx=5
XQ2 c2 c1 ve2 VSS npn13G2 Nx=6
.ends lna_core
"""

STEP_S = 20e-12
CARRIER_HZ = 1e9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def edge(time, start, stop, level):
    return np.where((time >= start) & (time < stop), level, 0.0)


def wake_vectors(time, source_dbm, gain_db, supply, enable, settle_at, vce=1.0,
                 early_gain_db=None):
    amplitude = crossing_post.post.source_amplitude(source_dbm)
    gain = np.where(time < settle_at,
                    gain_db if early_gain_db is None else early_gain_db, gain_db)
    carrier = np.sin(2 * np.pi * CARRIER_HZ * time)
    return {
        "time": time,
        "v(source)": amplitude * carrier,
        "v(en)": enable,
        "v(vdd)": supply,
        "i(vdd)": -0.01 * np.ones_like(time),
        "v(rfout)": 10 ** (gain / 20) * amplitude / 2 * carrier,
        "v(xdut.vreg)": 2.0 * np.ones_like(time),
        "v(xdut.xcore.c1)": vce * np.ones_like(time),
        "v(xdut.xcore.c2)": 1.9 * np.ones_like(time),
        "v(xdut.xcore.ve2)": 0.9 * np.ones_like(time),
        "v(xdut.xcore.ne)": 0.075 * np.ones_like(time),
    }


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    return signoff_dir(tmp_path, monkeypatch, CORE)


def level_run(run_dir, level_dbm, gain_db, vce=1.0):
    time = np.arange(0, 1800e-9, STEP_S)
    supply = 3.0 * np.ones_like(time)
    enable = edge(time, 100e-9, 1400e-9, 3.0)
    write_raw(run_dir / "wake_level.raw",
              wake_vectors(time, level_dbm, gain_db, supply, enable, 300e-9, vce, gain_db - 6))


# ------------------------------------------------------------------------------
# Large-signal post
# ------------------------------------------------------------------------------

def test_level_sets_the_gain(run_dir):
    level_run(run_dir, -21.0, 15.0, vce=1.3)
    figures = crossing_post.wake_level(str(run_dir), {"SIGNOFF_PIN_DBM": "-21"})
    assert figures["gain_db"] == pytest.approx(15.0, abs=0.02)
    assert figures["vce_max_v"] == pytest.approx(1.3)
    # settles 200 ns after the EN edge, within a carrier cycle
    assert figures["t_wake_ns"] == pytest.approx(200.0, abs=1.5)


def test_level_other_than_the_run_fails(run_dir):
    level_run(run_dir, -21.0, 15.0)
    with pytest.raises(crossing_post.measure.MeasureError):
        crossing_post.wake_level(str(run_dir), {"SIGNOFF_PIN_DBM": "-27"})


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_PIN_DBM": "minus20"},
                                         {"SIGNOFF_PIN_DBM": "nan"}])
def test_level_missing_or_garbled_fails(run_dir, environment):
    level_run(run_dir, -21.0, 15.0)
    with pytest.raises(crossing_post.measure.MeasureError):
        crossing_post.wake_level(str(run_dir), environment)


def test_level_from_main(run_dir, monkeypatch, capsys):
    level_run(run_dir, -12.0, 14.0)
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-12")
    assert crossing_post.main(["crossing_post.py", "wake_level"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(14.0, abs=0.02)


@pytest.mark.parametrize("bench", list(crossing_post.BENCHES))
def test_missing_raw_fails(run_dir, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-30")
    assert crossing_post.main(["crossing_post.py", bench]) == 1


def test_garbled_raw_fails(run_dir, monkeypatch):
    (run_dir / "wake_level.raw").write_bytes(b"Title: x\nNo. Variables: 3\n")
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-30")
    assert crossing_post.main(["crossing_post.py", "wake_level"]) == 1


def test_unknown_bench_is_refused(run_dir):
    assert crossing_post.main(["crossing_post.py", "wake"]) == 2


# ------------------------------------------------------------------------------
# Stress posts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ramp_end, rise, expected_ns", [
    # the supply settles after the last EN rise, and the reverse
    (500e-9, 300e-9, 700 - 495),
    (200e-9, 400e-9, 300.0),
])
def test_stress_wake_counts_from_the_later_start(run_dir, ramp_end, rise, expected_ns):
    time = np.arange(0, 2400e-9, STEP_S)
    supply = 3.0 * np.clip(time / ramp_end, 0, 1)
    # an early burst aborted at 150 to 250 ns must not count
    enable = edge(time, 150e-9, 250e-9, 3.0) + edge(time, rise, 2300e-9, 3.0)
    vectors = wake_vectors(time, -40.0, 17.0, supply, enable, 700e-9, early_gain_db=10.0)
    vectors["v(xdut.pre)"] = edge(time, 160e-9, 600e-9, 2.5)
    write_raw(run_dir / "wake_stress.raw", vectors)
    figures = crossing_post.wake_stress(str(run_dir))
    assert figures["gain_db"] == pytest.approx(17.0, abs=0.02)
    assert figures["t_wake_ns"] == pytest.approx(expected_ns, abs=1.5)
    assert figures["vreg_peak_v"] == pytest.approx(2.0)
    assert figures["bias_error_pct"] == pytest.approx(0.0)
    # EN first falls at 250 ns, inside the precharge, which ends at 600 ns
    assert figures["pre_at_first_fall_v"] == pytest.approx(2.5)
    assert figures["t_pre_end_ns"] == pytest.approx(600.0, abs=0.1)


def test_stress_wake_needs_a_precharge(run_dir):
    time = np.arange(0, 2400e-9, STEP_S)
    vectors = wake_vectors(time, -40.0, 17.0, 3.0 * np.ones_like(time),
                           edge(time, 300e-9, 2300e-9, 3.0), 700e-9)
    vectors["v(xdut.pre)"] = np.zeros_like(time)
    write_raw(run_dir / "wake_stress.raw", vectors)
    with pytest.raises(crossing_post.measure.MeasureError):
        crossing_post.wake_stress(str(run_dir))


def power_down_run(run_dir, before_ua, after_ua, earlier_fall=None):
    time = np.arange(0, 12e-6, 1e-9)
    supply = 3.0 * np.clip(time / 1e-6, 0, 1)
    enable = edge(time, 6e-6, 6.15e-6, 3.0)
    if earlier_fall is not None:
        enable = enable + edge(time, earlier_fall - 100e-9, earlier_fall, 3.0)
    current = np.where(time < 6e-6, before_ua, after_ua) * 1e-6
    write_raw(run_dir / "power_down_stress.raw", {
        "time": time, "v(en)": enable, "v(vdd)": supply, "i(vdd)": -current,
        "v(xdut.vreg)": np.where(enable > 0, 0.4, 0.0),
        "v(xdut.pre)": edge(time, 6.05e-6, 6.2e-6, 3.0),
        "v(xdut.xcore.c1)": 0.2 * np.ones_like(time),
        "v(xdut.xcore.c2)": 0.1 * np.ones_like(time),
        "v(xdut.xcore.ve2)": np.zeros_like(time),
    })


@pytest.mark.parametrize("before, after", [(0.5, 3.0), (3.0, 0.5)])
def test_stress_power_down_takes_the_larger_idle(run_dir, before, after):
    power_down_run(run_dir, before, after)
    figures = crossing_post.power_down_stress(str(run_dir))
    assert figures["i_pd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vce_max_v"] == pytest.approx(0.2)
    assert figures["vreg_peak_v"] == pytest.approx(0.4)
    assert figures["pre_at_first_fall_v"] == pytest.approx(3.0)
    assert figures["t_pre_end_ns"] == pytest.approx(6200.0, abs=1.0)


def test_stress_power_down_refuses_a_window_on_an_earlier_burst(run_dir):
    power_down_run(run_dir, 0.5, 0.5, earlier_fall=4.5e-6)
    with pytest.raises(crossing_post.measure.MeasureError):
        crossing_post.power_down_stress(str(run_dir))


# ------------------------------------------------------------------------------
# Operating-point starts of the macro's decks
# ------------------------------------------------------------------------------

def macro_decks():
    for path in sorted(glob.glob(os.path.join(ROOT, "benches", "**", "*.sp"), recursive=True)):
        with open(path) as handle:
            text = handle.read()
        if "lna_top" in text:
            yield os.path.relpath(path, ROOT), text


def test_macro_decks_on_a_steady_supply_start_from_a_known_state():
    # Without a start the whole macro's operating point failed at ss_cold in
    # the wake decks, and such a run gives no figure at all.
    steady = [(name, text) for name, text in macro_decks()
              if re.search(r"^VDD\s+vdd\s+0\s+(dc\s+)?\{vdd\}", text, re.MULTILINE)]
    assert len(steady) >= 8
    for name, text in steady:
        assert re.search(r"^\.include \$ROOT/benches/(asleep|settled)\.inc\s*$", text,
                         re.MULTILINE), name


def test_sweep_has_a_row_for_every_level():
    with open(os.path.join(ROOT, "benches", "levels", "level_sweep.toml"), "rb") as handle:
        config = tomllib.load(handle)
    rows = config["spec"]
    assert sorted(row["at"]["pin_dbm"] for row in rows) == list(range(-30, -7, 2))
    for row in rows:
        assert row["figure"] == "wake_level.vce_max_v"
        assert row["max"] == 1.5
        assert sorted(row["corners"]) == ["ff_cold", "ff_hot", "ss_hot"]
        assert not row.get("stretch", False)
    (bench,) = config["bench"]
    with open(os.path.join(ROOT, bench["deck"])) as handle:
        assert "{pin_dbm}" in handle.read()
