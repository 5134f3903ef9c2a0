# ------------------------------------------------------------------------------
# test_crossings.py
# Crossing post scripts and record on known inputs
# ------------------------------------------------------------------------------

import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "crossings"))
import crossing_post  # noqa: E402
import record  # noqa: E402
import run  # noqa: E402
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
    time = np.arange(0, 1400e-9, STEP_S)
    supply = 3.0 * np.clip(time / ramp_end, 0, 1)
    # an early burst aborted at 150 to 250 ns must not count
    enable = edge(time, 150e-9, 250e-9, 3.0) + edge(time, rise, 1300e-9, 3.0)
    vectors = wake_vectors(time, -40.0, 17.0, supply, enable, 700e-9, early_gain_db=10.0)
    vectors["v(xdut.pre)"] = edge(time, 160e-9, 600e-9, 2.5)
    write_raw(run_dir / "wake_stress.raw", vectors)
    figures = crossing_post.wake_stress(str(run_dir))
    assert figures["gain_db"] == pytest.approx(17.0, abs=0.02)
    assert figures["t_wake_ns"] == pytest.approx(expected_ns, abs=1.5)
    assert figures["vreg_peak_v"] == pytest.approx(2.0)
    # EN first falls at 250 ns, inside the precharge, which ends at 600 ns
    assert figures["pre_at_first_fall_v"] == pytest.approx(2.5)
    assert figures["t_pre_end_ns"] == pytest.approx(600.0, abs=0.1)


def test_stress_wake_needs_a_precharge(run_dir):
    time = np.arange(0, 1400e-9, STEP_S)
    vectors = wake_vectors(time, -40.0, 17.0, 3.0 * np.ones_like(time),
                           edge(time, 300e-9, 1300e-9, 3.0), 700e-9)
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
# Runner and record
# ------------------------------------------------------------------------------

def test_signoff_line_is_parsed_for_its_own_bench_and_corner():
    output = ("wake_level ss_cold pin_dbm=-21.0: gain_db=16.5, t_wake_ns=480, vce_max_v=1.2\n"
              "Not a sign-off. Schematic of lna_core; runs in build/x\n")
    figures = run.parse_figures(output, "wake_level", "ss_cold")
    assert figures == {"gain_db": 16.5, "t_wake_ns": 480.0, "vce_max_v": 1.2}
    assert run.parse_figures(output, "wake_level", "ff_cold") == {}
    assert run.parse_figures(output, "wake", "ss_cold") == {}


