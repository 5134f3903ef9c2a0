# ------------------------------------------------------------------------------
# model.py
# Model bench: block runs, the model, and the macro
# ------------------------------------------------------------------------------
"""Command bench, run by signoff at each corner from the project root.

The regulator and the feedback pair are simulated alone, the behavioural
model is built from their results, and the whole macro is simulated at the
same corner for the model's gain error at 1 GHz. Writes model.json in
$SIGNOFF_DIR for the datasheet's curves.
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np
import skrf

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import lna_model  # noqa: E402
import measure  # noqa: E402

TOP_FILE = "cells/lna_top.sp"
SETTLED_FILE = "benches/settled.inc"
CORE_SETTLED_FILE = "benches/core_settled.inc"

# FB over VREG at the regulator's divider
FEEDBACK_RATIO = 0.6

TEST_HZ = 1e9
BAND_HZ = (0.3e9, 3e9)
SP_SWEEP = "dec 40 100meg 10g"
NOISE_SWEEP = "dec 10 0.3g 3g"
RIPPLE_SWEEP = "dec 20 1meg 100meg"

# mixer after the LNA in the datasheet's cascade
MIXER_NF_DB = 10.0
MIXER_GAIN_DB = 6.0

# Source cases of the noise fit: series resistance, then a series element.
# The reactances span both signs over the band so that Yopt is well placed.
NOISE_SOURCES = [
    ("r50", 50.0, None),
    ("r25", 25.0, None),
    ("r100", 100.0, None),
    ("r50_l4n", 50.0, ("L", 4e-9)),
    ("r50_c4p", 50.0, ("C", 4e-12)),
    ("r25_l2n", 25.0, ("L", 2e-9)),
]

# Drive levels of the cubic's single tones on the pair, available power from
# 50 ohm. They stay 10 dB or more below the compression point, because the
# pair clips hard at slow and cold and a fifth-order term there would pull
# the cubic towards expansion. The window closes 30 ns after the tone starts,
# long before the bias network (T1's base settles in about 1 us) can follow
# it, so the cubic is the pair's own with its bias held at the operating
# point. The settled runs of the whole macro, in which the bias follows the
# tone, take about 12 minutes each and are a record of their own (make
# settled_tone).
TONE_DBM = [-50.0, -44.0, -40.0, -36.0, -32.0]
# further levels for the pair's own compression point on transistors
COMPRESSION_DBM = [-29.0, -26.0, -23.0, -20.0, -17.0]
# A 10 ps step read IIP3 and both compression points within 0.012 dB of a
# 1 ps step at tt, in a sixth of the time.
TONE_STEP = "10p"
TONE_STOP_S = 30e-9
TONE_WINDOW_S = (15e-9, 30e-9)

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

CONTROL_START = """.control
set wr_vecnames
set wr_singlescale
option numdgt=10
"""

REGULATOR_DECK = """* model_regulator: the regulator alone, with the pair's DC current
{header}
{cells}

*--- fixture -------------------------------------------------------------------
* ENA rides on VDD33 and PRE is low, as the control block holds them once awake
VDD    vdd   0    dc {{vdd}} ac 1
VREFS  vref  0    {{vref}}
VENA   ena   vdd  0
VPRE   pre   0    0
XEA    vdd fb vref gate ena pre 0  ldo_error_amp
XOUT   vdd gate vreg fb ena pre 0  ldo_output_stage
CWIRE  vreg  0    60f
ILOAD  vreg  0    dc {load_a}
IINJ   0     vreg dc 0 ac 0
.nodeset v(vreg)=2.0 v(fb)=1.2

{control}
op
let vreg_dc = v(vreg)
echo "model_vreg_v = $&vreg_dc"
ac {sweep}
wrdata regulator_open.txt v(vreg)
alter @vdd[acmag] = 0
alter @iinj[acmag] = 1
ac {sweep}
wrdata regulator_output.txt v(vreg)
.endc
.end
"""

PAIR_DECK = """* model_pair_{name}: the feedback pair alone on a regulated rail
{header}
{cells}

*--- fixture -------------------------------------------------------------------
VREG   vreg   0  dc {vreg_v}{supply_ac}
VFAST  fast   0  0
{ports}
XCORE  vreg   rfin   rfout  fast  0  lna_core

{core_settled}
{options}

