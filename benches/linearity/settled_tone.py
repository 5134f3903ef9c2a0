# ------------------------------------------------------------------------------
# settled_tone.py
# Cubic of the whole macro from settled single tones
# ------------------------------------------------------------------------------
"""Command bench, run by signoff at each corner from the project root.

The whole macro takes a 1 GHz tone from a 50 ohm source at three levels, and
the fundamental is read once the bias network has settled to the tone. The
cubic G(A) = G0 (1 + k A^2) fitted to them gives the input IP3 and the 1 dB
compression point with the bias following the tone.
"""

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "..", "model"))
import lna_model  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402

# The slowest bias node is T1's base, fed through RB1 and loaded by Cin and by
# CF times the loop gain: 157 ns at tt and 222 ns at ss_cold from its
# impedance, and a step there falls to 1/e^5 only after 1.42 us at ss_cold.
# The regulator recovers from a load step with 130 to 230 ns. Hence 1.5 us
# before the window. A 10 ps step at reltol=1e-6 gave the same IIP3 within
# 0.01 dB as a 1 ps step, and a 20 ps step did not.
STEP = "10p"
SETTLE_S = 1.5e-6
WINDOW_S = (SETTLE_S, SETTLE_S + 15e-9)

# Three levels 9 dB apart span the range of the model bench's cubic
LEVELS_DBM = [-50.0, -41.0, -32.0]

TONE = """save v(rfout)
tran {step} {stop} {start} {step}
wrdata {name}.txt v(rfout)"""


def settled_tones(context):
    """Fundamental gain of the whole macro at each level, read after the bias
    network has settled to the tone."""
    start, stop = WINDOW_S
    amplitudes, gains = [], []
    for index, level in enumerate(LEVELS_DBM):
        amplitude = model_bench.tone_amplitude(level)
        name = f"settled_tone_{index}"
        ports = model_bench.TONE_PORTS.format(amplitude=f"{amplitude:.6g}",
                                              frequency=f"{model_bench.TEST_HZ:.6g}")
        analysis = TONE.format(step=STEP, stop=f"{stop:.6g}", start=f"{start - 1e-9:.6g}",
                               name=name)
        deck = model_bench.macro_deck(context, f"tone_{index}", ports, analysis,
                                      options=".options method=gear reltol=1e-6")
        model_bench.simulate(context["run_dir"], name, deck, [f"{name}.txt"])
        amplitudes.append(amplitude)
        gains.append(model_bench.read_tone(context["run_dir"], name, amplitude, start, stop))
    return np.array(amplitudes), np.array(gains)


def figures(amplitudes, gains):
    """Intercept and compression of the fitted cubic, and the small-signal gain
    into the matched load (twice the gain from the EMF)."""
    cubic = lna_model.fit_cubic(amplitudes, gains)
    values = {
        "iip3_dbm": cubic.iip3_dbm(),
        "gain_db": 20 * math.log10(2 * abs(gains[int(np.argmin(amplitudes))])),
    }
    # an expanding cubic has no compression point, and says so
    try:
        values["p1db_dbm"] = cubic.p1db_dbm()
    except lna_model.ModelError:
        values["expanding"] = 1.0
    return values


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run_dir and header and netlist):
        print("settled_tone.py: SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST not set",
              file=sys.stderr)
        return 2

    try:
        context = {"run_dir": run_dir, "header": model_bench.read(header),
                   "cells": model_bench.read(netlist),
                   "top": model_bench.read(model_bench.TOP_FILE),
                   "settled": model_bench.read(model_bench.SETTLED_FILE)}
        values = figures(*settled_tones(context))
    except (model_bench.BenchError, OSError, measure.MeasureError,
            lna_model.ModelError) as error:
        print(f"settled_tone.py: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
