#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_network.py    Writes the trim network schematic
# ----------------------------------------------------------------------------
"""Write xschem/trim_network.sch, the tapped rppd divider and its switch tree.

The divider and the 126 switches are too regular to draw by hand, so this
script places them on a grid and joins them by net labels.  Tap k sits at
R_below = 14 R_c + (64 - k) u, which puts code 32 at a gain of exactly 2.5
when the units match.
"""

import sys
from pathlib import Path

BITS = 6
TAPS = 1 << BITS

COARSE = "w=0.5u l=8.5u"         # 4.46 kOhm, the core's resistor unit
FINE = "w=8u l=2.405u"           # 87 Ohm, 1.95 % of the coarse unit, contact 10 %
COARSE_BELOW = 14
COARSE_ABOVE = 21
FINE_ABOVE = 16

SWITCH = "w=1u l=0.13u ng=1"
INVERTER_N = "w=0.5u l=0.13u ng=1"
INVERTER_P = "w=1u l=0.13u ng=1"
FLATTEN = "w=9.3u l=9.3u"        # 0.13 pF
FLATTEN_FINE = "w=10.3u l=10.3u" # 0.16 pF

# end diffusion length of the kit's MOS subcircuit
DIFF_END = 0.34e-6

PORTS = ([("VDD", "iopin"), ("VSS", "iopin"), ("OUT", "ipin"), ("FB", "opin")]
         + [(f"TRIM{bit}", "ipin") for bit in range(BITS)])

# ----------------------------------------------------------------------------
# Grid, in schematic units
# ----------------------------------------------------------------------------

RESISTOR_PITCH     = 80
RESISTOR_ROWS      = 16
RESISTOR_COLUMN    = 200
RESISTOR_GROUP     = 400
RESISTOR_BOTTOM    = 1240

INVERTER_LEFT      = 1900
INVERTER_COLUMN    = 340

CAPACITOR_ROW      = 800

SWITCH_TOP         = 1700
SWITCH_PITCH       = 140
SWITCH_PAIR_GAP    = 40
SWITCH_ROWS        = 16
SWITCH_COLUMN      = 300

HEADER = "v {xschem version=3.4.5 file_version=1.2}"
MOS_FORMAT = ('format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m '
              'as=@as ad=@ad ps=@ps pd=@pd"')


def tap(k):
    return f"T{k}"


def node(level, index):
    """Output of switch-tree level `level` (1..6), index from the low code."""
    return "FB" if level == BITS else f"S{level}_{index}"


def string(prefix, first, nodes, geometry, reason):
    """rppd units in series from nodes[0] up to nodes[-1], numbered from first."""
    return [(f"{prefix}{first + i}", nodes[i + 1], nodes[i], geometry, reason)
            for i in range(len(nodes) - 1)]


def divider():
    """The three strings from VSS up to OUT, as (title, units) groups."""
    below = ["VSS"] + [f"C{i}" for i in range(1, COARSE_BELOW)] + ["F0"]
    fine = (string("RF", 0, ["F0", tap(TAPS - 1)], FINE, "half-step pad below T63")
            + string("RF", 1, [tap(k) for k in range(TAPS - 1, -1, -1)], FINE,
                     "one trim step, 0.13 %"))
    upper = [tap(0)] + [f"G{i}" for i in range(1, FINE_ABOVE)] + ["H0"]
    fine += string("RF", TAPS, upper, FINE, "pad so code 32 gives 2.5")
    above = ["H0"] + [f"H{i}" for i in range(1, COARSE_ABOVE)] + ["OUT"]
    return [
        ("Lower coarse string",
         string("RC", 0, below, COARSE, "core unit, so contact TC tracks R1 and R2")),
        ("Fine string", fine),
        ("Upper coarse string", string("RU", 0, above, COARSE, "core unit")),
    ]


def switches():
    """(level, name, drain, gate, source) of every switch, low code first."""
    out = []
    for level in range(BITS):
        for index in range(TAPS >> (level + 1)):
            low = tap(2 * index) if level == 0 else node(level, 2 * index)
            high = tap(2 * index + 1) if level == 0 else node(level, 2 * index + 1)
            target = node(level + 1, index)
            out.append((level, f"S{level}_{2 * index}", target, f"TRIM{level}B", low))
            out.append((level, f"S{level}_{2 * index + 1}", target, f"TRIM{level}", high))
    return out


