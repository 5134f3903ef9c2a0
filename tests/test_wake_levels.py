# ------------------------------------------------------------------------------
# test_wake_levels.py
# Two-level wake post on synthetic runs
# ------------------------------------------------------------------------------

import os
import re
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import post  # noqa: E402
from synthetic import signoff_dir, write_raw  # noqa: E402

CORE = """.subckt lna_core VREG RFIN RFOUT FAST VSS
XQ1 c1 base VSS VSS npn13G2 Nx=5
XQ2 c2 c1 ve2 VSS npn13G2 Nx=6
.ends lna_core
"""

STEP_S = 50e-12
STOP_S = 3320e-9
BURSTS = ((100e-9, 1400e-9), (1800e-9, 3100e-9))
LEVEL_CHANGE_S = 1700e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def bump(time, centre, height, width=20e-9):
    return height * np.exp(-(((time - centre) / width) ** 2))


def levels_vectors(bumps, levels=(-24.0, -8.0), bursts=BURSTS, stop=STOP_S, rail_off=0.0):
    """Two EN bursts on a 3.0 V supply, VREG at 2.0 V while EN is high and
    rail_off after, T2 at 1.1 V plus bumps, and the tone's level changed
    while EN is low."""
    time = np.arange(0, stop, STEP_S)
    flat = np.ones_like(time)
    awake = np.zeros_like(time, dtype=bool)
    for rise, fall in bursts:
        awake |= (time >= rise) & (time < fall)
    amplitude = np.where(time < LEVEL_CHANGE_S, post.source_amplitude(levels[0]),
                         post.source_amplitude(levels[1]))
    vce = 1.1 * awake
    for centre, height in bumps:
        vce = vce + bump(time, centre, height)
    return {
        "time": time,
        "v(en)": np.where(awake, 3.0, 0.0),
        "v(vdd)": 3.0 * flat,
        "v(source)": amplitude * np.sin(2 * np.pi * 1e9 * time),
        "v(xdut.vreg)": np.where(awake, 2.0, rail_off),
        "v(xdut.xcore.c1)": 0.9 * flat,
        "v(xdut.xcore.c2)": vce + 0.6,
        "v(xdut.xcore.ve2)": 0.6 * flat,
    }


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    return signoff_dir(tmp_path, monkeypatch, CORE)


def levels_run(run_dir, *args, **kwargs):
    write_raw(run_dir / "wake_levels.raw", levels_vectors(*args, **kwargs))
    return str(run_dir)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.35, 0.2), (0.2, 0.4)])
def test_each_wake_up_reads_its_own_peak(run_dir, first, second):
    figures = post.wake_levels(levels_run(run_dir, [(600e-9, first), (2500e-9, second)]))
    assert figures == pytest.approx({"vce_max_m24_v": 1.1 + first,
                                     "vce_max_m8_v": 1.1 + second}, abs=1e-6)


def test_power_down_edge_counts(run_dir):
    # bumps 100 ns after each fall, on a device that is off by then
    figures = post.wake_levels(levels_run(run_dir, [(1500e-9, 1.3), (3200e-9, 1.25)]))
    assert figures["vce_max_m24_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["vce_max_m8_v"] == pytest.approx(1.25, abs=1e-6)


def test_rest_between_the_wake_ups_does_not_count(run_dir):
    figures = post.wake_levels(levels_run(run_dir, [(1700e-9, 1.8)]))
    assert figures["vce_max_m24_v"] == pytest.approx(1.1, abs=1e-6)
    assert figures["vce_max_m8_v"] == pytest.approx(1.1, abs=1e-6)


def test_figures_from_main(run_dir, capsys):
    levels_run(run_dir, [(600e-9, 0.3), (2500e-9, 0.1)])
    assert post.main(["post.py", "wake_levels"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"vce_max_m24_v": "1.4", "vce_max_m8_v": "1.2"}


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_one_wake_up_only_fails(run_dir):
    levels_run(run_dir, [], bursts=BURSTS[:1])
    assert post.main(["post.py", "wake_levels"]) == 1


def test_third_wake_up_fails(run_dir):
    levels_run(run_dir, [], bursts=BURSTS + ((3200e-9, 3250e-9),), stop=3400e-9)
    assert post.main(["post.py", "wake_levels"]) == 1


def test_run_ending_in_the_second_power_down_fails(run_dir):
    levels_run(run_dir, [], stop=3200e-9)
    assert post.main(["post.py", "wake_levels"]) == 1


def test_second_wake_up_inside_the_first_power_down_fails(run_dir):
    levels_run(run_dir, [], bursts=((100e-9, 1400e-9), (1500e-9, 3100e-9)))
    assert post.main(["post.py", "wake_levels"]) == 1


def test_levels_in_the_wrong_order_fail(run_dir):
    levels_run(run_dir, [], levels=(-8.0, -24.0))
    assert post.main(["post.py", "wake_levels"]) == 1


def test_rail_still_up_after_the_fall_fails(run_dir):
    levels_run(run_dir, [], rail_off=1.0)
    assert post.main(["post.py", "wake_levels"]) == 1


@pytest.mark.parametrize("name", ["v(source)", "v(xdut.xcore.c2)", "v(en)"])
def test_missing_vector_fails(run_dir, name):
    vectors = levels_vectors([])
    del vectors[name]
    write_raw(run_dir / "wake_levels.raw", vectors)
    assert post.main(["post.py", "wake_levels"]) == 1


def test_garbled_raw_fails(run_dir):
    (run_dir / "wake_levels.raw").write_bytes(b"Title: x\nNo. Variables: 3\n")
    assert post.main(["post.py", "wake_levels"]) == 1


# ------------------------------------------------------------------------------
# Deck and level sweep
# ------------------------------------------------------------------------------

def test_deck_levels_are_the_posts():
    with open(os.path.join(ROOT, "benches", "wake_levels.sp")) as handle:
        deck = handle.read()
    levels = [float(re.search(rf"^\.param\s+{name}_dbm\s*=\s*(\S+)", deck, re.MULTILINE)[1])
              for name in ("first", "second")]
    assert tuple(levels) == post.LEVELS_DBM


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
