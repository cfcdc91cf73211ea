#!/usr/bin/env python3
# ==============================================================================
# wide_metal.py  Space beside wide metal lines, Metal1 to TopMetal2
# ==============================================================================

import argparse
import math
import sys

import klayout.db as db

from layout_input import InputError, default_layer_map, layer_region, read_layer_map, read_layout

# rule      layer                 wider than  run above  space  search
RULES = [
    ("M1.e",   "Metal1.drawing",     0.30,       1.0,     0.22,  2.0),
    ("M1.f",   "Metal1.drawing",    10.00,      10.0,     0.60,  2.0),
    ("M2.e",   "Metal2.drawing",     0.39,       1.0,     0.24,  2.0),
    ("M2.f",   "Metal2.drawing",    10.00,      10.0,     0.60,  2.0),
    ("M3.e",   "Metal3.drawing",     0.39,       1.0,     0.24,  2.0),
    ("M3.f",   "Metal3.drawing",    10.00,      10.0,     0.60,  2.0),
    ("M4.e",   "Metal4.drawing",     0.39,       1.0,     0.24,  2.0),
    ("M4.f",   "Metal4.drawing",    10.00,      10.0,     0.60,  2.0),
    ("M5.e",   "Metal5.drawing",     0.39,       1.0,     0.24,  2.0),
    ("M5.f",   "Metal5.drawing",    10.00,      10.0,     0.60,  2.0),
    ("TM2.bR", "TopMetal2.drawing",  5.00,      50.0,     5.00, 10.0),
]

# TM2.bR is not checked within IND regions.
EXCLUDED = {"TM2.bR": "IND.drawing"}

LAYERS = sorted({rule[1] for rule in RULES} | set(EXCLUDED.values()))


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def to_dbu(value, dbu, what):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise InputError(f"{what} of {value} um is not a whole number of database units ({dbu} um)")
    return round(count)


def length(edges):
    return sum(math.hypot(edge.dx(), edge.dy()) for edge in edges.each())


# The wide lines are the metal opened by half the width, as in the kit's deck;
# a line of exactly that width vanishes, so only wider lines remain. The kit
# then checks the metal against the opened copy with a shielded separation
# check, in which the copy's coinciding edge hides a wide neighbour, so two
# wide lines facing each other go unseen. Spaces therefore come from the
# space check of the metal itself with the projection metric, which gives
# each facing pair once, shielded by any metal between, as the parts of the
# two edges that face each other. A pair counts when the part of either edge
# that lies on a wide line runs longer than the rule's run.
def measure(metal, excluded, rule, dbu):
    name, layer, width, run, space, search = rule
    half   = to_dbu(width / 2, dbu, f"{name} half width")
    run_db = to_dbu(run, dbu, f"{name} run")
    wide   = (metal - excluded).sized(-half).sized(half)
    sides  = wide.edges()
    pairs  = metal.space_check(to_dbu(search, dbu, f"{name} search"), False, db.Region.Projection, None, run_db + 1, None)

    found = []
    for pair in pairs.each():
        first  = length(db.Edges([pair.first]) & sides)
        second = length(db.Edges([pair.second]) & sides)
        wide_run = max(first, second)
        if wide_run <= run_db:
            continue
        box = pair.bbox()
        found.append((pair.distance() * dbu, wide_run * dbu, 0.5 * (box.left + box.right) * dbu,
                      0.5 * (box.bottom + box.top) * dbu))
    found.sort()
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def check(gds, layer_map):
    layers      = read_layer_map(layer_map, LAYERS)
    layout, top = read_layout(gds)
    dbu         = layout.dbu
    regions     = {name: layer_region(layout, top, layers[name]) for name in LAYERS}
    print(f"{gds}: top cell {top.name}, spaces beside wide lines in um")

    total = 0
    for rule in RULES:
        name, layer, width, run, space, search = rule
        excluded = regions[EXCLUDED[name]] if name in EXCLUDED else db.Region()
        found    = measure(regions[layer], excluded, rule, dbu)
        short    = [row for row in found if row[0] < space - 1e-9]
        total   += len(short)
        metal    = layer.split(".")[0]
        for distance, wide_run, x, y in short:
            print(f"VIOLATION {name} {metal} at ({x:.3f}, {y:.3f}): space {distance:.3f} over a run of {wide_run:.3f} "
                  f"beside a line wider than {width:.3f}, rule {space:.3f} for runs above {run:.3f}")
        heading = f"{name} {metal} wider than {width:.3f}, run above {run:.3f}, space {space:.3f}"
        if found:
            distance, wide_run, x, y = found[0]
            print(f"{heading}: least space {distance:.3f} over a run of {wide_run:.3f} at ({x:.3f}, {y:.3f}), "
                  f"{len(short)} violations")
        else:
            print(f"{heading}: least space none below {search:.3f}, 0 violations")

    if total:
        print(f"wide-metal spacing FAIL: {total} violations")
        return 1
    print(f"wide-metal spacing PASS: no violation of {len(RULES)} rules")
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(description="Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)")
    parser.add_argument("gds")
    parser.add_argument("--layers", help="KLayout layer-properties file (default: the kit's sg13g2.lyp)")
    options = parser.parse_args(arguments)
    try:
        return check(options.gds, options.layers or default_layer_map())
    except InputError as error:
        print(f"wide_metal.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
