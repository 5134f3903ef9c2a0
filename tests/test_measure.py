# ------------------------------------------------------------------------------
# test_measure.py
# Known-answer tests of the bench measurements
# ------------------------------------------------------------------------------

import math
import os
import struct
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_raw(path, names, table, binary, complex_values=False):
    header = [
        "Title: * test", "Date: today", "Plotname: Test",
        "Flags: complex" if complex_values else "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            for row in table:
                for value in row:
                    if complex_values:
                        handle.write(struct.pack("<dd", value.real, value.imag))
                    else:
                        handle.write(struct.pack("<d", value))
        else:
            lines = header + ["Values:"]
            for point, row in enumerate(table):
                lines.append(f" {point}\t{row[0]:.15e}")
                lines += [f"\t{value:.15e}" for value in row[1:]]
                lines.append("")
            handle.write("\n".join(lines).encode())


@pytest.mark.parametrize("binary", [False, True])
def test_raw_round_trip(tmp_path, binary):
    path = tmp_path / "run.raw"
    table = [[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5]]
    write_raw(path, ["time", "v(a)", "v(xdut.b)"], table, binary)
    vectors = measure.read_raw(path)
    assert vectors["v(xdut.b)"].tolist() == [-2.0, -2.5]
    assert vectors["time"][1] == 1e-9


def test_raw_complex_binary(tmp_path):
    path = tmp_path / "ac.raw"
    write_raw(path, ["frequency", "v(out)"], [[1e6 + 0j, 0.5 - 0.25j]], True, True)
    assert measure.read_raw(path)["v(out)"][0] == 0.5 - 0.25j


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]], True)
    data = path.read_bytes()
    path.write_bytes(data[:-8])
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_wrdata_complex_columns(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text(" frequency s_2_1 s_2_1 v(a)\n 1e9 3.0 -4.0 0.5\n 2e9 0.0 1.0 0.25\n")
    data = measure.read_wrdata(path)
    assert data["s_2_1"][0] == 3 - 4j
    assert data["v(a)"].tolist() == [0.5, 0.25]


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" frequency v(a)\n 1e9 0.5\n 2e9 nonsense\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_wrdata_empty_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


# ------------------------------------------------------------------------------
# Netlist and Vce
# ------------------------------------------------------------------------------

NETLIST = """
.subckt pair VCC IN OUT VSS
XQ1 c1 IN e1 VSS npn13G2 Nx=4
+ dtemp=0
XQ2 VCC c1 OUT VSS npn13G2 Nx=2
XR1 e1 VSS VSS rppd w=1u l=1u
.ends pair
.subckt top VDD A Y GND
XP VDD A Y GND pair
.ends top
"""


def test_hbt_terminals_follow_ports():
    found = measure.hbt_terminals(NETLIST, "top", "xdut", ["vdd", "in", "out", "0"])
    assert found == [("xdut.xp.xq1", "xdut.xp.c1", "xdut.xp.e1"),
                     ("xdut.xp.xq2", "vdd", "out")]


def test_hbt_terminals_missing_cell_fails():
    with pytest.raises(MeasureError):
        measure.hbt_terminals(NETLIST.replace(".subckt pair", ".subckt other"),
                              "top", "xdut", ["vdd", "in", "out", "0"])


def test_vce_max_takes_worst_device_in_either_order():
    hbts = [("q1", "c1", "e1"), ("q2", "c2", "0")]
    low = np.array([1.0, 1.1])
    high = np.array([1.2, 1.4])
    vectors = {"v(c1)": high + 0.3, "v(e1)": np.array([0.3, 0.3]), "v(c2)": low}
    assert measure.vce_max(hbts, vectors) == pytest.approx(1.4)
    vectors = {"v(c1)": low + 0.3, "v(e1)": np.array([0.3, 0.3]), "v(c2)": high}
    assert measure.vce_max(hbts, vectors) == pytest.approx(1.4)


def test_vce_max_missing_net_fails():
    with pytest.raises(MeasureError):
        measure.vce_max([("q1", "c1", "e1")], {"v(c1)": np.array([1.0])})


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------

def test_band_edges_and_too_few_points():
    frequency = np.array([0.1e9, 0.3e9, 1e9, 3e9, 10e9])
    assert measure.band(frequency, frequency, 0.3e9, 3e9).tolist() == [0.3e9, 1e9, 3e9]
    with pytest.raises(MeasureError):
        measure.band(frequency, frequency, 4e9, 5e9)


def test_mu_of_unilateral_amplifier():
    # with S12 = 0, mu is 1 / |S22|
    mu = measure.edwards_sinsky_mu(np.array([0.5]), np.array([0.0]), np.array([5.0]), np.array([0.25]))
    assert mu[0] == pytest.approx(4.0)


def test_noise_figure_of_doubled_noise_is_3db():
    source = 4 * measure.BOLTZMANN * 290 * 50
    nf = measure.noise_figure_db(np.array([math.sqrt(2 * source), math.sqrt(source)]), 50)
    assert nf[0] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert nf[1] == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_rejects_zero():
    with pytest.raises(MeasureError):
        measure.noise_figure_db(np.array([0.0]), 50)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def probes_of_unilateral_loop(gain, r_in, r_out):
    """Probe readings of an amplifier -gain with input r_in and output r_out.

    The cut is between the amplifier's output (return side, through r_out)
    and its input (forward side). Its loop gain is gain r_in / (r_in + r_out).
    """
    v_forward = -1 / (1 + gain + r_out / r_in)
    v_return = v_forward + 1
    # current injection: both sides at v, the unit current splits
    v = 1 / (1 / r_in + (1 + gain) / r_out)
    probe_current = v / r_in
    return v_return, v_forward, probe_current


def test_tian_matches_return_ratio():
    v_return, v_forward, probe = probes_of_unilateral_loop(10.0, 1e3, 100.0)
    loop = measure.tian_loop_gain([v_return], [v_forward], [probe])
    assert loop[0] == pytest.approx(10 * 1e3 / 1.1e3)


def test_tian_sides_swapped_gives_another_answer():
    v_return, v_forward, probe = probes_of_unilateral_loop(10.0, 1e3, 100.0)
    loop = measure.tian_loop_gain([v_forward], [v_return], [probe])
    assert abs(loop[0] - 10 * 1e3 / 1.1e3) > 1


def single_pole_loop(frequency, dc_gain, pole_hz, extra_pole_hz=None):
    loop = dc_gain / (1 + 1j * frequency / pole_hz)
    if extra_pole_hz:
        loop = loop / (1 + 1j * frequency / extra_pole_hz)
    return loop


def test_margin_of_two_pole_loop():
    frequency = np.logspace(3, 10, 701)
    loop = single_pole_loop(frequency, 1000, 1e4, 1e7)
    fine = np.logspace(6, 8, 200001)
    exact = single_pole_loop(fine, 1000, 1e4, 1e7)
    expected = 180 + np.degrees(np.angle(exact[np.argmin(np.abs(np.abs(exact) - 1))]))
    assert 45 < expected < 60
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.3)


