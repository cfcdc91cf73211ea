# ==============================================================================
# layout_input.py  Layer map and GDS reading for the rule scripts
# ==============================================================================

import os
import re
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT_LAYERS = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SOURCE     = re.compile(r"\s*(\d+)/(\d+)")
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layer map
# ------------------------------------------------------------------------------

def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("no layer map given and PDK_ROOT is not set")
    return os.path.join(root, KIT_LAYERS)


# The map is a KLayout layer-properties file such as the kit's sg13g2.lyp;
# names read like Activ.drawing and sources like 1/0.
def read_layer_map(path, names):
    if not os.path.isfile(path):
        raise InputError(f"layer map {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"layer map {path} cannot be read: {error}")

    found = {}
    for properties in tree.iter("properties"):
        name   = (properties.findtext("name") or "").strip()
        source = SOURCE.match(properties.findtext("source") or "")
        if name and source and name not in found:
            found[name] = (int(source.group(1)), int(source.group(2)))

    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"layer map {path} has no layer {', '.join(missing)}")
    return {name: found[name] for name in names}


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    # The header record is required because KLayout also reads OASIS, DXF and CIF.
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise InputError(f"{path} cannot be read: {error}")
    if header != GDS_HEADER:
        raise InputError(f"{path} is not a GDS file: it does not open with a header record")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path} cannot be read: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


# Flat and merged shapes of one GDS layer; a layer absent from the file is empty.
def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region
