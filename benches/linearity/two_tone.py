# ------------------------------------------------------------------------------
# two_tone.py
# Two-tone intercept of the macro at 1 GHz
# ------------------------------------------------------------------------------
"""Run as `python3 benches/linearity/two_tone.py` from the project root, after
the two_tone deck has run in $SIGNOFF_DIR with the tone spacing in
$SIGNOFF_SPACING. Prints the figures as `name = value` and exits non-zero
when anything it needs is missing.

Powers are per tone, the input as available power from the 50 ohm source and
the output as power into the 50 ohm load. The intercept of each side is
IIP3 = Pin + (Pfund - PIM3) / 2, taken with the tone next to the product:
"below" pairs 1 GHz with its product one spacing below, "above" pairs
1 GHz plus the spacing with the product one spacing above that.
iip3_low_dbm and iip3_high_dbm are the worse (lower) side at each drive
level, and iip3_dbm is that of the lower level.
floor_dbm is the larger output at the two product bins with the first tone
alone at the lower level, and floor_margin_db is the smaller product of the
lower level above it.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402

FIRST_HZ = 1.000e9
SETTLE_S = 1.5e-6
GRID_S = 10e-12
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

TONE_MATCH_DB = 0.1
LEVEL_STEP_MIN_DB = 1.0
ABSENT_TONE_DBC = -60.0

RUNS = {"low": "two_tone_low.raw", "high": "two_tone_high.raw", "floor": "two_tone_floor.raw"}
SIDES = ("below", "above")


# ------------------------------------------------------------------------------
# Spectrum on exact bins
# ------------------------------------------------------------------------------


def tones(first_hz, spacing_hz):
    """Bins of both tones and of their third-order products."""
    second_hz = first_hz + spacing_hz
    return {"first": first_hz, "second": second_hz,
            "below": 2 * first_hz - second_hz, "above": 2 * second_hz - first_hz}


def spacing_from(text):
    if text is None:
        raise measure.MeasureError("SIGNOFF_SPACING is not set")
    try:
        spacing = float(text)
    except ValueError:
        raise measure.MeasureError(f"spacing {text!r} unparsed") from None
    if not (math.isfinite(spacing) and 0 < spacing < FIRST_HZ / 2):
        raise measure.MeasureError(f"spacing {text!r} out of range")
    return spacing


def resample(time, values, grid):
    """Cubic (four-point Lagrange) interpolation onto the grid.

    Linear interpolation of a 1 GHz tone on 10 ps steps is off by up to 5e-4
    of its amplitude between points, and ngspice's steps are not all on the
    grid.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time not strictly rising")
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise measure.MeasureError("grid outside the run")
    first = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, time.size - 4)
    nodes = [time[first + k] for k in range(4)]
    result = np.zeros_like(grid)
    for k in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != k:
                weight *= (grid - nodes[m]) / (nodes[k] - nodes[m])
        result += weight * values[first + k]
    return result


def analysis_window(time, beat_s):
    """Start and length of the whole beat periods after the settling time."""
    if time[0] > SETTLE_S:
        raise measure.MeasureError("run starts after the settling time")
    periods = math.floor((time[-1] - SETTLE_S) / beat_s + 1e-6)
    if periods < 1:
        raise measure.MeasureError(
            f"run ends at {time[-1] * 1e9:.4g} ns, short of {SETTLE_S * 1e9:.4g} ns "
            f"and one {beat_s * 1e9:.4g} ns beat period")
    return SETTLE_S, periods * beat_s


def amplitudes(time, values, frequencies, beat_s):
    """Peak amplitude of each frequency over the window, which must hold a
    whole number of its cycles."""
    start, length = analysis_window(time, beat_s)
    points = int(round(length / GRID_S))
    grid = start + np.arange(points) * GRID_S
    samples = resample(time, values, grid)
    found = {}
    for name, frequency in frequencies.items():
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6:
            raise measure.MeasureError(f"{frequency:g} Hz is not on a bin of the window")
        phasor = np.exp(-2j * np.pi * frequency * grid)
        found[name] = 2 * abs(np.sum(samples * phasor)) / points
    return found


def available_dbm(amplitude, ohm=SOURCE_OHM):
    """Available power of a source whose open-circuit peak amplitude is given."""
    if amplitude <= 0:
        raise measure.MeasureError("zero amplitude at a bin")
    return 10 * math.log10(amplitude ** 2 / (8 * ohm) / 1e-3)


