#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py
# Latch-up tie distance and wide-metal spacing
# ------------------------------------------------------------------------------

import argparse
import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV         = (1, 0)
CONT          = (6, 0)
NSD_BLOCK     = (7, 21)
PSD           = (14, 0)
NWELL         = (31, 0)
PWELL_BLOCK   = (46, 21)

LU_B_LIMIT_UM = 20.0

# Every tier is checked, and the one with the smallest margin is reported.
WIDE_SPACE_RULES = [
    # name         layer       wider than  run above  space
    ("metal1",     (8, 0),     0.30,        1.0,      0.22),
    ("metal1",     (8, 0),     10.0,       10.0,      0.60),
    ("metal2",     (10, 0),    0.39,        1.0,      0.24),
    ("metal2",     (10, 0),    10.0,       10.0,      0.60),
    ("metal3",     (30, 0),    0.39,        1.0,      0.24),
    ("metal3",     (30, 0),    10.0,       10.0,      0.60),
    ("metal4",     (50, 0),    0.39,        1.0,      0.24),
    ("metal4",     (50, 0),    10.0,       10.0,      0.60),
    ("metal5",     (67, 0),    0.39,        1.0,      0.24),
    ("metal5",     (67, 0),    10.0,       10.0,      0.60),
    ("topmetal2",  (134, 0),   5.0,        50.0,      5.00),
]

# Spaces are reported out to twice the layer's largest rule, so a near miss is
# visible.
REACH_FACTOR  = 2

# The polygon is inscribed in the circle, so the LU.b figure errs high, by at
# most 0.12 %.
CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path} has no cell {cell_name}")

    layers = [ACTIV] + [rule[1] for rule in WIDE_SPACE_RULES]
    if all(region(layout, cell, layer).is_empty() for layer in layers):
        raise RuleError(f"cell {cell_name} in {path} has no Activ and no metal")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latchup_layers(layout, cell):
    """N+ area outside a well, and the substrate ties, both merged.

    The layers are derived as in the kit's deck. PWell is all that lies outside
    NWell and PWell:block. N+ area is Activ in PWell under neither pSD nor
    nSD:block. It takes in NMOS source, drain and channel and the npn13G2
    collector contact, but not the npn13G2 emitter, which is poly in EmWind. A
    tie is pSD Activ in PWell that carries a contact. The kit's deck also counts
    an island without one, such as the p+ frame that the npn13G2 PCell draws,
    but such an island ties the substrate to nothing.
    """
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    n_plus = (activ - psd - region(layout, cell, NSD_BLOCK)) - wells
    ties = ((activ & psd) - wells).merged().interacting(region(layout, cell, CONT))
    return n_plus.merged(), ties


def disk(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def farthest_from_ties(n_plus, ties):
    """Largest distance (dbu) from any point of n_plus to ties, and the box there.

    A bisection on the radius of a dilation of the ties: whatever of the N+ area
    the dilation leaves uncovered lies farther away than the radius.
    """
    reach = n_plus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(reach.width(), reach.height())) + 1
    left = n_plus
    while high - low > 1:
        middle = (low + high) // 2
        outside = n_plus - ties.minkowski_sum(disk(middle))
        if outside.is_empty():
            high = middle
        else:
            low, left = middle, outside
    return high, left.bbox()


def check_latchup(layout, cell):
    dbu = layout.dbu
    n_plus, ties = latchup_layers(layout, cell)

    if n_plus.is_empty():
        return "none (no N+ area outside a well)", True
    if ties.is_empty():
        return f"none (no substrate tie) at {place(n_plus.bbox(), dbu)}", False

    distance, box = farthest_from_ties(n_plus, ties)
    distance_um = distance * dbu
    passed = distance_um <= LU_B_LIMIT_UM
    return f"{distance_um:.3f} limit {LU_B_LIMIT_UM:.2f} at {place(box, dbu)}", passed


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_spaces(metal, width, run, reach):
    """Edge pairs closer than reach between a line wider than width and any
    metal, over a parallel run longer than run (all in dbu)."""
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal

    # Metal first: with the wide part first, the metal around it shields every
    # pair and nothing is found. Each wide line's own copy in metal also
    # shields it from a wide neighbour, so wide lines are checked among
    # themselves as well.
    beside = metal.separation_check(wide, reach, False, db.Region.Projection,
                                    None, run + 1, None)
    between = wide.space_check(reach, False, db.Region.Projection, None, run + 1, None)
    return beside + between


def check_layer(layout, cell, name):
    dbu = layout.dbu
    tiers = [rule[1:] for rule in WIDE_SPACE_RULES if rule[0] == name]
    reach = REACH_FACTOR * round(max(tier[3] for tier in tiers) / dbu)
    worst = None

    for layer, width, run, space in tiers:
        metal = region(layout, cell, layer).merged()
        need = round(space / dbu)
        pairs = wide_spaces(metal, round(width / dbu), round(run / dbu), reach)
        for pair in pairs.each():
            found = pair.distance()
            if worst is None or found - need < worst[0] - worst[1]:
                worst = (found, need, pair.bbox())

    if worst is None:
        return f"none (no wide line with a neighbour within {reach * dbu:.2f} um)", True
    found, need, box = worst
    return f"{found * dbu:.3f} need {need * dbu:.2f} at {place(box, dbu)}", found >= need


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="lna_core")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        print("RULES ERROR")
        return 2

    results = [("lu_b_max_um", check_latchup(layout, cell))]
    for name in dict.fromkeys(rule[0] for rule in WIDE_SPACE_RULES):
        results.append((f"{name}_wide_space_um", check_layer(layout, cell, name)))

    failed = [label for label, (_, passed) in results if not passed]
    for label, (text, passed) in results:
        print(f"{label:23} = {text}{'' if passed else '  VIOLATION'}")

    if failed:
        print(f"RULES FAIL ({', '.join(failed)})")
        return 1
    print("RULES PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
