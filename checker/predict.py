#!/usr/bin/env python3
# ==============================================================================
# predict.py  omegm's amplifier prediction against ngspice
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

PDK            = "ihp-sg13g2"
VDD            = 1.2
TEMP           = 27
OTA_TOLERANCE  = 0.30
PAIR_TOLERANCE = 0.20
VOLTAGE_MV     = 10.0
PAIR_SAMPLES   = 200
PAIR_SEED      = 1
PAIR_MODEL     = "sg13_lv_nmos"
MODELS         = ("sg13_lv_nmos", "sg13_lv_pmos")
RUN_SECONDS    = 600

# Figure, unit and kind of every row of the prediction file
ROWS = [
    ("gain_vv",          "V/V", "number"),
    ("gbw_mhz",          "MHz", "number"),
    ("pm_deg",           "deg", "number"),
    ("idd_ua",           "uA",  "number"),
    ("offset_3sigma_mv", "mV",  "number"),
    ("pair_model",       "-",   "name"),
    ("pair_w_um",        "um",  "number"),
    ("pair_l_um",        "um",  "number"),
    ("pair_nf",          "-",   "count"),
    ("pair_id_ua",       "uA",  "number"),
    ("pair_sigma_mv",    "mV",  "number"),
]
# Rows of each stacked device: VDS and VDSAT in mV, as magnitudes
STACKED  = re.compile(r"^(vds|vdsat)_([A-Za-z][A-Za-z0-9_]*)_mv$")
HEADER   = ["figure", "value", "unit"]
POSITIVE = {"gain_vv", "gbw_mhz", "idd_ua", "offset_3sigma_mv", "pair_w_um", "pair_l_um", "pair_id_ua",
            "pair_sigma_mv"}

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)
DEVICE = re.compile(r"^\s*@n\.xdut\.(\w+)\.nsg13_lv_nmos\[ids\]\s*=\s*(\S+)\s*$", re.MULTILINE)
BIAS   = re.compile(r"^\s*@n\.xdut\.(\w+)\.n(sg13_lv_[np]mos)\[(vds|vdss)\]\s*=\s*(\S+)\s*$", re.MULTILINE)
NODE   = re.compile(r"^\s*v\((g[ab]\d+)\)\s*=\s*(\S+)\s*$", re.MULTILINE)
FAULT  = re.compile(r"^\s*(error|fatal)\b.*$|^.*\b(aborted|interrupted due to error)\b.*$",
                    re.MULTILINE | re.IGNORECASE)
SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Prediction file
# ------------------------------------------------------------------------------

