#!/usr/bin/env python3
# ==============================================================================
# margin.py  VDS minus VDSAT of every device at quiescence
# ==============================================================================

import argparse
import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys

PDK          = "ihp-sg13g2"
VDD          = 1.2
MIN_MV       = 80.0
TEMP         = 27.0
RUN_SECONDS  = 600

# Model, resistor and capacitor sections of each corner
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}

# Keys of each device kind, and the PSP instance inside the kit's wrapper
KINDS = {
    "nmos": ("w", "l", "nf", "d", "g", "s", "b"),
    "pmos": ("w", "l", "nf", "d", "g", "s", "b"),
    "res":  ("w", "l", "p", "n", "b"),
    "cap":  ("w", "l", "p", "n"),
}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
NETS   = {"d", "g", "s", "b", "p", "n"}

NAME    = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
NET     = re.compile(r"^[A-Za-z][A-Za-z0-9_]*(\[[0-9]+\])?$")
SIZE    = re.compile(r"^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
COUNT   = re.compile(r"^[1-9][0-9]*$")
PROBE   = re.compile(r"^@n\.xdut\.x(\w+)\.n(sg13_lv_[np]mos)\[(vds|vdss)\]\s*=\s*(\S+)\s*$", re.MULTILINE)
TEMPS   = re.compile(r"^Doing analysis at TEMP\s*=\s*(\S+)", re.MULTILINE)
MISSING = re.compile(r"no such device or model name n\.xdut\.x(\w+)\.", re.IGNORECASE)
FAULT   = re.compile(r"^\s*(error|fatal)\b.*$|^.*\b(aborted|interrupted due to error)\b.*$",
                     re.MULTILINE | re.IGNORECASE)


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Params file
# ------------------------------------------------------------------------------

def read_params(path):
    if not os.path.isfile(path):
        raise CheckError(f"params file {path} not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    block, ports, devices, folded = None, None, [], {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword == "block":
            if block is not None:
                raise CheckError(f"{where}: second block line")
            if len(words) != 2 or not NAME.match(words[1]):
                raise CheckError(f"{where}: garbled block line: {line.strip()!r}")
            block = words[1]
        elif keyword == "ports":
            if ports is not None:
                raise CheckError(f"{where}: second ports line")
            if len(words) < 2 or not all(NET.match(word) for word in words[1:]):
                raise CheckError(f"{where}: garbled ports line: {line.strip()!r}")
            ports = words[1:]
        elif keyword == "device":
            device = read_device(where, words[1:])
            if device["name"].lower() in folded:
                raise CheckError(f"{where}: device {device['name']} given twice")
            folded[device["name"].lower()] = device
            devices.append(device)
        elif keyword == "instance":
            # The probes reach one level of devices only, so a placed block's
            # devices would go unchecked; such a block is refused, not passed.
            placed = f"{words[1]} of {words[2]}" if len(words) > 2 else " ".join(words[1:])
            raise CheckError(f"{where}: instance {placed}: the margin check probes the block's own devices "
                             f"only and cannot hold the devices inside a placed block")
        else:
            raise CheckError(f"{where}: garbled line: {line.strip()!r}")

    if block is None:
        raise CheckError(f"{path}: no block line")
    if ports is None:
        raise CheckError(f"{path}: no ports line")
    if not any(device["kind"] in MODELS for device in devices):
        raise CheckError(f"{path}: no MOS device lines")
    return {"block": block, "ports": ports, "devices": devices}


def read_device(where, words):
    if len(words) < 2:
        raise CheckError(f"{where}: a device line takes a name, a kind and key-value pairs")
    name, kind, pairs = words[0], words[1], words[2:]
    if not NAME.match(name):
        raise CheckError(f"{where}: device name {name!r} is not a SPICE name")
    if kind not in KINDS:
        raise CheckError(f"{where}: unknown device kind {kind!r} for {name}")
    if len(pairs) % 2:
        raise CheckError(f"{where}: odd key-value list for {name}")

    settings = {}
    for key, value in zip(pairs[0::2], pairs[1::2]):
        if key not in KINDS[kind]:
            raise CheckError(f"{where}: unknown key {key!r} for {kind} device {name}")
        if key in settings:
            raise CheckError(f"{where}: {name} gives key {key!r} twice")
        settings[key] = value
    missing = [key for key in KINDS[kind] if key not in settings]
    if missing:
        raise CheckError(f"{where}: {name} lacks {' '.join(missing)}")

    for key in ("w", "l"):
        if not SIZE.match(settings[key]):
            raise CheckError(f"{where}: {name} has {key} {settings[key]!r}, not a positive number in um")
        value = float(settings[key])
        if not 0 < value < math.inf:
            raise CheckError(f"{where}: {name} has {key} {settings[key]!r}, which converts to {value}, "
                             f"not a finite positive number in um")
    if "nf" in settings and not COUNT.match(settings["nf"]):
        raise CheckError(f"{where}: {name} has nf {settings['nf']!r}, not a whole number")
    for key in NETS & set(settings):
        if not NET.match(settings[key]):
            raise CheckError(f"{where}: net {settings[key]!r} of {name} ({key}) is not a node name")
    return dict(settings, name=name, kind=kind)


def mos_devices(params):
    return [device for device in params["devices"] if device["kind"] in MODELS]


# SPICE folds case, so nets that differ in case alone are one node
def diode_connected(device):
    return device["d"].lower() == device["g"].lower()


# ------------------------------------------------------------------------------
# Netlist and bench
# ------------------------------------------------------------------------------

def check_netlist(path, params):
    if not os.path.isfile(path):
        raise CheckError(f"netlist {path} not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()

    # Continuation lines
    text = re.sub(r"\n[ \t]*\+", " ", text)
    block = params["block"].lower()
    instances, inside, found = {}, False, 0
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == block:
            inside, found = True, found + 1
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("x"):
            models = [word.lower() for word in words[1:] if "=" not in word]
            instances[head] = models[-1] if models else ""
    if found != 1:
        raise CheckError(f"netlist {path} holds {found} subcircuits {params['block']}, expected 1")
    if inside:
        raise CheckError(f"netlist {path}: subcircuit {params['block']} has no .ends")

    for device in mos_devices(params):
        instance = "x" + device["name"].lower()
        if instance not in instances:
            raise CheckError(f"netlist {path} has no instance {instance.upper()} of params device {device['name']}")
        if instances[instance] != MODELS[device["kind"]]:
            raise CheckError(f"netlist {path}: {instance.upper()} is a {instances[instance] or 'nameless'} "
                             f"instance, the params file makes {device['name']} a {MODELS[device['kind']]}")


def read_bench(path, block):
    if not os.path.isfile(path):
        raise CheckError(f"bench {path} not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise CheckError(f"bench {path} has no title line")

    words = [line.split() for line in lines]
    heads = [line[0].lower() if line else "" for line in words]
    starts = [index for index, head in enumerate(heads) if head == ".control"]
    ends = [index for index, head in enumerate(heads) if head == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CheckError(f"bench {path} needs one .control ... .endc block")
    ops = [index for index in range(starts[0] + 1, ends[0]) if heads[index] == "op"]
    if len(ops) != 1:
        raise CheckError(f"bench {path} has {len(ops)} op lines in its control block, expected 1")

    duts = [line for line in words if line and line[0].lower() == "xdut"]
    names = [word.lower() for word in duts[0] if "=" not in word] if len(duts) == 1 else []
    if len(names) < 2 or names[-1] != block.lower():
        raise CheckError(f"bench {path} has no single instance xdut of {block}")
    if not any("{vdd}" in line.lower() for line in lines):
        raise CheckError(f"bench {path} takes no {{vdd}}")
    for line in lines:
        if re.match(r"^\s*\.(lib|param\s+vdd\b)", line, re.IGNORECASE):
            raise CheckError(f"bench {path} sets its own {line.split()[0]}: {line.strip()!r}")
    return lines, ops[0]


def build_deck(lines, op_line, netlist, corner, vdd, devices):
    mos, res, cap = CORNERS[corner]
    head = [lines[0],
            f".lib cornerMOSlv.lib {mos}",
            f".lib cornerRES.lib {res}",
            f".lib cornerCAP.lib {cap}",
            f".include {os.path.abspath(netlist)}",
            f".param vdd={vdd:.9g}"]

    # Probes follow the bench's op at once, before any later analysis replaces it
    probes = []
    for device in devices:
        instance = f"@n.xdut.x{device['name'].lower()}.n{MODELS[device['kind']]}"
        probes.append(f"print {instance}[vds] {instance}[vdss]")
    body = lines[1:op_line + 1] + probes + lines[op_line + 1:]
    return "\n".join(head + body) + "\n"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_deck(folder, text):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    spiceinit = os.path.join(pdk_root, PDK, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise CheckError(f"kit file {spiceinit} not found")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice not found")

    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(spiceinit, folder)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)

    environment = dict(os.environ, PDK=PDK, PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, errors="replace", timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice in {folder} ran past {RUN_SECONDS} s and was stopped") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        faults = [match.group(0).strip() for match in FAULT.finditer(log)]
        detail = faults[0] if faults else "no error line"
        raise CheckError(f"ngspice in {folder} failed (exit {result.returncode}): {detail}")
    return log


def read_log(log, devices, where):
    """Operating point of the devices from a run's log; an absent device is left out."""
    # A probe of a device that the netlist lacks errs, and the judging reports it missing
    absent = {name.lower() for name in MISSING.findall(log)}
    faults = [match.group(0).strip() for match in FAULT.finditer(log)
              if not MISSING.search(match.group(0))]
    if faults:
        raise CheckError(f"{where}: ngspice reported: {faults[0]}")

    temperatures = TEMPS.findall(log)
    if not temperatures:
        raise CheckError(f"{where}: no analysis ran")
    for text in temperatures:
        if not re.match(r"^[-+0-9.eE]+$", text) or abs(float(text) - TEMP) > 1e-6:
            raise CheckError(f"{where}: analysis at {text} C, expected {TEMP:g} C")

    models = {device["name"].lower(): MODELS[device["kind"]] for device in devices}
    values = {}
    for name, model, key, text in PROBE.findall(log):
        if models.get(name) != model:
            raise CheckError(f"{where}: unexpected probe of x{name} as {model}")
        if key in values.setdefault(name, {}):
            raise CheckError(f"{where}: {key} of x{name} printed twice")
        values[name][key] = text

    point = {}
    for device in devices:
        name = device["name"].lower()
        found = values.get(name, {})
        if name in absent and not found:
            continue
        if set(found) != {"vds", "vdss"}:
            raise CheckError(f"{where}: vds and vdss of {device['name']} not printed")
        point[device["name"]] = (number(where, device["name"], found["vds"]),
                                 number(where, device["name"], found["vdss"]))
    return point


def number(where, name, text):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {name} has {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {name} has {text!r}, not a finite number")
    return value


def simulate(params, netlist, bench, work, corner, vdd):
    lines, op_line = read_bench(bench, params["block"])
    devices = mos_devices(params)
    folder = os.path.join(work, corner)
    log = run_deck(folder, build_deck(lines, op_line, netlist, corner, vdd, devices))
    return read_log(log, devices, f"{corner} run in {folder}")


# ------------------------------------------------------------------------------
# Recorded operating point
# ------------------------------------------------------------------------------

def read_recorded(path):
    """A recorded operating point: one line of device, VDS and VDSAT in volts each."""
    if not os.path.isfile(path):
        raise CheckError(f"operating point {path} not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    point, folded = {}, set()
    for index, line in enumerate(lines, 1):
        where = f"{path}:{index}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or not NAME.match(words[0]):
            raise CheckError(f"{where}: garbled line, expected device, vds and vdsat: {line.strip()!r}")
        if words[0].lower() in folded:
            raise CheckError(f"{where}: device {words[0]} given twice")
        folded.add(words[0].lower())
        point[words[0]] = (number(where, words[0], words[1]), number(where, words[0], words[2]))
    if not point:
        raise CheckError(f"operating point {path} holds no device")
    return point


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def read_exemptions(texts, params):
    mos = {device["name"].lower(): device for device in mos_devices(params)}
    others = {device["name"].lower() for device in params["devices"]} - set(mos)
    exemptions = {}
    for text in texts:
        name, equals, reason = text.partition("=")
        name, reason = name.strip(), reason.strip()
        if not equals or not reason:
            raise CheckError(f"exemption {text!r} gives no reason (NAME=reason)")
        key = name.lower()
        if key in others:
            raise CheckError(f"exemption of {name}: not a MOS device")
        if key not in mos:
            raise CheckError(f"exemption of {name}: no such device in the params file")
        if diode_connected(mos[key]):
            raise CheckError(f"exemption of {name}: diode-connected, so not held anyway")
        if mos[key]["name"] in exemptions:
            raise CheckError(f"exemption of {name} given twice")
        exemptions[mos[key]["name"]] = reason
    return exemptions


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

# The sign-off configuration's own row of the same rule; its pending row
# lists every miss of the block at once, under the key "*".
HEADROOM_ROW = "headroom"


def read_pending(path, params):
    """Rows BLOCK:margin:DEVICE of the pending list, by device, and BLOCK:spec:headroom for the whole block
    under "*"; rows of other keys are left alone."""
    if not os.path.isfile(path):
        raise CheckError(f"pending file {path} not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    mos = {device["name"].lower(): device for device in mos_devices(params)}
    others = {device["name"].lower() for device in params["devices"]} - set(mos)
    listed = {}
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        fields = key.split(":")
        if fields == [params["block"], "spec", HEADROOM_ROW]:
            reason = words[1].strip() if len(words) > 1 else ""
            if not reason:
                raise CheckError(f"{where}: row {key} gives no reason")
            if "*" in listed:
                raise CheckError(f"{where}: row {key} is given twice (line {listed['*']['line']})")
            listed["*"] = {"key": key, "reason": reason, "line": number}
            continue
        if len(fields) < 2 or fields[1] != "margin":
            continue
        if "*" in fields[0] and fnmatch.fnmatchcase(params["block"], fields[0]):
            raise CheckError(f"{where}: row {key} gives its block as a pattern, and each listed device needs a row "
                             f"{params['block']}:margin:DEVICE of its own")
        if fields[0] != params["block"]:
            continue
        if len(fields) != 3 or not fields[2]:
            raise CheckError(f"{where}: row {key} names no single device ({params['block']}:margin:DEVICE)")
        name = fields[2]
        reason = words[1].strip() if len(words) > 1 else ""
        if not reason:
            raise CheckError(f"{where}: row {key} gives no reason")
        if "*" in name:
            raise CheckError(f"{where}: row {key} is a pattern, and each listed device needs a row of its own")
        if name.lower() in others:
            raise CheckError(f"{where}: row {key}: {name} is not a MOS device")
        if name.lower() not in mos:
            raise CheckError(f"{where}: row {key}: no device {name} in the params file")
        device = mos[name.lower()]["name"]
        if device in listed:
            raise CheckError(f"{where}: row {key}: {device} is listed twice (line {listed[device]['line']})")
        listed[device] = {"key": key, "reason": reason, "line": number}
    return listed


def judge(devices, corner, point, min_mv, exemptions, listed=None):
    """One row for every MOS device at one corner; a miss of a listed device is LISTED."""
    folded = {name.lower(): value for name, value in point.items()}
    known = {device["name"].lower() for device in devices}
    strays = sorted(name for name in point if name.lower() not in known)
    if strays:
        raise CheckError(f"{corner}: operating point holds {' '.join(strays)}, not MOS devices of the params file")

    rows = []
    for device in devices:
        name = device["name"]
        if diode_connected(device):
            role = "diode"
        elif name in exemptions:
            role = "exempt"
        else:
            role = "held"
        row = {"device": name, "corner": corner, "role": role, "vds_mv": None, "vdsat_mv": None,
               "margin_mv": None}
        if name.lower() not in folded:
            row["result"] = "FAIL"
            rows.append(row)
            continue

        # Magnitudes, so that a PMOS reads like an NMOS
        vds, vdsat = (abs(value) * 1e3 for value in folded[name.lower()])
        row.update(vds_mv=vds, vdsat_mv=vdsat, margin_mv=vds - vdsat)
        if role == "held" and vds - vdsat >= min_mv:
            row["result"] = "pass"
        elif role == "held":
            row["result"] = "LISTED" if listed and (name in listed or "*" in listed) else "FAIL"
        else:
            row["result"] = "-"
        rows.append(row)
    return rows


def least_held(rows):
    """Least margin of each corner among held devices with a reading."""
    least = {}
    for row in rows:
        if row["role"] == "held" and row["margin_mv"] is not None:
            if row["corner"] not in least or row["margin_mv"] < least[row["corner"]]["margin_mv"]:
                least[row["corner"]] = row
    return least


def format_row(row):
    def text(value):
        return "missing" if value is None else f"{value:.2f}"
    return (f"{row['device']:<8} {row['corner']:<6} {text(row['vds_mv']):>9} {text(row['vdsat_mv']):>9} "
            f"{text(row['margin_mv']):>9}  {row['role']:<7} {row['result']}")


def report(rows, exemptions, errors, vdd, min_mv, listed=None):
    """Lines of the report and the verdict; listed is None when no pending file was given."""
    lines = [f"VDS - VDSAT at the quiescent point, VDD {vdd:g} V, {TEMP:g} C, limit {min_mv:g} mV", "",
             f"{'device':<8} {'corner':<6} {'vds_mv':>9} {'vdsat_mv':>9} {'margin_mv':>9}  {'role':<7} result"]
    lines += [format_row(row) for row in rows]
    lines.append("")
    for name, reason in exemptions.items():
        lines.append(f"exempt {name}: {reason}")
    misses = [row for row in rows if row["result"] == "LISTED"]
    errors = list(errors)
    for name, entry in (listed or {}).items():
        if name == "*":
            corners = [f"{row['device']} {row['corner']}" for row in misses if row["device"] not in listed]
            readings = [row["margin_mv"] for row in rows if row["role"] == "held"]
        else:
            corners = [row["corner"] for row in misses if row["device"] == name]
            readings = [row["margin_mv"] for row in rows if row["device"] == name]
        if corners and name == "*":
            lines.append(f"listed under {entry['key']} ({', '.join(corners)}): {entry['reason']}")
        elif corners:
            lines.append(f"listed {name} at {', '.join(corners)}: {entry['reason']}")

        # A failed corner or a missing reading may hide the miss, so a row is judged stale only on a full set
        elif not errors and readings and None not in readings:
            if name == "*":
                errors.append(f"pending row {entry['key']}: every held device keeps its margin at every corner, "
                              "so remove the row")
            else:
                errors.append(f"pending row {entry['key']}: {name} does not miss at any corner, so remove the row")
    for corner, row in least_held(rows).items():
        lines.append(f"least held margin at {corner}: {row['device']} {row['margin_mv']:.2f} mV")
    lines += [f"error: {error}" for error in errors]

    ok = not errors and bool(rows) and all(row["result"] != "FAIL" for row in rows)
    verdict = "MARGIN PASS" if ok else "MARGIN FAIL"
    if listed is not None:
        verdict += f", {len(misses)} {'miss' if len(misses) == 1 else 'misses'} listed"
    lines.append(verdict)
    return lines, ok


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"margin: {message}")
        print("MARGIN FAIL")
        sys.exit(2)


def check(params_path, netlist, bench, work, corners, vdd, min_mv, exempt, pending=None):
    rows, errors, exemptions = [], [], {}
    listed = None if pending is None else {}
    try:
        params = read_params(params_path)
        exemptions = read_exemptions(exempt, params)
        if pending is not None:
            listed = read_pending(pending, params)
        check_netlist(netlist, params)
        read_bench(bench, params["block"])
    except CheckError as error:
        errors.append(str(error))

    if not errors:
        devices = mos_devices(params)
        for corner in corners:
            try:
                point = simulate(params, netlist, bench, work, corner, vdd)
                rows += judge(devices, corner, point, min_mv, exemptions, listed)
            except CheckError as error:
                errors.append(str(error))

    lines, ok = report(rows, exemptions, errors, vdd, min_mv, listed)
    print("\n".join(lines))
    return ok


def main(argv=None):
    parser = Parser(description="VDS - VDSAT of every MOS device at the quiescent point")
    parser.add_argument("--params", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--vdd", type=float, default=VDD)
    parser.add_argument("--min-mv", type=float, default=MIN_MV)
    parser.add_argument("--exempt", nargs="+", action="extend", default=[], metavar="NAME=reason")
    parser.add_argument("--pending", metavar="FILE")
    args = parser.parse_args(argv)

    if not math.isfinite(args.vdd) or args.vdd <= 0:
        parser.error(f"--vdd {args.vdd} is not a positive voltage")
    if not math.isfinite(args.min_mv):
        parser.error(f"--min-mv {args.min_mv} is not a number")
    if len(set(args.corners)) != len(args.corners):
        parser.error("a corner is given twice")

    ok = check(args.params, args.netlist, args.bench, args.work, args.corners, args.vdd, args.min_mv, args.exempt,
               args.pending)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
