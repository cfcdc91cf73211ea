#!/usr/bin/env python3
# ==============================================================================
# models.py  Compiled macromodels against the extracted blocks
# ==============================================================================

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys

PDK         = "ihp-sg13g2"
TOLERANCE   = 0.10
POINT       = "tt vdd=1.2"
RUN_SECONDS = 600

# The model's run at the sizing point: tt, 1.2 V, 27 C
HEADER = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
          ".temp 27", ".param vdd=1.2"]

# Figures of an amplifier: the row of values.csv, the bench's printed name,
# and whether it is compared as a ratio of voltages (a figure in dB)
AMPLIFIER = [("gain", "gain_db", True), ("gbw", "gbw_mhz", False)]

PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)
FAULT   = re.compile(r"^\s*(error|fatal)\b.*$", re.MULTILINE | re.IGNORECASE)


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------------------

def read_values(path, rows, point=POINT):
    """The value of each named row at the point, from sign-off's values.csv of
    the extracted layout; every row must be there exactly once."""
    if not os.path.isfile(path):
        raise CheckError(f"{path} not found: run signoff on the block first")
    with open(path, newline="", errors="replace") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CheckError(f"{path}: header {reader.fieldnames} lacks row, where, value or netlist")
        found = {}
        for number, record in enumerate(reader, 2):
            if record["row"] not in rows or record["where"] != point:
                continue
            if record["netlist"] != "layout":
                raise CheckError(f"{path}:{number}: row {record['row']} is from the {record['netlist']}, "
                                 "not the extracted layout")
            if record["row"] in found:
                raise CheckError(f"{path}:{number}: row {record['row']} at {point} given twice")
            found[record["row"]] = finite(record["value"], f"{path}:{number}: row {record['row']}")
    missing = [row for row in rows if row not in found]
    if missing:
        raise CheckError(f"{path}: no value of {', '.join(missing)} at {point}")
    return found


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CheckError(f"{where} has '{text}', not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where} has '{text}', not a finite number")
    return value


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(model, block, in_db, tolerance=TOLERANCE):
    """Relative error of the model's figure; a figure in dB is compared as a
    ratio of voltages, so that 10 % is 0.83 dB and not 10 % of the dB."""
    if in_db:
        model, block = 10 ** (model / 20), 10 ** (block / 20)
    if block == 0:
        raise CheckError("the block's figure is zero")
    error = model / block - 1
    return error, abs(error) <= tolerance


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_bench(bench, card, osdi, folder):
    """Runs a bench deck of the block with the card in place of its netlist;
    returns every figure it prints."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    spiceinit = os.path.join(pdk_root, PDK, "libs.tech", "ngspice", ".spiceinit")
    for path, what in ((spiceinit, "kit file"), (bench, "bench"), (card, "model card"), (osdi, "compiled model")):
        if not os.path.isfile(path):
            raise CheckError(f"{what} {path} not found")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice not found")

    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(spiceinit) as handle:
        init = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init + f"\nosdi '{os.path.abspath(osdi)}'\n")
    with open(bench) as handle:
        lines = handle.read().splitlines()
    deck = lines[:1] + HEADER + [f".include {os.path.abspath(card)}"] + lines[1:]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")

    environment = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, errors="replace", timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice in {folder} ran past {RUN_SECONDS} s and was stopped") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    faults = [match.group(0).strip() for match in FAULT.finditer(log)]
    if result.returncode != 0 or faults:
        raise CheckError(f"ngspice in {folder} failed: {faults[0] if faults else 'exit ' + str(result.returncode)}")
    figures = {}
    for name, text in PRINTED.findall(log):
        if name in figures:
            raise CheckError(f"{folder}: {name} printed twice")
        figures[name] = finite(text, f"{folder}: {name}")
    return figures


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def check_amplifier(block, card, osdi, values, benches, work):
    reference = read_values(values, [row for row, _, _ in AMPLIFIER])
    figures = run_bench(os.path.join(benches, "loop.sp"), card, osdi, os.path.join(work, block, "loop"))
    ok = True
    for row, printed, in_db in AMPLIFIER:
        if printed not in figures:
            raise CheckError(f"the loop bench of {block}'s model printed no {printed}")
        error, passed = compare(figures[printed], reference[row], in_db)
        ok = ok and passed
        print(f"{block:<6} {row:<6} model {figures[printed]:>10.4g}  extracted {reference[row]:>10.4g}  "
              f"error {100 * error:+6.2f} %  {'pass' if passed else 'FAIL'}")
    return ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compiled macromodels against sign-off's extracted figures")
    parser.add_argument("--block", required=True)
    parser.add_argument("--card", required=True)
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--work", required=True)
    options = parser.parse_args(argv)
    try:
        ok = check_amplifier(options.block, options.card, options.osdi, options.values, options.benches,
                             options.work)
    except CheckError as error:
        print(f"error: {error}")
        print("MODELS FAIL")
        return 1
    print("MODELS PASS" if ok else "MODELS FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
