# ------------------------------------------------------------------------------
# crossing_post.py
# Post scripts of the crossing and stress benches
# ------------------------------------------------------------------------------
"""Run as `python3 benches/crossings/crossing_post.py BENCH` from the project
root, after the bench's deck has run in $SIGNOFF_DIR. Prints the figures as
`name = value` and exits non-zero when anything it needs is missing."""

import math
import os
import sys

import numpy as np

BENCHES_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, BENCHES_DIR)
import measure  # noqa: E402
import post  # noqa: E402

LEVEL_VARIABLE = "SIGNOFF_PIN_DBM"
LEVEL_TOLERANCE = 0.01
SUPPLY_SETTLED = 0.99
IDLE_SETTLED = 0.999
IDLE_GUARD_S = 1e-6


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def source_level_dbm(environment=None):
    environment = os.environ if environment is None else environment
    text = environment.get(LEVEL_VARIABLE)
    if text is None:
        raise measure.MeasureError(f"{LEVEL_VARIABLE} is not set")
    try:
        level = float(text)
    except ValueError:
        raise measure.MeasureError(f"{LEVEL_VARIABLE} is not a number: {text!r}") from None
    if not math.isfinite(level) or not -80.0 <= level <= 10.0:
        raise measure.MeasureError(f"{LEVEL_VARIABLE} out of range: {level:g}")
    return level


def check_source(vectors, source_dbm):
    """Fail unless the saved source swings as the stated level says."""
    source = np.real(measure.column(vectors, "v(source)"))
    amplitude = (float(np.max(source)) - float(np.min(source))) / 2
    expected = post.source_amplitude(source_dbm)
    if abs(amplitude / expected - 1) > LEVEL_TOLERANCE:
        raise measure.MeasureError(
            f"source swings {amplitude * 1e3:.4g} mV, {source_dbm:g} dBm is "
            f"{expected * 1e3:.4g} mV")


def crossings(time, signal, threshold):
    """Times of every rising and every falling crossing of a threshold."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(np.real(signal), dtype=float)
    above = signal >= threshold
    rising = []
    falling = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        a, b = signal[index], signal[index + 1]
        share = (threshold - a) / (b - a)
        moment = float(time[index] + share * (time[index + 1] - time[index]))
        (rising if b > a else falling).append(moment)
    return rising, falling


def settled_from(time, supply, share):
    """First time the supply reaches a share of its final level."""
    supply = np.real(supply)
    final = float(supply[-1])
    if final <= 0:
        raise measure.MeasureError("supply not positive at the end of the run")
    if supply[0] >= share * final:
        return float(time[0])
    return measure.first_rising_edge(time, supply, share * final)


def precharge_figures(vectors, time, threshold, falling):
    """PRE's level as EN first falls, and the time of PRE's last fall."""
    precharge = np.real(measure.column(vectors, "v(xdut.pre)"))
    _, precharge_falls = crossings(time, precharge, threshold)
    if not precharge_falls:
        raise measure.MeasureError("PRE never falls")
    return {
        "pre_at_first_fall_v": float(np.interp(falling[0], time, precharge)),
        "t_pre_end_ns": precharge_falls[-1] * 1e9,
    }


def last_burst(time, enable, threshold):
    """The last EN rise and the fall that ends it."""
    rising, falling = crossings(time, enable, threshold)
    if not rising:
        raise measure.MeasureError("EN never rises")
    rise = rising[-1]
    later = [moment for moment in falling if moment > rise]
    if not later:
        raise measure.MeasureError("EN does not fall after its last rise")
    return rise, later[0], rising, falling


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def wake_level(run_dir, environment=None):
    level = source_level_dbm(environment)
    vectors = measure.read_raw(os.path.join(run_dir, "wake_level.raw"))
    check_source(vectors, level)
    figures = post.wake(run_dir, "wake_level.raw", level, bias_error=False)
    return {name: figures[name] for name in ("gain_db", "t_wake_ns", "vce_max_v", "vreg_v")}


def wake_stress(run_dir):
    vectors = measure.read_raw(os.path.join(run_dir, "wake_stress.raw"))
    check_source(vectors, post.SOURCE_DBM)
    time = np.real(measure.column(vectors, "time"))
    supply = np.real(measure.column(vectors, "v(vdd)"))
    rail = np.real(measure.column(vectors, "v(xdut.vreg)"))

    # Wake-up counts from the later of the last EN rise and the supply
    # settling, since no gain can settle on a rail that is still ramping.
    half = float(np.max(supply)) / 2
    rise, fall, _, falling = last_burst(time, measure.column(vectors, "v(en)"), half)
    start = max(rise, settled_from(time, supply, SUPPLY_SETTLED))
    final_start = fall - post.FINAL_WINDOW_S
    if final_start <= start:
        raise measure.MeasureError("EN falls before a final window after wake-up")

    centres, gains = measure.cycle_gain_db(
        time, measure.column(vectors, "v(rfout)"), post.CARRIER_HZ,
        post.source_amplitude(post.SOURCE_DBM), 0.0, fall)
    final = float(np.mean(gains[centres > final_start]))
    settle = measure.settling_time(centres, gains, final, post.SETTLE_DB, start,
                                   1 / post.CARRIER_HZ)
    return {
        "gain_db": final,
        "t_wake_ns": settle * 1e9,
        "vce_max_v": measure.vce_max(post.macro_hbts(run_dir), vectors),
        "vreg_v": measure.window_mean(time, rail, final_start, fall),
        "vreg_peak_v": float(np.max(rail)),
        "bias_error_pct": measure.settled_error_pct(
            time, measure.column(vectors, post.BIAS_NODE), final_start, fall,
            start + post.WAKE_WINDOW_S),
        **precharge_figures(vectors, time, half, falling),
    }


def power_down_stress(run_dir):
    vectors = measure.read_raw(os.path.join(run_dir, "power_down_stress.raw"))
    time = np.real(measure.column(vectors, "time"))
    supply = np.real(measure.column(vectors, "v(vdd)"))
    current = -np.real(measure.column(vectors, "i(vdd)"))

    # The idle windows are the standard bench's, around the last burst, and
    # each must see a settled supply with EN low since any earlier burst.
    half = float(np.max(supply)) / 2
    rise, fall, _, falling = last_burst(time, measure.column(vectors, "v(en)"), half)
    before_start = rise - post.EDGE_GUARD_S - post.SETTLED_WINDOW_S
    earlier = [moment for moment in falling if moment < rise]
    if before_start < settled_from(time, supply, IDLE_SETTLED):
        raise measure.MeasureError("supply not settled before the last burst")
    if earlier and before_start < earlier[-1] + IDLE_GUARD_S:
        raise measure.MeasureError("idle window before the last burst too close to the one before")
    if fall + 2 * post.SETTLED_WINDOW_S > time[-1]:
        raise measure.MeasureError("run ends before the current settles after the burst")

    before = measure.window_mean(time, current, before_start, rise - post.EDGE_GUARD_S)
    after = measure.window_mean(time, current, time[-1] - post.SETTLED_WINDOW_S, time[-1])
    return {
        "i_pd_ua": max(before, after) * 1e6,
        "vce_max_v": measure.vce_max(post.macro_hbts(run_dir), vectors),
        "vreg_peak_v": float(np.max(np.real(measure.column(vectors, "v(xdut.vreg)")))),
        **precharge_figures(vectors, time, half, falling),
    }


BENCHES = {
    "wake_level": wake_level,
    "wake_stress": wake_stress,
    "power_down_stress": power_down_stress,
}


def main(argv):
    return post.run(argv, BENCHES, "crossing_post.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
