#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wide_spacing.py    Metal spacing margins beside wide lines
# ----------------------------------------------------------------------------
"""python3 scripts/wide_spacing.py GDS [--top CELL] prints spacing_margin_NAME_um = X.

X is the smallest space beside a wide line minus the rule's value, over
every pair of edges that run parallel for longer than the rule's run.  A
negative margin ends with exit status 1; an unreadable cell, a cell with no
metal and a cell in which no rule applies anywhere end with exit status 2.
"""

import sys

import klayout.db as db

from gds_layers import Cell, LayoutError, arguments

# Kit rules M1.e, Mn.e, M1.f, Mn.f and TM2.bR, in um
RULES = [
    # name           layer        wider than   run over   space
    ("metal1",       "metal1",     0.30,        1.0,      0.22),
    ("metal2",       "metal2",     0.39,        1.0,      0.24),
    ("metal3",       "metal3",     0.39,        1.0,      0.24),
    ("metal4",       "metal4",     0.39,        1.0,      0.24),
    ("metal5",       "metal5",     0.39,        1.0,      0.24),
    ("metal1_10um",  "metal1",    10.0,        10.0,      0.60),
    ("metal2_10um",  "metal2",    10.0,        10.0,      0.60),
    ("metal3_10um",  "metal3",    10.0,        10.0,      0.60),
    ("metal4_10um",  "metal4",    10.0,        10.0,      0.60),
    ("metal5_10um",  "metal5",    10.0,        10.0,      0.60),
    ("topmetal2",    "topmetal2",  5.0,        50.0,      5.00),
]

# Spaces are searched up to this many times the rule's value.  A wider gap
# is not counted as a place where the rule applies.
SEARCH = 10


# The kit's deck measures each metal against its own wide part, which
# misses the space between two wide lines and the notches of a wide line.
# Wide is measured here against wide and against the rest of the metal.
def worst_space(cell, metal, wider, run, space):
    """The closest edge pair beside a wide line, or None."""
    half = cell.units(wider / 2)
    wide = metal.sized(-half).sized(half)
    limits = (cell.units(SEARCH * space), False, db.Region.Projection, None,
              cell.units(run) + 1, None)
    pairs = wide.space_check(*limits) + wide.separation_check(metal - wide, *limits)
    return min(pairs.each(), key=lambda pair: pair.distance(), default=None)


def main(argv=None):
    args = arguments(argv, "Metal spacing margins beside wide lines")
    try:
        cell = Cell(args.gds, args.top)
    except LayoutError as stop:
        print(f"wide_spacing: {stop}", file=sys.stderr)
        return 2

    # An empty cell would pass every rule, so it is refused.
    layers = sorted({layer for _, layer, _, _, _ in RULES})
    if all(cell.region(layer).is_empty() for layer in layers):
        print(f"wide_spacing: {cell.name} has no metal on {', '.join(layers)}", file=sys.stderr)
        return 2

    broken = False
    measured = 0
    for name, layer, wider, run, space in RULES:
        label = f"spacing_margin_{name}_um"
        metal = cell.region(layer)
        if metal.is_empty():
            print(f"{label}: no place applies, {cell.name} has no {layer}")
            continue
        pair = worst_space(cell, metal, wider, run, space)
        if pair is None:
            print(f"{label}: no place applies, no line wider than {wider:g} um faces another "
                  f"within {SEARCH * space:g} um over more than {run:g} um")
            continue

        margin = (pair.distance() - cell.units(space)) * cell.dbu
        centre = pair.bbox().center().to_dtype(cell.dbu)
        run_length = min(pair.first.length(), pair.second.length()) * cell.dbu
        print(f"{label} = {margin:.3f}")
        print(f"    {pair.distance() * cell.dbu:.3f} um at ({centre.x:.3f}, {centre.y:.3f}) um, "
              f"run {run_length:.3f} um")
        broken = broken or margin < 0
        measured += 1

    if not measured:
        print(f"wide_spacing: no rule applies anywhere in {cell.name}", file=sys.stderr)
        return 2
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
