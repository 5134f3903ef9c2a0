# ------------------------------------------------------------------------------
# test_post.py
# Post scripts and the loop cut on small known inputs
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import post  # noqa: E402
import stability  # noqa: E402
from synthetic import signoff_dir, write_raw  # noqa: E402


def test_source_amplitude_of_minus_40_dbm():
    # 0.1 uW available from 50 ohm is 6.32 mV open-circuit amplitude
    assert post.source_amplitude(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)
    assert post.source_amplitude(-20.0) == pytest.approx(10 * 6.3246e-3, rel=1e-4)


def test_post_fails_without_its_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.BENCHES:
        assert post.main(["post.py", bench]) == 1


def test_post_needs_a_known_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "nonsense"]) == 2


def test_ripple_post_reads_worst_frequency(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(5, 9, 41)
    # 30 dB rejection everywhere but a 20 dB notch at 10 MHz
    output = np.where(np.isclose(frequency, 1e7), 0.1, 10 ** (-30 / 20))
    lines = [" frequency v(rfout) v(rfout) v(vdd) v(vdd)"]
    lines += [f" {f:.6e} {o:.6e} 0 1 0" for f, o in zip(frequency, output)]
    (tmp_path / "ripple.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "ripple"]) == 0
    assert "rejection_min_db = 20" in capsys.readouterr().out


def test_noise_post_reads_worst_in_band(tmp_path, monkeypatch, capsys):
    source = 4 * 1.380649e-23 * 290 * 50
    frequency = np.array([0.1e9, 0.3e9, 1e9, 3e9, 5e9])
    # 6 dB outside the band must not count; 3 dB at 1 GHz is the worst inside
    density = np.sqrt(source * np.array([4.0, 1.5, 2.0, 1.2, 4.0]))
    lines = [" frequency inoise_spectrum"]
    lines += [f" {f:.6e} {d:.6e}" for f, d in zip(frequency, density)]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "noise"]) == 0
    assert "nf_max_db = 3.0103" in capsys.readouterr().out


CORE = """.subckt lna_core VREG RFIN RFOUT FAST VSS
XCF mid base cap_cmim w=5u l=5u
XQ1 c1 base VSS VSS npn13G2 Nx=10
.ends lna_core
"""


def test_cut_moves_one_pin_and_adds_probes():
    cut = stability.cut_subcircuit(CORE, "lna_core", "cap_cmim", ["base", "mid"], "base",
                                   "tian_return", "tian", new_is_return=True)
    lines = cut.splitlines()
    assert "XCF mid tian_return cap_cmim w=5u l=5u" in lines
    assert "XQ1 c1 base VSS VSS npn13G2 Nx=10" in lines
    assert "Vtian tian_return base dc 0 ac 0" in lines
    assert "Itian 0 tian_return dc 0 ac 0" in lines
    assert lines.index("Vtian tian_return base dc 0 ac 0") < lines.index(".ends lna_core")


def test_cut_on_forward_side_turns_the_probe():
    cut = stability.cut_subcircuit(CORE, "lna_core", "cap_cmim", ["base", "mid"], "base",
                                   "forward", "probe", new_is_return=False)
    assert "Vprobe base forward dc 0 ac 0" in cut
    assert "Iprobe 0 base dc 0 ac 0" in cut


def test_cut_finds_a_renamed_device_on_a_continued_line():
    flat = """.subckt lna_core base mid VSS
X17 base
+ mid cap_cmim w=5u l=5u
C3 base mid 1.2f
.ends lna_core
"""
    cut = stability.cut_subcircuit(flat, "lna_core", "cap_cmim", ["base", "mid"], "mid",
                                   "n", "p", new_is_return=True)
    assert "X17 base n cap_cmim w=5u l=5u" in cut.splitlines()
    assert "C3 base mid 1.2f" in cut.splitlines()


@pytest.mark.parametrize("model, nets, node", [
    ("cap_cmim", ["base", "c1"], "base"),
    ("cap_rfcmim", ["base", "mid"], "base"),
    ("cap_cmim", ["base", "mid"], "c1"),
])
def test_cut_fails_when_the_pin_is_not_there(model, nets, node):
    with pytest.raises(stability.BreakError):
        stability.cut_subcircuit(CORE, "lna_core", model, nets, node, "n", "p", True)


def test_cut_fails_on_two_candidates():
    split = CORE.replace("XCF mid base cap_cmim w=5u l=5u",
                         "XCF1 mid base cap_cmim w=5u l=5u\nXCF2 base mid cap_cmim w=5u l=5u")
    with pytest.raises(stability.BreakError):
        stability.cut_subcircuit(split, "lna_core", "cap_cmim", ["base", "mid"], "base",
                                 "n", "p", True)


def test_cut_fails_without_the_cell():
    with pytest.raises(stability.BreakError):
        stability.cut_subcircuit(CORE, "other_core", "cap_cmim", ["base", "mid"], "base",
                                 "n", "p", True)


# ------------------------------------------------------------------------------
# Wake post on a synthetic run
# ------------------------------------------------------------------------------

WAKE_CORE = """.subckt lna_core VREG RFIN RFOUT FAST VSS
XQ1 c1 base VSS VSS npn13G2 Nx=5
XQ2 c2 c1 ve2 VSS npn13G2 Nx=6
.ends lna_core
"""


def bump(time, centre, height, width=20e-9):
    return height * np.exp(-(((time - centre) / width) ** 2))