def test_netlists_are_read_from_the_run_folder(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("lna_core.spice", "power_control.schematic.spice",
                 "ldo_error_amp.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert run.netlists_in(str(tmp_path)) == \
        "extracted lna_core and schematic ldo_error_amp, power_control"


def test_netlists_missing_fail(tmp_path):
    with pytest.raises(OSError):
        run.netlists_in(str(tmp_path))
    (tmp_path / "netlists").mkdir()
    with pytest.raises(OSError):
        run.netlists_in(str(tmp_path))


def test_full_precision_takes_the_printed_value_that_rounds(tmp_path):
    folder = tmp_path / "spec" / "wake_level" / "ss_cold_pin_dbm_-9.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("vce_max_v = 1.7\nvce_max_v = 1.50003\ngain_db = 3.49312\n")
    figures = run.full_precision({"vce_max_v": 1.5, "gain_db": 3.4931, "vreg_v": 1.998},
                                 str(tmp_path))
    assert figures == {"vce_max_v": 1.50003, "gain_db": 3.49312, "vreg_v": 1.998}
    assert record.judge("vce_max_v", figures["vce_max_v"]) is False


def test_full_precision_without_logs_keeps_the_summary(tmp_path):
    assert run.full_precision({"gain_db": 16.5}, str(tmp_path)) == {"gain_db": 16.5}


@pytest.mark.parametrize("name, value, expected", [
    ("s21_min_db", 13.0, True), ("s21_min_db", 12.99, False),
    ("s11_max_db", -10.0, True), ("s11_max_db", -9.9, False),
    ("vreg_v", 1.94, False), ("vreg_v", 2.06, False), ("vreg_v", 2.0, True),
    ("vce_max_v", 1.51, False), ("vce_max_v", math.nan, False),
    ("p_active_mw", 99.0, None),
])
def test_judge_reads_each_limit_the_right_way(name, value, expected):
    assert record.judge(name, value) is expected


def steps(*pairs):
    return [{"level_dbm": level, "figures": {"vce_max_v": vce}} for level, vce in pairs]


@pytest.mark.parametrize("outcomes", [
    steps((-30, 1.1), (-27, 1.2), (-24, 1.45), (-21, 1.52)),
    steps((-21, 1.52), (-24, 1.45), (-27, 1.2), (-30, 1.1)),
])
def test_largest_safe_level_in_either_order(outcomes):
    assert record.largest_safe_level(outcomes)[0] == -24


def test_largest_safe_level_stops_at_a_failed_run():
    outcomes = steps((-30, 1.1), (-27, 1.2))
    outcomes.append({"level_dbm": -24, "figures": {}, "error": "ngspice stopped"})
    level, reason = record.largest_safe_level(outcomes)
    assert level == -27 and "failed" in reason


def test_largest_safe_level_below_the_first_step():
    assert record.largest_safe_level(steps((-30, 1.6)))[0] is None


def test_largest_safe_level_needs_steps():
    with pytest.raises(ValueError):
        record.largest_safe_level([])


def test_record_lists_misses_and_failed_runs(tmp_path):
    results = {
        "part": "macro", "command": "make crossings PART=macro",
        "date": "2000-01-01 00:00 UTC", "minutes": 1.0,
        "cases": [
            {"bench": "wake", "corner": "ff_cold", "at": None,
             "figures": {"gain_db": 12.0, "t_wake_ns": 400.0, "vce_max_v": 1.1,
                         "vreg_v": 2.0, "p_active_mw": 20.0}},
            {"bench": "power_down", "corner": "ff_cold", "at": None, "figures": {},
             "error": "post.py power_down: vector v(en) missing"},
        ],
    }
    (tmp_path / "macro.json").write_text(json.dumps(results))
    text = record.render(record.load_results(str(tmp_path)))
    assert "Run on 2000-01-01 00:00 UTC by `make crossings PART=macro`" in text
    assert "Netlists, from the run folders: not recorded by the run." in text
    assert "| macro wake | ff_cold | Gain at 1 GHz after wake-up (dB) | 12.0 | ≥ 13 | **no** |" in text
    assert "macro power-down, ff_cold: the run failed (post.py power_down: vector v(en) missing)" in text
    assert "This part has not been run yet." in text


def test_record_marks_a_missing_figure_as_a_miss(tmp_path):
    results = {
        "part": "blocks", "command": "make crossings PART=blocks",
        "date": "2000-01-01 00:00 UTC", "minutes": 1.0,
        "cases": [{"bench": "core_noise", "corner": "ff_cold", "at": None,
                   "figures": {"other": 1.0}}],
    }
    (tmp_path / "blocks.json").write_text(json.dumps(results))
    text = record.render(record.load_results(str(tmp_path)))
    assert "| core block, noise | ff_cold | Noise figure, worst 0.3 to 3 GHz (dB) | missing | ≤ 4 | **no** |" in text


def test_unknown_part_is_refused():
    assert run.main(["run.py", "nonsense"]) == 2


def test_record_shows_a_vce_just_past_the_limit(tmp_path):
    results = {
        "part": "large_signal", "command": "make crossings PART=large_signal",
        "date": "2000-01-01 00:00 UTC", "minutes": 1.0,
        "cases": [{"bench": "wake_level", "corner": "ss_cold", "at": f"pin_dbm={level}",
                   "level_dbm": level, "figures": {"vce_max_v": vce, "gain_db": gain,
                                                   "vreg_v": 2.0}}
                  for level, vce, gain in ((-27, 1.3, 16.0), (-30, 1.2, 16.5),
                                           (-24, 1.50003, 15.0))],
    }
    (tmp_path / "large_signal.json").write_text(json.dumps(results))
    text = record.render(record.load_results(str(tmp_path)))
    assert "| ss_cold | -24 | 1.50003 | 15.0 | 1.500 | 2.000 | **no** |" in text
    assert "| ss_cold | -27 dBm | Vce reached 1.50003 V at -24 dBm |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_levels_stop_at_the_first_step_past_the_limit(monkeypatch, order):
    vce = {("ss_cold", -30): 1.2, ("ss_cold", -27): 1.6, ("ss_cold", -24): 1.4,
           ("ff_cold", -30): 1.3, ("ff_cold", -27): 1.45, ("ff_cold", -24): 1.55}

    def fake(part, entry):
        level = int(entry["at"].split("=")[1])
        return dict(entry, figures={"vce_max_v": vce[(entry["corner"], level)]})

    monkeypatch.setattr(run, "simulate", fake)
    monkeypatch.setattr(run, "LEVELS_DBM", [-30, -27, -24][::order])
    kept = run.run_levels("large_signal")
    assert [(o["corner"], o["level_dbm"]) for o in kept] == [
        ("ss_cold", -30), ("ss_cold", -27), ("ff_cold", -30), ("ff_cold", -27), ("ff_cold", -24)]