{control}
{analysis}
.endc
.end
"""

PAIR_OP = """op
let pair_current = -i(vreg)
echo "model_pair_current_a = $&pair_current"
"""

PAIR_SUPPLY = """ac {sweep}
wrdata pair_supply.txt v(rfout) i(vreg)"""

# source noise is added at 290 K in the model, so the source is noiseless
PAIR_NOISE_PORTS = """VSRC   src    0  dc 0 ac 1
RSRC   src    n1  {ohm} noisy=0
{series}
RLOAD  rfout  0  50 noisy=0"""

TONE_PORTS = """VSRC   src    0  dc 0 sin(0 {amplitude} {frequency})
RSRC   src    rfin  50
RLOAD  rfout  0  50"""

PAIR_TONE = """tran {step} {stop} 0 {step}
wrdata {name}.txt v(rfout)"""

MACRO_DECK = """* model_macro_{name}: the whole macro at the same corner
{header}
{cells}
{top}

*--- fixture -------------------------------------------------------------------
VDD    vdd      0  dc {{vdd}}{supply_ac}
VREFS  vref     0  {{vref}}
VEN    en_drive 0  {{vdd}}
REN    en_drive en 100
{ports}
CPADI  rfin     0  100f
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

{settled}
{options}

{control}
{analysis}
.endc
.end
"""

MACRO_RIPPLE = """ac {sweep}
wrdata macro_ripple.txt v(rfout)"""

MACRO_NOISE_PORTS = """VS     source   0  dc 0 ac 1
RS     source   rfin 50 noisy=0
RL     rfout    0  50 noisy=0"""

# ports and analyses that the pair's decks and the macro's share
SP_PORTS = """VP1    rfin     0  dc 0 ac 1 portnum 1 z0 50
VP2    rfout    0  dc 0 ac 1 portnum 2 z0 50"""

SP = """sp {sweep}
wrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2"""

TERMINATED = """RS     rfin     0  50
RL     rfout    0  50"""

NOISE = """noise v(rfout) {source} {sweep}
setplot noise1
wrdata {name}.txt inoise_spectrum"""


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read(path):
    with open(path) as handle:
        return handle.read()


def simulate(run_dir, name, deck, outputs):
    """Run one deck in the run folder, and return its log."""
    for output in outputs:
        path = os.path.join(run_dir, output)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(run_dir, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    # No time limit of its own: a run's length depends on the machine's load,
    # and signoff's time-out of the bench ends a run that hangs, as a failure.
    run = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=run_dir)
    log = read(os.path.join(run_dir, f"{name}.log"))
    if run.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    for output in outputs:
        if not os.path.exists(os.path.join(run_dir, output)):
            raise BenchError(f"{name}: {output} not written")
    return log


def logged_value(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} unparsed") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} not finite")
    return value


def network(path):
    data = measure.read_wrdata(path)
    frequency = np.real(measure.column(data, "frequency"))
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for col in (1, 2):
            s[:, row - 1, col - 1] = measure.column(data, f"s_{row}_{col}")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def source_admittance(frequency_hz, ohm, series):
    impedance = np.full(frequency_hz.size, ohm, dtype=complex)
    omega = 2 * np.pi * frequency_hz
    if series and series[0] == "L":
        impedance += 1j * omega * series[1]
    elif series and series[0] == "C":
        impedance += 1 / (1j * omega * series[1])
    return 1 / impedance


def series_line(series):
    if series is None:
        return "VSER   n1     rfin  0"
    element, value = series
    line = f"{element}SER   n1     rfin  {value:.6g}"
    if element == "C":
        # a DC path for the node between the two series capacitors, noiseless
        # and 1e7 times the reactance, so left out of the source admittance
        line += "\nRSER   n1     rfin  1e9 noisy=0"
    return line


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def pair_deck(context, name, vreg_v, ports, analysis, supply_ac="", options=""):
    return PAIR_DECK.format(name=name, header=context["header"], cells=context["cells"],
                            core_settled=context["core_settled"],
                            vreg_v=f"{vreg_v:.6g}", supply_ac=supply_ac, ports=ports,
                            options=options, control=CONTROL_START, analysis=analysis)


def regulator(context, load_a):
    run_dir = context["run_dir"]
    deck = REGULATOR_DECK.format(header=context["header"], cells=context["cells"],
                                 control=CONTROL_START, load_a=f"{load_a:.6g}",
                                 sweep=RIPPLE_SWEEP)
    log = simulate(run_dir, "model_regulator", deck,
                   ["regulator_open.txt", "regulator_output.txt"])
    open_data = measure.read_wrdata(os.path.join(run_dir, "regulator_open.txt"))
    output_data = measure.read_wrdata(os.path.join(run_dir, "regulator_output.txt"))
    frequency = np.real(measure.column(open_data, "frequency"))
    if not np.allclose(frequency, np.real(measure.column(output_data, "frequency"))):
        raise BenchError("regulator runs on different sweeps")
    return {
        "vreg_v": logged_value(log, "model_vreg_v"),
        "frequency_hz": frequency,
        "open_v": measure.column(open_data, "v(vreg)"),
        "output_ohm": measure.column(output_data, "v(vreg)"),
    }


def pair_current(context, vreg_v):
    deck = pair_deck(context, "op", vreg_v, SP_PORTS, PAIR_OP)
    log = simulate(context["run_dir"], "model_pair_op", deck, [])
    return logged_value(log, "model_pair_current_a")


def pair_two_port(context, vreg_v):
    deck = pair_deck(context, "sp", vreg_v, SP_PORTS, SP.format(sweep=SP_SWEEP, name="pair_sp"))
    simulate(context["run_dir"], "model_pair_sp", deck, ["pair_sp.txt"])
    return network(os.path.join(context["run_dir"], "pair_sp.txt"))


def pair_supply(context, vreg_v):
    deck = pair_deck(context, "supply", vreg_v, TERMINATED,
                     PAIR_SUPPLY.format(sweep=RIPPLE_SWEEP), supply_ac=" ac 1")
    simulate(context["run_dir"], "model_pair_supply", deck, ["pair_supply.txt"])
    data = measure.read_wrdata(os.path.join(context["run_dir"], "pair_supply.txt"))
    return (np.real(measure.column(data, "frequency")),
            measure.column(data, "v(rfout)"), -measure.column(data, "i(vreg)"))


def pair_noise(context, vreg_v):
    factors, admittances, frequency = [], [], None
    for name, ohm, series in NOISE_SOURCES:
        ports = PAIR_NOISE_PORTS.format(ohm=ohm, series=series_line(series))
        deck = pair_deck(context, name, vreg_v, ports,
                         NOISE.format(source="vsrc", sweep=NOISE_SWEEP, name=f"pair_noise_{name}"))
        simulate(context["run_dir"], f"model_pair_noise_{name}", deck, [f"pair_noise_{name}.txt"])
        data = measure.read_wrdata(os.path.join(context["run_dir"], f"pair_noise_{name}.txt"))
        this_frequency = np.real(measure.column(data, "frequency"))
        if frequency is not None and not np.allclose(this_frequency, frequency):
            raise BenchError("noise runs on different sweeps")
        frequency = this_frequency
        factors.append(lna_model.noise_factor_from_input_noise(
            measure.column(data, "inoise_spectrum"), ohm))
        admittances.append(source_admittance(frequency, ohm, series))
    return frequency, np.array(admittances), np.array(factors)


def pair_tones(context, vreg_v):
    amplitudes, gains = [], []
    for index, level in enumerate(TONE_DBM + COMPRESSION_DBM):
        amplitude = tone_amplitude(level)
        name = f"pair_tone_{index}"
        ports = TONE_PORTS.format(amplitude=f"{amplitude:.6g}", frequency=f"{TEST_HZ:.6g}")
        analysis = PAIR_TONE.format(step=TONE_STEP, stop=f"{TONE_STOP_S:.6g}", name=name)
        deck = pair_deck(context, name, vreg_v, ports, analysis,
                         options=".options method=gear reltol=1e-5")
        simulate(context["run_dir"], f"model_{name}", deck, [f"{name}.txt"])
        amplitudes.append(amplitude)
        gains.append(read_tone(context["run_dir"], name, amplitude, *TONE_WINDOW_S))
    return np.array(amplitudes), np.array(gains)


def macro_deck(context, name, ports, analysis, supply_ac="", options=""):
    return MACRO_DECK.format(name=name, header=context["header"], cells=context["cells"],
                             top=context["top"], settled=context["settled"],
                             options=options, supply_ac=supply_ac, ports=ports,
                             control=CONTROL_START, analysis=analysis)


def tone_amplitude(level_dbm):
    """Open-circuit peak amplitude of a 50 ohm source of this available power."""
    return math.sqrt(8 * lna_model.Z0_OHM * 10 ** (level_dbm / 10) * 1e-3)


def read_tone(run_dir, name, amplitude, start, stop):
    data = measure.read_wrdata(os.path.join(run_dir, f"{name}.txt"))
    output = measure.tone_phasor(np.real(measure.column(data, "time")),
                                 np.real(measure.column(data, "v(rfout)")),
                                 TEST_HZ, start, stop)
    return output / amplitude


def macro(context):
    run_dir = context["run_dir"]
    simulate(run_dir, "model_macro_sp",
             macro_deck(context, "sp", SP_PORTS, SP.format(sweep=SP_SWEEP, name="macro_sp")),
             ["macro_sp.txt"])
    simulate(run_dir, "model_macro_ripple",
             macro_deck(context, "ripple", TERMINATED,
                        MACRO_RIPPLE.format(sweep=RIPPLE_SWEEP), supply_ac=" ac 1"),
             ["macro_ripple.txt"])
    simulate(run_dir, "model_macro_noise",
             macro_deck(context, "noise", MACRO_NOISE_PORTS,
                        NOISE.format(source="vs", sweep=NOISE_SWEEP, name="macro_noise")),
             ["macro_noise.txt"])
    ripple = measure.read_wrdata(os.path.join(run_dir, "macro_ripple.txt"))
    noise = measure.read_wrdata(os.path.join(run_dir, "macro_noise.txt"))
    return {
        "two_port": network(os.path.join(run_dir, "macro_sp.txt")),
        "ripple_hz": np.real(measure.column(ripple, "frequency")),
        "ripple_v": measure.column(ripple, "v(rfout)"),
        "noise_hz": np.real(measure.column(noise, "frequency")),
        "noise_factor": lna_model.noise_factor_from_input_noise(
            measure.column(noise, "inoise_spectrum"), lna_model.Z0_OHM),
    }


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def build_model(context):
    """Blocks in the order that the macro chains them: the pair's DC current
    loads the regulator, and the regulator's output feeds the pair."""
    nominal_v = float(os.environ["SIGNOFF_VREF"]) / FEEDBACK_RATIO
    load_a = pair_current(context, nominal_v)
    supply = regulator(context, load_a)
    vreg_v = supply["vreg_v"]

    two_port = pair_two_port(context, vreg_v)
    ripple_hz, pair_supply_v, pair_supply_s = pair_supply(context, vreg_v)
    if not np.allclose(ripple_hz, supply["frequency_hz"]):
        raise BenchError("regulator and pair supply runs on different sweeps")
    noise_hz, admittances, factors = pair_noise(context, vreg_v)
    amplitudes, gains = pair_tones(context, vreg_v)
    cubic_levels = len(TONE_DBM)

    noise = lna_model.fit_noise_parameters(noise_hz, admittances, factors)
    model = lna_model.LnaModel(
        pair=two_port, noise=noise,
        cubic=lna_model.fit_cubic(amplitudes[:cubic_levels], gains[:cubic_levels]),
        ripple_frequency_hz=ripple_hz, regulator_open_v=supply["open_v"],
        regulator_output_ohm=supply["output_ohm"], pair_supply_v=pair_supply_v,
        pair_supply_s=pair_supply_s)
    fit = {"admittances": admittances, "factors": factors, "amplitudes": amplitudes,
           "gains": gains, "vreg_v": vreg_v, "load_a": load_a}
    return model, fit


