# ------------------------------------------------------------------------------
# test_two_tone.py
# Two-tone intercept post script on known inputs
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "linearity"))
import two_tone  # noqa: E402
from synthetic import write_raw  # noqa: E402

FIRST_HZ = 1.000e9
SECOND_HZ = 1.010e9
BELOW_HZ = 0.990e9
ABOVE_HZ = 1.020e9
SPACING_HZ = 10e6
STEP_S = 10e-12
RUN_S = 350e-9
LOW_DBM = -58.0
HIGH_DBM = -52.0
GAIN = 3.2


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def emf(dbm):
    """Open-circuit peak amplitude of a 50 ohm source of this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def into_load_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def run_time(stop=RUN_S):
    """Steps as ngspice takes them: 10 ps, off the grid after a short step
    near 40 ns and with a few extra points."""
    time = np.arange(0, stop + STEP_S / 2, STEP_S)
    time[4000:] += 3e-12
    extra = np.array([61.234e-9, 187.77e-9, 203.141e-9, 299.999e-9])
    return np.union1d(time, extra)


def cubic_run(folder, name, tone_dbm, a3, second=1.0, second_hz=SECOND_HZ, stop=RUN_S):
    """The source through y = GAIN x + a3 x^3, x being the source's EMF."""
    time = run_time(stop)
    amplitude = emf(tone_dbm)
    source = amplitude * (np.sin(2 * np.pi * FIRST_HZ * time)
                          + second * np.sin(2 * np.pi * second_hz * time))
    write_raw(folder / name, {"time": time, "v(source)": source,
                              "v(rfout)": GAIN * source + a3 * source ** 3})


def a3_for(iip3_dbm):
    """Cubic term of y = GAIN x + a3 x^3 whose intercept is iip3_dbm."""
    return (4 / 3) * GAIN / emf(iip3_dbm) ** 2


# product of that cubic per volt of tone cubed
PRODUCT = 0.75 * a3_for(-11.0)


def product_run(folder, name, tone_dbm, below, above, below_hz=BELOW_HZ):
    """Linear tones plus products at the load, below and above being shares
    of those of the cubic with a -11 dBm intercept."""
    time = run_time()
    amplitude = emf(tone_dbm)
    first = np.sin(2 * np.pi * FIRST_HZ * time)
    second = np.sin(2 * np.pi * SECOND_HZ * time)
    output = (GAIN * amplitude * (first + second)
              + below * PRODUCT * amplitude ** 3 * np.sin(2 * np.pi * below_hz * time)
              + above * PRODUCT * amplitude ** 3 * np.sin(2 * np.pi * ABOVE_HZ * time))
    write_raw(folder / name, {"time": time, "v(source)": amplitude * (first + second),
                              "v(rfout)": output})


def expected_iip3(tone_dbm, product):
    amplitude = emf(tone_dbm)
    fund = into_load_dbm(GAIN * amplitude)
    return tone_dbm + (fund - into_load_dbm(product * PRODUCT * amplitude ** 3)) / 2


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    # The synthetic runs have no bias network to settle, so they are read
    # from 150 ns on. test_run_cut_short_of_the_settling_fails keeps 1.5 us.
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SPACING", "10000000.0")
    monkeypatch.setattr(two_tone, "SETTLE_S", 150e-9)
    return tmp_path


def figures_of(run_dir, spacing_hz=SPACING_HZ):
    return two_tone.two_tone(str(run_dir), spacing_hz)


def cubic_runs(folder, iip3_dbm, sign=-1.0):
    a3 = sign * a3_for(iip3_dbm)
    cubic_run(folder, "two_tone_low.raw", LOW_DBM, a3)
    cubic_run(folder, "two_tone_high.raw", HIGH_DBM, a3)
    cubic_run(folder, "two_tone_floor.raw", LOW_DBM, a3, second=0.0)


def product_runs(folder, below, above):
    product_run(folder, "two_tone_low.raw", LOW_DBM, below, above)
    product_run(folder, "two_tone_high.raw", HIGH_DBM, below, above)
    cubic_run(folder, "two_tone_floor.raw", LOW_DBM, 0.0, second=0.0)


