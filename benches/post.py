# ------------------------------------------------------------------------------
# post.py
# Post scripts of the macro's benches
# ------------------------------------------------------------------------------
"""Run as `python3 benches/post.py BENCH` from the project root, after the
bench's deck has run in $SIGNOFF_DIR. Prints the bench's figures as
`name = value`, and exits non-zero when anything it needs is missing."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TOP_FILE = "cells/lna_top.sp"
TOP_CONNECTIONS = ["vdd", "vref", "en", "rfin", "rfout", "0"]

BAND = (0.3e9, 3e9)
RIPPLE_BAND = (1e6, 100e6)
SOURCE_OHM = 50.0

CARRIER_HZ = 1e9
SOURCE_DBM = -40.0
STRONG_DBM = -20.0
SETTLE_DB = 0.5
FINAL_WINDOW_S = 200e-9
SETTLED_WINDOW_S = 2e-6
EDGE_GUARD_S = 10e-9
WAKE_WINDOW_S = 1e-6
# VREG fell below 0.1 V within 100 ns of EN falling in the wake runs at tt and
# ff_hot, so 200 ns holds the whole power-down edge
POWER_DOWN_WINDOW_S = 200e-9
# The PTAT cell's emitter node carries its current over RPTAT
BIAS_NODE = "v(xdut.xcore.ne)"


def source_amplitude(dbm, ohm=SOURCE_OHM):
    """Open-circuit amplitude of a source whose available power is dbm."""
    watts = 10 ** (dbm / 10) * 1e-3
    return (8 * ohm * watts) ** 0.5


def power_down_end(fall, following):
    """End of the window that holds the power-down edge after EN falls."""
    stop = fall + POWER_DOWN_WINDOW_S
    if stop > following * (1 + 1e-12):
        raise measure.MeasureError(
            f"the power-down window after EN falls at {fall * 1e9:.1f} ns ends "
            f"past {following * 1e9:.1f} ns")
    return stop


def macro_hbts(run_dir, root="."):
    with open(os.path.join(run_dir, "cells.spice")) as handle:
        cells = handle.read()
    with open(os.path.join(root, TOP_FILE)) as handle:
        top = handle.read()
    return measure.hbt_terminals(cells + "\n" + top, "lna_top", "xdut", TOP_CONNECTIONS)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def sparam(run_dir):
    data = measure.read_wrdata(os.path.join(run_dir, "sp.txt"))
    frequency = np.real(measure.column(data, "frequency"))
    s11 = measure.column(data, "s_1_1")
    s21 = measure.column(data, "s_2_1")
    s12 = measure.column(data, "s_1_2")
    s22 = measure.column(data, "s_2_2")

    operating = measure.read_raw(os.path.join(run_dir, "op.raw"))
    mu = measure.edwards_sinsky_mu(s11, s12, s21, s22)
    return {
        "s21_min_db": float(np.min(measure.db20(measure.band(frequency, s21, *BAND)))),
        "s11_max_db": float(np.max(measure.db20(measure.band(frequency, s11, *BAND)))),
        "mu_min": float(np.min(mu)),
        "mu_min_mhz": float(frequency[np.argmin(mu)]) / 1e6,
        "vce_max_v": measure.vce_max(macro_hbts(run_dir), operating),
    }


def noise(run_dir):
    data = measure.read_wrdata(os.path.join(run_dir, "noise.txt"))
    frequency = np.real(measure.column(data, "frequency"))
    density = measure.column(data, "inoise_spectrum")
    figure = measure.noise_figure_db(measure.band(frequency, density, *BAND), SOURCE_OHM)
    return {"nf_max_db": float(np.max(figure))}


def ripple(run_dir):
    data = measure.read_wrdata(os.path.join(run_dir, "ripple.txt"))
    frequency = np.real(measure.column(data, "frequency"))
    output = measure.column(data, "v(rfout)")
    supply = measure.column(data, "v(vdd)")
    ratio = measure.band(frequency, output / supply, *RIPPLE_BAND)
    return {"rejection_min_db": float(np.min(-measure.db20(ratio)))}


def wake(run_dir, raw_name="wake.raw", source_dbm=SOURCE_DBM, bias_error=True):
    vectors = measure.read_raw(os.path.join(run_dir, raw_name))
    time = measure.column(vectors, "time")
    enable = measure.column(vectors, "v(en)")
    supply = measure.column(vectors, "v(vdd)")
    half = float(np.max(supply)) / 2

    rise = measure.first_rising_edge(time, enable, half)
    fall = measure.first_falling_edge(time, enable, half, after=rise)
    start = fall - FINAL_WINDOW_S
    power_down_end(fall, time[-1])

    centres, gains = measure.cycle_gain_db(
        time, measure.column(vectors, "v(rfout)"), CARRIER_HZ,
        source_amplitude(source_dbm), 0.0, fall)
    final = float(np.mean(gains[centres > start]))
    settle = measure.settling_time(centres, gains, final, SETTLE_DB, rise, 1 / CARRIER_HZ)

    rail = measure.column(vectors, "v(xdut.vreg)")
    supply_current = -measure.column(vectors, "i(vdd)")
    power = measure.window_mean(time, supply * supply_current, start, fall)
    figures = {
        "gain_db": final,
        "t_wake_ns": settle * 1e9,
        "vce_max_v": measure.vce_max(macro_hbts(run_dir), vectors),
        "vreg_v": measure.window_mean(time, rail, start, fall),
        "vreg_peak_v": measure.window_max(time, rail, rise, fall),
        "p_active_mw": power * 1e3,
    }
    # The bias error is judged after the wake-up limit, so only the wake bench,
    # whose EN stays high well past it, reads it
    if bias_error:
        figures["bias_error_pct"] = measure.settled_error_pct(
            time, measure.column(vectors, BIAS_NODE), start, fall, rise + WAKE_WINDOW_S)
    return figures


def wake_strong(run_dir):
    figures = wake(run_dir, "wake_strong.raw", STRONG_DBM, bias_error=False)
    return {name: figures[name] for name in ("gain_db", "vce_max_v", "vreg_v")}


def wake_mismatch(run_dir):
    # The 50 ps step reads the gain about 0.08 dB low, so only the headroom
    figures = wake(run_dir, "wake_mismatch.raw", bias_error=False)
    return {"vce_max_v": figures["vce_max_v"]}


def power_down(run_dir):
    vectors = measure.read_raw(os.path.join(run_dir, "power_down.raw"))
    time = measure.column(vectors, "time")
    enable = measure.column(vectors, "v(en)")
    supply = measure.column(vectors, "v(vdd)")
    current = -measure.column(vectors, "i(vdd)")
    half = float(np.max(supply)) / 2

    rise = measure.first_rising_edge(time, enable, half)
    fall = measure.first_falling_edge(time, enable, half, after=rise)
    if fall + 2 * SETTLED_WINDOW_S > time[-1]:
        raise measure.MeasureError("run ends before the current settles after the pulse")
    before = measure.window_mean(time, current, rise - EDGE_GUARD_S - SETTLED_WINDOW_S,
                                 rise - EDGE_GUARD_S)
    after = measure.window_mean(time, current, time[-1] - SETTLED_WINDOW_S, time[-1])
    return {"i_pd_ua": max(before, after) * 1e6}


def power_up(run_dir):
    # The final window must start after the supply ramp has ended, so that a
    # run cut short never passes for a settled rail.
    final_window_s = 1e-6
    vectors = measure.read_raw(os.path.join(run_dir, "power_up.raw"))
    time = measure.column(vectors, "time")
    supply = measure.column(vectors, "v(vdd)")
    rail = measure.column(vectors, "v(xdut.vreg)")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(rail))):
        raise measure.MeasureError("supply or rail not finite")

    start = time[-1] - final_window_s
    top = float(np.max(supply))
    if top <= 0 or np.any(supply[time >= start] < 0.999 * top):
        raise measure.MeasureError("supply still ramping in the final window")
    return {
        "vreg_peak_v": float(np.max(rail)),
        "vreg_final_v": measure.window_mean(time, rail, start, time[-1]),
        "vce_max_v": measure.vce_max(macro_hbts(run_dir), vectors),
    }

BENCHES = {
    "sparam": sparam,
    "noise": noise,
    "ripple": ripple,
    "wake": wake,
    "wake_strong": wake_strong,
    "wake_mismatch": wake_mismatch,
    "power_down": power_down,
    "power_up": power_up,
}


def run(argv, benches, program):
    """Prints the figures of the bench named in argv, read from $SIGNOFF_DIR."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {program} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](run_dir)
    except (measure.MeasureError, OSError) as error:
        print(f"{program} {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run(argv, BENCHES, "post.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
