# ----------------------------------------------------------------------------
# test_layout_rules.py    LU.b and wide-line spacing margins
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import latchup                                                          # noqa: E402
import wide_spacing                                                     # noqa: E402

ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes):
    """A one-cell GDS from {layer: [(x0, y0, x1, y1) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rules")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def add(shapes, layer, *boxes):
    shapes.setdefault(layer, []).extend(boxes)
    return shapes


def tie(shapes, x0, y0, x1, y1):
    """A contacted substrate tie over the box."""
    add(shapes, ACTIV, (x0, y0, x1, y1))
    add(shapes, PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    return add(shapes, CONT, (xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08))


def run(script, gds, capsys):
    status = script.main([gds])
    text = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", text)}
    places = [(float(x), float(y)) for x, y in re.findall(r"at \(([-\d.]+), ([-\d.]+)\)", text)]
    return status, figures, places, text


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def test_lub_euclidean_corner(tmp_path, capsys):
    # far corner (10, 4) to the tie corner (-1, -1): sqrt(11^2 + 5^2) = 12.083 um
    shapes = tie(add({}, ACTIV, (0, 0, 10, 4)), -2, -2, -1, -1)
    status, figures, places, _ = run(latchup, write_gds(tmp_path / "a.gds", shapes), capsys)
    assert status == 0
    assert figures["lub_margin_um"] == pytest.approx(20 - math.hypot(11, 5), abs=0.01)
    assert places[0] == pytest.approx((10, 4), abs=0.01)


def test_lub_centre_of_a_ring(tmp_path, capsys):
    # N+ 30 x 30 um inside a tie ring whose hole is 32 x 32 um: centre 16 um away
    shapes = add({}, ACTIV, (0, 0, 30, 30))
    for box in ((-3, -3, 33, -1), (-3, 31, 33, 33), (-3, -1, -1, 31), (31, -1, 33, 31)):
        tie(shapes, *box)
    status, figures, places, _ = run(latchup, write_gds(tmp_path / "ring.gds", shapes), capsys)
    assert status == 0
    assert figures["lub_margin_um"] == pytest.approx(4.0, abs=0.01)
    assert places[0] == pytest.approx((15, 15), abs=0.01)


def test_lub_planted_violation(tmp_path, capsys):
    # a 30 um strip tied at one end only: the far end is 31 um away
    shapes = tie(add({}, ACTIV, (0, 0, 30, 4)), -2, 0, -1, 4)
    status, figures, places, _ = run(latchup, write_gds(tmp_path / "far.gds", shapes), capsys)
    assert status == 1
    assert figures["lub_margin_um"] == pytest.approx(-11.0, abs=0.01)
    assert places[0][0] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("lengths", [(5, 9), (9, 5)])
def test_lub_worst_of_two_in_both_orders(tmp_path, capsys, lengths):
    shapes = tie({}, -2, 0, -1, 14)
    for row, length in enumerate(lengths):
        add(shapes, ACTIV, (0, 10 * row, length, 10 * row + 2))
    status, figures, places, _ = run(latchup, write_gds(tmp_path / "two.gds", shapes), capsys)
    assert figures["lub_margin_um"] == pytest.approx(10.0, abs=0.01)
    assert places[0][0] == pytest.approx(9, abs=0.01)
    assert places[0][1] == pytest.approx(10 * lengths.index(9) + 1, abs=1.01)


def test_lub_counts_only_contacted_ties_and_substrate(tmp_path, capsys):
    # the near p+ has no contact, the N+ in NWell and under nSD:block are not
    # N+ in the substrate, so the contacted tie 15 um away sets the margin
    shapes = tie(add({}, ACTIV, (0, 0, 1, 1)), -15, 0, -14, 1)
    add(shapes, ACTIV, (2, 0, 3, 1), (100, 0, 101, 1), (0, 100, 1, 101))
    add(shapes, PSD, (1.9, -0.1, 3.1, 1.1))
    add(shapes, NWELL, (99, -1, 102, 2))
    add(shapes, NSD_BLOCK, (-0.5, 99.5, 1.5, 101.5))
    status, figures, _, _ = run(latchup, write_gds(tmp_path / "mixed.gds", shapes), capsys)
    assert status == 0
    assert figures["lub_margin_um"] == pytest.approx(5.0, abs=0.01)


def test_lub_without_nplus_or_ties(tmp_path, capsys):
    ties_only = tie({}, 0, 0, 1, 1)
    assert latchup.main([write_gds(tmp_path / "ties.gds", ties_only)]) == 2
    metal_only = add({}, METAL1, (0, 0, 1, 1))
    assert latchup.main([write_gds(tmp_path / "metal.gds", metal_only)]) == 2
    untied = add({}, ACTIV, (0, 0, 1, 1))
    assert latchup.main([write_gds(tmp_path / "untied.gds", untied)]) == 1


# ----------------------------------------------------------------------------
# Spacing beside wide lines
# ----------------------------------------------------------------------------

def test_spacing_known_margins(tmp_path, capsys):
    # Metal1 0.30 um beside a 1 um bar over 5 um, Metal2 0.50 um beside a
    # 0.5 um bar.  The narrow pair at 0.20 um and the 0.9 um run at 0.20 um
    # are outside the rule.
    shapes = add({}, METAL1, (0, 0, 5, 1), (0, 1.3, 5, 1.5), (20, 0, 20.2, 5), (20.4, 0, 20.6, 5),
                 (10, 0, 11, 1), (10, 1.2, 10.9, 1.4))
    add(shapes, METAL2, (0, 0, 5, 0.5), (0, 1.0, 5, 1.2))
    status, figures, places, text = run(wide_spacing, write_gds(tmp_path / "m.gds", shapes), capsys)
    assert status == 0
    assert figures["spacing_margin_metal1_um"] == pytest.approx(0.08, abs=0.001)
    assert figures["spacing_margin_metal2_um"] == pytest.approx(0.26, abs=0.001)
    assert places[0] == pytest.approx((2.5, 1.15), abs=0.01)
    assert "spacing_margin_topmetal2_um: no place applies" in text
    assert "spacing_margin_metal1_10um_um: no place applies" in text
    assert "spacing_margin_topmetal2_um" not in figures


@pytest.mark.parametrize("boxes", [
    [(0, 0, 5, 1), (0, 1.2, 5, 1.4)],                     # narrow beside wide
    [(0, 0, 5, 1), (0, 1.2, 5, 2.2)],                     # two wide lines
    [(0, 0, 5, 1), (0, 1, 0.5, 3), (0.5, 1.2, 5, 3)],     # notch of one line
])
def test_spacing_planted_violation(tmp_path, capsys, boxes):
    status, figures, _, _ = run(wide_spacing, write_gds(tmp_path / "v.gds", {METAL1: boxes}),
                                capsys)
    assert status == 1
    assert figures["spacing_margin_metal1_um"] == pytest.approx(-0.02, abs=0.001)


@pytest.mark.parametrize("gaps", [(0.30, 0.25), (0.25, 0.30)])
def test_spacing_worst_of_two_in_both_orders(tmp_path, capsys, gaps):
    boxes = []
    for row, gap in enumerate(gaps):
        boxes += [(0, 10 * row, 5, 10 * row + 1), (0, 10 * row + 1 + gap, 5, 10 * row + 1.2 + gap)]
    status, figures, places, _ = run(wide_spacing, write_gds(tmp_path / "two.gds", {METAL1: boxes}),
                                     capsys)
    assert status == 0
    assert figures["spacing_margin_metal1_um"] == pytest.approx(0.03, abs=0.001)
    assert places[0][1] == pytest.approx(10 * gaps.index(0.25) + 1.125, abs=0.01)


def test_spacing_ten_micron_and_topmetal2_rules(tmp_path, capsys):
    # 12 um bars 0.5 um apart over 12 um, and TopMetal2 6 um bars 4.5 um
    # apart over 60 um
    shapes = add({}, METAL1, (0, 0, 12, 12), (0, 12.5, 12, 24.5))
    add(shapes, TOPMETAL2, (0, 0, 60, 6), (0, 10.5, 60, 16.5))
    status, figures, _, _ = run(wide_spacing, write_gds(tmp_path / "big.gds", shapes), capsys)
    assert status == 1
    assert figures["spacing_margin_metal1_um"] == pytest.approx(0.28, abs=0.001)
    assert figures["spacing_margin_metal1_10um_um"] == pytest.approx(-0.10, abs=0.001)
    assert figures["spacing_margin_topmetal2_um"] == pytest.approx(-0.50, abs=0.001)


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script", [latchup, wide_spacing])
@pytest.mark.parametrize("name", ["missing.gds", "garbled.gds"])
def test_missing_or_garbled_gds_fails(tmp_path, capsys, script, name):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert script.main([str(tmp_path / name)]) == 2
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("shapes", [
    {ACTIV: [(0, 0, 5, 1)]},                              # no metal at all
    {METAL1: [(0, 0, 0.2, 5), (0.5, 0, 0.7, 5)]},         # metal, nothing wide
])
def test_spacing_refuses_a_cell_it_cannot_measure(tmp_path, capsys, shapes):
    assert wide_spacing.main([write_gds(tmp_path / "empty.gds", shapes)]) == 2
    assert "wide_spacing:" in capsys.readouterr().err


@pytest.mark.parametrize("script", ["latchup.py", "wide_spacing.py"])
def test_command_line_exit_status(tmp_path, script):
    shapes = tie(add({}, ACTIV, (0, 0, 30, 4)), -2, 0, -1, 4)
    add(shapes, METAL1, (0, 0, 5, 1), (0, 1.2, 5, 1.4))
    gds = write_gds(tmp_path / "bad.gds", shapes)
    result = subprocess.run([sys.executable, str(SCRIPTS / script), gds], capture_output=True)
    assert result.returncode == 1


def test_top_cell_choice(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, gap in (("good", 0.3), ("bad", 0.2)):
        cell = layout.create_cell(name)
        for box in ((0, 0, 5, 1), (0, 1 + gap, 5, 1.2 + gap)):
            cell.shapes(layout.layer(*METAL1)).insert(db.DBox(*box))
    gds = str(tmp_path / "two_tops.gds")
    layout.write(gds)
    assert wide_spacing.main([gds]) == 2
    assert wide_spacing.main([gds, "--top", "good"]) == 0
    assert wide_spacing.main([gds, "--top", "bad"]) == 1
    assert wide_spacing.main([gds, "--top", "nocell"]) == 2
    assert latchup.main([gds, "--top", "nocell"]) == 2