# ------------------------------------------------------------------------------
# Known intercepts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("iip3_dbm", [-11.0, -20.0])
@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_cubic_gives_its_intercept(run_dir, iip3_dbm, sign):
    cubic_runs(run_dir, iip3_dbm, sign)
    figures = figures_of(run_dir)
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "iip3_below_dbm",
                 "iip3_above_dbm"):
        assert figures[name] == pytest.approx(iip3_dbm, abs=0.1), name
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert figures["fund_slope"] == pytest.approx(1.0, abs=0.01)
    assert figures["pin_low_dbm"] == pytest.approx(LOW_DBM, abs=0.01)
    assert figures["pin_high_dbm"] == pytest.approx(HIGH_DBM, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * GAIN), abs=0.01)


def test_post_prints_the_figures(run_dir, capsys):
    cubic_runs(run_dir, -11.0)
    assert two_tone.main(["two_tone.py"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(-11.0, abs=0.1)
    assert set(printed) >= {"iip3_low_dbm", "iip3_high_dbm", "im3_slope", "fund_slope"}


@pytest.mark.parametrize("below, above", [(1.0, 2.0), (2.0, 1.0)])
def test_worse_side_is_the_intercept(run_dir, below, above):
    product_runs(run_dir, below, above)
    figures = figures_of(run_dir)
    assert figures["iip3_below_dbm"] == pytest.approx(expected_iip3(LOW_DBM, below), abs=0.01)
    assert figures["iip3_above_dbm"] == pytest.approx(expected_iip3(LOW_DBM, above), abs=0.01)
    worse = expected_iip3(LOW_DBM, max(below, above))
    assert figures["iip3_dbm"] == pytest.approx(worse, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(expected_iip3(HIGH_DBM, max(below, above)),
                                                     abs=0.01)


def test_doubled_product_lowers_the_intercept_by_3_db(run_dir):
    product_runs(run_dir, 1.0, 1.0)
    single = figures_of(run_dir)["iip3_dbm"]
    product_runs(run_dir, 2.0, 2.0)
    double = figures_of(run_dir)["iip3_dbm"]
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.01)


def test_steeper_products_give_their_slope(run_dir):
    product_run(run_dir, "two_tone_low.raw", LOW_DBM, 1.0, 1.0)
    # 6 dB more drive and 3 dB more product per volt cubed: 3.5 dB per dB
    product_run(run_dir, "two_tone_high.raw", HIGH_DBM, 10 ** (3 / 20), 1.0)
    cubic_run(run_dir, "two_tone_floor.raw", LOW_DBM, 0.0, second=0.0)
    figures = figures_of(run_dir)
    assert figures["im3_slope"] == pytest.approx(3.5, abs=0.01)


# ------------------------------------------------------------------------------
# Bins
# ------------------------------------------------------------------------------

def test_product_off_its_bin_is_not_read(run_dir):
    product_runs(run_dir, 1.0, 1.0)
    on_bin = figures_of(run_dir)["iip3_below_dbm"]
    product_run(run_dir, "two_tone_low.raw", LOW_DBM, 1.0, 1.0, below_hz=0.980e9)
    assert figures_of(run_dir)["iip3_below_dbm"] > on_bin + 20


def test_swapped_tones_swap_the_sides(run_dir):
    product_runs(run_dir, 1.0, 2.0)
    right = two_tone.level(str(run_dir), "low", two_tone.tones(FIRST_HZ, SPACING_HZ))["iip3"]
    swapped = two_tone.level(str(run_dir), "low",
                             two_tone.tones(SECOND_HZ, -SPACING_HZ))["iip3"]
    assert swapped["below"] == pytest.approx(right["above"], abs=0.01)
    assert swapped["below"] < right["below"] - 1


def test_misplaced_tone_bin_fails(run_dir, monkeypatch):
    cubic_runs(run_dir, -11.0)
    monkeypatch.setenv("SIGNOFF_SPACING", "20e6")
    assert two_tone.main(["two_tone.py"]) == 1


def test_tone_off_the_window_bins_fails(run_dir):
    # 1 GHz is not a whole number of 7 MHz beats
    cubic_runs(run_dir, -11.0)
    with pytest.raises(two_tone.measure.MeasureError, match="not on a bin"):
        figures_of(run_dir, 7e6)


def test_one_megahertz_spacing_gives_its_intercept(run_dir, monkeypatch):
    # one 1 us beat after the settling
    a3 = -a3_for(-11.0)
    second_hz = FIRST_HZ + 1e6
    stop = 150e-9 + 1.01e-6
    cubic_run(run_dir, "two_tone_low.raw", LOW_DBM, a3, second_hz=second_hz, stop=stop)
    cubic_run(run_dir, "two_tone_high.raw", HIGH_DBM, a3, second_hz=second_hz, stop=stop)
    cubic_run(run_dir, "two_tone_floor.raw", LOW_DBM, a3, second=0.0, second_hz=second_hz,
              stop=stop)
    figures = figures_of(run_dir, 1e6)
    assert figures["iip3_below_dbm"] == pytest.approx(-11.0, abs=0.1)
    assert figures["iip3_above_dbm"] == pytest.approx(-11.0, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.02)
    monkeypatch.setenv("SIGNOFF_SPACING", "1e6")
    assert two_tone.main(["two_tone.py"]) == 0
    # read at 10 MHz, the second tone is missing
    monkeypatch.setenv("SIGNOFF_SPACING", "1e7")
    assert two_tone.main(["two_tone.py"]) == 1


def test_resampling_is_cubic():
    time = run_time()
    grid = 150e-9 + np.arange(20000) * STEP_S
    values = np.sin(2 * np.pi * FIRST_HZ * time)
    error = two_tone.resample(time, values, grid) - np.sin(2 * np.pi * FIRST_HZ * grid)
    linear = np.interp(grid, time, values) - np.sin(2 * np.pi * FIRST_HZ * grid)
    assert np.max(np.abs(error)) < 2e-6
    assert np.max(np.abs(linear)) > 1e-4


# ------------------------------------------------------------------------------
# Floor
# ------------------------------------------------------------------------------

def test_floor_reads_the_product_bins(run_dir):
    cubic_runs(run_dir, -11.0)
    time = run_time()
    source = emf(LOW_DBM) * np.sin(2 * np.pi * FIRST_HZ * time)
    spur = 10 ** ((-150 - 10) / 20)
    output = GAIN * source + spur * np.sin(2 * np.pi * ABOVE_HZ * time)
    write_raw(run_dir / "two_tone_floor.raw",
              {"time": time, "v(source)": source, "v(rfout)": output})
    figures = figures_of(run_dir)
    assert figures["floor_dbm"] == pytest.approx(-150.0, abs=0.05)
    product = into_load_dbm(PRODUCT * emf(LOW_DBM) ** 3)
    assert figures["floor_margin_db"] == pytest.approx(product + 150.0, abs=0.05)


def test_floor_margin_is_taken_from_the_lower_product(run_dir):
    product_runs(run_dir, 1.0, 2.0)
    figures = figures_of(run_dir)
    lower = into_load_dbm(PRODUCT * emf(LOW_DBM) ** 3)
    higher = into_load_dbm(2 * PRODUCT * emf(LOW_DBM) ** 3)
    assert figures["floor_margin_db"] == pytest.approx(lower - figures["floor_dbm"], abs=0.01)
    assert figures["im3_low_dbm"] == pytest.approx(higher, abs=0.01)


def test_floor_run_with_both_tones_fails(run_dir):
    cubic_runs(run_dir, -11.0)
    cubic_run(run_dir, "two_tone_floor.raw", LOW_DBM, -a3_for(-11.0))
    assert two_tone.main(["two_tone.py"]) == 1


def test_floor_run_at_another_level_fails(run_dir):
    cubic_runs(run_dir, -11.0)
    cubic_run(run_dir, "two_tone_floor.raw", HIGH_DBM, -a3_for(-11.0), second=0.0)
    assert two_tone.main(["two_tone.py"]) == 1


# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["two_tone_low.raw", "two_tone_high.raw",
                                  "two_tone_floor.raw"])
