#!/usr/bin/env python3
# ==============================================================================
# centroid.py  Common-centroid check of matched device groups
# ==============================================================================

import os
import sys
from fractions import Fraction

import klayout.db as db

GRID_UM = Fraction(5, 1000)

# IHP SG13G2 GDS layers
ACTIV   = (1, 0)
PSD     = (14, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
CONT    = (6, 0)
METALS  = [(8, 0), (10, 0), (30, 0)]
VIAS    = [(19, 0), (29, 0)]
TEXTS   = [(8, 25), (10, 25), (30, 25)]

# Keys of the passive kinds
PASSIVES = {"res": ("w", "l", "p", "n", "b"), "cap": ("w", "l", "p", "n")}


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Params and groups
# ------------------------------------------------------------------------------

# Resistors are matched as whole units, by their two end nets. Capacitors
# and placed blocks are never matched here, so only their names and what
# they are are kept, for the message of a group that names one. A placed
# block's own groups are checked on its own layout.
def read_params(path):
    devices = {}
    resistors = {}
    others = {}
    block = None
    for number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if words[0] == "block" and len(words) == 2:
            block = words[1]
        elif words[0] == "ports":
            continue
        elif words[0] == "device" and len(words) >= 3 and len(words) % 2 == 1:
            device = dict(zip(words[3::2], words[4::2]))
            device["kind"] = words[2]
            if device["kind"] in PASSIVES:
                if not all(key in device for key in PASSIVES[device["kind"]]):
                    raise InputError(f"{where}: {device['kind']} line lacks one of "
                                     f"{', '.join(PASSIVES[device['kind']])}: {line.strip()}")
                others[words[1]] = f"a {device['kind']}"
                if device["kind"] == "res":
                    resistors[words[1]] = (device["p"], device["n"])
                continue
            if not all(key in device for key in ("nf", "g", "s", "d")) or not device["nf"].isdigit():
                raise InputError(f"{where}: device line lacks nf, g, s or d: {line.strip()}")
            device["nf"] = int(device["nf"])
            devices[words[1]] = device
        elif words[0] == "instance" and len(words) >= 3 and all("=" in word for word in words[3:]):
            others[words[1]] = f"an instance of {words[2]}"
        else:
            raise InputError(f"{where}: garbled line: {line.strip()}")
    if block is None or not (devices or resistors):
        raise InputError(f"{path}: no block line or no MOS or resistor device lines")
    return block, devices, resistors, others


# A units group: a name, two comma-separated lists of resistor units and
# optionally 'within UM', the stated bound where the order cannot give the
# two sides one centroid.
def read_units(words, where, devices, resistors, others):
    if len(words) not in (4, 6) or (len(words) == 6 and words[4] != "within"):
        raise InputError(f"{where}: garbled units line: {' '.join(words)}")
    sides = [side.split(",") for side in words[2:4]]
    for name in sides[0] + sides[1]:
        if name in resistors:
            continue
        if name in devices:
            raise InputError(f"{where}: unit {name} is a MOS device, not a resistor")
        if name in others:
            raise InputError(f"{where}: unit {name} is {others[name]}, not a resistor")
        raise InputError(f"{where}: unit {name} is not in the params file")
    names = sides[0] + sides[1]
    if len(set(names)) != len(names) or not all(names):
        raise InputError(f"{where}: units line names a unit twice or an empty one: {' '.join(words)}")
    bound = GRID_UM
    if len(words) == 6:
        try:
            bound = Fraction(words[5])
        except (ValueError, ZeroDivisionError):
            raise InputError(f"{where}: bound '{words[5]}' is not a number")
        if bound < 0:
            raise InputError(f"{where}: bound {words[5]} um is negative")
    return {"name": words[1], "first": sides[0], "second": sides[1], "bound": bound, "stated": len(words) == 6}


def read_groups(path, block, devices, resistors, others):
    groups = []
    named = None
    for number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "block" and len(words) == 2:
            named = words[1]
        elif words[0] == "units":
            groups.append(read_units(words, f"{path}:{number}", devices, resistors, others))
        elif words[0] == "pair" and len(words) == 3 and words[1] != words[2]:
            for name in words[1:]:
                if name in others:
                    raise InputError(f"{path}:{number}: device {name} is {others[name]}, not a MOS device, "
                                     f"so it cannot be in a matched group")
                if name not in devices:
                    raise InputError(f"{path}:{number}: device {name} is not in the params file")
            groups.append(tuple(words[1:]))
        else:
            raise InputError(f"{path}:{number}: garbled line: {line.strip()}")
    if named != block:
        raise InputError(f"{path}: groups of block {named}, params of block {block}")
    if not groups:
        raise InputError(f"{path}: no matched group")
    return groups


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path} cannot be read: {error}")


