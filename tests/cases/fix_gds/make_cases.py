#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  Writes the GDS cases of the EXTBlock repair
# ==============================================================================

import os
import sys

import klayout.db as db

# IHP SG13G2 GDS layers, as Magic writes an rppd
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
NSD      = (7, 0)
METAL1   = (8, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
HEATRES  = (52, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


# ------------------------------------------------------------------------------
# Drawn devices
# ------------------------------------------------------------------------------

# An rppd of width w and length l with its body's lower-left corner at
# (x, y), drawn as Magic writes one: poly heads of 0.43 um, pSD 0.18 um
# around the poly, SalBlock 0.2 um beside the body and flush with its ends,
# one contact row 0.2 um from each end, and no EXTBlock.
def rppd(cell, x, y, w, l):
    top = y + l
    box(cell, POLYRES, x, y, x + w, top)
    box(cell, HEATRES, x, y, x + w, top)
    box(cell, GATPOLY, x, y - 0.43, x + w, y)
    box(cell, GATPOLY, x, top, x + w, top + 0.43)
    box(cell, PSD, x - 0.18, y - 0.61, x + w + 0.18, top + 0.61)
    box(cell, SALBLOCK, x - 0.2, y, x + w + 0.2, top)
    middle = x + w / 2
    for low in (y - 0.36, top + 0.2):
        box(cell, CONT, middle - 0.08, low, middle + 0.08, low + 0.16)
        box(cell, METAL1, x, low - 0.05, x + w, low + 0.21)


# a PMOS finger, with pSD but no PolyRes
def finger(cell, x, y):
    box(cell, ACTIV, x, y, x + 2, y + 1)
    box(cell, GATPOLY, x + 0.75, y - 0.2, x + 1.25, y + 1.2)
    box(cell, PSD, x - 0.2, y - 0.2, x + 2.2, y + 1.2)
    for left in (x + 0.3, x + 1.54):
        box(cell, CONT, left, y + 0.42, left + 0.16, y + 0.58)
        box(cell, METAL1, left - 0.05, y + 0.37, left + 0.21, y + 0.63)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def draw_rppd(top):
    rppd(top, 0, 0, 0.5, 10)


def draw_wide_short(top):
    rppd(top, 2, 1, 2, 0.5)


def draw_gap_closed(top):
    rppd(top, 0, 0, 0.5, 4)
    rppd(top, 1.17, 0, 0.5, 4)


def draw_gap_open(top):
    rppd(top, 0, 0, 0.5, 4)
    rppd(top, 1.175, 0, 0.5, 4)


def draw_hierarchy(top):
    unit = top.layout().create_cell("unit")
    rppd(unit, 0, 0, 0.5, 10)
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(5, 3))))


def draw_marked(top):
    rppd(top, 0, 0, 0.5, 10)
    box(top, EXTBLOCK, -0.18, -0.61, 0.68, 10.61)


def draw_marked_pair(top):
    for x in (0, 1.16):
        rppd(top, x, 0, 0.5, 4)
        box(top, EXTBLOCK, x - 0.18, -0.61, x + 0.68, 4.61)


def draw_mixed(top):
    draw_marked_pair(top)
    rppd(top, 10, 0, 0.5, 4)


def draw_partial(top):
    rppd(top, 0, 0, 0.5, 10)
    box(top, EXTBLOCK, -0.18, 0, 0.68, 10)


def draw_rhigh(top):
    rppd(top, 0, 0, 0.5, 10)
    box(top, NSD, -0.18, -0.61, 0.68, 10.61)


def draw_no_resistor(top):
    finger(top, 0, 0)


def draw_two_tops(top):
    rppd(top, 0, 0, 0.5, 10)
    finger(top.layout().create_cell("other"), 0, 0)


CASES = {name[len("draw_"):]: draw for name, draw in globals().items() if name.startswith("draw_")}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout.create_cell(name))
        layout.write(os.path.join(folder, f"{name}.gds"))

    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")
    with open(os.path.join(folder, "rppd.gds"), "rb") as handle:
        head = handle.read(200)
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(head)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
