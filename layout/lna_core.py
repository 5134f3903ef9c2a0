# ------------------------------------------------------------------------------
# lna_core.py
# Draws the feedback pair lna_core from the IHP SG13G2 PCells and writes
# build/gds/lna_core.gds
#
# Run from the project's root as `make layout`, that is
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna_core.py
#
# Each device's sizes (w, l, Nx, ng) are read from cells/lna_core.sp by instance
# name when the script runs; where each instance goes is written out below, one
# entry per instance name (PLACEMENT). An instance of the netlist with no entry,
# or an entry that names no instance, stops the script with a message.
#
# Floor plan, bottom to top (x to the right, um):
#   input block  two rows of MIM units: CCBL CIN1 CIN2 CIN3 CE1 CREP1 below,
#                and CCBH CIN4 CF CIN5 CE2 CREP2 above, next to the band.
#                Neighbours that share a net on a plate are strapped on that
#                plate's layer (TopMetal1 for the first terminal, Metal5 for the
#                second), so the wiring follows the netlist's terminal order
#   band         VSS rail (Metal3 over a ptap1 strip); precharge buffer (zone
#                A) with its long pull-up running right, and the inverter's
#                unit CFN; the npn arrays under a ptap1 strip, the catch diode
#                under the cascode (zone B); T2 with RE, RC2, RF, the phantom
#                capacitor and the c1 clamp, and right of T2 its sink QS1 QSR
#                QS2 with their resistors below and RSF (zone D); RC1
#                interleaved with RPTAT, the cascode bias and its NMOS sink
#                (zone C); the clamp's unit CCLB, and at the band's right end
#                the sink's reference resistor RSREF; VREG rail (Metal3).
#                Metal4 lanes along the band's floor carry rer, sr, e1c and clb
#   output row   the COUT units and CSB, right above the sink, and right of
#                them the constant-gm cell (zone E): the PMOS mirror in one row
#                on the VREG rail, the bleed MPE among its units, a channel
#                of Metal3 tracks, the start-up with the wake-up start beside
#                it, and the QA/QB common-centroid group. FAST reaches the
#                wake-up start on its Metal4 track through the band
#   ring         ptap1 under a Metal3 VSS ring around everything
# Layers: Metal1 device wiring, Metal2 tracks in the arrays, Metal3 verticals
# and rails, Metal4 long tracks between zones, Metal5 and TopMetal1 the MIM
# plates and the risers from them into the band.
# ------------------------------------------------------------------------------

import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "lna_core.sp")
OUTPUT = os.path.join(ROOT, "build", "gds", "lna_core.gds")
CELL = "lna_core"
GRID = 0.005


def fail(message):
    sys.stderr.write(f"layout/lna_core.py: {message}\n")
    sys.exit(1)


# ------------------------------------------------------------------------------
# The netlist: instance name -> (nodes, model, parameters)
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number, in SI units."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        fail(f"cannot read the number {text!r} in {SCHEMATIC}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def read_netlist():
    lines, inside, found = [], False, {}
    with open(SCHEMATIC) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            inside, ports = True, words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
        if not inside or not words[0][0] in "xX":
            if inside and words[0][0] not in ".":
                fail(f"{words[0]} in {CELL} is not a subcircuit instance of the kit; the script draws only those")
            continue
        values = [word for word in words[1:] if "=" in word]
        plain = [word for word in words[1:] if "=" not in word]
        params = {key.lower(): value for key, value in (word.split("=", 1) for word in values)}
        found[words[0].upper()] = (plain[:-1], plain[-1], params)
    if not found:
        fail(f"no .subckt {CELL} with instances in {SCHEMATIC}")
    return ports, found


PORTS, NETLIST = read_netlist()

# ------------------------------------------------------------------------------
# Placement: one entry per instance name. The kind names the PCell that draws
# it; the slot says where it goes (used by the zone that draws it).
# ------------------------------------------------------------------------------

PLACEMENT = {
    # input block, lower row (column, row)
    "XCCBL": ("cap", (0, 0)), "XCIN1": ("cap", (1, 0)), "XCIN2": ("cap", (2, 0)),
    "XCIN3": ("cap", (3, 0)), "XCE1": ("cap", (4, 0)), "XCREP1": ("cap", (5, 0)),
    # input block, upper row, next to the band
    "XCCBH": ("cap", (0, 1)), "XCIN4": ("cap", (1, 1)), "XCF": ("cap", (2, 1)),
    "XCIN5": ("cap", (3, 1)), "XCE2": ("cap", (4, 1)), "XCREP2": ("cap", (5, 1)),
    # output row, and the sink's filter unit right above the sink
    "XCOUT1": ("cap", (0, 2)), "XCOUT2": ("cap", (1, 2)), "XCOUT3": ("cap", (2, 2)), "XCSB": ("cap", (3, 2)),
    # in the band: the clamp's base unit right of zone C, the inverter's unit right of zone A
    "XCCLB": ("cap", "band clb"), "XCFN": ("cap", "band fast_n"),
    # phantom zero, beside the fb via in zone D
    "XCPH": ("cap", "fb"),
    # npn arrays in zone B: (group, row, column); row 1 is the upper one
    "XQFST1": ("npn", ("fst", 1, 0)), "XQFST2": ("npn", ("fst", 1, 1)),
    "XQFST3": ("npn", ("fst", 1, 2)), "XQFST4": ("npn", ("fst", 1, 3)),
    "XQFST5": ("npn", ("fst", 2, 0)), "XQFST6": ("npn", ("fst", 2, 1)),
    "XQFST7": ("npn", ("fst", 2, 2)), "XQFST8": ("npn", ("fst", 2, 3)),
    # common centroid of T1 (A, B) and the replica (R): A R R A over B R R B
    "XQ1A1": ("npn", ("cc", 1, 0)), "XQREP1": ("npn", ("cc", 1, 1)),
    "XQREP2": ("npn", ("cc", 1, 2)), "XQ1A2": ("npn", ("cc", 1, 3)),
    "XQ1B1": ("npn", ("cc", 2, 0)), "XQREP3": ("npn", ("cc", 2, 1)),
    "XQREP4": ("npn", ("cc", 2, 2)), "XQ1B2": ("npn", ("cc", 2, 3)),
    # the cascode, with the bleed's catch diode under it
    "XQ1C": ("npn", ("casc", 1, 0)), "XQCT": ("npn", ("casc", 2, 0)),
    # zone D
    "XQ2": ("npn", ("t2", 1, 0)),
    "XRE": ("rppd", "under T2"), "XRC2": ("rppd", "over T2"), "XRF": ("rppd", "left of T2"),
    # zone D: T2's sink right of T2, its reference in the middle, resistors under each
    "XQS1": ("npn", ("tail", 1, 0)), "XQSR": ("npn", ("tail", 1, 1)), "XQS2": ("npn", ("tail", 1, 2)),
    "XRS1": ("rppd", "under QS1"), "XRSR": ("rppd", "under QSR"), "XRS2": ("rppd", "under QS2"),
    "XRSF": ("rppd", "right of the sink"),
    # the sink's reference current, from the VREG rail at the band's right end
    "XRSREF": ("rppd", "band right end"),
    # zone C: one row of upright units, RC1 between the RPTAT units (position from the left)
    "XRP1": ("rppd", ("row", 0)), "XRP2": ("rppd", ("row", 1)), "XRC1A": ("rppd", ("row", 2)),
    "XRP3": ("rppd", ("row", 3)), "XRC1B": ("rppd", ("row", 4)), "XRP4": ("rppd", ("row", 5)),
    "XRP5": ("rppd", ("row", 6)),
    # zone C, lower part: the cascode tap string, and RBREP ending under the repc strap
    "XRCBA": ("rppd", ("low", 0)), "XRCBB": ("rppd", ("low", 1)), "XRBREP": ("rppd", ("low", 2)),
    # zone C, right of the row: the cascode sink pair
    "XMNSD": ("nmosHV", ("sink", 0)), "XMNSS": ("nmosHV", ("sink", 1)),
    # the c1 clamp, in zone D left of T2
    "XQCL": ("npn", ("clamp", 2, 0)),
    # under the common-centroid array
    "XRB1": ("rppd", "under cc"), "XMBYP": ("nmosHV", "under cc"),
    # precharge buffer (zone A)
    "XMFEED": ("pmosHV", "zone A"), "XMINVP": ("pmosHV", "zone A"), "XMINVN": ("nmosHV", "zone A"),
    # zone E: the mirror row from the left, sharing one n-well
    "XMPF": ("pmosHV", ("mirror", 0)), "XMPO": ("pmosHV", ("mirror", 1)), "XMPA": ("pmosHV", ("mirror", 2)),
    "XMPB": ("pmosHV", ("mirror", 3)), "XMPS": ("pmosHV", ("mirror", 4)), "XMPK": ("pmosHV", ("mirror", 5)),
    "XMPE": ("pmosHV", ("mirror", 6)), "XMSUP": ("pmosHV", ("mirror", 7)),
    # zone E: start-up from the left
    "XMSU": ("nmosHV", ("start", 0)), "XMSUN": ("nmosHV", ("start", 1)), "XMNK": ("nmosHV", ("start", 2)),
    # zone E: the wake-up start right of the start-up, FAST's follower last
    "XMSF": ("nmosHV", ("wake", 0)), "XMSFN": ("nmosHV", ("wake", 1)), "XMSFL": ("nmosHV", ("wake", 2)),
    # zone E: QA in the middle column of two rows of five QB
    "XQB1": ("npn", ("ptat", 1, 0)), "XQB2": ("npn", ("ptat", 1, 1)), "XQA1": ("npn", ("ptat", 1, 2)),
    "XQB3": ("npn", ("ptat", 1, 3)), "XQB4": ("npn", ("ptat", 1, 4)),
    "XQB5": ("npn", ("ptat", 2, 0)), "XQB6": ("npn", ("ptat", 2, 1)), "XQA2": ("npn", ("ptat", 2, 2)),
    "XQB7": ("npn", ("ptat", 2, 3)), "XQB8": ("npn", ("ptat", 2, 4)),
}

