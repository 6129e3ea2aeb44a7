#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# latchup.py    LU.b margin of N+ Activ to substrate ties
# ----------------------------------------------------------------------------
"""python3 scripts/latchup.py GDS [--top CELL] prints lub_margin_um = X.

X is 20 um minus the largest Euclidean distance from any point of N+ Activ
in the substrate to the nearest substrate tie.  A negative margin ends with
exit status 1, and a cell that cannot be checked with exit status 2.
"""

import sys

import numpy as np

from gds_layers import Cell, LayoutError, arguments

LU_B = 20.0                    # um, kit rule LU.b
RESOLUTION = 0.001             # um, worst distance found to within this
CHUNK = 1 << 20                # point-edge pairs per numpy step


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

def nplus_and_ties(cell):
    """N+ Activ in the substrate as trapezoids, and substrate tie edges, in um."""
    activ, psd = cell.region("activ"), cell.region("psd")

    # As in the kit's deck, Activ under nSD:block is not N+, and the
    # substrate ends at NWell and at PWell:block.
    outside = cell.region("nwell") + cell.region("pwell_block")
    nplus = activ - psd - cell.region("nsd_block") - outside
    ties = ((activ & psd) - outside).overlapping(cell.region("cont"))

    trapezoids = []
    for polygon in nplus.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        points = sorted((point.y, point.x) for point in polygon.each_point_hull())
        bottom = [x for y, x in points if y == box.bottom]
        top = [x for y, x in points if y == box.top]
        trapezoids.append((box.bottom, box.top, min(bottom), min(top), max(bottom), max(top)))
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return (np.array(trapezoids, float).reshape(-1, 6) * cell.dbu,
            np.array(edges, float).reshape(-1, 4) * cell.dbu)


# ----------------------------------------------------------------------------
# Distance to the ties
# ----------------------------------------------------------------------------

def offsets(points, edges):
    """Vectors from the nearest point of every edge to every point, points by rows."""
    x0, y0 = edges[:, 0], edges[:, 1]
    dx, dy = edges[:, 2] - x0, edges[:, 3] - y0
    scale = 1.0 / np.maximum(dx * dx + dy * dy, 1e-30)
    ox = points[:, :1] - x0
    oy = points[:, 1:] - y0
    along = np.clip((ox * dx + oy * dy) * scale, 0.0, 1.0)
    ox -= along * dx
    oy -= along * dy
    return ox, oy


def chunks(count, edges):
    step = max(1, CHUNK // (5 * len(edges)))
    return [slice(first, first + step) for first in range(0, count, step)]


def clamp(centres, trapezoid):
    """The point of the trapezoid found by clamping y, then x at that y."""
    bottom, top, left0, left1, right0, right1 = trapezoid
    y = np.clip(centres[:, 1], bottom, top)
    share = (y - bottom) / max(top - bottom, 1e-30)
    x = np.clip(centres[:, 0], left0 + share * (left1 - left0), right0 + share * (right1 - right0))
    return np.column_stack([x, y])


# The distance to one edge is convex, so over a cell it is largest at a
# corner, and the distance to the ties is at most the smallest of these
# corner maxima.  A cell is halved in the direction in which its nearest
# edge recedes, so that the cells along a ridge between two parallel ties
# stay long and few.
def examine(cells, points, edges):
    """Distance at each point, bound over each cell, and which cells to halve in x."""
    distance, bound = np.empty(len(cells)), np.empty(len(cells))
    across = np.empty(len(cells), bool)
    for part in chunks(len(cells), edges):
        ox, oy = offsets(points[part], edges)
        gap = np.hypot(ox, oy)
        rows, nearest = np.arange(len(gap)), gap.argmin(axis=1)
        distance[part] = gap[rows, nearest]
        across[part] = (np.abs(ox[rows, nearest]) * cells[part, 2]
                        >= np.abs(oy[rows, nearest]) * cells[part, 3])
        farthest_corner = np.zeros_like(gap)
        for sign in ([-1, -1], [-1, 1], [1, -1], [1, 1]):
            corner = cells[part, :2] + np.array(sign) * cells[part, 2:]
            farthest_corner = np.maximum(farthest_corner, np.hypot(*offsets(corner, edges)))
        bound[part] = farthest_corner.min(axis=1)
    return distance, bound, across


def split(cells, across):
    """Halve each cell in x where across is set, else in y, never below RESOLUTION / 4."""
    small = cells[:, 2:] <= RESOLUTION / 4
    across = (across & ~small[:, 0]) | small[:, 1]
    shift = np.where(across[:, None], [1.0, 0.0], [0.0, 1.0]) * cells[:, 2:] / 2
    return np.vstack([np.hstack([cells[:, :2] - shift, cells[:, 2:] - shift]),
                      np.hstack([cells[:, :2] + shift, cells[:, 2:] - shift])])


# Branch and bound, worst trapezoid first
def farthest(trapezoids, edges):
    """Largest distance from any trapezoid point to the nearest edge, and where."""
    bottom, top = trapezoids[:, 0], trapezoids[:, 1]
    left = trapezoids[:, 2:4].min(axis=1)
    right = trapezoids[:, 4:6].max(axis=1)
    roots = np.column_stack([(left + right) / 2, (bottom + top) / 2,
                             (right - left) / 2, (top - bottom) / 2])
    radii = np.hypot(roots[:, 2], roots[:, 3])
    _, bounds, _ = examine(roots, roots[:, :2], edges)

    best, where = -1.0, None
    for index in np.argsort(-bounds):
        if bounds[index] <= best + RESOLUTION:
            break
        reach = np.hypot(*offsets(roots[index:index + 1, :2], edges))[0]
        local = edges[reach <= reach.min() + 2 * radii[index]]
        cells = roots[index:index + 1]
        while len(cells):
            points = clamp(cells[:, :2], trapezoids[index])
            distance, bound, across = examine(cells, points, local)
            worst = int(np.argmax(distance))
            if distance[worst] > best:
                best, where = float(distance[worst]), points[worst]
            keep = (bound > best + RESOLUTION) & (cells[:, 2:].max(axis=1) > RESOLUTION / 2)
            cells = split(cells[keep], across[keep])
    return best, where


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main(argv=None):
    args = arguments(argv, "LU.b margin of N+ Activ to substrate ties")
    try:
        cell = Cell(args.gds, args.top)
        if cell.region("activ").is_empty():
            raise LayoutError(f"{cell.name} has no Activ")
        trapezoids, edges = nplus_and_ties(cell)
        if not len(trapezoids):
            raise LayoutError(f"{cell.name} has no N+ Activ outside NWell")
    except LayoutError as stop:
        print(f"latchup: {stop}", file=sys.stderr)
        return 2
    if not len(edges):
        print(f"latchup: {cell.name} has no substrate tie, so its N+ Activ breaks LU.b")
        return 1

    distance, where = farthest(trapezoids, edges)
    margin = LU_B - distance
    print(f"lub_margin_um = {margin:.3f}")
    print(f"    N+ point at ({where[0]:.3f}, {where[1]:.3f}) um lies {distance:.3f} um "
          f"from the nearest substrate tie")
    return 1 if margin < 0 else 0


if __name__ == "__main__":
    sys.exit(main())
