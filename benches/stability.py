# ------------------------------------------------------------------------------
# stability.py
# Loop gains of the feedback pair and the regulator
# ------------------------------------------------------------------------------
"""Command bench, run by signoff at each corner from the project root.

Both loops are broken inside the simulated netlists by Tian's method. The
pair's loop is cut where the feedback capacitor meets the T1 base, with
the source at 50 ohm and open. The regulator's loop is cut at FB, between the
divider tap and the error amplifier's input. Prints lna_pm_deg and ldo_pm_deg,
each the smallest margin over every unity crossing (180 where there is none).
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TOP_FILE = "cells/lna_top.sp"
SETTLED_FILE = "benches/settled.inc"

# the feedback capacitor's two nets, and the side that is cut
CUT_MODEL = "cap_cmim"
CUT_NETS = ["base", "fb"]
CUT_NODE = "base"
CUT_RETURN = "tian_return"

LNA_SWEEP = "dec 40 1k 30g"
LDO_SWEEP = "dec 40 10 1g"
NGSPICE_SECONDS = 1200

DECK = """* stability: loop gains by Tian's method
{header}
{cells}
{top}

*--- fixture -------------------------------------------------------------------
VDD    vdd      0  {{vdd}}
VREFS  vref     0  {{vref}}
VEN    en_drive 0  {{vdd}}
REN    en_drive en 100
RS     rfin     0  50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

{settled}
.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* feedback pair, source at 50 ohm, then open
{lna_runs}
alter rs = 50
alter @v.xdut.xcore.vtian[acmag] = 0
alter @i.xdut.xcore.itian[acmag] = 0

