# ------------------------------------------------------------------------------
# test_post.py
# Post scripts and the loop cut on small known inputs
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import post  # noqa: E402
import stability  # noqa: E402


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
