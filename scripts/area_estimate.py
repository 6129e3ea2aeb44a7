#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area_estimate.py    Macro area estimate from device areas
# ----------------------------------------------------------------------------
"""python3 scripts/area_estimate.py NETLIST_DIR CORE_GDS prints the macro area estimate.

MOS and resistor areas of the undrawn cells are scaled by the drawn core's
ratio of layout area to device area outside its bipolar array.  The array
is left out because it is abutted kit cells, one for each npn13G2 of the
core's netlist, leakage devices included.  The undrawn cells' capacitors
are counted at their plate area.
"""

import re
import sys
from pathlib import Path

import klayout.db as db

CELLS = ("ptat_core", "startup", "dfc_buffer", "trim_network")
CORE = "ptat_core"

# kit npn13G2 cell outline
NPN_CELL = (6.70, 7.11)

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rsil", "rhigh")

PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}


class AreaError(ValueError):
    pass


def microns(text):
    """A SPICE length (5u, 0.5e-6) in um."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(u|n|m|)", text)
    if not match:
        raise AreaError(f"length {text} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


# ----------------------------------------------------------------------------
# Device areas
# ----------------------------------------------------------------------------

def device_areas(path):
    """Area in um2 of each device kind in one xschem netlist."""
    areas = {"mos": 0.0, "resistor": 0.0, "cmim": 0.0, "npn13G2": 0.0}
    devices = 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word in
                      MOS + RESISTORS + ("cap_cmim", "npn13G2")), None)
        if model is None:
            continue
        values = dict(PARAMETER.findall(line))
        missing = [key for key in ("w", "l") if key not in values]
        if model != "npn13G2" and missing:
            raise AreaError(f"{path}: {words[0]} has no {' or '.join(missing)}")
        if model == "npn13G2":
            kind, area = "npn13G2", NPN_CELL[0] * NPN_CELL[1]
        elif model in MOS:
            kind, area = "mos", microns(values["w"]) * microns(values["l"])
        elif model in RESISTORS:
            bends = int(values.get("b", "0"))
            kind, area = "resistor", microns(values["w"]) * microns(values["l"]) * (bends + 1)
        else:
            kind, area = "cmim", microns(values["w"]) * microns(values["l"])
        areas[kind] += area * int(values.get("m", "1"))
        devices += 1
    if not devices:
        raise AreaError(f"{path} holds no device of a known kind")
    return areas


def drawn_box(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{gds} has {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width(), box.height()


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: python3 scripts/area_estimate.py NETLIST_DIR CORE_GDS", file=sys.stderr)
        return 2
    folder, gds = Path(argv[0]), Path(argv[1])
    try:
        cells = {name: device_areas(folder / f"{name}.spice") for name in CELLS}
        width, height = drawn_box(gds)
    except (OSError, RuntimeError, AreaError) as stop:
        print(f"area_estimate: {stop}", file=sys.stderr)
        return 1

    print(f"{'cell':14s} {'MOS':>9s} {'resistor':>9s} {'cmim':>9s} {'npn13G2':>9s} {'sum':>9s}  um2")
    for name, areas in cells.items():
        print(f"{name:14s} " + " ".join(f"{value:9.0f}" for value in areas.values())
              + f" {sum(areas.values()):9.0f}")

    core_areas = cells[CORE]
    core_box = width * height
    array = core_areas["npn13G2"]
    core_devices = core_areas["mos"] + core_areas["resistor"] + core_areas["cmim"]
    factor = (core_box - array) / core_devices
    others = [areas for name, areas in cells.items() if name != CORE]
    scaled = sum(areas["mos"] + areas["resistor"] for areas in others)
    plates = sum(areas["cmim"] for areas in others)
    estimate = core_box + factor * scaled + plates

    print()
    print(f"drawn core       {width:.1f} x {height:.1f} um = {core_box:.0f} um2")
    cells_drawn = array / (NPN_CELL[0] * NPN_CELL[1])
    print(f"bipolar array    {array:.0f} um2, {cells_drawn:.0f} kit cells")
    print(f"core outside it  {core_box - array:.0f} um2 on {core_devices:.0f} um2 of MOS, "
          f"resistors and cap_cmim, factor {factor:.2f}")
    print(f"whole core       factor {core_box / sum(core_areas.values()):.2f} "
          f"on {sum(core_areas.values()):.0f} um2 of devices, not used")
    print(f"other cells      {scaled:.0f} um2 of MOS and resistors, {factor * scaled:.0f} um2 "
          f"drawn, {plates:.0f} um2 of cap_cmim")
    print(f"macro estimate   {estimate:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
