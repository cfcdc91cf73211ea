#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  Writes the GDS cases of the rule scripts
# ==============================================================================

import os
import sys

import klayout.db as db

# layers of the kit's layer map
LAYERS = {
    "Activ.drawing":     (1, 0),
    "pSD.drawing":       (14, 0),
    "nSD.drawing":       (7, 0),
    "nSD.block":         (7, 21),
    "NWell.drawing":     (31, 0),
    "PWell.drawing":     (46, 0),
    "PWell.block":       (46, 21),
    "Metal1.drawing":    (8, 0),
    "Metal2.drawing":    (10, 0),
    "Metal3.drawing":    (30, 0),
    "Metal4.drawing":    (50, 0),
    "Metal5.drawing":    (67, 0),
    "TopMetal2.drawing": (134, 0),
    "IND.drawing":       (27, 0),
}


# ------------------------------------------------------------------------------
# Shapes, in um
# ------------------------------------------------------------------------------

def tie(x1, y1, x2, y2):
    return [("Activ.drawing", x1, y1, x2, y2), ("pSD.drawing", x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [("Activ.drawing", x1, y1, x2, y2)]


# A tie ring one um wide drawn as four boxes.
def tie_ring(size):
    return (tie(0, 0, size, 1) + tie(0, size - 1, size, size)
            + tie(0, 1, 1, size - 1) + tie(size - 1, 1, size, size - 1))


# A wide line from x = 0 and a narrow one to its right, both from y = 0.
def pair(layer, wide, wide_length, space, narrow, run):
    return [(layer, 0, 0, wide, wide_length), (layer, wide + space, 0, wide + space + narrow, run)]


def mirrored(shapes):
    return [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in shapes]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

LATCHUP = {
    "lu_axis_pass":      tie(0, 0, 0.5, 10) + nplus(2.5, 2, 20.49, 8),
    "lu_axis_fail":      tie(0, 0, 0.5, 10) + nplus(2.5, 2, 20.51, 8),
    "lu_diagonal_pass":  tie(0, 0, 1, 1) + nplus(2, 2, 12.994, 16.992),
    "lu_diagonal_fail":  tie(0, 0, 1, 1) + nplus(2, 2, 13.006, 17.008),
    "lu_two_areas":      tie(-0.5, 0, 0.5, 10) + nplus(-10.5, 2, -1.5, 8) + nplus(1.5, 2, 20.49, 8),
}

LATCHUP_SYMMETRIC = {
    "lu_between_pass":   tie(0, 0, 1, 10) + tie(40.98, 0, 41.98, 10) + nplus(2, 2, 39.98, 8),
    "lu_between_fail":   tie(0, 0, 1, 10) + tie(41.02, 0, 42.02, 10) + nplus(2, 2, 40.02, 8),
    "lu_ring_pass":      tie_ring(41.98) + nplus(2, 2, 39.98, 39.98),
    "lu_ring_fail":      tie_ring(42.02) + nplus(2, 2, 40.02, 40.02),
    "lu_in_nwell":       [("NWell.drawing", 0, 0, 10, 10)] + nplus(2, 2, 8, 8) + tie(100, 0, 101, 10),
    "lu_no_tie":         nplus(0, 0, 5, 5),
}

METAL = {
    "m1_space_pass":     pair("Metal1.drawing",  0.31,  5,    0.225,  0.2,  2),
    "m1_space_fail":     pair("Metal1.drawing",  0.31,  5,    0.215,  0.2,  2),
    "m1_width_pass":     pair("Metal1.drawing",  0.29,  5,    0.2,    0.2,  2),
    "m1_width_fail":     pair("Metal1.drawing",  0.31,  5,    0.2,    0.2,  2),
    "m1_run_pass":       pair("Metal1.drawing",  0.31,  5,    0.2,    0.2,  0.99),
    "m1_run_fail":       pair("Metal1.drawing",  0.31,  5,    0.2,    0.2,  1.01),
    "m1_two_neighbours": pair("Metal1.drawing",  0.31,  5,    0.215,  0.2,  2)
                         + [("Metal1.drawing", -0.45, 0, -0.25, 2)],
    "m1_wide10_pass":    pair("Metal1.drawing", 10.01, 20,    0.605,  0.2, 10.01),
    "m1_wide10_fail":    pair("Metal1.drawing", 10.01, 20,    0.595,  0.2, 10.01),
    "m1_wide10_width":   pair("Metal1.drawing",  9.99, 20,    0.595,  0.2, 10.01),
    "m1_wide10_run":     pair("Metal1.drawing", 10.01, 20,    0.595,  0.2,  9.99),
    "m2_space_pass":     pair("Metal2.drawing",  0.40,  5,    0.245,  0.2,  2),
    "m2_space_fail":     pair("Metal2.drawing",  0.40,  5,    0.235,  0.2,  2),
    "m2_width_pass":     pair("Metal2.drawing",  0.38,  5,    0.22,   0.2,  2),
    "m2_width_fail":     pair("Metal2.drawing",  0.40,  5,    0.22,   0.2,  2),
    "m2_run_pass":       pair("Metal2.drawing",  0.40,  5,    0.22,   0.2,  0.99),
    "m2_run_fail":       pair("Metal2.drawing",  0.40,  5,    0.22,   0.2,  1.01),
    "m2_wide10_pass":    pair("Metal2.drawing", 10.01, 20,    0.605,  0.2, 10.01),
    "m2_wide10_fail":    pair("Metal2.drawing", 10.01, 20,    0.595,  0.2, 10.01),
    "m2_wide10_width":   pair("Metal2.drawing",  9.99, 20,    0.595,  0.2, 10.01),
    "m2_wide10_run":     pair("Metal2.drawing", 10.01, 20,    0.595,  0.2,  9.99),
    "m3_space_pass":     pair("Metal3.drawing",  0.40,  5,    0.245,  0.2,  2),
    "m3_space_fail":     pair("Metal3.drawing",  0.40,  5,    0.235,  0.2,  2),
    "m4_space_pass":     pair("Metal4.drawing",  0.40,  5,    0.245,  0.2,  2),
    "m4_space_fail":     pair("Metal4.drawing",  0.40,  5,    0.235,  0.2,  2),
    "m5_space_pass":     pair("Metal5.drawing",  0.40,  5,    0.245,  0.2,  2),
    "m5_space_fail":     pair("Metal5.drawing",  0.40,  5,    0.235,  0.2,  2),
    "tm2_space_pass":    pair("TopMetal2.drawing", 5.01, 60,  5.005,  2.0, 50.01),
    "tm2_space_fail":    pair("TopMetal2.drawing", 5.01, 60,  4.995,  2.0, 50.01),
    "tm2_width_pass":    pair("TopMetal2.drawing", 4.99, 60,  4.995,  2.0, 50.01),
    "tm2_run_pass":      pair("TopMetal2.drawing", 5.01, 60,  4.995,  2.0, 49.99),
    "tm2_in_ind":        pair("TopMetal2.drawing", 5.01, 60,  4.995,  2.0, 50.01)
                         + [("IND.drawing", -1, -1, 6.01, 61)],
}

METAL_SYMMETRIC = {
    "m1_both_wide":      pair("Metal1.drawing",  0.31,  5,    0.215,  0.31, 5),
}


def all_cases():
    cases = {}
    for name, shapes in LATCHUP.items():
        cases[f"{name}_tie_left"]  = shapes
        cases[f"{name}_tie_right"] = mirrored(shapes)
    for name, shapes in METAL.items():
        cases[f"{name}_wide_left"]  = shapes
        cases[f"{name}_wide_right"] = mirrored(shapes)
    cases.update(LATCHUP_SYMMETRIC)
    cases.update(METAL_SYMMETRIC)
    return cases


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def write_map(path, names):
    with open(path, "w") as handle:
        handle.write('<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n')
        for name in names:
            layer, datatype = LAYERS[name]
            handle.write(f" <properties>\n  <name>{name}</name>\n  <source>{layer}/{datatype}</source>\n </properties>\n")
        handle.write("</layer-properties>\n")


def main(arguments):
    if len(arguments) != 1:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for name, shapes in all_cases().items():
        write_gds(os.path.join(folder, f"{name}.gds"), shapes)

    # broken inputs
    with open(os.path.join(folder, "lu_axis_pass_tie_left.gds"), "rb") as handle:
        whole = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(whole[:len(whole) // 2])
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x00\x03" + bytes(range(7, 250)))
    with open(os.path.join(folder, "text.gds"), "w") as handle:
        handle.write("not a layout\n")
    db.Layout().write(os.path.join(folder, "no_cell.gds"))
    two = db.Layout()
    two.create_cell("first")
    two.create_cell("second")
    two.write(os.path.join(folder, "two_tops.gds"))

    # layer maps
    names = list(LAYERS)
    write_map(os.path.join(folder, "full.lyp"), names)
    write_map(os.path.join(folder, "no_psd.lyp"), [name for name in names if name != "pSD.drawing"])
    write_map(os.path.join(folder, "no_metal3.lyp"), [name for name in names if name != "Metal3.drawing"])
    with open(os.path.join(folder, "garbled.lyp"), "w") as handle:
        handle.write("<layer-properties><properties><name>Activ.drawing</name>\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