def figures(model, fit, transistors):
    macro_gain = 20 * np.log10(np.abs(
        transistors["two_port"].interpolate(
            skrf.Frequency.from_f([TEST_HZ], unit="hz"), kind="cubic").s[0, 1, 0]))
    model_gain = float(model.gain_db([TEST_HZ])[0])

    noise_error = np.max(np.abs(10 * np.log10(
        model.noise.factor(fit["admittances"]) / fit["factors"])))
    small_signal = 2 * abs(fit["gains"][0])
    pair_s21 = abs(model.pair.interpolate(
        skrf.Frequency.from_f([TEST_HZ], unit="hz"), kind="cubic").s[0, 1, 0])

    band = (transistors["noise_hz"] >= BAND_HZ[0]) & (transistors["noise_hz"] <= BAND_HZ[1])
    macro_rejection = -20 * np.log10(np.abs(transistors["ripple_v"]))

    # A pair that stays within 1 dB up to the top level says so, because
    # its compression point is then a bound and not a figure.
    levels = TONE_DBM + COMPRESSION_DBM
    try:
        compression = {"pair_p1db_dbm": measure.compression_point_dbm(
            levels, 20 * np.log10(np.abs(fit["gains"])))}
    except measure.MeasureError:
        compression = {"pair_p1db_above_dbm": max(levels)}
    return {
        "gain_error_db": abs(model_gain - macro_gain),
        "gain_db": model_gain,
        "macro_gain_db": macro_gain,
        "iip3_dbm": model.cubic.iip3_dbm(),
        "p1db_dbm": model.cubic.p1db_dbm(),
        "nf_db": float(model.noise_figure_db([TEST_HZ])[0]),
        "nf_max_db": float(np.max(model.noise_figure_db(transistors["noise_hz"][band]))),
        "macro_nf_max_db": float(np.max(10 * np.log10(transistors["noise_factor"][band]))),
        "cascade_nf_db": model.cascade_noise_figure_db(TEST_HZ, MIXER_NF_DB),
        "rejection_db": float(np.min(model.supply_rejection_db())),
        "macro_rejection_db": float(np.min(macro_rejection)),
        "noise_fit_error_db": float(noise_error),
        "tone_gain_error_db": abs(20 * math.log10(small_signal / pair_s21)),
        "vreg_v": fit["vreg_v"],
        **compression,
    }