# ------------------------------------------------------------------------------
# Fingers from the GDS
# ------------------------------------------------------------------------------

# Each finger is one extracted MOS: kind, gate net, source and drain nets
# (unordered) and its gate polygon's area and first moments in dbu.
def read_fingers(path):
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path} cannot be read: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))
    def layer(number):
        return l2n.make_layer(layout.layer(*number), f"{number[0]}_{number[1]}")

    # Derived layers. pSD tells PMOS from NMOS, as in the kit's LVS deck; no
    # bulk terminal is extracted, so NWell is not read.
    activ = layer(ACTIV)
    psd   = layer(PSD)
    poly  = layer(GATPOLY)
    gate  = activ & poly
    sd    = activ - poly
    kinds = {"nmos": (gate - psd, sd - psd), "pmos": (gate & psd, sd & psd)}
    for kind, (channel, diffusion) in kinds.items():
        l2n.register(channel, f"{kind}_gate")
        l2n.register(diffusion, f"{kind}_sd")
        extractor = db.DeviceExtractorMOS3Transistor(kind)
        l2n.extract_devices(extractor, {"SD": diffusion, "G": channel, "tG": poly})

    # connectivity up to Metal3
    cont   = layer(CONT)
    metals = [layer(number) for number in METALS]
    vias   = [layer(number) for number in VIAS]
    stack  = [cont, metals[0], vias[0], metals[1], vias[1], metals[2]]
    for region in [poly, kinds["nmos"][1], kinds["pmos"][1]] + stack:
        l2n.connect(region)
    for region in [poly, kinds["nmos"][1], kinds["pmos"][1]]:
        l2n.connect(region, cont)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for metal, number in zip(metals, TEXTS):
        l2n.connect(metal, l2n.make_text_layer(layout.layer(*number), f"{number[0]}_{number[1]}"))
    l2n.extract_netlist()

    bodies = read_bodies(layout, tops[0], l2n, poly)

    fingers = []
    circuit = l2n.netlist().circuit_by_name(tops[0].name)
    for device in circuit.each_device() if circuit else []:
        kind  = device.device_class().name
        names = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(device.device_class().terminal_id(terminal))
            names[terminal] = net.name if net and net.name else ""
        area = x_moment = y_moment = 0
        gate_id = device.device_class().terminal_id("G")
        for region in l2n.shapes_of_terminal(device.terminal_ref(gate_id)).values():
            for polygon in region.each():
                area, x_moment, y_moment = add_moments(polygon, area, x_moment, y_moment)
        fingers.append({"kind": kind, "g": names["G"], "sd": sorted([names["S"], names["D"]]),
                        "area": area, "x": x_moment, "y": y_moment})
    return fingers, bodies, Fraction(layout.dbu).limit_denominator(10**9)