def test_missing_run_fails(run_dir, name):
    cubic_runs(run_dir, -11.0)
    (run_dir / name).unlink()
    assert two_tone.main(["two_tone.py"]) == 1


def test_cut_short_raw_fails(run_dir):
    cubic_runs(run_dir, -11.0)
    data = (run_dir / "two_tone_high.raw").read_bytes()
    (run_dir / "two_tone_high.raw").write_bytes(data[:len(data) // 2])
    assert two_tone.main(["two_tone.py"]) == 1


def test_text_in_place_of_raw_fails(run_dir):
    cubic_runs(run_dir, -11.0)
    (run_dir / "two_tone_low.raw").write_text("Error: no such vector\n")
    assert two_tone.main(["two_tone.py"]) == 1


def test_missing_vector_fails(run_dir):
    cubic_runs(run_dir, -11.0)
    time = run_time()
    write_raw(run_dir / "two_tone_low.raw", {"time": time, "v(source)": np.sin(time)})
    assert two_tone.main(["two_tone.py"]) == 1


def test_not_finite_output_fails(run_dir):
    cubic_runs(run_dir, -11.0)
    time = run_time()
    output = np.where(time > 200e-9, np.nan, 0.0)
    source = emf(LOW_DBM) * (np.sin(2 * np.pi * FIRST_HZ * time)
                             + np.sin(2 * np.pi * SECOND_HZ * time))
    write_raw(run_dir / "two_tone_low.raw", {"time": time, "v(source)": source,
                                             "v(rfout)": output})
    assert two_tone.main(["two_tone.py"]) == 1


def test_run_cut_short_of_the_settling_fails(run_dir, monkeypatch):
    monkeypatch.setattr(two_tone, "SETTLE_S", 1.5e-6)
    cubic_runs(run_dir, -11.0)
    with pytest.raises(two_tone.measure.MeasureError, match="short of 1500 ns"):
        figures_of(run_dir)


def test_run_without_a_whole_beat_fails(run_dir):
    cubic_runs(run_dir, -11.0)
    cubic_run(run_dir, "two_tone_high.raw", HIGH_DBM, -a3_for(-11.0), stop=240e-9)
    assert two_tone.main(["two_tone.py"]) == 1


def test_levels_in_the_wrong_files_fail(run_dir):
    cubic_runs(run_dir, -11.0)
    os.replace(run_dir / "two_tone_low.raw", run_dir / "held.raw")
    os.replace(run_dir / "two_tone_high.raw", run_dir / "two_tone_low.raw")
    os.replace(run_dir / "held.raw", run_dir / "two_tone_high.raw")
    assert two_tone.main(["two_tone.py"]) == 1


@pytest.mark.parametrize("low_dbm, high_dbm", [(HIGH_DBM, LOW_DBM), (LOW_DBM, LOW_DBM + 0.5)])
def test_levels_out_of_order_fail(run_dir, low_dbm, high_dbm):
    a3 = -a3_for(-11.0)
    cubic_run(run_dir, "two_tone_low.raw", low_dbm, a3)
    cubic_run(run_dir, "two_tone_high.raw", high_dbm, a3)
    cubic_run(run_dir, "two_tone_floor.raw", low_dbm, a3, second=0.0)
    assert two_tone.main(["two_tone.py"]) == 1


def test_unequal_tones_fail(run_dir):
    cubic_runs(run_dir, -11.0)
    cubic_run(run_dir, "two_tone_low.raw", LOW_DBM, -a3_for(-11.0), second=10 ** (-1 / 20))
    assert two_tone.main(["two_tone.py"]) == 1


def test_post_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert two_tone.main(["two_tone.py"]) == 2


@pytest.mark.parametrize("spacing", [None, "", "ten", "nan", "0", "-1e7", "6e8"])
def test_missing_or_garbled_spacing_fails(run_dir, monkeypatch, spacing):
    cubic_runs(run_dir, -11.0)
    if spacing is None:
        monkeypatch.delenv("SIGNOFF_SPACING")
    else:
        monkeypatch.setenv("SIGNOFF_SPACING", spacing)
    assert two_tone.main(["two_tone.py"]) == 1


def test_spacing_is_read_as_given():
    assert two_tone.spacing_from("1000000.0") == 1e6
    assert two_tone.spacing_from("1e7") == 1e7
    bins = two_tone.tones(FIRST_HZ, 1e6)
    assert bins == {"first": 1.000e9, "second": 1.001e9, "below": 0.999e9, "above": 1.002e9}