def record(path, model, fit, transistors, values):
    """Curves and parameters for the datasheet's plots."""
    frequency = transistors["two_port"].frequency.f
    inside = frequency <= model.pair.frequency.f[-1]
    macro_s = transistors["two_port"].s[inside]
    model_s = model.s_at(frequency[inside])
    factor = model.noise_factor([TEST_HZ])[0]
    gain = lna_model.available_gain(model.s_at([TEST_HZ]))[0]

    def db(values_):
        return (20 * np.log10(np.abs(values_))).tolist()

    content = {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "figures": values,
        "mixer": {"nf_db": MIXER_NF_DB, "gain_db": MIXER_GAIN_DB},
        "at_test": {"frequency_hz": TEST_HZ, "noise_factor": float(factor),
                    "available_gain": float(gain)},
        "cubic_k_per_v2": [model.cubic.k_per_v2.real, model.cubic.k_per_v2.imag],
        "sparam": {"frequency_hz": frequency[inside].tolist(),
                   "model_s21_db": db(model_s[:, 1, 0]), "model_s11_db": db(model_s[:, 0, 0]),
                   "macro_s21_db": db(macro_s[:, 1, 0]), "macro_s11_db": db(macro_s[:, 0, 0])},
        "noise": {"frequency_hz": transistors["noise_hz"].tolist(),
                  "model_nf_db": model.noise_figure_db(transistors["noise_hz"]).tolist(),
                  "macro_nf_db": (10 * np.log10(transistors["noise_factor"])).tolist(),
                  "fmin_db": (10 * np.log10(model.noise.fmin)).tolist(),
                  "rn_ohm": model.noise.rn_ohm.tolist()},
        "ripple": {"frequency_hz": model.ripple_frequency_hz.tolist(),
                   "model_rejection_db": model.supply_rejection_db().tolist(),
                   "macro_rejection_db": (-20 * np.log10(np.abs(transistors["ripple_v"]))).tolist()},
        "tones": {"level_dbm": TONE_DBM + COMPRESSION_DBM,
                  "amplitude_v": fit["amplitudes"].tolist(),
                  "gain_db": (20 * np.log10(np.abs(fit["gains"]))).tolist()},
    }
    with open(path, "w") as handle:
        json.dump(content, handle, indent=1)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run_dir and header and netlist and os.environ.get("SIGNOFF_VREF")):
        print("model.py: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_VREF not set",
              file=sys.stderr)
        return 2

    try:
        context = {"run_dir": run_dir, "header": read(header), "cells": read(netlist),
                   "top": read(TOP_FILE), "settled": read(SETTLED_FILE),
                   "core_settled": read(CORE_SETTLED_FILE)}
        model, fit = build_model(context)
        transistors = macro(context)
        values = figures(model, fit, transistors)
        record(os.path.join(run_dir, "model.json"), model, fit, transistors, values)
    except (BenchError, OSError, measure.MeasureError, lna_model.ModelError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