def test_margin_takes_worst_of_two_crossings_in_either_order():
    frequency = np.logspace(3, 11, 801)
    s = 1j * frequency

    # rises through unity near 10 kHz with much lead, falls near 1 GHz with two poles
    late_worse = 10 * (s / 1e5) / (1 + s / 1e5) / ((1 + s / 1e8) * (1 + s / 3e8))
    # second-order high-pass: the early crossing has the little margin
    early_worse = 10 * (s / 1e5) ** 2 / (1 + s / 1e5) ** 2 / (1 + s / 1e8)

    for loop, worse in ((late_worse, 1), (early_worse, 0)):
        crossings = measure.unity_crossings(frequency, loop)
        assert len(crossings) == 2
        margins = [margin for _, margin in crossings]
        assert margins[worse] < margins[1 - worse] - 20
        assert measure.phase_margin_deg(frequency, loop) == pytest.approx(margins[worse])

    early = measure.unity_crossings(frequency, early_worse)[0]
    assert early[0] == pytest.approx(1e5 / 3, rel=0.02)
    assert early[1] == pytest.approx(180 - 2 * math.degrees(math.atan(3)), abs=0.5)


def test_margin_without_crossing_is_180():
    frequency = np.logspace(3, 10, 71)
    assert measure.phase_margin_deg(frequency, single_pole_loop(frequency, 0.5, 1e6)) == 180.0


def test_margin_of_loop_still_above_unity_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, single_pole_loop(frequency, 1e6, 1e3))


