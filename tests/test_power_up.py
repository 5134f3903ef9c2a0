# ------------------------------------------------------------------------------
# test_power_up.py
# Power-up post script on synthetic supply ramps
# ------------------------------------------------------------------------------

import os
import sys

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

STEP_S = 5e-9
RAMP_S = 10e-6
STOP_S = 14e-6


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def bump(time, centre, height, width=100e-9):
    return height * np.exp(-(((time - centre) / width) ** 2))


def ramp_vectors(bumps, stop=STOP_S, vce=(1.1, 1.3)):
    """A 3.6 V ramp, the rail at 1.9 V from 9 us and 2.0 V a little before the last microsecond."""
    time = np.arange(0, stop + STEP_S / 2, STEP_S)
    supply = np.minimum(time / RAMP_S, 1.0) * 3.6
    rail = np.where(time < 9e-6, 0.0, 1.9)
    rail = np.where(time >= stop - 1.05e-6, 2.0, rail)
    for centre, height in bumps:
        rail = rail + bump(time, centre, height)
    flat = np.ones_like(time)
    return {
        "time": time,
        "v(en)": supply,
        "v(vdd)": supply,
        "i(vdd)": -0.01 * flat,
        "v(xdut.vreg)": rail,
        "v(xdut.xcore.c1)": vce[0] * flat,
        "v(xdut.xcore.c2)": (vce[1] + 0.5) * flat,
        "v(xdut.xcore.ve2)": 0.5 * flat,
    }


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    return signoff_dir(tmp_path, monkeypatch, CORE)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_peak_final_and_vce_of_a_known_ramp(run_dir, capsys):
    write_raw(run_dir / "power_up.raw", ramp_vectors([(9.5e-6, 0.16)]))
    assert post.main(["post.py", "power_up"]) == 0
    out = capsys.readouterr().out
    assert "vreg_peak_v = 2.06\n" in out
    assert "vreg_final_v = 2\n" in out
    assert "vce_max_v = 1.3\n" in out


@pytest.mark.parametrize("early, late", [(2.05, 2.03), (2.03, 2.06)])
def test_peak_early_or_late_is_the_larger(run_dir, early, late):
    # The late bump sits inside the final window, on the 2.0 V level.
    write_raw(run_dir / "power_up.raw",
              ramp_vectors([(9.5e-6, early - 1.9), (13.5e-6, late - 2.0)]))
    figures = post.power_up(str(run_dir))
    assert figures["vreg_peak_v"] == pytest.approx(max(early, late), abs=1e-6)


def test_final_is_the_last_microsecond_only(run_dir):
    # 1.9 V before the window and 2.0 V in it, so a window of twice the length
    # would read about 1.95 V.
    write_raw(run_dir / "power_up.raw", ramp_vectors([]))
    assert post.power_up(str(run_dir))["vreg_final_v"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("vce, worst", [((1.1, 1.3), 1.3), ((1.4, 1.2), 1.4)])
def test_vce_takes_the_worse_device(run_dir, vce, worst):
    write_raw(run_dir / "power_up.raw", ramp_vectors([], vce=vce))
    assert post.power_up(str(run_dir))["vce_max_v"] == pytest.approx(worst, abs=1e-9)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_raw_fails(run_dir):
    assert post.main(["post.py", "power_up"]) == 1


def test_garbled_raw_fails(run_dir):
    (run_dir / "power_up.raw").write_bytes(b"Title: x\nNo. Variables: 3\n")
    assert post.main(["post.py", "power_up"]) == 1


def test_missing_rail_fails(run_dir):
    vectors = ramp_vectors([])
    del vectors["v(xdut.vreg)"]
    write_raw(run_dir / "power_up.raw", vectors)
    assert post.main(["post.py", "power_up"]) == 1


def test_run_cut_short_in_the_ramp_fails(run_dir):
    write_raw(run_dir / "power_up.raw", ramp_vectors([], stop=9.8e-6))
    assert post.main(["post.py", "power_up"]) == 1


def test_rail_not_finite_fails(run_dir):
    vectors = ramp_vectors([])
    vectors["v(xdut.vreg)"][100] = np.nan
    write_raw(run_dir / "power_up.raw", vectors)
    assert post.main(["post.py", "power_up"]) == 1
