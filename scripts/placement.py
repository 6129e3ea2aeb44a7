#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# placement.py    Centroids, dummies and MIM cover of matched groups
# ----------------------------------------------------------------------------
"""python3 scripts/placement.py GDS prints the placement figures of the core.

A unit is the lowest cell instance that holds a device (npn13G2, poly
resistor or MOS gate).  A matched group is a unit cell placed at least four
times.  Its units are sorted by the nets that their Metal1 and gate poly
touch, traced through the drawing: a unit with every terminal on one net is
a dummy, MOS and bipolar units with the same nets form one device, and
resistor units form one device per chain.  The groups are named by kind
(q bipolar, r resistor, m PMOS, ml NMOS).

The netlist of the cell that signoff hands over ($SIGNOFF_NETLIST, or a
second argument) must hold as many npn13G2 and poly resistor devices as the
drawing, so the figures belong to the circuit being judged.  An unreadable
drawing or netlist, a count that differs or a missing group ends with exit
status 1.
"""

import itertools
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from gds_layers import LAYERS

# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

ACTIV = LAYERS["activ"]
GATPOLY = LAYERS["gatpoly"]
TRANS = LAYERS["trans"]
POLYRES = LAYERS["polyres"]
RES = LAYERS["res"]
MIM = LAYERS["mim"]
NWELL = LAYERS["nwell"]

# Conductors from gate poly to TopMetal2, each cut joining its two neighbours
STACK = [(name, LAYERS[name]) for name in
         ("gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4",
          "via4", "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2")]
LABELS = {(8, 25): "metal1", (10, 25): "metal2", (30, 25): "metal3", (50, 25): "metal4",
          (67, 25): "metal5", (126, 25): "topmetal1", (134, 25): "topmetal2"}

LEAST_UNITS = 4
PREFIX = {"npn": "q", "res": "r", "pmos": "m", "nmos": "ml"}


class PlacementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlacementError(f"{path} cannot be read: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlacementError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def own(layout, cell, layer):
    index = layout.find_layer(*layer)
    return index is not None and not cell.shapes(index).is_empty()


def flat(layout, cell, layer, trans=None):
    """Merged shapes of one layer under cell, in the coordinates of trans."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    if trans is not None:
        region.transform(trans)
    return region.merged()


def kind(layout, cell):
    """Device kind drawn directly in cell, or None."""
    if own(layout, cell, TRANS):
        return "npn"
    if own(layout, cell, POLYRES) or own(layout, cell, RES):
        return "res"
    if own(layout, cell, MIM):
        return "mim"
    if own(layout, cell, GATPOLY) and not flat(layout, cell, ACTIV).is_empty():
        return "pmos" if not flat(layout, cell, NWELL).is_empty() else "nmos"
    return None


def units(layout, top):
    """(cell, trans, name) of every lowest instance that holds a device."""
    holds = {}

    def has_device(cell):
        if cell.cell_index() not in holds:
            holds[cell.cell_index()] = kind(layout, cell) is not None or any(
                has_device(layout.cell(child)) for child in cell.each_child_cell())
        return holds[cell.cell_index()]

    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            if not has_device(child):
                continue
            name = instance.property(61)
            for placed in instance.cell_inst.each_trans():
                at = trans * db.ICplxTrans(placed)
                lower = any(has_device(layout.cell(index)) for index in child.each_child_cell())
                if kind(layout, child) is not None and not lower:
                    found.append((child, at, name))
                else:
                    walk(child, at)

    walk(top, db.ICplxTrans())
    return found


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

class Nets:
    """Connected conductors of the flattened drawing, from gate poly up to TopMetal2.

    Poly under a resistor marker is left out, so a resistor's two heads stay
    apart.
    """

    def __init__(self, layout, top):
        cut = flat(layout, top, POLYRES) + flat(layout, top, RES)
        self.layers = {}
        for name, layer in STACK:
            region = flat(layout, top, layer)
            if name == "gatpoly":
                region = region - cut
            self.layers[name] = list(region.each())
        self.parent = {}
        self.index = {}
        for name, polygons in self.layers.items():
            for number, polygon in enumerate(polygons):
                self.parent[(name, number)] = (name, number)
        for position in range(1, len(STACK) - 1, 2):
            lower, via, upper = (STACK[position + step][0] for step in (-1, 0, 1))
            for number, polygon in enumerate(self.layers[via]):
                joined = [(via, number)]
                joined += self.touching(lower, db.Region(polygon))
                joined += self.touching(upper, db.Region(polygon))
                for item in joined[1:]:
                    self.union(joined[0], item)
        self.names = defaultdict(set)
        for layer, conductor in LABELS.items():
            index = layout.find_layer(*layer)
            if index is None:
                continue
            iterator = top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    point = iterator.trans() * shape.text.trans.disp.to_p()
                    for item in self.at(conductor, point):
                        self.names[self.find(item)].add(shape.text_string)
                iterator.next()

    def touching(self, layer, region):
        box = region.bbox()
        return [(layer, number) for number, polygon in enumerate(self.layers[layer])
                if polygon.bbox().overlaps(box) and not (db.Region(polygon) & region).is_empty()]

    def at(self, layer, point):
        return [(layer, number) for number, polygon in enumerate(self.layers[layer])
                if polygon.inside(point)]

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def terminals(self, region, layers=("metal1", "gatpoly")):
        """Nets of the conductors that a unit's own shapes overlap."""
        found = set()
        for layer in layers:
            for polygon in region[layer].each():
                for item in self.touching(layer, db.Region(polygon)):
                    found.add(self.find(item))
        return found

    def label(self, net):
        return "/".join(sorted(self.names.get(net, ()))) or f"{net[0]}#{net[1]}"


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def centroid(boxes):
    return (sum(box.center().x for box in boxes) / len(boxes),
            sum(box.center().y for box in boxes) / len(boxes))


def centroid_spread(devices):
    """Largest distance between the centroids of any two devices, in database units."""
    points = [centroid(boxes) for boxes in devices]
    if len(points) < 2:
        raise PlacementError(f"a matched group holds {len(points)} device, not two or more")
    return max(math.dist(first, second) for first, second in itertools.combinations(points, 2))


def coverage(boxes, cover):
    """Share of the boxes' area under cover."""
    area = db.Region()
    for box in boxes:
        area.insert(box)
    area.merge()
    if area.area() == 0:
        raise PlacementError("a device of no area")
    return (area & cover).area() / area.area()


def chains(members, terminals):
    """Resistor units joined through nets that exactly two of their terminals touch."""
    touches = defaultdict(list)
    for member in members:
        for net in terminals[member]:
            touches[net].append(member)
    parent = {member: member for member in members}

    def find(member):
        while parent[member] != member:
            member = parent[member]
        return member

    for net, ends in touches.items():
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
    found = defaultdict(list)
    for member in members:
        found[find(member)].append(member)
    return list(found.values())


def groups(layout, top):
    """Matched groups by prefix: devices (lists of unit boxes), dummies and descriptions."""
    placed = units(layout, top)
    if not placed:
        raise PlacementError("the drawing holds no device")
    nets = Nets(layout, top)
    by_cell = defaultdict(list)
    for cell, trans, name in placed:
        by_cell[cell.cell_index()].append((trans, name))

    found = {}
    for index, instances in by_cell.items():
        cell = layout.cell(index)
        device = kind(layout, cell)
        if len(instances) < LEAST_UNITS or device not in PREFIX:
            continue
        prefix = PREFIX[device]
        if prefix in found:
            raise PlacementError(f"two unit cells of kind {device} are placed "
                                 f"{LEAST_UNITS} times or more")
        terminals = []
        boxes = []
        for trans, _ in instances:
            own_shapes = {layer: flat(layout, cell, dict(STACK)[layer], trans)
                          for layer in ("metal1", "gatpoly")}
            if device == "res":
                own_shapes["gatpoly"] = db.Region()
            terminals.append(frozenset(nets.terminals(own_shapes)))
            boxes.append(cell.bbox().transformed(trans))
        dummies = [k for k, nodes in enumerate(terminals) if len(nodes) <= 1]
        active = [k for k in range(len(instances)) if k not in dummies]
        if device == "res":
            members = chains(active, terminals)
        else:
            classes = defaultdict(list)
            for k in active:
                classes[terminals[k]].append(k)
            members = list(classes.values())
        devices = [[boxes[k] for k in member] for member in members]
        described = []
        for member in members:
            names = sorted({instances[k][1] for k in member if instances[k][1]})
            shared = set.intersection(*(set(terminals[k]) for k in member))
            nodes = ", ".join(sorted(nets.label(net) for net in shared))
            described.append(f"{len(member)} units ({', '.join(names[:3])}"
                             f"{', ...' if len(names) > 3 else ''}) on {nodes or 'a chain'}")
        found[prefix] = {"devices": devices, "dummies": len(dummies), "described": described,
                         "cell": cell.name}
    missing = [prefix for prefix in PREFIX.values() if prefix not in found]
    if missing:
        raise PlacementError(f"no matched group of kind {', '.join(missing)} in the drawing")
    return found


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

MODELS = {"npn": re.compile(r"^npn13g2$"), "res": re.compile(r"^(rppd|rsil|rhigh)$")}


def netlist_counts(path):
    """npn13G2 and poly resistor instances in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"netlist {path} does not exist")
    counts = dict.fromkeys(MODELS, 0)
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        names = [word.lower() for word in words[1:] if "=" not in word]
        for device, model in MODELS.items():
            if names and model.match(names[-1]):
                counts[device] += 1
    if not any(counts.values()):
        raise PlacementError(f"netlist {path} holds no npn13G2 or poly resistor")
    return counts


def check_netlist(layout, top, path):
    drawn = dict.fromkeys(MODELS, 0)
    for cell, _, _ in units(layout, top):
        device = kind(layout, cell)
        if device in drawn:
            drawn[device] += 1
    listed = netlist_counts(path)
    for device in MODELS:
        if drawn[device] != listed[device]:
            raise PlacementError(f"the drawing holds {drawn[device]} {device} devices and the "
                                 f"netlist {listed[device]}")


def figures(layout, top):
    found = groups(layout, top)
    cover = flat(layout, top, MIM)
    result = {}
    spread = 0.0
    for prefix, group in found.items():
        devices = group["devices"]
        result[f"{prefix}_centroid_um"] = centroid_spread(devices) * layout.dbu
        result[f"{prefix}_dummies"] = group["dummies"]
        shares = [coverage(boxes, cover) for boxes in devices]
        result[f"{prefix}_mim_coverage"] = coverage(sum(devices, []), cover)
        spread = max(spread, max(shares) - min(shares))
    result["dummies"] = sum(group["dummies"] for group in found.values())
    result["mim_coverage_spread"] = spread
    return result, found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 scripts/placement.py GDS [NETLIST]", file=sys.stderr)
        return 2
    netlist = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_NETLIST")
    try:
        layout, top = read(argv[0])
        if netlist:
            check_netlist(layout, top, netlist)
        result, found = figures(layout, top)
    except PlacementError as stop:
        print(f"placement: {stop}", file=sys.stderr)
        return 1
    for prefix, group in found.items():
        for line in group["described"]:
            print(f"# {prefix} ({group['cell']}): {line}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