def read_prediction(path):
    if not os.path.isfile(path):
        raise CheckError(f"prediction file {path} not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split("\t") != HEADER:
        raise CheckError(f"{path}:1: header must be 'figure<TAB>value<TAB>unit'")

    units = {name: unit for name, unit, _ in ROWS}
    kinds = {name: kind for name, _, kind in ROWS}
    prediction = {}
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        fields = line.split("\t")
        if len(fields) != 3:
            raise CheckError(f"{where}: garbled line, {len(fields)} tab-separated fields: {line!r}")
        name, text, unit = (field.strip() for field in fields)
        stacked = STACKED.match(name)
        if name not in units and not stacked:
            raise CheckError(f"{where}: unknown figure {name!r}")
        if name in prediction:
            raise CheckError(f"{where}: figure {name} given twice")
        expected = "mV" if stacked else units[name]
        if unit != expected:
            raise CheckError(f"{where}: {name} has unit {unit!r}, expected {expected!r}")
        prediction[name] = read_value(where, name, text, "number" if stacked else kinds[name])
        if stacked and prediction[name] < 0:
            raise CheckError(f"{where}: {name} is a magnitude and cannot be negative: {text!r}")

    missing = [name for name, _, _ in ROWS if name not in prediction]
    if missing:
        raise CheckError(f"{path}: missing figures: {' '.join(missing)}")
    for name in devices_of(prediction):
        for key in ("vds", "vdsat"):
            if f"{key}_{name}_mv" not in prediction:
                raise CheckError(f"{path}: {name} has no row {key}_{name}_mv")
    return prediction


def devices_of(prediction):
    """Names of the devices with VDS or VDSAT rows, in the file's order."""
    names = []
    for figure in prediction:
        match = STACKED.match(figure)
        if match and match.group(2) not in names:
            names.append(match.group(2))
    return names


def read_value(where, name, text, kind):
    if kind == "name":
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
            raise CheckError(f"{where}: {name} is not a device name: {text!r}")
        return text
    if kind == "count":
        if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
            raise CheckError(f"{where}: {name} is not a whole number of at least 1: {text!r}")
        return int(text)
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {name} is not finite: {text!r}")
    if name in POSITIVE and value <= 0:
        raise CheckError(f"{where}: {name} must be positive: {text!r}")
    return value


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise CheckError(f"cannot read {text!r} as a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_pair(path, cell="ota"):
    if not os.path.isfile(path):
        raise CheckError(f"netlist {path} not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()

    # Continuation lines
    text = re.sub(r"\n\s*\+", " ", text)
    lines = [line.split("$")[0].strip() for line in text.splitlines()]

    ports, body = None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word.upper() for word in words[2:] if "=" not in word]
            continue
        if words[0].lower() == ".ends":
            break
        body.append(words)
    if ports is None:
        raise CheckError(f"netlist {path} has no subcircuit {cell}")
    if "INP" not in ports or "INN" not in ports:
        raise CheckError(f"subcircuit {cell} of {path} has no port INP or INN")

    pair = {}
    for words in body:
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        gate = words[2].upper()
        if gate not in ("INP", "INN"):
            continue
        if gate in pair:
            raise CheckError(f"{path}: more than one device has its gate on {gate}")
        settings = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        for key in ("w", "l"):
            if key not in settings:
                raise CheckError(f"{path}: input device {words[0]} has no {key}=")
        ng = settings.get("ng", "1")
        if not ng.isdigit():
            raise CheckError(f"{path}: input device {words[0]} has ng={ng}")
        sizes = {key: spice_number(settings[key]) * 1e6 for key in ("w", "l")}
        for key, value in sizes.items():
            if not 0 < value < math.inf:
                raise CheckError(f"{path}: input device {words[0]} has {key}={settings[key]}, which converts to "
                                 f"{value} um, not a finite positive size")
        pair[gate] = {"name": words[0].lower(), "model": words[5].lower(), "w_um": sizes["w"], "l_um": sizes["l"],
                      "nf": int(ng)}
    if set(pair) != {"INP", "INN"}:
        raise CheckError(f"{path}: no device of {cell} has its gate on {' and '.join(sorted({'INP', 'INN'} - set(pair)))}")
    first, second = pair["INP"], pair["INN"]
    for key in ("model", "w_um", "l_um", "nf"):
        if first[key] != second[key]:
            raise CheckError(f"{path}: input devices {first['name']} and {second['name']} differ in {key}")
    return first, second


def read_stacked(path, cell="ota"):
    """MOS instances of the cell whose drain is not their gate: device name without the X, and model."""
    if not os.path.isfile(path):
        raise CheckError(f"netlist {path} not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = re.sub(r"\n\s*\+", " ", handle.read())

    stacked, inside, found = {}, False, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, found = True, True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("x") and len(words) >= 6 and words[5].lower() in MODELS:
            if words[1].lower() != words[2].lower():
                stacked[words[0][1:].upper()] = words[5].lower()
    if not found:
        raise CheckError(f"netlist {path} has no subcircuit {cell}")
    return stacked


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

    faults = [match.group(0).strip() for match in FAULT.finditer(log)]
    if result.returncode != 0 or faults:
        detail = faults[0] if faults else "no error line"
        raise CheckError(f"ngspice in {folder} failed (exit {result.returncode}): {detail}")
    return log


def printed(log, names, where):
    figures = {}
    for name, text in FIGURE.findall(log):
        if name in names:
            if name in figures:
                raise CheckError(f"{where}: {name} printed twice")
            figures[name] = text
    values = {}
    for name in names:
        if name not in figures:
            raise CheckError(f"{where}: {name} not printed")
        try:
            values[name] = float(figures[name])
        except ValueError:
            raise CheckError(f"{where}: {name} = {figures[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise CheckError(f"{where}: {name} = {figures[name]} is not finite")
    return values


# ------------------------------------------------------------------------------
# OTA benches
# ------------------------------------------------------------------------------

def bench_deck(bench, netlist, extra=""):
    if not os.path.isfile(bench):
        raise CheckError(f"bench {bench} not found")
    with open(bench) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise CheckError(f"bench {bench} is empty")
    head = [lines[0], ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
            f".include {os.path.abspath(netlist)}", f".param vdd={VDD}", f".temp {TEMP}"]
    body = lines[1:]
    if extra:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            raise CheckError(f"bench {bench} has {len(ends)} .endc lines, expected 1")
        body = body[:ends[0]] + [extra] + body[ends[0]:]
    return "\n".join(head + body) + "\n"


def simulate_loop(netlist, bench_dir, work):
    deck = bench_deck(os.path.join(bench_dir, "loop.sp"), netlist)
    log = run_deck(os.path.join(work, "loop"), deck)
    return printed(log, ["gain_db", "gbw_mhz", "pm_deg"], "loop bench")


def simulate_op(netlist, bench_dir, work, pair, stacked=None):
    # The kit's device subcircuit holds one PSP instance named after the model
    stacked = stacked or {}
    probes = " ".join(f"@n.xdut.{device['name']}.nsg13_lv_nmos[ids]" for device in pair)
    extra = [f"print {probes}"]
    extra += [f"print @n.xdut.x{name.lower()}.n{model}[vds] @n.xdut.x{name.lower()}.n{model}[vdss]"
              for name, model in stacked.items()]
    deck = bench_deck(os.path.join(bench_dir, "op.sp"), netlist, "\n".join(extra))
    log = run_deck(os.path.join(work, "op"), deck)
    figures = printed(log, ["idd_ua"], "op bench")

    currents = {name: float(value) for name, value in DEVICE.findall(log)}
    missing = [device["name"] for device in pair if device["name"] not in currents]
    if missing:
        raise CheckError(f"op bench: drain current of {' '.join(missing)} not printed")
    figures["pair_id_ua"] = float(np.mean([currents[device["name"]] for device in pair])) * 1e6

    # VDS and VDSAT as magnitudes in mV
    voltages = {}
    for name, model, key, text in BIAS.findall(log):
        device = name[1:].upper()
        if stacked.get(device) != model:
            raise CheckError(f"op bench: unexpected probe of {name} as {model}")
        try:
            value = abs(float(text)) * 1e3
        except ValueError:
            raise CheckError(f"op bench: {key} of {device} = {text} is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"op bench: {key} of {device} = {text} is not finite")
        figure = f"{'vds' if key == 'vds' else 'vdsat'}_{device}_mv"
        if figure in voltages:
            raise CheckError(f"op bench: {figure} printed twice")
        voltages[figure] = value
    missing = [f"{key}_{name}_mv" for name in stacked for key in ("vds", "vdsat") if f"{key}_{name}_mv" not in voltages]
    if missing:
        raise CheckError(f"op bench: {' '.join(missing)} not printed")
    figures.update(voltages)
    return figures


def gain_ratio(gain_db):
    return 10 ** (gain_db / 20)


# ------------------------------------------------------------------------------
# Device-pair Monte Carlo
# ------------------------------------------------------------------------------

# The kit draws delvto, factuo, w and l with agauss on the instance line inside its device subcircuit, so every
# instance gets a draw of its own and one run holds all the pairs. ngspice takes the seed from .option seed.
def pair_deck(model, w_um, l_um, nf, id_ua, samples=PAIR_SAMPLES, seed=PAIR_SEED):
    size = f"w={w_um:.9g}u l={l_um:.9g}u ng={nf}"
    lines = ["* pair  VGS difference of diode-connected device pairs, one mismatch draw each",
             ".lib cornerMOSlv.lib mos_tt_mismatch",
             f".option seed={seed}",
             f".temp {TEMP}",
             ""]
    for index in range(samples):
        for side in "ab":
            node = f"g{side}{index:03d}"
            lines.append(f"i{side}{index:03d} 0 {node} dc {id_ua:.9g}u")
            lines.append(f"x{side}{index:03d} {node} {node} 0 0 {model} {size}")
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"print v(ga{index:03d}) v(gb{index:03d})" for index in range(samples)]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def simulate_pair(model, w_um, l_um, nf, id_ua, work, samples=PAIR_SAMPLES, seed=PAIR_SEED):
    if model != PAIR_MODEL:
        raise CheckError(f"pair_model {model}: the pair Monte Carlo runs {PAIR_MODEL} only")
    log = run_deck(os.path.join(work, "pair"), pair_deck(model, w_um, l_um, nf, id_ua, samples, seed))

    voltages = {}
    for node, text in NODE.findall(log):
        if node in voltages:
            raise CheckError(f"pair Monte Carlo: v({node}) printed twice")
        voltages[node] = float(text)
    nodes = [f"g{side}{index:03d}" for index in range(samples) for side in "ab"]
    missing = [node for node in nodes if node not in voltages]
    if missing:
        raise CheckError(f"pair Monte Carlo: {len(missing)} of {len(nodes)} gate voltages not printed")
    gates = np.array([voltages[node] for node in nodes]).reshape(samples, 2)
    if not np.all(np.isfinite(gates)) or np.any(gates <= 0) or np.any(gates >= VDD):
        raise CheckError("pair Monte Carlo: a diode-connected gate lies outside 0 to VDD")
    difference = gates[:, 0] - gates[:, 1]
    return float(np.std(difference, ddof=1)) * 1e3


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(figure, predicted, simulated, tolerance, source="ngspice"):
    ok = (math.isfinite(predicted) and math.isfinite(simulated) and simulated > 0
          and abs(predicted - simulated) <= tolerance * simulated)
    ratio = predicted / simulated if simulated else math.inf
    return {"figure": figure, "predicted": predicted, "reference": simulated, "source": source, "ratio": ratio,
            "limit": f"{tolerance * 100:.0f} %", "ok": ok}


def compare_mv(figure, predicted, simulated, tolerance=VOLTAGE_MV):
    ok = math.isfinite(predicted) and math.isfinite(simulated) and abs(predicted - simulated) <= tolerance
    ratio = predicted / simulated if simulated else math.inf
    return {"figure": figure, "predicted": predicted, "reference": simulated, "source": "ngspice", "ratio": ratio,
            "limit": f"{tolerance:g} mV", "ok": ok}


def evaluate(prediction, simulated, pair=None):
    rows = []
    figure = lambda name: simulated.get(name, math.nan)

    # A figure that was not simulated stays NaN and fails its row
    gain = gain_ratio(simulated["gain_db"]) if "gain_db" in simulated else math.nan
    rows.append(compare("gain_vv", prediction["gain_vv"], gain, OTA_TOLERANCE))
    rows.append(compare("gbw_mhz", prediction["gbw_mhz"], figure("gbw_mhz"), OTA_TOLERANCE))
    rows.append(compare("idd_ua", prediction["idd_ua"], figure("idd_ua"), OTA_TOLERANCE))
    rows.append(compare("pair_id_ua", prediction["pair_id_ua"], figure("pair_id_ua"), OTA_TOLERANCE))
    rows.append(compare("pair_sigma_mv", prediction["pair_sigma_mv"], figure("pair_sigma_mv"), PAIR_TOLERANCE,
                        f"{PAIR_SAMPLES} pairs"))

    # Phase margin is printed beside the others and gates nothing
    shown = compare("pm_deg", prediction["pm_deg"], figure("pm_deg"), math.inf)
    shown.update(limit="shown", ok=True)
    rows.append(shown)

    # The pair is only one term of the input-referred offset
    floor = 3 * prediction["pair_sigma_mv"]
    rows.append({"figure": "offset_3sigma_mv", "predicted": prediction["offset_3sigma_mv"], "reference": floor,
                 "source": "3 pair_sigma", "ratio": prediction["offset_3sigma_mv"] / floor, "limit": "at least",
                 "ok": prediction["offset_3sigma_mv"] >= floor})

    # VDS and VDSAT of every stacked device, each within 10 mV
    for name in devices_of(prediction):
        for key in ("vds", "vdsat"):
            figure = f"{key}_{name}_mv"
            rows.append(compare_mv(figure, prediction[figure], simulated.get(figure, math.nan)))

    if pair is not None:
        for key in ("model", "w_um", "l_um", "nf"):
            predicted, built = prediction["pair_" + key], pair[key]
            if key == "model":
                ok = predicted.lower() == built.lower()
                ratio = 1.0 if ok else math.nan
            else:
                ratio = predicted / built
                ok = abs(ratio - 1) <= 1e-6
            rows.append({"figure": "pair_" + key, "predicted": predicted, "reference": built, "source": "netlist",
                         "ratio": ratio, "limit": "equal", "ok": ok})
    return rows


def format_row(row):
    def text(value):
        return f"{value:.4g}" if isinstance(value, float) else str(value)
    return (f"{row['figure']:<18} {text(row['predicted']):>14} {text(row['reference']):>14}  {row['source']:<13}"
            f"{row['ratio']:>7.3f}  {row['limit']:<9} {'pass' if row['ok'] else 'FAIL'}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"predict: {message}")
        print("PREDICT FAIL")
        sys.exit(2)


def check(prediction_path, netlist, bench_dir, work, cell="ota"):
    errors = []
    try:
        prediction = read_prediction(prediction_path)
    except CheckError as error:
        print(f"error: {error}")
        return False
    try:
        pair = read_pair(netlist, cell)
    except CheckError as error:
        errors.append(str(error))
        pair = None
    try:
        stacked = read_stacked(netlist, cell)
    except CheckError as error:
        errors.append(str(error))
        stacked = {}

    # Every stacked device of the netlist has its rows, and no row names another device
    listed = devices_of(prediction)
    unlisted = [name for name in stacked if name not in listed]
    if unlisted:
        errors.append(f"{prediction_path}: no VDS and VDSAT rows for the stacked devices {' '.join(unlisted)}")
    strays = [name for name in listed if name not in stacked]
    if strays:
        errors.append(f"{prediction_path}: rows for {' '.join(strays)}, which are no stacked devices of {cell}")

    simulated = {}
    try:
        simulated.update(simulate_loop(netlist, bench_dir, work))
    except CheckError as error:
        errors.append(str(error))
    if pair is not None:
        try:
            simulated.update(simulate_op(netlist, bench_dir, work, pair, stacked))
        except CheckError as error:
            errors.append(str(error))
    try:
        simulated["pair_sigma_mv"] = simulate_pair(prediction["pair_model"], prediction["pair_w_um"],
                                                   prediction["pair_l_um"], prediction["pair_nf"],
                                                   prediction["pair_id_ua"], work)
    except CheckError as error:
        errors.append(str(error))

    rows = evaluate(prediction, simulated, pair[0] if pair else None)
    print(f"{'figure':<18} {'predicted':>14} {'simulated':>14}  {'from':<13}{'ratio':>7}  {'limit':<9} status")
    for row in rows:
        print(format_row(row))
    for error in errors:
        print(f"error: {error}")
    return not errors and all(row["ok"] for row in rows)


def main(argv=None):
    parser = Parser(description="Checks omegm's prediction of an amplifier against ngspice at tt, 27 C and 1.2 V.")
    parser.add_argument("--predicted", required=True, help="prediction file written by omegm size")
    parser.add_argument("--netlist", required=True, help="schematic netlist holding the amplifier's subcircuit")
    parser.add_argument("--cell", default="ota", help="the amplifier's subcircuit name (default ota)")
    parser.add_argument("--bench-dir", required=True, help="folder of the loop and op benches")
    parser.add_argument("--work", required=True, help="run folder of this check")
    options = parser.parse_args(argv)

    try:
        passed = check(options.predicted, options.netlist, options.bench_dir, options.work, options.cell)
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}")
        passed = False
    print("PREDICT PASS" if passed else "PREDICT FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
