#!/usr/bin/env python3
# ==============================================================================
# latchup.py  LU.b, N+ Activ within 20 um of a substrate tie
# ==============================================================================

import argparse
import math
import sys

import numpy as np
import klayout.db as db

from layout_input import InputError, default_layer_map, layer_region, read_layer_map, read_layout

LIMIT_UM   = 20.0
GRID_UM    = 1e-5
SAGITTA_UM = 1e-5
STEP_UM    = 2e-5
MARGIN_UM  = 1.0
CHUNK      = 2_000_000

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.drawing", "nSD.block",
          "NWell.drawing", "PWell.drawing", "PWell.block"]


# ------------------------------------------------------------------------------
# Derived layers
# ------------------------------------------------------------------------------

# Layers derived as in SG13G2 Layout Rules, section 4.2: PWell is NOT (NWell OR
# PWell:block) OR PWell:drawing, nSD is NOT (pSD OR nSD:block) OR nSD:drawing,
# N+Activ is Activ AND nSD, and a substrate tie is Activ AND pSD inside PWell.
# Magic draws no nSD, so N+ comes from the absence of pSD.
def derive(layout, top, layers):
    region = {name: layer_region(layout, top, layers[name]) for name in LAYERS}
    chip   = db.Region(top.bbox())
    pwell  = (chip - (region["NWell.drawing"] + region["PWell.block"])) + region["PWell.drawing"]
    nsd    = (chip - (region["pSD.drawing"] + region["nSD.block"])) + region["nSD.drawing"]
    ties   = (region["Activ.drawing"] & region["pSD.drawing"] & pwell).merged()
    nplus  = ((region["Activ.drawing"] & nsd & pwell) - ties).merged()
    return nplus, ties


# ------------------------------------------------------------------------------
# Plane geometry
# ------------------------------------------------------------------------------

def vertices(polygon):
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points.extend(polygon.each_point_hole(hole))
    return np.array([(point.x, point.y) for point in points], dtype=float)


def segments(region):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


# Distance from each point to the nearest segment, in the points' units.
def nearest_segment(points, rows):
    start, delta = rows[:, 0:2], rows[:, 2:4] - rows[:, 0:2]
    length2 = np.maximum((delta * delta).sum(axis=1), 1e-30)
    best = np.empty(len(points))
    step = max(1, CHUNK // max(1, len(rows)))
    for first in range(0, len(points), step):
        chunk = points[first:first + step, None, :]
        t = np.clip(((chunk - start) * delta).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + t[:, :, None] * delta
        best[first:first + step] = np.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
    return best


# Smallest over tie vertices of the largest distance to a point; every point of
# the area's hull lies within it of that tie vertex, so no part is farther.
def upper_bound(points, tie_points):
    bound = np.inf
    step = max(1, CHUNK // max(1, len(points)))
    for first in range(0, len(tie_points), step):
        chunk = tie_points[first:first + step, None, :]
        far = np.sqrt(((chunk - points) ** 2).sum(axis=2)).max(axis=1)
        bound = min(bound, far.min())
    return bound


# ------------------------------------------------------------------------------
# Growth of the ties
# ------------------------------------------------------------------------------

# The ties grown by a radius are the ties, a rectangle along every edge and a
# disc on every vertex. Each disc is a polygon inscribed in its circle within
# SAGITTA_UM of it, on a grid of GRID_UM, so a distance comes out at most a few
# hundredths of a nm long and never short by more than the grid's rounding.
def grow(ties, radius):
    if radius <= 0:
        return ties.dup()
    count = max(16, math.ceil(math.pi / math.acos(1.0 - min(1.0, SAGITTA_UM / GRID_UM / radius))))
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)])
    grown = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            nx, ny = -edge.dy() / length * radius, edge.dx() / length * radius
            corners = [(edge.p1.x + nx, edge.p1.y + ny), (edge.p2.x + nx, edge.p2.y + ny),
                       (edge.p2.x - nx, edge.p2.y - ny), (edge.p1.x - nx, edge.p1.y - ny)]
            grown.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in corners]))
        for x, y in vertices(polygon):
            grown.insert(disc.moved(int(x), int(y)))
    return grown.merged()