def delivered_dbm(amplitude, ohm=LOAD_OHM):
    if amplitude <= 0:
        raise measure.MeasureError("zero amplitude at a bin")
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def read_run(run_dir, name, bins):
    vectors = measure.read_raw(os.path.join(run_dir, RUNS[name]))
    time = np.real(measure.column(vectors, "time"))
    source = np.real(measure.column(vectors, "v(source)"))
    output = np.real(measure.column(vectors, "v(rfout)"))
    for vector in (time, source, output):
        if not np.all(np.isfinite(vector)):
            raise measure.MeasureError(f"{RUNS[name]}: values not finite")
    beat_s = 1 / abs(bins["second"] - bins["first"])
    return amplitudes(time, source, bins, beat_s), amplitudes(time, output, bins, beat_s)


# ------------------------------------------------------------------------------
# One drive level
# ------------------------------------------------------------------------------

def level(run_dir, name, bins):
    source, output = read_run(run_dir, name, bins)
    if min(source["first"], source["second"]) <= 0:
        raise measure.MeasureError(f"{RUNS[name]}: a tone is missing")
    pin = {"below": available_dbm(source["first"]), "above": available_dbm(source["second"])}
    if abs(pin["below"] - pin["above"]) > TONE_MATCH_DB:
        raise measure.MeasureError(
            f"{RUNS[name]}: tones of {pin['below']:.3f} and {pin['above']:.3f} dBm differ")
    fund = {"below": delivered_dbm(output["first"]), "above": delivered_dbm(output["second"])}
    im3 = {side: delivered_dbm(output[side]) for side in SIDES}
    iip3 = {side: pin[side] + (fund[side] - im3[side]) / 2 for side in SIDES}
    return {"pin": pin, "fund": fund, "im3": im3, "iip3": iip3}


def floor_dbm(run_dir, low, bins):
    """Highest output at the product bins with the first tone alone."""
    source, output = read_run(run_dir, "floor", bins)
    if source["first"] <= 0:
        raise measure.MeasureError(f"{RUNS['floor']}: the first tone is missing")
    if abs(available_dbm(source["first"]) - low["pin"]["below"]) > TONE_MATCH_DB:
        raise measure.MeasureError(f"{RUNS['floor']}: first tone not at the lower level")
    if source["second"] > source["first"] * 10 ** (ABSENT_TONE_DBC / 20):
        raise measure.MeasureError(f"{RUNS['floor']}: the second tone is present")
    return max(delivered_dbm(output[side]) for side in SIDES)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def furthest(values, target):
    return max(values, key=lambda value: abs(value - target))


def two_tone(run_dir, spacing_hz):
    bins = tones(FIRST_HZ, spacing_hz)
    low = level(run_dir, "low", bins)
    high = level(run_dir, "high", bins)
    step = {side: high["pin"][side] - low["pin"][side] for side in SIDES}
    if min(step.values()) < LEVEL_STEP_MIN_DB:
        raise measure.MeasureError(
            f"the higher level is not {LEVEL_STEP_MIN_DB:g} dB above the lower one")

    im3_slopes = {side: (high["im3"][side] - low["im3"][side]) / step[side]
                  for side in SIDES}
    fund_slopes = {side: (high["fund"][side] - low["fund"][side]) / step[side]
                   for side in SIDES}
    floor = floor_dbm(run_dir, low, bins)
    return {
        "iip3_dbm": min(low["iip3"].values()),
        "iip3_low_dbm": min(low["iip3"].values()),
        "iip3_high_dbm": min(high["iip3"].values()),
        "iip3_below_dbm": low["iip3"]["below"],
        "iip3_above_dbm": low["iip3"]["above"],
        "im3_slope": furthest(im3_slopes.values(), 3.0),
        "fund_slope": furthest(fund_slopes.values(), 1.0),
        "pin_low_dbm": low["pin"]["below"],
        "pin_high_dbm": high["pin"]["below"],
        "gain_db": low["fund"]["below"] - low["pin"]["below"],
        "im3_low_dbm": max(low["im3"].values()),
        "floor_dbm": floor,
        "floor_margin_db": min(low["im3"].values()) - floor,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: two_tone.py", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("two_tone.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = two_tone(run_dir, spacing_from(os.environ.get("SIGNOFF_SPACING")))
    except (measure.MeasureError, OSError) as error:
        print(f"two_tone.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