MODELS = {"cap": "cap_cmim", "npn": "npn13G2", "rppd": "rppd", "nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}

missing = sorted(set(NETLIST) - set(PLACEMENT))
stray = sorted(set(PLACEMENT) - set(NETLIST))
if missing or stray:
    fail("the placement and cells/lna_core.sp disagree: "
         + (f"no placement for {', '.join(missing)}" if missing else "")
         + ("; " if missing and stray else "")
         + (f"placements that name no instance: {', '.join(stray)}" if stray else ""))
for name, (kind, _) in PLACEMENT.items():
    if NETLIST[name][1].lower() != MODELS[kind].lower():
        fail(f"{name} is {NETLIST[name][1]} in the netlist, but its placement draws a {MODELS[kind]}")


# The nets that the wiring below is drawn for; a resistor's two ends may come in either order,
# and the MIM units are wired by whichever nets their plates carry.
EXPECT = {
    "XQ1A1": "e1c base VSS VSS", "XQ1A2": "e1c base VSS VSS", "XQ1B1": "e1c base VSS VSS", "XQ1B2": "e1c base VSS VSS",
    "XQREP1": "repc repb VSS VSS", "XQREP2": "repc repb VSS VSS", "XQREP3": "repc repb VSS VSS", "XQREP4": "repc repb VSS VSS",
    **{f"XQFST{k}": "hold hold VSS VSS" for k in range(1, 9)},
    "XQ1C": "c1 cb e1c VSS", "XQCL": "VREG clb c1 VSS", "XQ2": "c2 c1 ve2 VSS",
    "XQA1": "na na VSS VSS", "XQA2": "na na VSS VSS", **{f"XQB{k}": "pg na ne VSS" for k in range(1, 9)},
    "XRC1A": "VREG c1", "XRC1B": "VREG c1", "XRP1": "ne np1", "XRP2": "np1 np2", "XRP3": "np2 np3",
    "XRP4": "np3 np4", "XRP5": "np4 VSS", "XRCBA": "VREG clb", "XRCBB": "clb cb", "XRBREP": "repc repb",
    "XRB1": "repc base", "XRE": "ve2 rer", "XRC2": "VREG c2", "XRF": "ve2 fb",
    "XQS1": "ve2 sb se1 VSS", "XQS2": "ve2 sb se2 VSS", "XQSR": "sr sr ser VSS", "XQCT": "e1c e1c VSS VSS",
    "XRS1": "se1 VSS", "XRS2": "se2 VSS", "XRSR": "ser VSS", "XRSF": "sr sb", "XRSREF": "VREG sr",
    "XMPE": "e1c pg VREG VREG",
    "XMINVN": "fast_n FAST VSS VSS", "XMINVP": "fast_n FAST VREG VREG", "XMFEED": "hold fast_n feed VREG",
    "XMBYP": "hold FAST base VSS", "XCPH": "ve2 fb",
    "XMNSD": "nsd nsd VSS VSS", "XMNSS": "cb nsd VSS VSS",
    "XMPF": "feed pg VREG VREG", "XMPO": "repc pg VREG VREG", "XMPA": "na pg VREG VREG", "XMPB": "pg pg VREG VREG",
    "XMPS": "nsd pg VREG VREG", "XMPK": "ok pg VREG VREG", "XMSUP": "su ok VREG VREG",
    "XMSU": "pg su VSS VSS", "XMSUN": "su ok VSS VSS", "XMNK": "ok VREG VSS VSS",
    "XMSF": "pg sf VSS VSS", "XMSFN": "sf ok VSS VSS", "XMSFL": "FAST FAST sf VSS",
}
for name, wanted in EXPECT.items():
    if name not in NETLIST:
        continue
    have, want = NETLIST[name][0], wanted.split()
    kind = PLACEMENT[name][0]
    if kind == "rppd":
        same = sorted(have[:2]) == sorted(want) and have[2] == "VSS"
    elif kind in ("nmosHV", "pmosHV"):
        same = have == want or have == [want[2], want[1], want[0], want[3]]
    else:
        same = have == want
    if not same:
        fail(f"{name} is on {' '.join(have)} in cells/lna_core.sp, but the layout wires it as {wanted}; update the wiring")


def um(name, key):
    """A size of an instance in um, on the 5 nm grid."""
    params = NETLIST[name][2]
    if key not in params:
        fail(f"{name} has no {key} in {SCHEMATIC}")
    value = number(params[key]) * 1e6
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        fail(f"{name}: {key}={params[key]} is not on the kit's 5 nm grid")
    return round(value / GRID) * GRID


def count(name, key, default):
    params = NETLIST[name][2]
    return int(round(number(params[key]))) if key in params else default


def nets(name):
    return NETLIST[name][0]


# PCell limits that the kit's cells do not refuse themselves
for name, (kind, _) in PLACEMENT.items():
    if kind == "npn" and not 1 <= count(name, "nx", 1) <= 10:
        fail(f"{name}: npn13G2 takes Nx from 1 to 10, not {count(name, 'nx', 1)}")
    if kind == "cap":
        w, l = um(name, "w"), um(name, "l")
        if min(w, l) < 1.14 or w * l < 1.3 or w * l > 5625 or w * l * 1.5e-3 > 8.0 + 1e-9:
            fail(f"{name}: a cmim of {w} x {l} um is outside MIM.a/f/g or the PCell's 8 pF")
    if kind == "rppd" and (um(name, "w") < 0.5 or um(name, "l") < 0.5):
        fail(f"{name}: rppd needs w and l of at least 0.5 um")
    if kind in ("nmosHV", "pmosHV"):
        ng = count(name, "ng", 1)
        finger = um(name, "w") / ng
        if um(name, "l") < 0.45 or finger < 0.3 or abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            fail(f"{name}: each finger must be at least 0.3 um and a multiple of 10 nm, with l >= 0.45 um")

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

LAYOUT = pya.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell(CELL)

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
         "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
         "MIM": (36, 0)}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def snap(value):
    return round(value / GRID) * GRID


def layer(name, purpose=None):
    number_, datatype = LAYER[name]
    return LAYOUT.layer(number_, datatype if purpose is None else purpose)


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    TOP.shapes(layer(name)).insert(pya.DBox(x1, y1, x2, y2))
    return pya.DBox(x1, y1, x2, y2)


def hwire(name, x1, x2, y, width):
    x1, x2 = sorted((x1, x2))
    return box(name, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width):
    y1, y2 = sorted((y1, y2))
    return box(name, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


LABELS = []


def label(net, name, x, y):
    """A net label in the top cell, on the metal's label purpose (25)."""
    TOP.shapes(layer(name, 25)).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(y)))))
    LABELS.append((net, name, x, y))


_CELLS = {}


def pcell(name, **params):
    """One PCell variant, made once; the kit's cells are made one at a time."""
    key = (name, tuple(sorted(params.items())))
    if key not in _CELLS:
        cell = LAYOUT.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"the kit's PCell {name} could not be made with {params}; is KLAYOUT_PATH set to the kit's klayout folder?")
        _CELLS[key] = cell
    return _CELLS[key]