class Measure:
    def __init__(self, ties, dbu, extent):
        self.ties       = ties
        self.dbu        = dbu
        self.tie_points = np.concatenate([vertices(polygon) for polygon in ties.each()]) if not ties.is_empty() else None
        scale = max(1, round(dbu / GRID_UM))
        while scale > 1 and (extent + 1000.0 / dbu) * scale > 2 ** 30:
            scale //= 10
        self.scale = scale
        self.grid  = dbu / scale

    # Largest distance from any point of the area to the nearest tie, in um,
    # and the centre of the farthest points. The vertices give an exact lower
    # bound; a bisection on the growth of the ties finds a larger distance
    # inside an edge or the area, and always probes the limit itself.
    def farthest(self, area):
        if self.tie_points is None:
            return None, None
        points = vertices(area)
        upper  = upper_bound(points, self.tie_points) * self.dbu
        box    = area.bbox().enlarged(math.ceil((upper + MARGIN_UM) / self.dbu))
        near   = self.ties & db.Region(box)
        reach  = nearest_segment(points, segments(near)) * self.dbu
        lower  = float(reach.max())

        magnify = db.ICplxTrans(float(self.scale))
        target  = db.Region(area).transformed(magnify)
        scaled  = near.transformed(magnify)
        def leftover(radius):
            return target - grow(scaled, radius / self.grid)

        if leftover(lower + STEP_UM).is_empty():
            distance = lower
        else:
            low, high = lower + STEP_UM, upper + STEP_UM
            while not leftover(high).is_empty():
                low, high = high, 2.0 * high
            if low < LIMIT_UM < high:
                if leftover(LIMIT_UM).is_empty():
                    high = LIMIT_UM
                else:
                    low = LIMIT_UM
            while high - low > STEP_UM:
                middle = 0.5 * (low + high)
                if leftover(middle).is_empty():
                    high = middle
                else:
                    low = middle
            distance = high

        pieces = sorted(leftover(distance - STEP_UM).each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
        centre = pieces[0].bbox().center() if pieces else area.bbox().center() * self.scale
        return distance, (centre.x * self.grid, centre.y * self.grid)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check(gds, layer_map):
    layers      = read_layer_map(layer_map, LAYERS)
    layout, top = read_layout(gds)
    dbu         = layout.dbu
    nplus, ties = derive(layout, top, layers)
    bbox        = top.bbox()
    extent      = max(abs(bbox.left), abs(bbox.right), abs(bbox.bottom), abs(bbox.top), 1)
    measure     = Measure(ties, dbu, extent)
    areas       = sorted(nplus.each(), key=lambda area: (area.bbox().bottom, area.bbox().left))
    print(f"{gds}: top cell {top.name}, {len(areas)} N+ areas outside NWell, {ties.count()} substrate ties, "
          f"limit {LIMIT_UM:.3f} um")

    violations, untied, largest = 0, 0, None
    for area in areas:
        distance, place = measure.farthest(area)
        name = f"N+ area {box_text(area.bbox(), dbu)} um"
        if distance is None:
            untied += 1
            violations += 1
            print(f"VIOLATION LU.b {name}: no substrate tie in the layout")
            continue
        failed = distance > LIMIT_UM
        violations += failed
        print(f"{'VIOLATION' if failed else 'ok':9s} LU.b {name}: farthest point ({place[0]:.3f}, {place[1]:.3f}) um "
              f"lies {distance:.3f} um from the nearest substrate tie")
        if largest is None or distance > largest[0]:
            largest = (distance, place)

    if not areas:
        print("LU.b largest distance: no N+ area outside NWell")
    elif untied:
        print(f"LU.b largest distance: none, {untied} N+ areas have no substrate tie")
    else:
        print(f"LU.b largest distance {largest[0]:.3f} um at ({largest[1][0]:.3f}, {largest[1][1]:.3f}) um")
    if violations:
        print(f"LU.b FAIL: {violations} of {len(areas)} N+ areas reach farther than {LIMIT_UM:.3f} um "
              f"from a substrate tie")
        return 1
    print(f"LU.b PASS: every N+ area outside NWell lies within {LIMIT_UM:.3f} um of a substrate tie")
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(description="LU.b: every part of N+ Activ in PWell within 20 um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--layers", help="KLayout layer-properties file (default: the kit's sg13g2.lyp)")
    options = parser.parse_args(arguments)
    try:
        return check(options.gds, options.layers or default_layer_map())
    except InputError as error:
        print(f"latchup.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