* regulator
alter @v.xdut.vldo[acmag] = 1
ac {ldo_sweep}
wrdata ldo_voltage.txt v(xdut.fb) v(xdut.fb_forward)
alter @v.xdut.vldo[acmag] = 0
alter @i.xdut.ildo[acmag] = 1
ac {ldo_sweep}
wrdata ldo_current.txt i(v.xdut.vldo)
.endc
.end
"""


LNA_RUN = """alter rs = {ohm}
alter @v.xdut.xcore.vtian[acmag] = 1
alter @i.xdut.xcore.itian[acmag] = 0
ac {sweep}
wrdata lna_voltage_{case}.txt v(xdut.xcore.tian_return) v(xdut.xcore.base)
alter @v.xdut.xcore.vtian[acmag] = 0
alter @i.xdut.xcore.itian[acmag] = 1
ac {sweep}
wrdata lna_current_{case}.txt i(v.xdut.xcore.vtian)
"""

# source resistance of each case; open is a teraohm
SOURCE_CASES = {"50": "50", "open": "1e12"}


class BreakError(Exception):
    pass


def cut_subcircuit(text, cell, model, nets, node, new_node, probe, new_is_return):
    """Move one pin of one instance onto a new node, and add the probes.

    The instance is found by its model and nets, because an extracted cell is
    flat and renames its devices: exactly one instance of the model inside the
    cell may touch every net in nets, and node must be exactly one of its pins.
    The probe source V<probe> runs from the return side of the cut to the
    forward side, and I<probe> feeds the return side.
    """
    return_node, forward_node = (new_node, node) if new_is_return else (node, new_node)
    wanted = {net.lower() for net in nets}
    inside = False
    seen_cell = False
    matches = []
    result = []
    for line in measure._logical_lines(text):
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[0] == ".subckt" and lower[1:2] == [cell]:
            inside = seen_cell = True
        elif inside and lower[0] == ".ends":
            if len(matches) != 1:
                raise BreakError(f"{len(matches)} instances of {model} on {', '.join(nets)} in {cell}")
            result.append(f"V{probe} {return_node} {forward_node} dc 0 ac 0")
            result.append(f"I{probe} 0 {return_node} dc 0 ac 0")
            inside = False
        elif inside and lower[0].startswith("x"):
            plain = [index for index, word in enumerate(lower) if "=" not in word][1:]
            if plain and lower[plain[-1]] == model.lower():
                pins = plain[:-1]
                if wanted <= {lower[index] for index in pins}:
                    on_node = [index for index in pins if lower[index] == node.lower()]
                    if len(on_node) != 1:
                        raise BreakError(f"{words[0]} has {len(on_node)} pins on {node}")
                    words[on_node[0]] = new_node
                    line = " ".join(words)
                    matches.append(words[0])
        result.append(line)
    if not seen_cell:
        raise BreakError(f"subcircuit {cell} not found")
    return "\n".join(result) + "\n"


def read(path):
    with open(path) as handle:
        return handle.read()


def loop_gain(voltage_file, current_file, v_return, v_forward, probe):
    voltages = measure.read_wrdata(voltage_file)
    currents = measure.read_wrdata(current_file)
    frequency = measure.column(voltages, "frequency").real
    if frequency.size != measure.column(currents, "frequency").size:
        raise measure.MeasureError("the two injections have different sweeps")
    return frequency, measure.tian_loop_gain(
        measure.column(voltages, v_return),
        measure.column(voltages, v_forward),
        measure.column(currents, probe))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run_dir and header and netlist):
        print("stability.py: SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST not set", file=sys.stderr)
        return 2

    try:
        cells = cut_subcircuit(read(netlist), "lna_core", CUT_MODEL, CUT_NETS, CUT_NODE,
                               CUT_RETURN, "tian", new_is_return=True)
        top = cut_subcircuit(read(TOP_FILE), "lna_top", "ldo_error_amp", ["FB"], "FB",
                             "fb_forward", "ldo", new_is_return=False)
    except (BreakError, OSError) as error:
        print(f"stability.py: {error}", file=sys.stderr)
        return 1

    lna_runs = "".join(LNA_RUN.format(ohm=ohm, sweep=LNA_SWEEP, case=case)
                       for case, ohm in SOURCE_CASES.items())
    deck = DECK.format(header=read(header), cells=cells, top=top, settled=read(SETTLED_FILE),
                       lna_runs=lna_runs, ldo_sweep=LDO_SWEEP)
    outputs = ["ldo_voltage.txt", "ldo_current.txt"]
    for case in SOURCE_CASES:
        outputs += [f"lna_voltage_{case}.txt", f"lna_current_{case}.txt"]
    for name in outputs:
        path = os.path.join(run_dir, name)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(run_dir, "stability.sp"), "w") as handle:
        handle.write(deck)

    try:
        run = subprocess.run(["ngspice", "-b", "stability.sp", "-o", "stability.log"],
                             cwd=run_dir, timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        print("stability.py: ngspice timed out", file=sys.stderr)
        return 1
    log = read(os.path.join(run_dir, "stability.log"))
    if run.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        print("stability.py: ngspice failed, see stability.log", file=sys.stderr)
        return 1

    try:
        margins = []
        for case in SOURCE_CASES:
            frequency, gain = loop_gain(
                os.path.join(run_dir, f"lna_voltage_{case}.txt"),
                os.path.join(run_dir, f"lna_current_{case}.txt"),
                "v(xdut.xcore.tian_return)", "v(xdut.xcore.base)",
                "i(v.xdut.xcore.vtian)")
            margins.append(measure.phase_margin_deg(frequency, gain))
        frequency, gain = loop_gain(
            os.path.join(run_dir, "ldo_voltage.txt"), os.path.join(run_dir, "ldo_current.txt"),
            "v(xdut.fb)", "v(xdut.fb_forward)", "i(v.xdut.vldo)")
        ldo_margin = measure.phase_margin_deg(frequency, gain)
        ldo_crossings = measure.unity_crossings(frequency, gain)
    except measure.MeasureError as error:
        print(f"stability.py: {error}", file=sys.stderr)
        return 1

    print(f"lna_pm_50_deg = {margins[0]:.4g}")
    print(f"lna_pm_open_deg = {margins[1]:.4g}")
    print(f"lna_pm_deg = {min(margins):.4g}")
    print(f"ldo_pm_deg = {ldo_margin:.4g}")
    if ldo_crossings:
        print(f"ldo_crossover_mhz = {ldo_crossings[-1][0] / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