def junctions(geometry):
    """Source and drain area and perimeter of a one-finger MOS."""
    values = dict(item.split("=") for item in geometry.split())
    if values.get("ng", "1") != "1" or not values["w"].endswith("u"):
        raise ValueError(f"junctions are written for one finger in microns: {geometry}")
    width = float(values["w"][:-1]) * 1e-6
    area = f"{width * DIFF_END:.6g}"
    perimeter = f"{2 * (width + DIFF_END):.6g}"
    return f"as={area} ad={area} ps={perimeter} pd={perimeter}"


def spans(units):
    """Runs of consecutive units that share a reason, as 'A to B: reason'."""
    runs = []
    for name, _, _, _, reason in units:
        if runs and runs[-1][2] == reason:
            runs[-1][1] = name
        else:
            runs.append([name, name, reason])
    return [f"{first}: {reason}" if first == last else f"{first} to {last}: {reason}"
            for first, last, reason in runs]


class Sheet:
    """Lines of an xschem schematic, with numbered label instances."""

    def __init__(self):
        self.lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, right=True):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{{name=l{self.labels} lab={net}}}")

    def instance(self, symbol, x, y, attributes, flip=0):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{{attributes}}}")

    def mos(self, model, name, x, y, geometry):
        self.instance(f"sg13g2_pr/{model}.sym", x, y,
                      f"name={name} model={model} spiceprefix=X {geometry} m=1 "
                      f"{junctions(geometry)} {MOS_FORMAT}")

    def stub(self, x, y, length, net, right=True):
        """Wire from a pin up (negative length) or down, ending in a label."""
        self.wire(x, y, x, y + length, net)
        self.label(x, y + length, net, right)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw_divider(sheet):
    # The kit's R= text of rppd is an unevaluated formula a whole column wide,
    # so the symbol texts are hidden and each unit gets its name alone.
    left = 0
    for title, units in divider():
        geometry = units[0][3]
        sheet.text(left, -200, title, 0.35)
        notes = [f"rppd {geometry} b=0 m=1, body at VSS"] + spans(units)
        for row, note in enumerate(notes):
            sheet.text(left, -150 + 20 * row, note)
        for index, (name, upper, lower, geometry, _) in enumerate(units):
            column, row = divmod(index, RESISTOR_ROWS)
            x = left + column * RESISTOR_COLUMN
            y = RESISTOR_BOTTOM - row * RESISTOR_PITCH
            sheet.instance("sg13g2_pr/rppd.sym", x, y,
                           f"name={name} model=rppd spiceprefix=X {geometry} "
                           f"b=0 m=1 body=VSS hide_texts=true")
            sheet.text(x + 15, y - 6, name)
            if row == 0:
                sheet.label(x, y + 30, lower, right=False)
            sheet.label(x, y - 30, upper, right=False)
            if row < RESISTOR_ROWS - 1 and index < len(units) - 1:
                sheet.wire(x, y - 30, x, y + 30 - RESISTOR_PITCH, upper)
        columns = -(-len(units) // RESISTOR_ROWS)
        left += max(columns * RESISTOR_COLUMN, RESISTOR_GROUP)


def draw_inverters(sheet):
    sheet.text(INVERTER_LEFT - 100, -200, "Trim inverters", 0.35)
    sheet.text(INVERTER_LEFT - 100, -150, "static select, minimum size")
    for bit in range(BITS):
        x = INVERTER_LEFT + bit * INVERTER_COLUMN
        top, bottom, middle = 200, 400, 300
        sheet.mos("sg13_lv_pmos", f"MP{bit}", x, top, INVERTER_P)
        sheet.mos("sg13_lv_nmos", f"MN{bit}", x, bottom, INVERTER_N)
        sheet.wire(x + 20, top - 30, x + 20, top, "VDD")
        sheet.stub(x + 20, top - 30, -30, "VDD")
        sheet.wire(x + 20, bottom + 30, x + 20, bottom, "VSS")
        sheet.stub(x + 20, bottom + 30, 30, "VSS")
        sheet.wire(x - 20, top, x - 20, middle, f"TRIM{bit}")
        sheet.wire(x - 20, middle, x - 20, bottom, f"TRIM{bit}")
        sheet.wire(x - 20, middle, x - 60, middle, f"TRIM{bit}")
        sheet.label(x - 60, middle, f"TRIM{bit}", right=False)
        sheet.wire(x + 20, top + 30, x + 20, middle, f"TRIM{bit}B")
        sheet.wire(x + 20, middle, x + 20, bottom - 30, f"TRIM{bit}B")
        sheet.wire(x + 20, middle, x + 80, middle, f"TRIM{bit}B")
        sheet.label(x + 80, middle, f"TRIM{bit}B")


def draw_capacitors(sheet):
    x = INVERTER_LEFT
    y = CAPACITOR_ROW
    sheet.text(x - 100, y - 150, "Divider flattening", 0.35)
    # flipped, so the kit's long C= formula runs into free space on the right
    sheet.instance("sg13g2_pr/cap_cmim.sym", x, y,
                   f"name=CF model=cap_cmim spiceprefix=X {FLATTEN} m=1", flip=1)
    sheet.stub(x, y - 30, -20, "OUT")
    sheet.stub(x, y + 30, 20, "FB")
    sheet.text(x + 30, y + 70, "cancels the FB pole of tap resistance and input gate")

    # The wide fine units put about 0.23 pF on the middle of the string,
    # which cost 3.5 degrees of buffer phase margin at fast_hot; a capacitor
    # from OUT to the middle tap balances it as CF balances FB.
    y += 200
    sheet.instance("sg13g2_pr/cap_cmim.sym", x, y,
                   f"name=CS model=cap_cmim spiceprefix=X {FLATTEN_FINE} m=1", flip=1)
    sheet.stub(x, y - 30, -20, "OUT")
    sheet.stub(x, y + 30, 20, tap(TAPS // 2))
    sheet.text(x + 30, y + 70, "balances the fine string's capacitance to the substrate")

    sheet.text(x + 500, y - 150, "Wire loads", 0.35)
    loads = [("CW0", "FB", "20f", "tree root to buffer input, about 150 um"),
             ("CW1", "OUT", "15f", "string top to output pin")]
    for index, (name, net, value, reason) in enumerate(loads):
        left = x + 600 + index * 400
        sheet.instance("sg13g2_pr/cap_cpara.sym", left, y,
                       f"name={name} model=cparasitic spiceprefix=X C={value}")
        sheet.stub(left, y - 30, -20, net)
        sheet.stub(left, y + 30, 20, "VSS")
        sheet.text(left + 30, y + 70, reason)


def draw_switches(sheet):
    sheet.text(0, SWITCH_TOP - 250, "Switch tree", 0.35)
    sheet.text(0, SWITCH_TOP - 200, f"sg13_lv_nmos {SWITCH}, every switch: "
               "no DC current, only leakage matters")
    tree = switches()
    left = 0
    for level in range(BITS):
        units = [unit for unit in tree if unit[0] == level]
        sheet.text(left - 60, SWITCH_TOP - 130, f"Level {level}, TRIM{level}", 0.25)
        for index, (_, name, drain, gate, source) in enumerate(units):
            column, row = divmod(index, SWITCH_ROWS)
            x = left + column * SWITCH_COLUMN
            y = SWITCH_TOP + row * SWITCH_PITCH + row // 2 * SWITCH_PAIR_GAP
            sheet.mos("sg13_lv_nmos", name, x, y, SWITCH)
            sheet.label(x - 20, y, gate, right=False)
            sheet.stub(x + 20, y - 30, -20, drain)
            sheet.stub(x + 20, y + 30, 20, source)

            # body rail down the right side of each column
            sheet.wire(x + 20, y, x + 110, y, "VSS")
            if row:
                above = y - SWITCH_PITCH - (SWITCH_PAIR_GAP if row % 2 == 0 else 0)
                sheet.wire(x + 110, above, x + 110, y, "VSS")
            if row == SWITCH_ROWS - 1 or index == len(units) - 1:
                sheet.label(x + 110, y, "VSS")
        columns = -(-len(units) // SWITCH_ROWS)
        left += columns * SWITCH_COLUMN


def schematic():
    sheet = Sheet()
    sheet.text(0, -420, "trim_network    rppd feedback divider with 64-tap trim", 0.5)
    sheet.text(0, -350, "Generated by xschem/trim_network.py. Do not edit by hand; "
               "change the script and run it again.", 0.3)
    pins = {"iopin": "iopin.sym", "ipin": "ipin.sym", "opin": "opin.sym"}
    for row, (port, kind) in enumerate(PORTS):
        sheet.instance(pins[kind], -400, row * 40, f"name=p_{port} lab={port}")
    draw_divider(sheet)
    draw_inverters(sheet)
    draw_capacitors(sheet)
    draw_switches(sheet)
    return "\n".join(sheet.lines) + "\n"


def main(argv=None):
    target = Path(__file__).with_suffix(".sch")
    target.write_text(schematic())
    return 0


if __name__ == "__main__":
    sys.exit(main())
