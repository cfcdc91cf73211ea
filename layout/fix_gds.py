#!/usr/bin/env python3
# ==============================================================================
# fix_gds.py  Adds the EXTBlock that Magic omits over rppd
# ==============================================================================

import argparse
import os
import shutil
import sys
import tempfile

import klayout.db as db

# IHP SG13G2 GDS layers
GATPOLY  = (5, 0)
NSD      = (7, 0)
NSDBLOCK = (7, 21)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# EXTBlock enclosure of the resistor's poly (Rppd.d), and half the least
# EXTBlock width and space (EXTB.a, EXTB.b), nm
ENCLOSURE_NM = 180
CLOSE_NM     = 155


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path} cannot be read: {error}")
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")
    return layout, layout.cell(tops[0])


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# ------------------------------------------------------------------------------
# Repair
# ------------------------------------------------------------------------------

# The body is an rppd as the kit's LVS deck finds one, but for the EXTBlock
# that it also needs: PolyRes under pSD and SalBlock, with no nSD.
def missing_extblock(layout, top):
    body = (region(layout, top, POLYRES) & region(layout, top, PSD) & region(layout, top, SALBLOCK)) \
        - region(layout, top, NSD) - region(layout, top, NSDBLOCK)
    poly = (region(layout, top, GATPOLY) + region(layout, top, POLYRES)).merged()
    existing = region(layout, top, EXTBLOCK)

    resistors = poly.interacting(body)
    wanted = resistors.sized(ENCLOSURE_NM / 1000 / layout.dbu)
    missing = wanted - existing

    # Gaps under EXTB.b next to a new piece are closed, as Magic closes them
    # between the resistors that it does mark; gaps elsewhere are left alone.
    close = CLOSE_NM / 1000 / layout.dbu
    closed = (wanted + existing).merged().sized(close).sized(-close)
    return resistors.count(), (closed - existing).merged().interacting(missing)


def write_layout(layout, path):
    folder = os.path.dirname(os.path.abspath(path))
    handle, scratch = tempfile.mkstemp(suffix=".gds", dir=folder)
    os.close(handle)
    try:
        layout.write(scratch)
        os.replace(scratch, path)
    except BaseException:
        os.unlink(scratch)
        raise


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="fix_gds.py", description="Adds EXTBlock (111/0) over rppd bodies.")
    parser.add_argument("gds", help="GDS to repair")
    parser.add_argument("-o", "--output", help="repaired GDS (default: the input, in place)")
    options = parser.parse_args(arguments)
    output = options.output or options.gds

    try:
        layout, top = read_layout(options.gds)
        bodies, added = missing_extblock(layout, top)
    except InputError as error:
        print(f"fix_gds.py: {error}", file=sys.stderr)
        return 2

    if added.is_empty():
        print(f"{top.name}: {bodies} rppd bodies, none without EXTBlock; GDS unchanged")
        if os.path.abspath(output) != os.path.abspath(options.gds):
            shutil.copyfile(options.gds, output)
        return 0

    top.shapes(layout.layer(*EXTBLOCK)).insert(added)
    write_layout(layout, output)
    scale = layout.dbu
    print(f"{top.name}: {bodies} rppd bodies, EXTBlock added in {added.count()} pieces, in um:")
    for polygon in added.each():
        box = polygon.bbox()
        print(f"  {box.left * scale:.3f} {box.bottom * scale:.3f} {box.right * scale:.3f} {box.top * scale:.3f}"
              f"{'' if polygon.is_box() else ' (bounding box)'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