def test_margin_sign_of_phase():
    frequency = np.logspace(3, 10, 701)
    lag = single_pole_loop(frequency, 100, 1e5, 1e7)
    assert measure.phase_margin_deg(frequency, lag) < 90

    # three poles: the lag at unity passes 180 degrees, so the margin is negative
    s = 1j * frequency
    unstable = 1000 / ((1 + s / 1e4) * (1 + s / 1e5) ** 2)
    assert measure.phase_margin_deg(frequency, unstable) < -30

    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, -single_pole_loop(frequency, 100, 1e7))


# ------------------------------------------------------------------------------
# Transient figures
# ------------------------------------------------------------------------------

def test_edges_rising_and_falling():
    time = np.linspace(0, 10e-9, 11)
    signal = np.array([0, 0, 0, 3, 3, 3, 3, 0, 0, 0, 0], dtype=float)
    assert measure.first_rising_edge(time, signal, 1.5) == pytest.approx(2.5e-9)
    assert measure.first_falling_edge(time, signal, 1.5) == pytest.approx(6.5e-9)
    with pytest.raises(MeasureError):
        measure.first_rising_edge(time, np.zeros(11), 1.5)


def stepped_tone(step_time, before, after, stop=400e-9):
    time = np.arange(0, stop, 5e-12)
    amplitude = np.where(time < step_time, before, after)
    return time, amplitude * np.sin(2 * np.pi * 1e9 * time)


def test_cycle_gain_of_known_tone():
    time, output = stepped_tone(0, 0.01, 0.01)
    _, gains = measure.cycle_gain_db(time, output, 1e9, 0.004, 0, 100e-9)
    # 2 x 10 mV over 4 mV is a gain of 5
    assert gains == pytest.approx(20 * math.log10(5), abs=1e-3)


def test_settling_after_a_step():
    time, output = stepped_tone(250e-9, 0.001, 0.01)
    centres, gains = measure.cycle_gain_db(time, output, 1e9, 0.004, 0, 399e-9)
    final = float(np.mean(gains[centres > 300e-9]))
    settle = measure.settling_time(centres, gains, final, 0.5, 100e-9, 1e-9)
    assert settle == pytest.approx(150e-9, abs=1e-9)


def test_settling_never_reached_reads_whole_span():
    centres = np.arange(10) * 1e-9 + 0.5e-9
    gains = np.arange(10, dtype=float)
    assert measure.settling_time(centres, gains, 0.0, 0.5, 0.0, 1e-9) == pytest.approx(10e-9)


def test_cycle_gain_window_outside_run_fails():
    time, output = stepped_tone(0, 0.01, 0.01, stop=50e-9)
    with pytest.raises(MeasureError):
        measure.cycle_gain_db(time, output, 1e9, 0.004, 0, 100e-9)


def test_window_mean_of_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.window_mean(time, time, 0.2, 0.6) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 0.6, 0.2)


# ------------------------------------------------------------------------------
# Bias start-up
# ------------------------------------------------------------------------------

def test_settled_error_of_an_exponential_start():
    # 75 mV final, 100 ns time constant from 0 at 100 ns: at 400 ns it is
    # exp(-3) = 4.98 % short of final, and later samples are closer
    time = np.linspace(0, 1.5e-6, 15001)
    ne = 0.075 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 100e-9))
    error = measure.settled_error_pct(time, ne, 1.2e-6, 1.4e-6, 400e-9)
    assert error == pytest.approx(100 * math.exp(-3), rel=2e-3)


def test_settled_error_takes_the_largest_deviation_either_side():
    time = np.linspace(0, 1e-6, 1001)
    ne = np.full_like(time, 0.075)
    ne[(time > 0.3e-6) & (time < 0.31e-6)] = 0.090
    ne[(time > 0.5e-6) & (time < 0.51e-6)] = 0.0675
    assert measure.settled_error_pct(time, ne, 0.8e-6, 1e-6, 0.2e-6) == pytest.approx(20.0)
    ne[(time > 0.3e-6) & (time < 0.31e-6)] = 0.0825
    ne[(time > 0.5e-6) & (time < 0.51e-6)] = 0.060
    assert measure.settled_error_pct(time, ne, 0.8e-6, 1e-6, 0.2e-6) == pytest.approx(20.0)


def test_settled_error_of_a_dead_cell_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settled_error_pct(time, np.zeros_like(time), 0.8e-6, 1e-6, 0.2e-6)
    with pytest.raises(MeasureError):
        measure.settled_error_pct(time, np.full_like(time, 0.075), 0.8e-6, 1e-6, 1e-6)