# Each rppd body (PolyRes) with the names of the nets at its two poly ends
# and its area and first moments in dbu. A net named by several labels
# carries every name; an end that is not one poly piece names no net.
def read_bodies(layout, top, l2n, poly):
    heads = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
    bodies = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged().each():
        ends = []
        for head in heads.interacting(db.Region(polygon)).each():
            point = head.bbox().center()
            net = l2n.probe_net(poly, db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
            ends.append(set(net.name.split(",")) if net and net.name else set())
        area, x_moment, y_moment = add_moments(polygon, 0, 0, 0)
        bodies.append({"ends": ends, "area": area, "x": x_moment, "y": y_moment})
    return bodies


# Twice the area and six times the first moments, from the shoelace sums,
# in exact integers.
def add_moments(polygon, area, x_moment, y_moment):
    points = list(polygon.each_point_hull())
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        x_moment += (first.x + second.x) * cross
        y_moment += (first.y + second.y) * cross
    return area, x_moment, y_moment


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

def side_of(finger, group, devices):
    sides = [name for name in group
             if devices[name]["kind"] == finger["kind"] and devices[name]["g"] == finger["g"]
             and sorted([devices[name]["s"], devices[name]["d"]]) == finger["sd"]]
    if len(sides) > 1:
        raise InputError(f"group {' '.join(group)}: both sides have the same nets, so the GDS cannot tell them apart")
    return sides[0] if sides else None


def centroid(fingers, dbu):
    area = sum(finger["area"] for finger in fingers)
    return (Fraction(sum(finger["x"] for finger in fingers), 3 * area) * dbu,
            Fraction(sum(finger["y"] for finger in fingers), 3 * area) * dbu)


def check_group(group, fingers, devices, dbu):
    sides = {name: [] for name in group}
    for finger in fingers:
        name = side_of(finger, group, devices)
        if name:
            sides[name].append(finger)

    first, second = group
    text = f"{first} {second}:"
    problems = []
    places = {}
    for name in group:
        count = len(sides[name])
        if count == 0:
            text += f"  {name} no fingers"
            problems.append(f"{name} has no fingers in the GDS")
            continue
        places[name] = centroid(sides[name], dbu)
        text += f"  {name} {count} fingers x {float(places[name][0]):.4f} y {float(places[name][1]):.4f}"
        if count != devices[name]["nf"]:
            problems.append(f"{name} has {count} fingers, the params file {devices[name]['nf']}")

    if len(places) == 2:
        dx = places[first][0] - places[second][0]
        dy = places[first][1] - places[second][1]
        text += f"  difference x {float(dx):.4f} y {float(dy):.4f} um"
        if abs(dx) > GRID_UM or abs(dy) > GRID_UM:
            problems.append(f"off centroid by more than {float(GRID_UM):.3f} um")
    print(text + ("  " + "; ".join(problems) if problems else "  common centroid"))
    return not problems


# A body is a unit of the params when its two ends carry the unit's two
# nets; units of one side with the same nets may take each other's bodies.
def unit_of(body, names, resistors):
    if len(body["ends"]) != 2:
        return []
    first, second = body["ends"]
    return [name for name in names
            if (resistors[name][0] in first and resistors[name][1] in second)
            or (resistors[name][1] in first and resistors[name][0] in second)]


def check_units(group, bodies, resistors, dbu):
    sides = {"first": [], "second": []}
    for body in bodies:
        found = {side: unit_of(body, group[side], resistors) for side in sides}
        if found["first"] and found["second"]:
            raise InputError(f"units {group['name']}: {found['first'][0]} and {found['second'][0]} have the same "
                             f"nets, so the GDS cannot tell the sides apart")
        for side in sides:
            if found[side]:
                sides[side].append(body)

    text = f"units {group['name']}:"
    problems = []
    places = {}
    for side in sides:
        count = len(sides[side])
        label = f"{group[side][0]}.." if len(group[side]) > 1 else group[side][0]
        if count == 0:
            text += f"  {label} no units"
            problems.append(f"{label} has no units in the GDS")
            continue
        places[side] = centroid(sides[side], dbu)
        text += f"  {label} {count} units x {float(places[side][0]):.4f} y {float(places[side][1]):.4f}"
        if count != len(group[side]):
            problems.append(f"{label} has {count} units in the GDS, the params {len(group[side])}")

    bound = group["bound"]
    if len(places) == 2:
        dx = places["first"][0] - places["second"][0]
        dy = places["first"][1] - places["second"][1]
        text += f"  difference x {float(dx):.4f} y {float(dy):.4f} um"
        if abs(dx) > bound or abs(dy) > bound:
            problems.append(f"off centroid by more than {float(bound):.3f} um")
    verdict = f"within the stated {float(bound):.3f} um" if group["stated"] else "common centroid"
    print(text + ("  " + "; ".join(problems) if problems else "  " + verdict))
    return not problems


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 3:
        print("usage: centroid.py LAYOUT.gds BLOCK.groups BLOCK.params.tcl", file=sys.stderr)
        return 2
    gds, groups_path, params_path = arguments
    try:
        block, devices, resistors, others = read_params(params_path)
        groups = read_groups(groups_path, block, devices, resistors, others)
        fingers, bodies, dbu = read_fingers(gds)
        print(f"{block}: {len(groups)} matched groups, {len(fingers)} fingers and {len(bodies)} rppd bodies "
              f"in {gds}, centroids in um")
        misses = [group for group in groups
                  if not (check_units(group, bodies, resistors, dbu) if isinstance(group, dict)
                          else check_group(group, fingers, devices, dbu))]
    except InputError as error:
        print(f"centroid.py: {error}", file=sys.stderr)
        return 2
    if misses:
        names = [group["name"] if isinstance(group, dict) else " ".join(group) for group in misses]
        print(f"{block}: centroid check FAILED for {', '.join(names)}")
        return 1
    print(f"{block}: centroid check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