def place(cell, x, y, rotation=0):
    trans = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
    TOP.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def shapes_of(cell, name, purpose=None, trans=pya.DTrans()):
    """The merged shapes of one layer of a cell, as boxes in um, after trans."""
    region = pya.Region(cell.begin_shapes_rec(layer(name, purpose))).merged()
    boxes = [trans * polygon.bbox().to_dtype(LAYOUT.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


def via(x, y, bottom, top_, columns=1, rows=1):
    """The kit's via_stack from bottom to top_ at (x, y), one TopVia1 where it reaches TopMetal1."""
    params = {"b_layer": bottom, "t_layer": top_, "vn_columns": columns, "vn_rows": rows}
    if top_ == "TopMetal1":
        params.update(vt1_columns=1, vt1_rows=1)
    cell = pcell("via_stack", **params)
    place(cell, x, y)
    # the stack's own pads on the layers in between can be under the minimum area (Mn.d)
    inner = ORDER[ORDER.index(bottom) + 1:ORDER.index(top_)] if bottom in ORDER else ORDER[:ORDER.index(top_)][1:]
    for name in inner:
        if name == "TopMetal1":
            continue
        pad = shapes_of(cell, name)
        if pad and pad[0].width() * pad[0].height() < 0.16:
            w_, h_ = max(pad[0].width(), 0.4), max(pad[0].height(), 0.4)
            box(name, x - w_ / 2, y - h_ / 2, x + w_ / 2, y + h_ / 2)
    return cell.dbbox().moved(snap(x), snap(y))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Device:
    pass


DEVICES = {}


def npn(name, x, y):
    """npn13G2 in R0 with its first emitter at (x, y). C and B are Metal1 strips, E a Metal2 strip."""
    nx = count(name, "nx", 1)
    cell = pcell("npn13G2", Nx=nx)
    trans = place(cell, x, y)
    device = Device()
    device.name, device.x, device.y, device.nx = name, snap(x), snap(y), nx
    pins = shapes_of(cell, "Metal1", 2, trans)
    device.B, device.C = sorted(pins, key=lambda b: b.bottom)
    device.E = shapes_of(cell, "Metal2", None, trans)[0]
    device.bbox = cell.dbbox().transformed(trans)
    device.last = device.x + (nx - 1) * 1.85  # the last emitter's x
    device.c, device.b, device.e = nets(name)[:3]
    DEVICES[name] = device
    return device


def npn_size(name):
    """(left, right) of an npn13G2's box about its first emitter, before placing it."""
    nx = count(name, "nx", 1)
    return -3.35, 3.35 + (nx - 1) * 1.85


def rppd(name, x, y, horizontal=False):
    """rppd with its body's lower-left corner at (x, y); horizontal ones run along x.
    Returns the device with its two terminals: .a at the body's start and .b at its end."""
    w, l = um(name, "w"), um(name, "l")
    cell = pcell("rppd", w=f"{w:g}u", l=f"{l:g}u")
    if horizontal:
        trans = place(cell, x + l, y, 1)  # R90: the body [0,w]x[0,l] turns into [-l,0]x[0,w]
    else:
        trans = place(cell, x, y)
    device = Device()
    device.name, device.w, device.l = name, w, l
    ends = shapes_of(cell, "Metal1", 2, trans)
    if horizontal:
        device.a, device.b = sorted(ends, key=lambda b: b.left)  # the start is on the left
    else:
        device.a, device.b = sorted(ends, key=lambda b: b.bottom)
    device.bbox = cell.dbbox().transformed(trans)
    DEVICES[name] = device
    return device


def cap(name, x, y):
    """cmim with its MIM's lower-left corner at (x, y). .top is the TopMetal1 plate, .bottom the Metal5 one."""
    w, l = um(name, "w"), um(name, "l")
    cell = pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    trans = place(cell, x, y)
    device = Device()
    device.name, device.w, device.l = name, w, l
    device.mim = pya.DBox(snap(x), snap(y), snap(x) + w, snap(y) + l)
    device.top = shapes_of(cell, "TopMetal1", None, trans)[0]
    device.bottom = shapes_of(cell, "Metal5", None, trans)[0]
    device.plate, device.under = nets(name)[:2]
    DEVICES[name] = device
    return device


def mos(name, x, y, top_is="s", top=None):
    """HV MOS in R0 with its active's lower-left corner at (x, y). The PCell leaves gates and the
    source and drain strips apart: this joins the gates with a poly bar under the active (contact on
    the left, .gate), and the strips into two combs, .top above the active and .bottom below it.
    top names the net wanted on the upper comb, in place of top_is."""
    kind = PLACEMENT[name][0]
    if top is not None:
        d, _, s, _ = nets(name)
        if top not in (d, s):
            fail(f"{name} has no drain or source on {top}")
        top_is = "d" if d == top else "s"
    w, l, ng = um(name, "w"), um(name, "l"), count(name, "ng", 1)
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    trans = place(cell, x, y)
    strips = [b for b in shapes_of(cell, "Metal1", None, trans)]
    gates = shapes_of(cell, "GatPoly", None, trans)
    finger = strips[0].height()
    top_strips, bottom_strips = (strips[0::2], strips[1::2]) if top_is == "s" else (strips[1::2], strips[0::2])
    # gates joined under the active
    box("GatPoly", x - 0.8, gates[0].bottom - 0.42, gates[-1].right, gates[0].bottom)
    gx, gy = x - 0.5, gates[0].bottom - 0.21
    via(gx, gy, "GatPoly", "Metal1")
    box("Metal1", gx - 0.18, gy - 0.15, gx + 0.18, gy + 0.15)  # M1.d: the contact's own pad is too small
    for strip in top_strips:
        box("Metal1", strip.left, strip.top - 0.1, strip.right, y + finger + 0.9)
    top_bar = box("Metal1", top_strips[0].left, y + finger + 0.6, top_strips[-1].right, y + finger + 0.9)
    for strip in bottom_strips:
        box("Metal1", strip.left, y - 1.4, strip.right, strip.bottom + 0.1)
    bottom_bar = box("Metal1", bottom_strips[0].left, y - 1.4, bottom_strips[-1].right, y - 1.1)
    outline = cell.dbbox().transformed(trans)
    box("ThickGateOx", min(outline.left, x - 1.1), min(outline.bottom, y - 1.75), outline.right, max(outline.top, y + finger + 1.25))
    device = Device()
    device.name, device.gate, device.top, device.bottom = name, (gx, gy), top_bar, bottom_bar
    device.bbox = pya.DBox(min(outline.left, x - 1.1), min(outline.bottom, y - 1.75), outline.right, max(outline.top, y + finger + 1.25))
    d, g, s, b = nets(name)
    device.top_net, device.bottom_net = (s, d) if top_is == "s" else (d, s)
    device.g, device.body = g, b
    device.active = pya.DBox(x, y, x + outline.width(), y + finger)
    device.activ = shapes_of(cell, "Activ", None, trans)[0]
    for piece in shapes_of(cell, "Activ", None, trans)[1:]:
        device.activ += piece
    device.x = snap(x)
    DEVICES[name] = device
    return device


def mos_width(name):
    """The width of an HV MOS's active along x, before placing it."""
    kind = PLACEMENT[name][0]
    w, l, ng = um(name, "w"), um(name, "l"), count(name, "ng", 1)
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    return pya.Region(cell.begin_shapes_rec(layer("Activ"))).bbox().to_dtype(LAYOUT.dbu).width()


def ptap(x, y, w, l):
    """A ptap1 with its active's lower-left corner at (x, y), w along x and l along y."""
    place(pcell("ptap1", w=f"{w:g}u", l=f"{l:g}u"), x, y)


def ntap(x, y, w, l):
    place(pcell("ntap1", w=f"{w:g}u", l=f"{l:g}u"), x, y)


def end_via(x, y, terminal, bottom="Metal1", top_="Metal3"):
    """A via stack on a resistor's end, with as many cuts along the end as fit."""
    along = max(terminal.width(), terminal.height())
    n = max(1, min(6, int((along - 0.2) / 0.41)))
    if terminal.height() >= terminal.width():
        via(x, y, bottom, top_, 1, n)
    else:
        via(x, y, bottom, top_, n, 1)


def cx(b):
    return (b.left + b.right) / 2


def cy(b):
    return (b.bottom + b.top) / 2


# ------------------------------------------------------------------------------
# Input block and output row: MIM units in columns
# ------------------------------------------------------------------------------

GAP = 3.0      # between the Metal5 plates of two units
MARGIN = 0.6   # Metal5 beyond the MIM
CHANNEL = 8.0  # between the input block's rows, crossed by the straps

caps_at = {slot: name for name, (kind, slot) in PLACEMENT.items() if kind == "cap" and isinstance(slot, tuple)}
COLUMNS = 1 + max(c for c, r in caps_at if r < 2)
for column in range(COLUMNS):
    for row in range(2):
        if (column, row) not in caps_at:
            fail(f"the input block has no unit in column {column}, row {row}")


def cap_w(name):
    return um(name, "w") + 2 * MARGIN


def cap_l(name):
    return um(name, "l") + 2 * MARGIN


COLUMN_W = [max(cap_w(caps_at[(c, r)]) for r in (0, 1)) for c in range(COLUMNS)]
COLUMN_X = [0.0]
for c in range(1, COLUMNS):
    COLUMN_X.append(snap(COLUMN_X[-1] + COLUMN_W[c - 1] + GAP))
ROW0_H = max(cap_l(caps_at[(c, 0)]) for c in range(COLUMNS))
ROW1_Y = snap(ROW0_H + CHANNEL)
BLOCK_TOP = snap(ROW1_Y + max(cap_l(caps_at[(c, 1)]) for c in range(COLUMNS)))
WIDTH = snap(COLUMN_X[-1] + COLUMN_W[-1])

for (c, r), name in caps_at.items():
    if r == 2:
        continue
    w, l = um(name, "w"), um(name, "l")
    x = COLUMN_X[c] + MARGIN + (COLUMN_W[c] - cap_w(name)) / 2
    y = MARGIN if r == 0 else BLOCK_TOP - MARGIN - l  # the lower row sits on y = 0, the upper one on the band
    cap(name, snap(x), snap(y))

# ------------------------------------------------------------------------------
# The band: y measured from its bottom edge
# ------------------------------------------------------------------------------

Y0 = snap(BLOCK_TOP + 3.0)
H = 40.0


def B(b):
    return snap(Y0 + b)


RAIL = 5.0
VSS_RAIL = (B(0), B(RAIL))
VREG_RAIL = (B(H - RAIL), B(H))
RING_IN, RING_W = 2.0, 3.0

# npn rows: emitters of the lower row (2) and the upper row (1)
ROW2 = 19.5
ROW1 = ROW2 + 7.11 + 1.0
# Metal4 tracks between the zones (band-local y): repb and repc at the array's own
# Metal2 tracks that they leave from, cb between the rows
T_FAST, T_REPB, T_REPC, T_CB = 17.11, ROW2 - 3.6, ROW2 + 2.0, ROW2 + 4.1

# ---- zone B: the npn arrays --------------------------------------------------

XB0 = 96.0
y1, y2 = B(ROW1), B(ROW2)


def group(kind):
    members = {}
    for name, (k, slot) in PLACEMENT.items():
        if k == "npn" and slot[0] == kind:
            members[(slot[1], slot[2])] = name
    return members


def columns_of(members):
    count_ = 1 + max(c for _, c in members)
    return [[members.get((r, c)) for r in (1, 2)] for c in range(count_)]


def lay_group(members, x_start, gap=0.6):
    """Two rows in columns; each column as wide as its widest device, devices centred in it."""
    x = x_start
    for column in columns_of(members):
        widths = [npn_size(n)[1] - npn_size(n)[0] for n in column if n]
        width = max(widths)
        for row, name in zip((y1, y2), column):
            if name:
                left, right = npn_size(name)
                npn(name, x + (width - (right - left)) / 2 - left, row)
        x += width + gap
    return x - gap


FST, CC, CASC = group("fst"), group("cc"), group("casc")
X_HOLD = XB0 + 1.0
fst_right = lay_group(FST, XB0 + 2.5)
cc_left = fst_right + 1.0
cc_right = lay_group(CC, cc_left)
XC_CC = snap((cc_left + cc_right) / 2)
casc_left = cc_right + 1.0
casc_right = lay_group(CASC, casc_left)
q1c = DEVICES[CASC[(1, 0)]]

# ---- tracks of zone B (Metal2) ------------------------------------------------
TW = 0.3  # track width
t_top_1, t_top_2 = y1 + 2.0, y1 + 2.8   # above the upper row: e1c / hold, and repc / c1
t_mid_1, t_mid_2 = y1 - 2.0, y1 - 3.6   # under the upper row: base, repb (kept apart: base is light)
t_mid_3, t_mid_4 = y2 + 2.8, y2 + 2.0   # over the lower row: e1c, repc / hold
t_bot_1, t_bot_2 = y2 - 2.0, y2 - 3.6   # under the lower row: base, repb

cc_devices = [DEVICES[n] for n in CC.values()]
fst_devices = [DEVICES[n] for n in FST.values()]
cc_x1 = min(d.bbox.left for d in cc_devices)
cc_x2 = max(d.bbox.right for d in cc_devices)
fst_x1 = min(d.bbox.left for d in fst_devices)
fst_x2 = max(d.bbox.right for d in fst_devices)


def stub_up(device, track_y, at_x):
    """Metal1 from the collector strip up to a Metal2 track, with its via."""
    vwire("Metal1", at_x, cy(device.C), track_y, 0.3)
    via(at_x, track_y, "Metal1", "Metal2")


def stub_down(device, track_y, at_x):
    vwire("Metal1", at_x, cy(device.B), track_y, 0.3)
    via(at_x, track_y, "Metal1", "Metal2")


def diode(device):
    """Collector to base, by Metal1 along the device's left side."""
    xj = device.x - 1.3
    box("Metal1", xj - 0.15, device.B.bottom, device.B.left + 0.1, device.B.top)
    box("Metal1", xj - 0.15, device.C.bottom, device.C.left + 0.1, device.C.top)
    box("Metal1", xj - 0.15, device.B.bottom, xj + 0.15, device.C.top)


def stub_x(device):
    """Where a stub leaves a device: at its middle emitter."""
    return snap(device.x + (device.nx - 1) // 2 * 1.85)


# the fast-start diodes
for d in fst_devices:
    diode(d)
    track = t_top_1 if d.y == y1 else t_mid_4
    stub_up(d, track, stub_x(d))
hwire("Metal2", fst_x1 + 0.5, fst_x2 - 0.5, t_top_1, TW)
hwire("Metal2", fst_x1 + 0.5, fst_x2 - 0.5, t_mid_4, TW)
# hold: a Metal3 line on the group's left joins both tracks, and runs down to RFAST and MBYP
for t in (t_top_1, t_mid_4):
    hwire("Metal2", X_HOLD, fst_x1 + 0.5, t, TW)
    via(X_HOLD, t, "Metal2", "Metal3")
HOLD_LOW = B(6.75)
vwire("Metal3", X_HOLD, HOLD_LOW, t_top_1, 0.5)
label("hold", "Metal3", X_HOLD, t_top_1 - 1.0)

# the common-centroid array: collectors up, bases down
for d in cc_devices:
    is_t1 = nets(d.name)[0] == "e1c"
    if d.y == y1:
        stub_up(d, t_top_1 if is_t1 else t_top_2, stub_x(d))
        stub_down(d, t_mid_1 if is_t1 else t_mid_2, stub_x(d))
    else:
        stub_up(d, t_mid_3 if is_t1 else t_mid_4, stub_x(d))
        stub_down(d, t_bot_1 if is_t1 else t_bot_2, stub_x(d))
for t in (t_top_2, t_mid_1, t_mid_2, t_mid_4, t_bot_1, t_bot_2):
    hwire("Metal2", cc_x1 + 0.5, cc_x2 - 0.5, t, TW)
# e1c runs on to the cascode's emitter strip, above and below the upper row
X_E1C = snap(q1c.x - 0.6)
hwire("Metal2", cc_x1 + 0.5, X_E1C, t_top_1, TW)
hwire("Metal2", cc_x1 + 0.5, X_E1C, t_mid_3, TW)
vwire("Metal2", X_E1C, t_mid_3, t_top_1, 0.4)
label("e1c", "Metal2", cc_x1 + 1.0, t_mid_3)

# Metal3 verticals in the array: base in the middle, repb left of it, repc right of it
X_BASE, X_REPB, X_REPC = XC_CC, snap(XC_CC - 2.5), snap(XC_CC + 2.5)
BASE_DOWN = B(14.5)
vwire("Metal3", X_BASE, BASE_DOWN, t_mid_1, 0.5)
via(X_BASE, t_mid_1, "Metal2", "Metal3")
via(X_BASE, t_bot_1, "Metal2", "Metal3")
via(X_BASE, BASE_DOWN, "Metal3", "Metal5", 2, 2)
label("base", "Metal2", cc_x1 + 1.0, t_bot_1)

vwire("Metal3", X_REPB, t_bot_2, t_mid_2, 0.5)
via(X_REPB, t_mid_2, "Metal2", "Metal3")
via(X_REPB, t_bot_2, "Metal2", "Metal4")

RB1_Y = B(10.0)
vwire("Metal3", X_REPC, RB1_Y + 0.5, t_top_2, 0.5)
via(X_REPC, t_top_2, "Metal2", "Metal3")
via(X_REPC, t_mid_4, "Metal2", "Metal4")

# emitters of both groups on Metal2 lines, tied to the VSS rail by Metal3 verticals
for row in (y1, y2):
    hwire("Metal2", fst_x1 + 1.0, cc_x2 - 1.0, row, 1.0)
vss_drops = [snap(cx(DEVICES[CC[(1, 0)]].bbox)), snap(cx(DEVICES[CC[(1, 3)]].bbox)), snap((fst_x1 + fst_x2) / 2)]
# a ptap1 strip over the arrays keeps every collector contact within LU.b's 20 um of a tie
TIE_Y = snap(DEVICES[CC[(1, 0)]].bbox.top + 1.0)
if TIE_Y + 1.0 > VREG_RAIL[0] - 0.5:
    fail("no room for the substrate tie between the arrays and the VREG rail")
ptap(snap(fst_x1), TIE_Y, snap(casc_right - fst_x1), 1.0)
for xv in vss_drops:
    vwire("Metal3", xv, VSS_RAIL[1] - 1.0, TIE_Y + 0.5, 2.0)
    for row in (y1, y2):
        via(xv, row, "Metal2", "Metal3", 2, 2)
    via(xv, TIE_Y + 0.5, "Metal1", "Metal3", 2, 1)

# the cascode: collector up to the c1 track, base down to the cb track
box("Metal1", q1c.last - 0.3, cy(q1c.C), q1c.last + 0.3, t_top_2 + 0.3)
via(q1c.last, t_top_2, "Metal1", "Metal2", 1, 2)
X_CB = snap((casc_left + casc_right) / 2)
cb_y = B(T_CB)
vwire("Metal1", X_CB, cb_y, cy(q1c.B), 0.3)
box("Metal1", X_CB - 0.15, cb_y - 0.3, X_CB + 0.15, cb_y + 0.3)
via(X_CB, cb_y, "Metal1", "Metal4", 2, 2)

# the catch diode under the cascode: e1c up to the lower e1c track, emitter on the lower emitter line
catch = [DEVICES[n] for (r, _), n in CASC.items() if r == 2]
for d in catch:
    if d.c != "e1c" or d.b != "e1c" or d.e != "VSS":
        fail(f"{d.name} under the cascode must be a diode from e1c to VSS")
    diode(d)
    stub_up(d, t_mid_3, stub_x(d))
    hwire("Metal2", X_E1C, stub_x(d), t_mid_3, TW)
    hwire("Metal2", cc_x2 - 1.0, d.last, y2, 1.0)

# ---- under the array: MBYP (hold, FAST, base) and RB1 (repc, base) ------------
mbyp = mos("XMBYP", snap(XC_CC - 11.5), B(8.0), top_is="s")
if mbyp.top_net != "base" and mbyp.bottom_net != "base":
    fail("XMBYP does not touch base")
base_bar, hold_bar = (mbyp.top, mbyp.bottom) if mbyp.top_net == "base" else (mbyp.bottom, mbyp.top)
# base comb up to the lower base track, clear of the array's stubs
X_MB = snap(base_bar.right - 0.15)
vwire("Metal1", X_MB, cy(base_bar), t_bot_1, 0.3)
via(X_MB, t_bot_1, "Metal1", "Metal2")
# hold comb to the hold line, on Metal2
via(snap(hold_bar.left + 0.3), HOLD_LOW, "Metal1", "Metal2")
box("Metal1", hold_bar.left, HOLD_LOW - 0.15, hold_bar.left + 0.5, hold_bar.bottom + 0.15)
hwire("Metal2", X_HOLD, hold_bar.left + 0.3, HOLD_LOW, TW)
via(X_HOLD, HOLD_LOW, "Metal2", "Metal3")
# gate from FAST on Metal4
via(mbyp.gate[0], mbyp.gate[1], "Metal1", "Metal4")
vwire("Metal4", mbyp.gate[0], mbyp.gate[1], B(T_FAST), 0.4)

rb1 = rppd("XRB1", X_REPC + 0.28, RB1_Y, horizontal=True)
# its start (left) is repc under the repc line, its end is base
via(cx(rb1.a), cy(rb1.a), "Metal1", "Metal3")
X_RB1 = snap(cx(rb1.b))
vwire("Metal1", X_RB1, cy(rb1.b), t_bot_1, 0.3)
via(X_RB1, t_bot_1, "Metal1", "Metal2")
hwire("Metal2", cc_x2 - 0.5, X_RB1, t_bot_1, TW)

# ---- zone D: T2, RE, RC2, RF and CPH, the c1 clamp and T2's sink ---------------
XD0 = snap(casc_right + 2.0)
CLAMP = group("clamp")[(2, 0)]
q2 = npn("XQ2", snap(XD0 + 12.0), y1)
# the sink right of T2 in the same row, its reference between the halves
TAIL = group("tail")
tail_right = lay_group(TAIL, snap(q2.bbox.right + 0.6))
tail = [DEVICES[TAIL[k]] for k in sorted(TAIL)]
qs = [d for d in tail if d.c != d.b]
qsr = next((d for d in tail if d.c == d.b), None)
if qsr is None or len(tail) != 3 or tail[1] is not qsr or any(d.c != "ve2" or d.b != qs[0].b or d.nx != 1 for d in qs):
    fail("the sink wants two Nx=1 halves from ve2 on either side of its diode-connected reference")
SB = qs[0].b
# RF upright at the zone's left, fb at its foot
rf = rppd("XRF", XD0 + 0.5, B(8.0))
fb_x, fb_y = snap(cx(rf.a)), snap(cy(rf.a))
via(fb_x, fb_y, "Metal1", "TopMetal1", 2, 1)
label("fb", "TopMetal1", fb_x, fb_y)
# the phantom capacitor: bottom plate (fb) joined to the via's Metal5, top plate (ve2) to a via of its own
cph = cap("XCPH", fb_x + 3.0, fb_y - um("XCPH", "l") / 2)
box("Metal5", fb_x, fb_y - 0.3, cph.bottom.left + 0.1, fb_y + 0.3)
box("TopMetal1", cph.mim.left, cy(cph.mim) - 0.9, cph.mim.right + 0.5, cy(cph.mim) + 0.9)
X_VE2_CPH = snap(cph.mim.right + 3.2)
box("TopMetal1", cph.mim.left, cy(cph.mim) - 0.9, X_VE2_CPH, cy(cph.mim) + 0.9)
via(X_VE2_CPH, cy(cph.mim), "Metal3", "TopMetal1", 2, 2)
# a ptap1 strip under T2 and the sink, clear of the clamp
T2_TIE_Y = snap(q2.bbox.bottom - 7.0)
tie_left = snap(XD0 + 3.9 + npn_size(CLAMP)[1] + 0.6)
ptap(tie_left, T2_TIE_Y, snap(tail_right - 0.5 - tie_left), 1.0)
# RE under T2, coupled at its foot (rer) on a Metal4 lane along the band's floor
X_Q2M = snap(q2.x + (q2.nx - 1) * 1.85 / 2)
re_ = rppd("XRE", X_Q2M - um("XRE", "w") / 2, B(6.8))
end_via(cx(re_.a), cy(re_.a), re_.a, "Metal1", "Metal4")
Y_RER = snap(cy(re_.a))
end_via(cx(re_.b), cy(re_.b), re_.b)
box("Metal3", re_.b.left, re_.b.bottom, re_.b.right, re_.b.top)
# ve2: T2's emitter strip down to RE, RF and CPH on Metal3, and over to the sink's collectors
via(X_Q2M, q2.y, "Metal2", "Metal3", 2, 2)
vwire("Metal3", X_Q2M, cy(re_.b), q2.y, 2.0)
via(cx(rf.b), cy(rf.b), "Metal1", "Metal3")
hwire("Metal3", cx(rf.b), X_Q2M, cy(rf.b), 0.5)
hwire("Metal3", X_VE2_CPH, X_Q2M, cy(cph.mim), 0.5)
label("ve2", "Metal3", X_Q2M, cy(rf.b))
Y_VE2 = snap(y1 + 2.0)
vwire("Metal3", X_Q2M, q2.y, Y_VE2, 0.5)
hwire("Metal3", X_Q2M, qs[-1].x, Y_VE2, 0.5)
for d in qs:
    vwire("Metal1", d.x, cy(d.C), Y_VE2, 0.3)
    via(d.x, Y_VE2, "Metal1", "Metal3")
# each emitter down on Metal3 to its resistor, whose foot is in the VSS rail
for d in tail:
    name = next((n for n, (k, _) in PLACEMENT.items() if k == "rppd" and d.e in nets(n)[:2]), None)
    if name is None or "VSS" not in nets(name)[:2]:
        fail(f"{d.name}'s emitter {d.e} has no resistor to VSS")
    r = rppd(name, snap(d.x - um(name, "w") / 2), B(5.0))
    end_via(cx(r.a), cy(r.a), r.a)
    end_via(cx(r.b), cy(r.b), r.b)
    via(d.x, d.y, "Metal2", "Metal3")
    vwire("Metal3", d.x, cy(r.b), d.y, 0.5)
    label(d.e, "Metal3", d.x, snap((cy(r.b) + d.y) / 2))
    d.foot = r
# the tie strip down to the VSS rail's tie on Metal1, between the first two resistors
X_T2_TIE = snap((tail[0].foot.bbox.right + tail[1].foot.bbox.left) / 2)
if tail[1].foot.bbox.left - tail[0].foot.bbox.right < 1.6:
    fail("no room for the sink's tie between its resistors")
vwire("Metal1", X_T2_TIE, VSS_RAIL[0] + 1.5, T2_TIE_Y + 0.5, 0.6)
# the reference: collector to base on the left, further out than usual so that
# the sr riser's via keeps clear of the emitter strip
X_SR = snap(qsr.x - 1.8)
box("Metal1", X_SR - 0.15, qsr.B.bottom, qsr.B.left + 0.1, qsr.B.top)
box("Metal1", X_SR - 0.15, qsr.C.bottom, qsr.C.left + 0.1, qsr.C.top)
box("Metal1", X_SR - 0.15, qsr.B.bottom, X_SR + 0.15, qsr.C.top)
via(X_SR, qsr.y, "Metal1", "Metal3")
label("sr", "Metal1", X_SR, qsr.y + 0.6)
# RSF right of the sink: sr at its foot on a Metal4 lane, sb at its head
rsf_name = next((n for n, (k, _) in PLACEMENT.items() if k == "rppd" and sorted(nets(n)[:2]) == sorted(["sr", SB])), None)
if rsf_name is None:
    fail(f"no resistor from sr to {SB}")
rsf = rppd(rsf_name, snap(tail_right + 1.5), B(8.3))
end_via(cx(rsf.a), cy(rsf.a), rsf.a, "Metal1", "Metal4")
Y_SR = snap(cy(rsf.a))
# sb: both halves' bases on a Metal2 track under the row, up to RSF and to the filter unit
SB_Y = snap(y1 - 2.0)
for d in qs:
    stub_down(d, SB_Y, d.x)
X_SB_UP = snap(tail_right + 4.5)
hwire("Metal2", qs[0].x, X_SB_UP, SB_Y, TW)
vwire("Metal1", cx(rsf.b), cy(rsf.b), SB_Y, 0.3)
via(cx(rsf.b), SB_Y, "Metal1", "Metal2")
via(X_SB_UP, SB_Y, "Metal2", "TopMetal1")
label(SB, "Metal2", qs[0].x + 1.0, SB_Y)
# the other lanes along the band's floor: e1c from the bleed, clb to the clamp's unit
Y_E1C = B(9.6)
Y_CLB = B(12.6)
# RC2 over T2, its head in the VREG rail
rc2_y = max(VREG_RAIL[0] + 0.5 - 0.28 - um("XRC2", "l"), q2.bbox.top + 0.35 + 0.61)
if rc2_y + um("XRC2", "l") + 0.43 > VREG_RAIL[1] - 0.2:
    fail("XRC2 is too long to sit between T2 and the VREG rail")
rc2 = rppd("XRC2", X_Q2M - um("XRC2", "w") / 2, snap(rc2_y))
end_via(cx(rc2.b), cy(rc2.b), rc2.b)
box("Metal1", X_Q2M - 1.0, q2.C.bottom, X_Q2M + 1.0, cy(rc2.a) + 0.15)
X_C2 = snap(q2.last - 0.5)
box("Metal1", X_C2 - 0.4, q2.C.bottom, X_C2 + 0.4, B(ROW1 + 3.8) + 0.35)
via(X_C2, B(ROW1 + 3.8), "Metal1", "TopMetal1", 2, 2)
# c1: from the cascode's collector along the upper Metal2 track to T2's base and on to RC1
X_C1_Q2 = snap(q2.x - 1.85)
vwire("Metal1", X_C1_Q2, cy(q2.B), t_top_2, 0.3)
box("Metal1", X_C1_Q2 - 0.15, q2.B.bottom, q2.B.left + 0.1, q2.B.top)
via(X_C1_Q2, t_top_2, "Metal1", "Metal2")
label("c1", "Metal2", X_C1_Q2 - 1.0, t_top_2)

# ---- zone C: RC1 with RPTAT, the cascode taps and the sink pair ---------------
XC0 = snap(tail_right + 7.0)


def slotted(kind, zone):
    return {slot[1]: name for name, (k, slot) in PLACEMENT.items() if k == kind and isinstance(slot, tuple) and slot[0] == zone}


row = slotted("rppd", "row")
low = slotted("rppd", "low")
sink = slotted("nmosHV", "sink")
mirror = slotted("pmosHV", "mirror")
start_up = slotted("nmosHV", "start")
if sorted(row) != list(range(7)) or sorted(low) != [0, 1, 2] or sorted(sink) != [0, 1]:
    fail("zone C wants seven units in its row, three low and two in the sink")

# where zone E's mirror row will sit: MPO's drain comes down to the repc strap
XE0 = snap(sum(cap_w(caps_at[(c, 2)]) for c in sorted(c for c, r in caps_at if r == 2))
           + GAP * (sum(1 for _, r in caps_at if r == 2) - 1))
YM = snap(VREG_RAIL[1] + 2.8)
GAP_M = 1.3
XM0 = snap(XE0 + 4.5)
mirror_x, x_ = {}, XM0
for index in sorted(mirror):
    mirror_x[mirror[index]] = x_
    x_ = snap(x_ + mos_width(mirror[index]) + GAP_M)
MIRROR_RIGHT = snap(x_ - GAP_M)
WIDTH = max(WIDTH, snap(MIRROR_RIGHT + 1.0))

# the cascode tap string: RCBA (VREG, clb) and RCBB (clb, cb) end to end
rnames = {"VREG clb": None, "clb cb": None, "repc repb": None}
for name in low.values():
    key = next((k for k in rnames if sorted(k.split()) == sorted(nets(name)[:2])), None)
    if key is None:
        fail(f"{name} has no place in zone C's lower part")
    rnames[key] = name
low_y = B(12.5)
rcba = rppd(rnames["VREG clb"], XC0, low_y, horizontal=True)
X_VREG_BANK = snap(cx(rcba.a))
via(X_VREG_BANK, cy(rcba.a), "Metal1", "Metal3")
vwire("Metal3", X_VREG_BANK, cy(rcba.a), VREG_RAIL[0] + 1.0, 2.0)
rcbb = rppd(rnames["clb cb"], snap(rcba.bbox.right + 1.5), low_y, horizontal=True)
box("Metal1", rcba.b.left, cy(rcba.b) - 0.15, rcbb.a.right, cy(rcba.b) + 0.15)
X_CLB_BANK = snap((rcba.b.right + rcbb.a.left) / 2)
CLB_Y = B(14.6)
vwire("Metal1", X_CLB_BANK, cy(rcba.b), CLB_Y, 0.3)
via(X_CLB_BANK, CLB_Y, "Metal1", "Metal2")
x_cb_end = snap(cx(rcbb.b))
via(x_cb_end, cy(rcbb.b), "Metal1", "Metal3")
vwire("Metal3", x_cb_end, cy(rcbb.b), B(T_CB), 0.5)
via(x_cb_end, B(T_CB), "Metal3", "Metal4")

# RC1 and RPTAT: upright units in one row, tops toward the VREG rail. The chain
# ne-np1-np2-np3-np4-VSS turns at the tops and bottoms; RC1 runs from VREG above to c1 below.
RP = 3.2
XR0 = snap(X_VREG_BANK + 5.0)
YR = snap(VREG_RAIL[0] - 2.5 - 0.43 - max(um(n, "l") for n in row.values()))
row_units = [rppd(row[k], snap(XR0 + k * RP), YR) for k in range(7)]
if len({(um(n, "w"), um(n, "l")) for n in row.values()}) != 1:
    fail("RC1 and RPTAT must have one geometry to match")
# the ends each unit carries, (bottom, top), the chain's units taken from the left
chain = [n for n in row.values() if "c1" not in nets(n)[:2]]
order = [k for k in range(7) if row[k] in chain]
net_path = ["ne", "np1", "np2", "np3", "np4", "VSS"]
if len(order) != len(net_path) - 1:
    fail("the row wants five RPTAT units and two of RC1")
ends = {}
for step, k in enumerate(order):
    pair = set(nets(row[k])[:2])
    if pair != {net_path[step], net_path[step + 1]}:
        fail(f"{row[k]} is not unit {step + 1} of RPTAT from ne in the row's order")
    upper, lower = (net_path[step], net_path[step + 1]) if step % 2 == 0 else (net_path[step + 1], net_path[step])
    ends[k] = (lower, upper)
for k in range(7):
    if k not in ends:
        if sorted(nets(row[k])[:2]) != sorted(["VREG", "c1"]):
            fail(f"{row[k]} in the row is neither RPTAT nor RC1")
        ends[k] = ("c1", "VREG")


def terminal(k, net):
    bottom, top_ = ends[k]
    return row_units[k].a if net == bottom else row_units[k].b


def joined(net, side):
    return [k for k in range(7) if ends[k][side] == net]


Y_TIE_C = snap(YR - 4.6)
# chain joints: neighbours on Metal1, others on Metal2 at the terminals
for net in ("np1", "np2", "np3", "np4"):
    for side in (0, 1):
        ks = joined(net, side)
        if len(ks) != 2:
            continue
        t0, t1 = terminal(ks[0], net), terminal(ks[1], net)
        if ks[1] - ks[0] == 1:
            box("Metal1", t0.left, t0.bottom, t1.right, t0.top)
            label(net, "Metal1", cx(t0) + 1.0, cy(t0))
        else:
            for t in (t0, t1):
                via(cx(t), cy(t), "Metal1", "Metal2")
            hwire("Metal2", cx(t0), cx(t1), cy(t0), 0.3)
            label(net, "Metal2", cx(t0) + 1.0, cy(t0))
# c1 below the row, up to the c1 track at the first RC1 unit
YC = snap(row_units[0].a.bottom - 1.2)
c1_units = joined("c1", 0)
for k in c1_units:
    t = row_units[k].a
    box("Metal1", cx(t) - 0.3, YC - 0.2, cx(t) + 0.3, t.top)
    via(cx(t), YC, "Metal1", "Metal2")
hwire("Metal2", cx(row_units[c1_units[0]].a), cx(row_units[c1_units[-1]].a), YC, 0.3)
X_C1_BANK = snap(cx(row_units[c1_units[0]].a))
vwire("Metal2", X_C1_BANK, YC, t_top_2, 0.6)
hwire("Metal2", q1c.last, X_C1_BANK, t_top_2, 0.6)
# VREG above the row, into the rail
for k in joined("VREG", 1):
    t = row_units[k].b
    box("Metal1", cx(t) - 0.5, t.bottom, cx(t) + 0.5, VREG_RAIL[0] + 1.2)
    via(cx(t), VREG_RAIL[0] + 0.8, "Metal1", "Metal3")
# VSS: the last unit's foot down to the tie strip
for k in joined("VSS", 0) + joined("VSS", 1):
    t = terminal(k, "VSS")
    box("Metal1", cx(t) - 0.5, Y_TIE_C + 0.5, cx(t) + 0.5, t.top)
# ne: a via up to Metal4 on the first unit's top, where zone E's ne line comes down
ne_k = next(k for k in range(7) if "ne" in ends[k])
ne_t = terminal(ne_k, "ne")
X_NE = snap(cx(ne_t))
via(X_NE, cy(ne_t), "Metal1", "Metal4")

# the sink pair right of the row, its sources on a ptap1 strip under both
XN0 = snap(row_units[-1].bbox.right + 3.0)
YN = snap(YR - 0.65)
sink_devices = []
x_ = XN0
for index in sorted(sink):
    sink_devices.append(mos(sink[index], x_, YN, top=nets(sink[index])[0]))
    x_ = snap(x_ + mos_width(sink[index]) + 1.6)
mnsd, mnss = sink_devices
box("ThickGateOx", mnsd.bbox.left, mnsd.bbox.bottom, mnss.bbox.right, mnss.bbox.top)  # TGO.e between the pair
if nets(mnsd.name)[0] != nets(mnsd.name)[1] or nets(mnss.name)[1] != nets(mnsd.name)[0]:
    fail(f"{mnsd.name} must be the diode of the sink and {mnss.name} its mirror")
ptap(XR0, Y_TIE_C, snap(mnss.activ.right - XR0), 1.0)
for d in sink_devices:
    for x_ in (d.bottom.left + 0.3, d.bottom.right - 0.3):
        vwire("Metal1", snap(x_), Y_TIE_C + 0.5, cy(d.bottom), 0.6)
X_TIE_C = snap(XN0 - 1.5)
via(X_TIE_C, Y_TIE_C + 0.5, "Metal1", "Metal3", 2, 1)
vwire("Metal3", X_TIE_C, VSS_RAIL[1] - 1.0, Y_TIE_C + 0.5, 1.0)
# gates: nsd on Metal2 under the pair, and up to the diode's drain
for d in sink_devices:
    via(d.gate[0], d.gate[1], "Metal1", "Metal2")
hwire("Metal2", mnsd.gate[0], mnss.gate[0], mnsd.gate[1], 0.3)
X_NSD = snap(mnsd.top.right - 0.3)
vwire("Metal2", X_NSD, mnsd.gate[1], cy(mnsd.top), 0.3)
via(X_NSD, cy(mnsd.top), "Metal1", "Metal4")
label("nsd", "Metal2", mnsd.gate[0] + 1.0, mnsd.gate[1])
# cb from the mirror's drain down to the cb track
X_CBS = snap(mnss.top.right - 0.3)
via(X_CBS, cy(mnss.top), "Metal1", "Metal4")
vwire("Metal4", X_CBS, B(T_CB), cy(mnss.top), 0.5)

# RBREP (repb, repc) ending under MPO's drain, where repc comes down from zone E
mpo = next(n for n in mirror.values() if nets(n)[0] == "repc")
X_REPC_BANK = snap(mirror_x[mpo] + mos_width(mpo) / 2)
if X_REPC_BANK < X_CBS + 3.0:
    fail("the repc strap must sit right of the sink pair's cb drop")
rbrep_name = rnames["repc repb"]
rbrep = rppd(rbrep_name, snap(X_REPC_BANK - 0.28 - um(rbrep_name, "l")), B(8.5), horizontal=True)
vwire("Metal3", X_REPC_BANK, cy(rbrep.b), B(T_REPC), 0.6)
via(X_REPC_BANK, cy(rbrep.b), "Metal1", "Metal3")
label("repc", "Metal3", X_REPC_BANK, B(T_REPC) - 1.0)
# repb rises on Metal3; step it left along Metal1 where it would meet another riser
x_repb_end = snap(cx(rbrep.a))
others = (x_cb_end, X_TIE_C)
while any(abs(x_repb_end - x) < 1.6 for x in others):
    x_repb_end = snap(x_repb_end - 1.6)
if x_repb_end != snap(cx(rbrep.a)):
    box("Metal1", x_repb_end - 0.3, cy(rbrep.a) - 0.15, rbrep.a.right, cy(rbrep.a) + 0.15)
via(x_repb_end, cy(rbrep.a), "Metal1", "Metal3")
vwire("Metal3", x_repb_end, cy(rbrep.a), B(T_REPB), 0.5)
via(x_repb_end, B(T_REPB), "Metal3", "Metal4")
via(X_REPC_BANK, B(T_REPC), "Metal3", "Metal4")
if rbrep.bbox.left < x_cb_end + 1.0 or x_repb_end < x_cb_end + 1.6:
    fail("RBREP no longer fits between the tap string and the repc strap")

# the clamp's base unit right of the repc strap, over the band; clb comes to it on a lane
clb_name = next(n for n, (k, slot) in PLACEMENT.items() if k == "cap" and slot == "band clb")
if nets(clb_name)[:2] != ["clb", "VSS"]:
    fail(f"{clb_name} must carry clb on its top plate and VSS on its bottom plate")
ccl = cap(clb_name, snap(X_REPC_BANK + 3.0), snap(Y0 + (H - um(clb_name, "l")) / 2))
via(cx(ccl.mim), B(2.5), "Metal3", "Metal5", 2, 2)
X_CLB_END = snap(ccl.bottom.right + 1.6)
box("TopMetal1", ccl.mim.right - 2.0, Y_CLB - 0.9, X_CLB_END + 0.9, Y_CLB + 0.9)
via(X_CLB_END, Y_CLB, "Metal4", "TopMetal1")
via(X_CLB_BANK + 1.0, CLB_Y, "Metal2", "Metal4")
hwire("Metal2", X_CLB_BANK, X_CLB_BANK + 1.0, CLB_Y, TW)
vwire("Metal4", X_CLB_BANK + 1.0, Y_CLB, CLB_Y, 0.5)
hwire("Metal4", X_CLB_BANK + 1.0, X_CLB_END, Y_CLB, 0.5)

# the c1 clamp left of T2: collector to the VREG rail, emitter to the c1 track, base to clb
qcl = npn(CLAMP, snap(XD0 + 3.9), y2)
box("Metal1", qcl.x + 0.3, qcl.C.bottom, qcl.x + 0.7, VREG_RAIL[0] + 1.0)
via(qcl.x + 0.5, VREG_RAIL[0] + 0.8, "Metal1", "Metal3")
vwire("Metal2", qcl.x - 0.5, qcl.y, t_top_2, 0.4)
vwire("Metal1", qcl.x, cy(qcl.B), CLB_Y, 0.3)
via(qcl.x, CLB_Y, "Metal1", "Metal2")
hwire("Metal2", qcl.x, X_CLB_BANK, CLB_Y, TW)
label("clb", "Metal2", X_CLB_BANK - 1.0, CLB_Y)

# ---- Metal4 tracks between zones ------------------------------------------------
hwire("Metal4", X_REPB, x_repb_end, B(T_REPB), 0.5)
hwire("Metal4", X_REPC, X_REPC_BANK, B(T_REPC), 0.5)
label("repb", "Metal4", X_REPB + 2.0, B(T_REPB))

# ---- zone A: the precharge buffer ----------------------------------------------
XA0 = 3.5
mfeed = mos("XMFEED", XA0, B(23.0), top="feed")
# the inverter's long pull-up runs right, past the n-well tap
minvp = mos("XMINVP", XA0 + 18.5, B(28.0), top="VREG")
minvn = mos("XMINVN", XA0 + 12.5, B(17.5), top_is="d")
box("NWell", XA0 - 1.0, mfeed.active.bottom - 1.9, max(XA0 + 16.6, minvp.bbox.right + 0.3), B(H - RAIL - 0.5))
ntap(XA0 + 15.0, mfeed.active.bottom, 1.0, 10.0)
# a second tap over the pull-up's far end, which lies beyond LU.a's 20 um from the first
X_NTAP_P = snap(minvp.active.right - 2.5)
ntap(X_NTAP_P, B(31.0), 2.0, 1.0)
box("Metal1", X_NTAP_P + 0.7, B(31.5), X_NTAP_P + 1.3, VREG_RAIL[0] + 1.2)
via(X_NTAP_P + 1.0, VREG_RAIL[0] + 0.8, "Metal1", "Metal3")
# VREG: the inverter's comb and the tap up into the rail
bar = minvp.top
box("Metal1", bar.left, bar.bottom, bar.left + 0.6, VREG_RAIL[0] + 1.2)
via(snap(bar.left + 0.3), VREG_RAIL[0] + 0.8, "Metal1", "Metal3", 1, 2)
box("Metal1", XA0 + 15.08, mfeed.active.bottom + 9.0, XA0 + 15.92, VREG_RAIL[0] + 1.2)
via(XA0 + 15.5, VREG_RAIL[0] + 0.8, "Metal1", "Metal3")
# fast_n: the inverter's drains to MFEED's gate and on to its unit on Metal2
X_FASTN = snap(minvn.top.right - 0.15)
fn_y = snap(mfeed.gate[1])
vwire("Metal1", X_FASTN, cy(minvn.top), fn_y, 0.3)
via(mfeed.gate[0], fn_y, "Metal1", "Metal2")
via(X_FASTN, fn_y, "Metal1", "Metal2")
X_FN_P = snap(cx(minvp.bottom))
via(X_FN_P, cy(minvp.bottom), "Metal1", "Metal2")
vwire("Metal2", X_FN_P, fn_y, cy(minvp.bottom), TW)
label("fast_n", "Metal2", mfeed.gate[0] + 1.0, fn_y)
# the inverter's unit right of it, over the band: fast_n on a TopMetal1 strap from the
# left, VSS from the bottom plate down to the VSS rail
fn_name = next(n for n, (k, slot) in PLACEMENT.items() if k == "cap" and slot == "band fast_n")
if nets(fn_name)[:2] != ["fast_n", "VSS"]:
    fail(f"{fn_name} must carry fast_n on its top plate and VSS on its bottom plate")
cfn = cap(fn_name, snap(minvp.bbox.right + 3.0), snap(Y0 + (H - um(fn_name, "l")) / 2))
if cfn.bottom.right > XB0 - 1.0:
    fail(f"{fn_name} no longer fits between zone A and the arrays")
X_FN_CAP, Y_FN_CAP = snap(cfn.bottom.left - 1.6), snap(fn_y - 2.5)
hwire("Metal2", mfeed.gate[0], X_FN_CAP, fn_y, TW)
vwire("Metal2", X_FN_CAP, Y_FN_CAP, fn_y, TW)
via(X_FN_CAP, Y_FN_CAP, "Metal2", "TopMetal1")
box("TopMetal1", X_FN_CAP - 0.9, Y_FN_CAP - 0.9, cfn.mim.left + 2.0, Y_FN_CAP + 0.9)
box("Metal5", cx(cfn.mim) - 2.0, B(1.5), cx(cfn.mim) + 2.0, cfn.bottom.bottom + 0.5)
via(cx(cfn.mim), B(2.5), "Metal3", "Metal5", 2, 2)
# FAST: both inverter gates, to the left edge on Metal2 and to MBYP on Metal4; the
# pull-up's gate is reached on Metal2 over the n-well tap
X_FAST = snap(minvn.gate[0])
vwire("Metal1", X_FAST, minvn.gate[1], minvp.gate[1], 0.36)
via(X_FAST, minvp.gate[1], "Metal1", "Metal2")
via(minvp.gate[0], minvp.gate[1], "Metal1", "Metal2")
hwire("Metal2", X_FAST, minvp.gate[0], minvp.gate[1], TW)
fast_y = B(T_FAST)
via(X_FAST, fast_y, "Metal1", "Metal4")
hwire("Metal2", 0.0, X_FAST, fast_y, 0.4)
hwire("Metal4", X_FAST, mbyp.gate[0], fast_y, 0.4)
label("FAST", "Metal2", 0.5, fast_y)
# VSS: MINVN's source down to the VSS rail
vwire("Metal1", snap(minvn.bottom.left + 0.15), VSS_RAIL[1] - 1.0, cy(minvn.bottom), 0.3)
via(snap(minvn.bottom.left + 0.15), VSS_RAIL[1] - 1.0, "Metal1", "Metal3")
# hold: the drain comb along Metal3 to the hold line
hold_y = snap(cy(mfeed.bottom))
x_hold_a = snap(mfeed.bottom.right - 0.3)
via(x_hold_a, hold_y, "Metal1", "Metal3")
hwire("Metal3", x_hold_a, X_HOLD, hold_y, 0.5)
# feed: the source comb up past the VREG rail to zone E's track on Metal2
X_FEED_A = snap(mfeed.top.right - 0.5)
Y_FEED = snap(VREG_RAIL[1] + 0.9)
via(X_FEED_A, cy(mfeed.top), "Metal1", "Metal2")
vwire("Metal2", X_FEED_A, cy(mfeed.top), Y_FEED, 0.5)
label("feed", "Metal2", X_FEED_A + 2.0, Y_FEED)

# ---- rails, ring and substrate ties ---------------------------------------------
TOP_ROW_Y = snap(Y0 + H + 6.0)
cout_names = [caps_at[(c, 2)] for c in sorted(c for c, r in caps_at if r == 2)]
x_ = 0.0
for name in cout_names:
    cap(name, snap(x_ + MARGIN), snap(TOP_ROW_Y + MARGIN))
    x_ = snap(x_ + cap_w(name) + GAP)
TOP_Y = snap(TOP_ROW_Y + max(cap_l(n) for n in cout_names))
WIDTH = max(WIDTH, snap(x_ - GAP))

box("Metal3", -RING_IN - RING_W, VSS_RAIL[0], WIDTH + RING_IN + RING_W, VSS_RAIL[1])
box("Metal3", 0.5, VREG_RAIL[0], WIDTH - 0.5, VREG_RAIL[1])
label("VSS", "Metal3", WIDTH / 2, cy(pya.DBox(0, VSS_RAIL[0], 1, VSS_RAIL[1])))
label("VREG", "Metal3", WIDTH / 2, cy(pya.DBox(0, VREG_RAIL[0], 1, VREG_RAIL[1])))
# a ptap1 strip under the VSS rail, tied every 10 um
ptap(0.0, VSS_RAIL[0] + 1.0, WIDTH, 1.0)
for k in range(int(WIDTH // 10) + 1):
    x_ = snap(min(5.0 + 10.0 * k, WIDTH - 1.0))
    via(x_, VSS_RAIL[0] + 1.5, "Metal1", "Metal3")

# the ring: Metal3 over ptap1 on all four sides
r0 = -RING_IN - RING_W
x_lo, x_hi, y_lo, y_hi = r0, WIDTH - r0, r0, TOP_Y - r0
box("Metal3", x_lo, y_lo, x_lo + RING_W, y_hi)
box("Metal3", x_hi - RING_W, y_lo, x_hi, y_hi)
box("Metal3", x_lo, y_lo, x_hi, y_lo + RING_W)
box("Metal3", x_lo, y_hi - RING_W, x_hi, y_hi)
tap_w = 1.0
mid = RING_W / 2 - tap_w / 2
ptap(x_lo + mid, y_lo + mid, tap_w, snap(y_hi - y_lo - 2 * mid))
ptap(x_hi - mid - tap_w, y_lo + mid, tap_w, snap(y_hi - y_lo - 2 * mid))
ptap(x_lo + mid + tap_w + 0.5, y_lo + mid, snap(x_hi - x_lo - 2 * mid - 2 * tap_w - 1.0), tap_w)
ptap(x_lo + mid + tap_w + 0.5, y_hi - mid - tap_w, snap(x_hi - x_lo - 2 * mid - 2 * tap_w - 1.0), tap_w)
for k in range(int((y_hi - y_lo) // 10)):
    y_ = snap(y_lo + 5.0 + 10.0 * k)
    via(x_lo + RING_W / 2, y_, "Metal1", "Metal3")
    via(x_hi - RING_W / 2, y_, "Metal1", "Metal3")
for k in range(int((x_hi - x_lo) // 10)):
    x_ = snap(x_lo + 5.0 + 10.0 * k)
    via(x_, y_lo + RING_W / 2, "Metal1", "Metal3")
    via(x_, y_hi - RING_W / 2, "Metal1", "Metal3")

# ---- zone E: the constant-gm cell ----------------------------------------------
# the mirror row on the VREG rail: drains on the upper combs, sources down into the rail
mirror_devices = [mos(mirror[k], mirror_x[mirror[k]], YM, top=nets(mirror[k])[0]) for k in sorted(mirror)]
units_pg = [d for d in mirror_devices if d.g == "pg"]
if len({(um(d.name, "l"), round(um(d.name, "w") / count(d.name, "ng", 1), 3)) for d in units_pg}) != 1:
    fail("the mirror's units must share one finger and one length")
for d in mirror_devices:
    if d.bottom_net != "VREG":
        fail(f"{d.name}'s source is not VREG")
    bar = d.bottom
    drops = 1 + int(bar.width() // 8.0)
    for k in range(drops):
        x_ = snap(bar.left + 0.3 + k * (bar.width() - 0.6) / max(1, drops - 1))
        box("Metal1", x_ - 0.3, VREG_RAIL[1] - 1.4, x_ + 0.3, bar.top)
        via(x_, VREG_RAIL[1] - 1.0, "Metal1", "Metal3")
box("NWell", XM0 - 1.6, YM - 2.0, MIRROR_RIGHT + 0.8, YM + 13.6)
ntap(XM0, YM + 12.0, snap(MIRROR_RIGHT - XM0), 1.0)
via(XM0 + 0.5, YM + 12.5, "Metal1", "Metal3")
vwire("Metal3", XM0 + 0.5, VREG_RAIL[1] - 0.5, YM + 12.5, 0.5)
# pg: every unit's gate on one Metal2 line under the row
for d in units_pg:
    via(d.gate[0], d.gate[1], "Metal1", "Metal2")
hwire("Metal2", units_pg[0].gate[0], units_pg[-1].gate[0], units_pg[0].gate[1], 0.3)
label("pg", "Metal2", units_pg[0].gate[0] + 1.0, units_pg[0].gate[1])
M = {d.top_net: d for d in mirror_devices}

# the channel over the row: one Metal3 track a net, Metal2 risers to it
Y_NA, Y_PG, Y_OK, Y_SU = (snap(YM + 14.2 + 0.8 * k) for k in range(4))
Y_NSD = snap(YM + 14.2)


def rise_to(x_, y_from, y_track):
    """A Metal2 riser from a comb or gate at y_from to a channel track."""
    via(x_, y_from, "Metal1", "Metal2")
    vwire("Metal2", x_, y_from, y_track, 0.3)
    via(x_, y_track, "Metal2", "Metal3")


# feed: left past the row, down to its track over the VREG rail
X_FEED_E = snap(XM0 - 2.0)
x_ = snap(M["feed"].top.left + 0.3)
via(x_, cy(M["feed"].top), "Metal1", "Metal2")
hwire("Metal2", X_FEED_E, x_, cy(M["feed"].top), 0.3)
vwire("Metal2", X_FEED_E, Y_FEED, cy(M["feed"].top), 0.5)
hwire("Metal2", X_FEED_A, X_FEED_E, Y_FEED, 0.5)
# repc: down to the strap in zone C
via(X_REPC_BANK, cy(M["repc"].top), "Metal1", "Metal4")
vwire("Metal4", X_REPC_BANK, B(T_REPC), cy(M["repc"].top), 0.5)
# nsd: over the channel and down to the sink pair
X_NSD_E = snap(cx(M["nsd"].top))
via(X_NSD_E, cy(M["nsd"].top), "Metal1", "Metal4")
vwire("Metal4", X_NSD_E, cy(M["nsd"].top), Y_NSD, 0.5)
hwire("Metal4", X_NSD, X_NSD_E, Y_NSD, 0.5)
vwire("Metal4", X_NSD, cy(mnsd.top), Y_NSD, 0.5)
# e1c: from the bleed's drain straight down through the rail, right of the
# clamp's unit, to its lane along the band's floor
X_E1C_DROP = snap(M["e1c"].top.right - 0.3)
if X_E1C_DROP < X_CLB_END + 2.0:
    fail(f"the e1c drop from {M['e1c'].name} would cross the clamp's unit or its lane")
via(X_E1C_DROP, cy(M["e1c"].top), "Metal1", "Metal4")
vwire("Metal4", X_E1C_DROP, Y_E1C, cy(M["e1c"].top), 0.5)
hwire("Metal4", X_E1C, X_E1C_DROP, Y_E1C, 0.5)
via(X_E1C, Y_E1C, "Metal3", "Metal4")
vwire("Metal3", X_E1C, Y_E1C, t_mid_3, 0.5)
via(X_E1C, t_mid_3, "Metal2", "Metal3")
# RSREF upright right of the e1c drop: VREG at its head into the rail, sr at its
# foot on the sr lane, which runs on to the reference's riser in zone D
rsref_name = next((n for n, (k, _) in PLACEMENT.items() if k == "rppd" and sorted(nets(n)[:2]) == ["VREG", "sr"]), None)
if rsref_name is None:
    fail("no resistor from VREG to sr")
rsref = rppd(rsref_name, snap(X_E1C_DROP + 2.0), B(8.3))
if abs(cy(rsref.a) - Y_SR) > 1e-6 or rsref.b.top + 0.5 > VREG_RAIL[0]:
    fail(f"{rsref_name} does not fit between the sr lane and the VREG rail")
if rsref.bbox.right + 2.0 > x_hi - RING_W:
    fail(f"{rsref_name} would meet the ring")
box("Metal1", rsref.b.left, rsref.b.bottom, rsref.b.right, VREG_RAIL[0] + 1.2)
via(cx(rsref.b), VREG_RAIL[0] + 0.8, "Metal1", "Metal3")
end_via(cx(rsref.a), cy(rsref.a), rsref.a, "Metal1", "Metal4")
hwire("Metal4", X_SR, cx(rsref.a), Y_SR, 0.5)
via(X_SR, Y_SR, "Metal3", "Metal4")
vwire("Metal3", X_SR, Y_SR, qsr.y, 0.5)
label("sr", "Metal4", snap(cx(rsref.a) - 1.5), Y_SR)
# na, pg, ok and su up into the channel
rise_to(snap(cx(M["na"].top)), cy(M["na"].top), Y_NA)
X_PGB = snap(cx(M["pg"].top))
vwire("Metal2", X_PGB, M["pg"].gate[1], cy(M["pg"].top), 0.3)
rise_to(X_PGB, cy(M["pg"].top), Y_PG)
rise_to(snap(cx(M["ok"].top)), cy(M["ok"].top), Y_OK)
msup = M["su"]
rise_to(snap(cx(msup.top)), cy(msup.top), Y_SU)
rise_to(msup.gate[0], msup.gate[1], Y_OK)

# a ptap1 strip over the channel, tied to the ring's right side
Y_TIE_E = snap(YM + 18.0)
X_TIE_END = snap(x_hi - mid - tap_w - 0.8)
# the QA/QB group right of the output row's last unit, and right of the ne riser
XQ0 = snap(max(X_NE + 1.5, XE0 + 1.5))
ptap(min(XM0, XQ0) - 1.0, Y_TIE_E, snap(X_TIE_END - min(XM0, XQ0) + 1.0), 1.0)
box("Metal1", X_TIE_END - 0.5, Y_TIE_E + 0.2, x_hi - mid - 0.2, Y_TIE_E + 0.8)

# the QA/QB group: QA's centroid on QB's, emitters of QB on a Metal4 line
PTAT = group("ptat")
yq2 = snap(YM + 25.0)
yq1 = snap(yq2 + 7.11 + 1.0)
for (r, c), name in PTAT.items():
    if count(name, "nx", 1) != 1:
        fail(f"{name}: the QA/QB group is drawn for Nx=1")
    npn(name, snap(XQ0 + 3.35 + c * 7.3), yq1 if r == 1 else yq2)
qa = [k for k, n in PTAT.items() if DEVICES[n].c == DEVICES[n].b]
qb = [k for k in PTAT if k not in qa]
centroid = lambda ks: (sum(r for r, _ in ks) / len(ks), sum(c for _, c in ks) / len(ks))
if not qa or centroid(qa) != centroid(qb):
    fail("QA's centroid is not on QB's")
group_right = max(DEVICES[n].bbox.right for n in PTAT.values())
X_J1, X_J2 = snap(group_right + 0.8), snap(group_right + 2.2)
na_track = {1: snap(yq1 - 2.0), 2: snap(yq2 - 2.0)}
pg_track = {1: snap(yq1 + 2.0), 2: snap(yq2 + 2.0)}
for (r, c), name in PTAT.items():
    d = DEVICES[name]
    stub_down(d, na_track[r], d.x)
    if (r, c) in qa:
        diode(d)
        via(d.x, d.y, "Metal2", "Metal3", 2, 2)
    else:
        stub_up(d, pg_track[r], d.x)
        via(d.x, d.y, "Metal2", "Metal4", 2, 2)
for r in (1, 2):
    hwire("Metal2", XQ0 + 0.5, X_J1, na_track[r], TW)
    hwire("Metal2", XQ0 + 0.5, X_J2, pg_track[r], TW)
    xs = sorted(DEVICES[PTAT[k]].x for k in qb if k[0] == r)
    hwire("Metal4", xs[0], xs[-1], yq1 if r == 1 else yq2, 0.6)
# QA's emitters straight down to the tie strip
for x_ in sorted({DEVICES[PTAT[k]].x for k in qa}):
    vwire("Metal3", x_, Y_TIE_E + 0.5, max(DEVICES[PTAT[k]].y for k in qa if DEVICES[PTAT[k]].x == x_), 0.6)
    via(x_, Y_TIE_E + 0.5, "Metal1", "Metal3", 2, 1)
# ne: both rows joined at the first QB column, out along the lower row to zone C
x_ne_join = min(DEVICES[PTAT[k]].x for k in qb)
vwire("Metal4", x_ne_join, yq2, yq1, 0.6)
hwire("Metal4", X_NE, x_ne_join, yq2, 0.6)
vwire("Metal4", X_NE, cy(ne_t), yq2, 0.6)
label("ne", "Metal4", X_NE, yq2 - 2.0)
# na and pg: the rows joined on Metal3 right of the group, and down to the channel
vwire("Metal3", X_J1, na_track[2], na_track[1], 0.4)
vwire("Metal3", X_J2, pg_track[2], pg_track[1], 0.4)
for x_, tracks in ((X_J1, na_track), (X_J2, pg_track)):
    for y_ in tracks.values():
        via(x_, y_, "Metal2", "Metal3")
vwire("Metal2", X_J1, Y_NA, na_track[2], 0.3)
via(X_J1, Y_NA, "Metal2", "Metal3")
vwire("Metal2", X_J2, Y_PG, pg_track[2], 0.3)
via(X_J2, Y_PG, "Metal2", "Metal3")

# the start-up right of the group, sources on the tie strip
YS = snap(YM + 21.5)
x_ = snap(X_J2 + 3.3)
S = {}
for k in sorted(start_up):
    d = mos(start_up[k], x_, YS, top=nets(start_up[k])[0])
    if d.bottom_net != "VSS":
        fail(f"{d.name}'s source is not VSS")
    vwire("Metal1", snap(d.bottom.left + 0.3), Y_TIE_E + 0.5, cy(d.bottom), 0.6)
    S[d.top_net] = d
    x_ = snap(x_ + mos_width(d.name) + 2.0)
START_RIGHT = snap(x_ - 2.0)
if set(S) != {"pg", "su", "ok"}:
    fail("the start-up wants its drains on pg, su and ok")
for d in S.values():
    x_ = snap(d.top.right - 0.15) if d.top.width() < 1.0 else snap(d.top.right - 0.3)
    rise_to(x_, cy(d.top), {"pg": Y_PG, "su": Y_SU, "ok": Y_OK}[d.top_net])
    if d.g == "VREG":
        via(d.gate[0], d.gate[1], "Metal1", "Metal2")
        vwire("Metal2", d.gate[0], YM + 12.5, d.gate[1], 0.3)
        via(d.gate[0], YM + 12.5, "Metal1", "Metal2")
    else:
        rise_to(d.gate[0], d.gate[1], {"su": Y_SU, "ok": Y_OK}[d.g])
channel = {"na": (X_J1, cx(M["na"].top)), "pg": (X_J2, X_PGB),
           "ok": (S["su"].gate[0], msup.gate[0]), "su": (S["pg"].gate[0], cx(msup.top))}
for net, (x1, x2) in channel.items():
    y_ = {"na": Y_NA, "pg": Y_PG, "ok": Y_OK, "su": Y_SU}[net]
    hwire("Metal3", x1, x2, y_, 0.4)
    label(net, "Metal3", snap((x1 + x2) / 2), y_)

# the wake-up start: the pull-down and its flag with sources on the tie strip,
# then FAST's follower, whose gate and drain meet FAST's Metal4 riser
wake = slotted("nmosHV", "wake")
if sorted(wake) != [0, 1, 2] or [nets(wake[k])[:3] for k in range(3)] != [["pg", "sf", "VSS"], ["sf", "ok", "VSS"], ["FAST", "FAST", "sf"]]:
    fail("the wake-up start wants a pull-down on pg, its flag on sf and FAST's follower, in that order")
Y_SF = snap(YM + 14.2 + 0.8 * 4)
x_ = snap(START_RIGHT + 2.0)
msf = mos(wake[0], x_, YS, top="pg")
x_ = snap(x_ + mos_width(msf.name) + 2.0)
msfn = mos(wake[1], x_, YS, top="sf")
for d in (msf, msfn):
    vwire("Metal1", snap(d.bottom.left + 0.3), Y_TIE_E + 0.5, cy(d.bottom), 0.6)
# FAST comes up right of the nsd line's end
x_ = snap(max(x_ + mos_width(msfn.name) + 2.5, X_NSD_E + 3.0))
msfl = mos(wake[2], x_, YS, top="sf")
WAKE_RIGHT = snap(x_ + mos_width(msfl.name))
# one thick-oxide box over the start-up and the wake-up start
start_devices = list(S.values()) + [msf, msfn, msfl]
box("ThickGateOx", min(d.bbox.left for d in start_devices), min(d.bbox.bottom for d in start_devices),
    max(d.bbox.right for d in start_devices), max(d.bbox.top for d in start_devices))
# pg and ok from the channel, sf on a track of its own under it
rise_to(snap(msf.top.right - 0.15), cy(msf.top), Y_PG)
rise_to(msf.gate[0], msf.gate[1], Y_SF)
rise_to(snap(msfn.top.right - 0.15), cy(msfn.top), Y_SF)
rise_to(msfn.gate[0], msfn.gate[1], Y_OK)
X_SF_END = snap(msfl.top.right - 0.15)
rise_to(X_SF_END, cy(msfl.top), Y_SF)
hwire("Metal3", msf.gate[0], X_SF_END, Y_SF, 0.4)
label("sf", "Metal3", snap((msf.gate[0] + X_SF_END) / 2), Y_SF)
if snap(msf.top.right - 0.15) > X_PGB or msfn.gate[0] > msup.gate[0]:
    fail("the wake-up start lies beyond the pg or ok track")
# FAST: the follower's gate to its drain comb, and up from the band on Metal4
X_FAST_E = msfl.gate[0]
box("Metal1", X_FAST_E - 0.18, msfl.bottom.bottom, msfl.bottom.left + 0.1, msfl.bottom.top)
box("Metal1", X_FAST_E - 0.18, msfl.bottom.bottom, X_FAST_E + 0.18, msfl.gate[1])
via(X_FAST_E, msfl.gate[1], "Metal1", "Metal4")
if X_FAST_E < X_NSD_E + 1.5 or X_FAST_E > X_E1C_DROP - 1.5:
    fail("FAST's riser to the wake-up start would cross the nsd line or the e1c drop")
vwire("Metal4", X_FAST_E, fast_y, msfl.gate[1], 0.4)
hwire("Metal4", mbyp.gate[0], X_FAST_E, fast_y, 0.4)
if WAKE_RIGHT > X_TIE_END or MIRROR_RIGHT + 0.8 > x_hi - RING_W - 0.5:
    fail("zone E no longer fits inside the ring")

# ---- the MIM units' wiring -------------------------------------------------------
# Each unit carries one net on its top plate (TopMetal1) and one on its bottom plate
# (Metal5), as the netlist orders them. Neighbours that share a net on the same plate
# are strapped on that layer; neighbours in a column that share a net on different
# plates meet at a via in the gap between them. Each net then leaves the units once.
D = DEVICES
units = {slot: D[name] for slot, name in caps_at.items()}
PLATE = {"TopMetal1": "plate", "Metal5": "under"}


def on(unit, net):
    """The layers on which a unit carries net."""
    return [name for name, side in PLATE.items() if getattr(unit, side) == net]


def strap_x(a, b, name):
    """Neighbours in a row."""
    y_ = cy(pya.DBox(0, max(a.mim.bottom, b.mim.bottom), 1, min(a.mim.top, b.mim.top)))
    box(name, a.mim.right - 2.0, y_ - 4.0, b.mim.left + 2.0, y_ + 4.0)


def strap_y(a, b, name, x_=None):
    """Neighbours in a column, a below b."""
    x_ = cx(pya.DBox(max(a.mim.left, b.mim.left), 0, min(a.mim.right, b.mim.right), 1)) if x_ is None else x_
    box(name, x_ - 4.0, a.mim.top - 2.0, x_ + 4.0, b.mim.bottom + 2.0)


for row in (0, 1, 2):
    cols = sorted(c for c, r in units if r == row)
    for c in cols:
        if (c + 1, row) not in units:
            continue
        a, b = units[(c, row)], units[(c + 1, row)]
        for name, side in PLATE.items():
            if getattr(a, side) == getattr(b, side):
                strap_x(a, b, name)
        if {a.plate, a.under} & {b.plate, b.under} - {getattr(a, PLATE[n]) for n in PLATE if getattr(a, PLATE[n]) == getattr(b, PLATE[n])}:
            fail(f"{a.name} and {b.name} share a net on different plates side by side; put them in one column")
for c in range(COLUMNS):
    a, b = units[(c, 0)], units[(c, 1)]
    shared = False
    for name, side in PLATE.items():
        if getattr(a, side) == getattr(b, side):
            strap_y(a, b, name)
            shared = True
    crossed = [(x, y_) for x, y_ in (("plate", "under"), ("under", "plate")) if getattr(a, x) == getattr(b, y_)]
    if crossed:
        if shared:
            fail(f"{a.name} and {b.name} share nets on both plates in two ways")
        lower, upper = crossed[0]
        mid = snap((a.bottom.top + b.bottom.bottom) / 2)
        xm = cx(a.mim)
        for unit, side in ((a, lower), (b, upper)):
            layer_ = "TopMetal1" if side == "plate" else "Metal5"
            box(layer_, xm - 2.0, cy(unit.mim), xm + 2.0, mid)
        via(xm, mid, "Metal5", "TopMetal1", 2, 2)

upper_row = [units[(c, 1)] for c in range(COLUMNS)]
top_row = [units[(c, 2)] for c in sorted(c for c, r in units if r == 2)]
cap_nets = {net for u in units.values() for net in (u.plate, u.under)}


def nearest_unit(row, net, x_):
    """The unit of row that carries net, nearest to x_."""
    found = [u for u in row if net in (u.plate, u.under)]
    if not found:
        fail(f"no MIM unit of its row carries {net}")
    return min(found, key=lambda u: max(0.0, u.bottom.left + 2.2 - x_, x_ - u.bottom.right + 2.2))


def riser(u, net, x_, y_, jog_y, width=2.1):
    """From unit u, on the layer that carries net, to (x_, y_): straight, or with a jog at jog_y
    where x_ is not over the unit. Returns the layer."""
    layer_ = on(u, net)[0]
    xu = min(max(x_, u.bottom.left + 2.2), u.bottom.right - 2.2)
    if layer_ == "TopMetal1":
        start = cy(u.mim)
    else:
        start = u.bottom.top - 1.0 if jog_y > cy(u.mim) else u.bottom.bottom + 1.0
    if abs(xu - x_) < 1e-6:
        vwire(layer_, x_, start, y_, width)
    else:
        vwire(layer_, xu, start, jog_y, width)
        hwire(layer_, xu, x_, jog_y, width)
        vwire(layer_, x_, jog_y, y_, width)
    return layer_


JOG_LOW = B(2.5)  # in the VSS rail's strip, where nothing but these risers runs on Metal5 or TopMetal1


def rise(net, x_, y_, target, width=2.1):
    """From the input block's upper row up to (x_, y_), and a via down to target there."""
    u = nearest_unit(upper_row, net, x_)
    layer_ = riser(u, net, x_, y_, JOG_LOW, width)
    if target != layer_:
        a_, b_ = sorted((target, layer_), key=ORDER.index)
        via(x_, y_, a_, b_, 2, 2)
    return layer_


X_CB_UP = snap(XA0 + 19.5)
X_VREG_UP = snap(XA0 + 7.0)
hwire("Metal4", X_CB_UP, X_CBS, B(T_CB), 0.5)
label("cb", "Metal4", X_CB_UP + 2.0, B(T_CB))
handled = set()
# base: to the array's Metal3 line
rise("base", X_BASE, BASE_DOWN, "Metal3")
handled.add("base")
# fb: up to RF's foot, where the via reaches every metal
rise("fb", fb_x, fb_y, "Metal5", 2.1 if "fb" in [u.plate for u in upper_row] else 1.0)
handled.add("fb")
# cb: the upper unit that carries it, up to the cb track
rise("cb", X_CB_UP, B(T_CB), "Metal4")
handled.add("cb")
# VREG: up into the VREG rail
rise("VREG", X_VREG_UP, VREG_RAIL[0] + 2.5, "Metal3")
handled.add("VREG")
# repc: up to the bank's repc strap
rise("repc", X_REPC_BANK, B(11.0), "Metal3")
handled.add("repc")
# rer: from the coupling units up to RE's lane along the band's floor
X_RER = snap(cx(nearest_unit(upper_row, "rer", cx(re_.a)).mim))
rise("rer", X_RER, Y_RER, "Metal4")
hwire("Metal4", cx(re_.a), X_RER, Y_RER, 0.5)
label("rer", "Metal4", snap(cx(re_.a) + 3.0), Y_RER)
handled.add("rer")
# sb: from the sink's track straight up to its filter unit over the VREG rail
sb_unit = nearest_unit(top_row, SB, X_SB_UP)
riser(sb_unit, SB, X_SB_UP, SB_Y, snap(VREG_RAIL[1] + 3.0))
handled.add(SB)
# VSS: out to the ring, on whichever plate carries it; the output row's units go up
for (c, r), u in units.items():
    for layer_ in on(u, "VSS"):
        if r == 2:
            box(layer_, cx(u.mim) - 3.0, u.mim.top - 2.0, cx(u.mim) + 3.0, y_hi)
            via(cx(u.mim), y_hi - RING_W / 2, "Metal3", layer_, 4, 2)
            continue
        left = cx(u.mim) < WIDTH / 2
        x_ring = x_lo + RING_W / 2 if left else x_hi - RING_W / 2
        if left:
            box(layer_, x_lo, cy(u.mim) - 3.0, u.mim.left + 2.0, cy(u.mim) + 3.0)
        else:
            box(layer_, u.mim.right - 2.0, cy(u.mim) - 3.0, x_hi, cy(u.mim) + 3.0)
        via(x_ring, cy(u.mim), "Metal3", layer_, 2, 4)
handled.add("VSS")
# c2: from T2's collector via up to the output unit above it
c2_unit = nearest_unit(top_row, "c2", X_C2)
layer_c2 = riser(c2_unit, "c2", X_C2, B(ROW1 + 3.8), snap(VREG_RAIL[1] + 3.0))
label("c2", layer_c2, X_C2, VREG_RAIL[1] + 1.5)
handled.add("c2")
# the ports on the units: labelled on their plate's layer
for net in ("RFIN", "RFOUT"):
    holder = next((u for u in units.values() if net in (u.plate, u.under)), None)
    if holder is None:
        fail(f"no MIM unit carries {net}")
    layer_ = on(holder, net)[0]
    label(net, layer_, cx(holder.mim), cy(holder.mim) if layer_ == "TopMetal1" else holder.bottom.bottom + 0.3)
    handled.add(net)
if cap_nets - handled:
    fail(f"the MIM units carry nets that the layout does not wire: {', '.join(sorted(cap_nets - handled))}")

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

every_net = {net for nodes, _, _ in NETLIST.values() for net in nodes} | set(PORTS)
unlabelled = every_net - {net for net, *_ in LABELS}
if unlabelled:
    fail(f"nets with no label in the top cell: {', '.join(sorted(unlabelled))}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
LAYOUT.write(OUTPUT)
bbox = TOP.dbbox()
print(f"layout/lna_core.py: wrote {os.path.relpath(OUTPUT, ROOT)}, {bbox.width():.1f} x {bbox.height():.1f} um "
      f"= {bbox.width() * bbox.height():.0f} um2, MIM {sum(um(n, 'w') * um(n, 'l') for n, (k, _) in PLACEMENT.items() if k == 'cap'):.0f} um2")