def wake_vectors(bumps, gain_db=16.0):
    """EN high from 100 to 1400 ns on a 3.0 V supply, VREG at 2.0 V while EN is
    high plus bumps, and a -40 dBm tone amplified from 300 ns on."""
    time = np.arange(0, 1800e-9, 20e-12)
    flat = np.ones_like(time)
    awake = (time >= 100e-9) & (time < 1400e-9)
    amplitude = post.source_amplitude(post.SOURCE_DBM)
    gain = np.where(time < 300e-9, gain_db - 10, gain_db)
    rail = np.where(awake, 2.0, 0.0)
    for centre, height in bumps:
        rail = rail + bump(time, centre, height)
    return {
        "time": time,
        "v(en)": np.where(awake, 3.0, 0.0),
        "v(vdd)": 3.0 * flat,
        "i(vdd)": -0.008 * flat,
        "v(rfout)": 10 ** (gain / 20) * amplitude / 2 * np.sin(2 * np.pi * 1e9 * time),
        "v(xdut.vreg)": rail,
        "v(xdut.xcore.c1)": 1.1 * flat,
        "v(xdut.xcore.c2)": 1.9 * flat,
        "v(xdut.xcore.ve2)": 0.6 * flat,
        "v(xdut.xcore.ne)": 0.075 * flat,
    }


@pytest.fixture
def wake_dir(tmp_path, monkeypatch):
    return signoff_dir(tmp_path, monkeypatch, WAKE_CORE)


def test_wake_figures_of_a_known_run(wake_dir):
    write_raw(wake_dir / "wake.raw", wake_vectors([(450e-9, 0.06)]))
    figures = post.wake(str(wake_dir))
    assert figures["gain_db"] == pytest.approx(16.0, abs=0.02)
    assert figures["t_wake_ns"] == pytest.approx(200.0, abs=1.5)
    assert figures["vce_max_v"] == pytest.approx(1.3)
    assert figures["vreg_peak_v"] == pytest.approx(2.06, abs=1e-6)
    assert figures["p_active_mw"] == pytest.approx(24.0, rel=1e-6)


@pytest.mark.parametrize("early, late", [(0.07, 0.03), (0.03, 0.05)])
def test_vreg_peak_takes_the_larger_bump(wake_dir, early, late):
    write_raw(wake_dir / "wake.raw", wake_vectors([(400e-9, early), (1100e-9, late)]))
    assert post.wake(str(wake_dir))["vreg_peak_v"] == pytest.approx(2.0 + max(early, late),
                                                                  abs=1e-6)


def test_vreg_peak_ignores_the_rail_while_en_is_low(wake_dir):
    # Taller bumps before the rise and after the fall lie outside the window
    write_raw(wake_dir / "wake.raw",
              wake_vectors([(50e-9, 2.5), (600e-9, 0.04), (1600e-9, 2.5)]))
    assert post.wake(str(wake_dir))["vreg_peak_v"] == pytest.approx(2.04, abs=1e-6)


def test_wake_from_main_prints_the_peak(wake_dir, capsys):
    write_raw(wake_dir / "wake.raw", wake_vectors([(450e-9, 0.06)]))
    assert post.main(["post.py", "wake"]) == 0
    assert "vreg_peak_v = 2.06\n" in capsys.readouterr().out


@pytest.mark.parametrize("t2_collector, expected", [(2.05, 1.45), (1.5, 1.1)])
def test_wake_mismatch_prints_the_headroom_alone(wake_dir, capsys, t2_collector, expected):
    # T2 (c2 - ve2) is the larger Vce in the first case, T1 (c1) in the second
    vectors = wake_vectors([(450e-9, 0.06)])
    vectors["v(xdut.xcore.c2)"] = t2_collector * np.ones_like(vectors["time"])
    write_raw(wake_dir / "wake_mismatch.raw", vectors)
    assert post.main(["post.py", "wake_mismatch"]) == 0
    assert capsys.readouterr().out == f"vce_max_v = {expected:.6g}\n"


def test_wake_mismatch_reads_its_own_file(wake_dir):
    write_raw(wake_dir / "wake.raw", wake_vectors([(450e-9, 0.06)]))
    assert post.main(["post.py", "wake_mismatch"]) == 1


def test_wake_without_the_rail_fails(wake_dir):
    vectors = wake_vectors([(450e-9, 0.06)])
    del vectors["v(xdut.vreg)"]
    write_raw(wake_dir / "wake.raw", vectors)
    assert post.main(["post.py", "wake"]) == 1


def test_wake_with_a_rail_not_finite_fails(wake_dir):
    vectors = wake_vectors([(450e-9, 0.06)])
    vectors["v(xdut.vreg)"][30000] = np.nan
    write_raw(wake_dir / "wake.raw", vectors)
    assert post.main(["post.py", "wake"]) == 1


def test_wake_strong_reads_a_run_whose_en_falls_before_the_wake_limit(wake_dir, capsys):
    # EN high from 100 to 1000 ns, as the mismatch wake bench runs it: there is
    # no settled window past the 1 us wake-up limit, and wake_strong asks for
    # no bias error either
    vectors = wake_vectors([(450e-9, 0.06)])
    keep = vectors["time"] < 1220e-9
    vectors = {name: values[keep] for name, values in vectors.items()}
    awake = (vectors["time"] >= 100e-9) & (vectors["time"] < 1000e-9)
    vectors["v(en)"] = np.where(awake, 3.0, 0.0)
    vectors["v(xdut.vreg)"] = np.where(awake, vectors["v(xdut.vreg)"], 0.0)
    write_raw(wake_dir / "wake_strong.raw", vectors)
    with pytest.raises(measure.MeasureError):
        post.wake(str(wake_dir), "wake_strong.raw", post.STRONG_DBM)
    assert post.main(["post.py", "wake_strong"]) == 0
    out = capsys.readouterr().out
    assert "vce_max_v = 1.3\n" in out
    assert "bias_error_pct" not in out
