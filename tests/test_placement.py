# ----------------------------------------------------------------------------
# test_placement.py    Centroids, dummies and MIM cover of matched groups
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import placement                                                     # noqa: E402
from placement import PlacementError, centroid_spread, coverage      # noqa: E402


def box(x, y, size=2000):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def test_centroid_distance_of_a_known_arrangement():
    # A at (0, 0) and (10, 0) um, B at (5, 3) um twice: 3 um apart
    first = [box(0, 0), box(10000, 0)]
    second = [box(5000, 3000), box(5000, 3000)]
    assert centroid_spread([first, second]) == pytest.approx(3000.0)
    assert centroid_spread([second, first]) == pytest.approx(3000.0)


def test_centroid_takes_the_worst_pair_in_both_orders():
    near = [box(0, 0)]
    middle = [box(0, 400)]
    far = [box(6000, 8000)]
    assert centroid_spread([near, middle, far]) == pytest.approx(10000.0)
    assert centroid_spread([far, middle, near]) == pytest.approx(10000.0)


def test_one_device_is_no_group():
    with pytest.raises(PlacementError):
        centroid_spread([[box(0, 0), box(1000, 0)]])


def test_coverage_of_a_known_overlap():
    # a 10 x 10 um device under a 10 x 4 um plate, and a second device clear of it
    cover = db.Region(db.Box(0, 6000, 10000, 10000))
    device = db.Box(0, 0, 10000, 10000)
    assert coverage([device], cover) == pytest.approx(0.4)
    assert coverage([device, db.Box(20000, 0, 30000, 10000)], cover) == pytest.approx(0.2)
    assert coverage([db.Box(20000, 0, 30000, 10000)], cover) == 0.0


def test_missing_or_garbled_drawing_fails(tmp_path, capsys):
    assert placement.main([str(tmp_path / "none.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    assert placement.main([str(garbled)]) == 1
    assert placement.main([]) == 2


def unit_layout(path, with_groups=("npn",)):
    """Top cell with four bipolar units, two on net A and two on net B, both to VSS."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(8, 0)
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(26, 0)).insert(db.Box(0, 0, 2000, 2000))
    unit.shapes(metal1).insert(db.Box(0, 0, 800, 2000))
    unit.shapes(metal1).insert(db.Box(1200, 0, 2000, 2000))
    top = layout.create_cell("top")
    for column, x in enumerate((0, 4000, 8000, 12000)):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
    # A joins units 0 and 3, B units 1 and 2, VSS every right pad
    top.shapes(metal1).insert(db.Box(0, 2000, 800, 5000))
    top.shapes(metal1).insert(db.Box(12000, 2000, 12800, 5000))
    top.shapes(metal1).insert(db.Box(0, 4000, 12800, 5000))
    top.shapes(metal1).insert(db.Box(4000, -3000, 4800, 0))
    top.shapes(metal1).insert(db.Box(8000, -3000, 8800, 0))
    top.shapes(metal1).insert(db.Box(4000, -3000, 8800, -2000))
    for x in (1200, 5200, 9200, 13200):
        top.shapes(metal1).insert(db.Box(x, -6000, x + 800, 0))
    top.shapes(metal1).insert(db.Box(1200, -6000, 14000, -5000))
    layout.write(str(path))


def test_units_and_nets_are_traced_from_the_drawing(tmp_path):
    path = tmp_path / "units.gds"
    unit_layout(path)
    layout, top = placement.read(path)
    found = placement.units(layout, top)
    assert sorted(trans.disp.x for _, trans, _ in found) == [0, 4000, 8000, 12000]
    nets = placement.Nets(layout, top)
    signatures = []
    for cell, trans, _ in found:
        shapes = {layer: placement.flat(layout, cell, (8, 0) if layer == "metal1" else (5, 0), trans)
                  for layer in ("metal1", "gatpoly")}
        signatures.append((trans.disp.x, frozenset(nets.terminals(shapes))))
    signatures.sort()
    # outer pair share one class, inner pair another, all share VSS
    assert signatures[0][1] == signatures[3][1]
    assert signatures[1][1] == signatures[2][1]
    assert signatures[0][1] != signatures[1][1]
    assert len(signatures[0][1] & signatures[1][1]) == 1


def test_a_missing_group_fails(tmp_path):
    path = tmp_path / "units.gds"
    unit_layout(path)
    assert placement.main([str(path)]) == 1


def test_netlist_counts_and_mismatch(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B VSS\n"
                       "X1 A A VSS VSS npn13G2 Nx=1\nX2 B B VSS VSS npn13G2\n"
                       "X3 A B VSS rppd w=1u l=5u\nX4 A VSS rsil l=47u w=1u\n"
                       "X5 A B VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert placement.netlist_counts(netlist) == {"npn": 2, "res": 2}
    path = tmp_path / "units.gds"
    unit_layout(path)
    layout, top = placement.read(path)
    with pytest.raises(PlacementError, match="4 npn devices and the netlist 2"):
        placement.check_netlist(layout, top, netlist)
    assert placement.main([str(path), str(netlist)]) == 1


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(PlacementError):
        placement.netlist_counts(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt core A\n.ends\n")
    with pytest.raises(PlacementError):
        placement.netlist_counts(empty)
