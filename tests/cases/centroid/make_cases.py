#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  Writes the GDS cases of the centroid check
# ==============================================================================

import os
import sys

import klayout.db as db

# drawing, um
PITCH = 2.0
ROW   = 3.0

# layers
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
TEXT1   = (8, 25)
POLYRES = (128, 0)

# resistor units, um
UNIT_PITCH = 1.0

# nets of each side letter
NETS = {
    "A": ("INP", "TAIL", "F1"),
    "B": ("INN", "TAIL", "F2"),
    "C": ("X",   "TAIL", "Y"),
}

# rows from the bottom, and the shift of the A fingers in x and y, um
CASES = {
    "abba":           (["ABBAABBA"],     0,     0),
    "aabb_row":       (["AABBAABB"],     0,     0),
    "aabb_over_bbaa": (["AABB", "BBAA"], 0,     0),
    "aabb_over_aabb": (["AABB", "AABB"], 0,     0),
    "x_one_step":     (["ABBAABBA"],     0.005, 0),
    "x_past_step":    (["ABBAABBA"],     0.006, 0),
    "x_two_steps":    (["ABBAABBA"],     0.010, 0),
    "y_one_step":     (["ABBAABBA"],     0,     0.005),
    "y_past_step":    (["ABBAABBA"],     0,     0.006),
    "y_two_steps":    (["ABBAABBA"],     0,     0.010),
    "no_second":      (["AAAA"],         0,     0),
    "other_devices":  (["CCCC"],         0,     0),
}


# Units of each side letter, taken in turn, with their end nets
UNITS = {
    "A": [("A", "NA"), ("NA", "B")],
    "B": [("C", "NU"), ("NU", "B")],
}

# unit rows, and the shift of the A units in x and y, um
UNIT_CASES = {
    "units_abba":         ("ABBA", 0,     0),
    "units_aabb":         ("AABB", 0,     0),
    "units_x_one_step":   ("ABBA", 0.005, 0),
    "units_x_past_step":  ("ABBA", 0.006, 0),
    "units_y_one_step":   ("ABBA", 0,     0.005),
    "units_y_past_step":  ("ABBA", 0,     0.006),
    "units_no_second":    ("AA",   0,     0),
    "units_one_missing":  ("ABB",  0,     0),
}


# ------------------------------------------------------------------------------
# Finger
# ------------------------------------------------------------------------------

# Source, gate and drain each reach a labelled Metal1 pad through one contact;
# the gate is 0.5 um long and 1 um wide, centred at (x + 0.75, y + 0.5).
def finger(cell, layout, x, y, nets):
    gate, source, drain = nets
    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x + x1, y + y1, x + x2, y + y2))
    def pad(net, x1, y1):
        box(CONT, x1, y1, x1 + 0.16, y1 + 0.16)
        box(METAL1, x1 - 0.07, y1 - 0.07, x1 + 0.23, y1 + 0.23)
        cell.shapes(layout.layer(*TEXT1)).insert(db.DText(net, db.DTrans(x + x1 + 0.08, y + y1 + 0.08)))

    box(ACTIV, 0, 0, 1.5, 1.0)
    box(GATPOLY, 0.5, -0.6, 1.0, 1.2)
    pad(gate, 0.67, -0.5)
    pad(source, 0.17, 0.42)
    pad(drain, 1.17, 0.42)


# ------------------------------------------------------------------------------
# Resistor unit
# ------------------------------------------------------------------------------

# A body of PolyRes 0.5 um wide from y to y + 10 um, centred at
# (x + 0.25, y + 5), with a poly head at each end that reaches a labelled
# Metal1 pad through one contact: the first net below, the second above.
def unit(cell, layout, x, y, nets):
    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x + x1, y + y1, x + x2, y + y2))
    box(POLYRES, 0, 0, 0.5, 10)
    for net, low in zip(nets, (-0.6, 10)):
        box(GATPOLY, 0, low, 0.5, low + 0.6)
        box(CONT, 0.17, low + 0.22, 0.33, low + 0.38)
        box(METAL1, 0.1, low + 0.15, 0.4, low + 0.45)
        cell.shapes(layout.layer(*TEXT1)).insert(db.DText(net, db.DTrans(x + 0.25, y + low + 0.3)))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def write_units(path, row, shift_x, shift_y, swap):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("units")
    taken = {"A": 0, "B": 0}
    for index, side in enumerate(row):
        drawn = {"A": "B", "B": "A"}[side] if swap else side
        nets = UNITS[drawn][taken[drawn]]
        taken[drawn] += 1
        unit(cell, layout, UNIT_PITCH * index + (shift_x if side == "A" else 0),
             shift_y if side == "A" else 0, nets)
    layout.write(path)


def write_case(path, rows, shift_x, shift_y, swap):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    for row, sides in enumerate(rows):
        for index, side in enumerate(sides):
            x = PITCH * index + (shift_x if side == "A" else 0)
            y = ROW * row + (shift_y if side == "A" else 0)
            nets = NETS[{"A": "B", "B": "A"}.get(side, side) if swap else side]
            finger(cell, layout, x, y, nets)
    layout.write(path)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, (rows, shift_x, shift_y) in CASES.items():
        write_case(os.path.join(folder, f"{name}.gds"), rows, shift_x, shift_y, False)
        if "C" not in "".join(rows):
            write_case(os.path.join(folder, f"{name}_swapped.gds"), rows, shift_x, shift_y, True)

    for name, (row, shift_x, shift_y) in UNIT_CASES.items():
        write_units(os.path.join(folder, f"{name}.gds"), row, shift_x, shift_y, False)
        write_units(os.path.join(folder, f"{name}_swapped.gds"), row, shift_x, shift_y, True)

    # garbled: the first half of a good file
    with open(os.path.join(folder, "abba.gds"), "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(data[: len(data) // 2])


if __name__ == "__main__":
    main(sys.argv[1])
