#!/usr/bin/env python3
# ==============================================================================
# render.py  Picture of a block layout for its datasheet
# ==============================================================================

import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX     = 800
MAX_BYTES    = 200 * 1024
MARGIN_UM    = 1.5
RULER_UM     = 4.0
TEXT_SIZE_UM = 1.2

VIEW_SETTINGS = [
    ("background-color",  "#ffffff"),
    ("grid-visible",      "true"),
    ("grid-style0",       "invisible"),
    ("grid-style1",       "invisible"),
    ("grid-style2",       "invisible"),
    ("grid-show-ruler",   "true"),
    ("grid-ruler-color",  "#000000"),
    ("text-visible",      "true"),
    ("text-font",         "0"),
    ("default-text-size", str(TEXT_SIZE_UM)),
    ("apply-text-trans",  "true"),
]


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    found = sorted(glob.glob(os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "*.lyp")))
    if len(found) != 1:
        raise InputError(f"expected one layer properties file of the kit, found {len(found)} under {root}")
    return found[0]


def top_cell(gds):
    if not os.path.isfile(gds):
        raise InputError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise InputError(f"{gds} cannot be read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise InputError(f"{gds} has an empty top cell {tops[0].name}")
    return tops[0].name, box


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

# The ruler is drawn in the bottom left corner, so the view keeps a wider
# margin there to avoid covering the guard ring. The picture is WIDTH_PX
# wide, or WIDTH_PX high where a tall block drawn that wide would pass the
# size bar.
def render(gds, picture, properties, box, tall=False):
    view = lay.LayoutView()
    for key, value in VIEW_SETTINGS:
        view.set_config(key, value)
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    frame = db.DBox(box.left - MARGIN_UM, box.bottom - MARGIN_UM - RULER_UM,
                    box.right + MARGIN_UM, box.top + MARGIN_UM)
    if tall and frame.height() > frame.width():
        width_px, height_px = int(round(WIDTH_PX * frame.width() / frame.height())), WIDTH_PX
    else:
        width_px, height_px = WIDTH_PX, int(round(WIDTH_PX * frame.height() / frame.width()))
    view.zoom_box(frame)
    view.save_image(picture, width_px, height_px)
    return width_px, height_px


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: render.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, picture = arguments
    try:
        properties = layer_properties()
        name, box = top_cell(gds)
        if os.path.exists(picture):
            os.remove(picture)
        width_px, height_px = render(gds, picture, properties, box)
        if not os.path.isfile(picture):
            raise InputError(f"KLayout wrote no picture to {picture}")
        size = os.path.getsize(picture)
        if size > MAX_BYTES:
            width_px, height_px = render(gds, picture, properties, box, tall=True)
            size = os.path.getsize(picture)
        if size > MAX_BYTES:
            os.remove(picture)
            raise InputError(f"picture of {name} takes {size} bytes, over the {MAX_BYTES} allowed")
    except InputError as error:
        print(f"render.py: {error}", file=sys.stderr)
        return 2
    print(f"cell {name}")
    print(f"bbox_um {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")
    print(f"picture_px {width_px} {height_px}")
    print(f"picture_bytes {size}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
