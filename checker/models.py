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

PDK        = "ihp-sg13g2"
ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOLERANCE  = 0.10
POINT      = "tt vdd=1.2"
STEP_LIMIT = 100000
COMMON_MV  = 600.0

# The model's run at the sizing point: tt, 1.2 V, 27 C
HEADER = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
          ".temp 27", ".param vdd=1.2"]

# Figures of an amplifier: the row of values.csv, the bench's printed name,
# and whether it is compared as a ratio of voltages (a figure in dB)
AMPLIFIER = [("gain", "gain_db", True), ("gbw", "gbw_mhz", False)]

# Figures of the decay cell, one a case: the row of values.csv and the
# cases bench's printed name
DECAY = [("final_deviation", "final_dev_mv"), ("settling", "settle_ratio")]

PRINTED     = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)
FAULT       = re.compile(r"^\s*(error|fatal)\b.*$", re.MULTILINE | re.IGNORECASE)
INTERRUPTED = re.compile(r"simulation interrupted", re.IGNORECASE)
CASE_RUN    = re.compile(r"^case (\S+) code \d+ end \S+ mV ratio \S+\s*$", re.MULTILINE)
WORD        = re.compile(r"^\.param\s+(\w+)_a=(\S+)\s+\1_b=(\S+)\s+\1_final_mv=(\S+)", re.MULTILINE)


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------------------

def read_rows(path, rows, point=POINT):
    """Every value of each named row at the point, in the file's order, from
    sign-off's values.csv of the extracted layout; every row must be there."""
    if not os.path.isfile(path):
        raise CheckError(f"{path} not found: run signoff on the block first")
    with open(path, newline="", errors="replace") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CheckError(f"{path}: header {reader.fieldnames} lacks row, where, value or netlist")
        found = {}
        for number, record in enumerate(reader, 2):
            if None in record or None in record.values():
                raise CheckError(f"{path}:{number}: the line's fields do not match the header")
            if record["row"] not in rows or record["where"] != point:
                continue
            if record["netlist"] != "layout":
                raise CheckError(f"{path}:{number}: row {record['row']} is from the {record['netlist']}, "
                                 "not the extracted layout")
            found.setdefault(record["row"], []).append(
                finite(record["value"], f"{path}:{number}: row {record['row']}"))
    missing = [row for row in rows if row not in found]
    if missing:
        raise CheckError(f"{path}: no value of {', '.join(missing)} at {point}")
    return found


def read_values(path, rows, point=POINT):
    """The one value of each named row at the point."""
    found = read_rows(path, rows, point)
    for row, values in found.items():
        if len(values) != 1:
            raise CheckError(f"{path}: row {row} at {point} given {len(values)} times")
    return {row: values[0] for row, values in found.items()}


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

def run_deck(bench, card, osdi, folder, step_limit=STEP_LIMIT):
    """Runs a bench deck of the block with the card in place of its netlist;
    returns the log. Every analysis stops after step_limit points, and a run
    so stopped fails."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    spiceinit = os.path.join(pdk_root, PDK, "libs.tech", "ngspice", ".spiceinit")
    for path, what in ((spiceinit, "kit file"), (bench, "bench"), (card, "model card"), (osdi, "compiled model")):
        if not os.path.isfile(path):
            raise CheckError(f"{what} {path} not found")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice not found")

    with open(bench) as handle:
        lines = handle.read().splitlines()
    control = [number for number, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise CheckError(f"bench {bench} has {len(control)} control sections, not one")
    lines.insert(control[0] + 1, f"stop after {step_limit}")
    deck = lines[:1] + HEADER + [f".include {os.path.abspath(card)}"] + lines[1:]

    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(spiceinit) as handle:
        init = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init + f"\nosdi '{os.path.abspath(osdi)}'\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")

    # the decks read the project's files through $ROOT, as under signoff
    environment = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1", ROOT=ROOT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, errors="replace")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if INTERRUPTED.search(log):
        raise CheckError(f"ngspice in {folder} reached {step_limit} points in one analysis and was stopped")
    faults = [match.group(0).strip() for match in FAULT.finditer(log)]
    if result.returncode != 0 or faults:
        raise CheckError(f"ngspice in {folder} failed: {faults[0] if faults else 'exit ' + str(result.returncode)}")
    return log


def printed(log, folder):
    """Every figure printed as 'name = number', in order."""
    figures = {}
    for name, text in PRINTED.findall(log):
        figures.setdefault(name, []).append(finite(text, f"{folder}: {name}"))
    return figures


def run_bench(bench, card, osdi, folder, step_limit=STEP_LIMIT):
    """The figures of a bench that prints each of them once."""
    figures = {}
    for name, values in printed(run_deck(bench, card, osdi, folder, step_limit), folder).items():
        if len(values) != 1:
            raise CheckError(f"{folder}: {name} printed {len(values)} times")
        figures[name] = values[0]
    return figures


# ------------------------------------------------------------------------------
# Amplifiers
# ------------------------------------------------------------------------------

def check_amplifier(block, card, osdi, values, benches, work):
    reference = read_values(values, [row for row, _, _ in AMPLIFIER])
    figures = run_bench(os.path.join(benches, "loop.sp"), card, osdi, os.path.join(work, block, "loop"))
    ok = True
    for row, name, in_db in AMPLIFIER:
        if name not in figures:
            raise CheckError(f"the loop bench of {block}'s model printed no {name}")
        error, passed = compare(figures[name], reference[row], in_db)
        ok = ok and passed
        print(f"{block:<6} {row:<6} model {figures[name]:>10.4g}  extracted {reference[row]:>10.4g}  "
              f"error {100 * error:+6.2f} %  {'pass' if passed else 'FAIL'}")
    return ok


# ------------------------------------------------------------------------------
# Decay cell
# ------------------------------------------------------------------------------

def read_words(path):
    """Each case's a, b and ideal final value in mV, from the reference."""
    if not os.path.isfile(path):
        raise CheckError(f"reference {path} not found")
    with open(path) as handle:
        text = handle.read()
    words = {}
    for name, a, b, final in WORD.findall(text):
        words[name] = tuple(finite(value, f"{path}: {name}") for value in (a, b, final))
    return words


def run_decay(card, osdi, benches, work, step_limit=STEP_LIMIT):
    """The model's figures in the cases bench: the case names in their order,
    the trim code that its calibration kept and, for each figure of DECAY,
    its value for each case."""
    folder = os.path.join(work, "decay", "cases")
    log = run_deck(os.path.join(benches, "cases.sp"), card, osdi, folder, step_limit)
    cases = []
    for name in CASE_RUN.findall(log):
        if name not in cases:
            cases.append(name)
    figures = printed(log, folder)
    result = {"cases": cases, "trim_code": figures.get("trim_code", [])}
    for _, name in DECAY:
        values = figures.get(name, [])
        if len(values) != len(cases) or not cases:
            raise CheckError(f"{folder}: {len(values)} values of {name} for {len(cases)} cases")
        result[name] = values
    return result


def distinct(cases, words):
    """The cases whose word no earlier case holds. values.csv keeps each
    distinct value of a row once, so a case that repeats an earlier word
    (t2c1 and t2c3 repeat t1c1 and t1c2) has no value of its own there."""
    kept, seen = [], set()
    for name in cases:
        if name not in words:
            raise CheckError(f"case {name} is not in the reference")
        word = words[name][:2]
        if word not in seen:
            seen.add(word)
            kept.append(name)
    return kept


def judge_decay(model, reference, words, tolerance=TOLERANCE):
    """Compares the model's final value (as y, its distance from VCM) and
    settling ratio of every case with the block's; returns one line a
    comparison and whether all passed."""
    kept = distinct(model["cases"], words)
    index = {name: number for number, name in enumerate(model["cases"])}
    for row, _ in DECAY:
        if len(reference[row]) != len(kept):
            raise CheckError(f"values.csv holds {len(reference[row])} values of {row} at {POINT}, "
                             f"not one for each of the {len(kept)} distinct words")
    lines, ok = [], True
    for position, name in enumerate(kept):
        final = words[name][2]
        pairs = [("final", model["final_dev_mv"][index[name]] + final - COMMON_MV,
                  reference["final_deviation"][position] + final - COMMON_MV, "mV"),
                 ("settling", model["settle_ratio"][index[name]], reference["settling"][position], "")]
        for what, ours, theirs, unit in pairs:
            error, passed = compare(ours, theirs, in_db=False, tolerance=tolerance)
            ok = ok and passed
            lines.append(f"decay  {name:<5} {what:<8} model {ours:>10.5g}  extracted {theirs:>10.5g} {unit:<2}  "
                         f"error {100 * error:+6.2f} %  {'pass' if passed else 'FAIL'}")
    return lines, ok


def check_decay(card, osdi, values, benches, work):
    reference = read_rows(values, [row for row, _ in DECAY])
    words = read_words(os.path.join(benches, "reference.inc"))
    lines, ok = judge_decay(run_decay(card, osdi, benches, work), reference, words)
    print("\n".join(lines))
    return ok


# ------------------------------------------------------------------------------
# Coefficient store
# ------------------------------------------------------------------------------

# The store has no layout yet, so its pattern run on the schematic stands
# in; the run's folder at the point, and its deck's first line.
STORE_RUN    = os.path.join("pattern", "tt_vdd_1.2")
STORE_TITLE  = "* run at tt, 1.2 V, 27 C"
STORE_DATA   = "pattern.dat"
OUTPUTS      = [f"v(q{latch}{bit})" for latch in "ab" for bit in range(7, -1, -1)]
LATCH_RECORD = re.compile(r"^record latch (\d+) (QA|QB) (0x[0-9A-Fa-f]{2})((?: \S+){8})\s*$", re.MULTILINE)
NUMBER       = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")

# An edge of the first read of each latch's parity is left out, because
# the latches' levels before their first load are not defined.
FIRST_READ_NS = 5.0


def read_waves(path):
    """A wrdata file with wr_vecnames and wr_singlescale, as a dict of
    columns; a missing, empty or garbled file fails."""
    if not os.path.isfile(path):
        raise CheckError(f"waveform file {path} not found")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0][0] != "time":
        raise CheckError(f"{path} has no line of vector names starting with time")
    names = lines[0]
    if len(lines) < 3:
        raise CheckError(f"{path} holds fewer than two points")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names) or not all(NUMBER.match(field) for field in fields):
            raise CheckError(f"{path}:{number}: not {len(names)} numbers")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise CheckError(f"{path}: time runs backwards")
    return columns


def crossings(time, level, threshold):
    """Every crossing of the threshold, linearly placed, as (time, 'rise' or
    'fall')."""
    found = []
    for index in range(1, len(time)):
        before, after = level[index - 1] - threshold, level[index] - threshold
        if (before < 0) != (after < 0):
            at = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            found.append((at, "rise" if after > before else "fall"))
    return found


def latch_records(log, where):
    """Each latch sample as (cycle, latch, word) and its eight levels."""
    records = []
    for cycle, latch, word, levels in LATCH_RECORD.findall(log):
        values = [finite(value, f"{where}: latch record of cycle {cycle}") for value in levels.split()]
        records.append(((int(cycle), latch, word.lower()), values))
    if not records:
        raise CheckError(f"{where} holds no latch records")
    return records


def store_edges(waves, supply, where):
    """The edges of every latch output after the first read of its parity,
    each as (output, direction, number of the read before it, delay from
    that read's falling RE)."""
    for name in ["v(re)", "v(a0)"] + OUTPUTS:
        if name not in waves:
            raise CheckError(f"{where} has no vector {name}")
    half = supply / 2
    time = waves["time"]
    reads = [at for at, kind in crossings(time, waves["v(re)"], half) if kind == "fall"]
    if not reads:
        raise CheckError(f"{where}: RE never falls")

    # parity of each read from A[0] at its falling edge
    first = {}
    for at in reads:
        index = min(range(len(time)), key=lambda position: abs(time[position] - at))
        latch = "b" if waves["v(a0)"][index] > half else "a"
        first.setdefault(latch, at)
    edges = []
    for name in OUTPUTS:
        latch = name[3]
        if latch not in first:
            raise CheckError(f"{where}: no read of the {'even' if latch == 'a' else 'odd'} rows")
        for at, kind in crossings(time, waves[name], half):
            if at < first[latch] + FIRST_READ_NS * 1e-9:
                continue
            before = [read for read in reads if read <= at]
            edges.append((name, kind, len(before), at - before[-1]))
    return edges


def judge_store(model, block, tolerance=TOLERANCE):
    """Compares the model's run with the block's: every latch sample bit by
    bit, and every output edge in order with its delay from the falling RE
    before it within the tolerance. Returns lines and whether all passed."""
    lines, ok = [], True
    model_records, block_records = model["records"], block["records"]
    if [key for key, _ in model_records] != [key for key, _ in block_records]:
        raise CheckError(f"the model's {len(model_records)} latch samples are not the block's {len(block_records)}")
    wrong = 0
    for (key, ours), (_, theirs) in zip(model_records, block_records):
        for bit, our, their in zip(range(7, -1, -1), ours, theirs):
            if (our > model["supply"] / 2) != (their > block["supply"] / 2):
                wrong += 1
                lines.append(f"edram  cycle {key[0]:>2} {key[1]} bit {bit}  model {our:.3f} V  schematic {their:.3f} V  FAIL")
    ok = ok and wrong == 0
    lines.append(f"edram  latch bits  {8 * len(block_records)} compared, {wrong} differ  {'pass' if wrong == 0 else 'FAIL'}")

    for name in OUTPUTS:
        ours = [edge for edge in model["edges"] if edge[0] == name]
        theirs = [edge for edge in block["edges"] if edge[0] == name]
        if [(kind, read) for _, kind, read, _ in ours] != [(kind, read) for _, kind, read, _ in theirs]:
            ok = False
            lines.append(f"edram  {name:<7} model edges {[(kind, read) for _, kind, read, _ in ours]} "
                         f"schematic {[(kind, read) for _, kind, read, _ in theirs]} (direction, read)  FAIL")
            continue
        worst, worst_pair = 0.0, None
        for (_, kind, _, our), (_, _, _, their) in zip(ours, theirs):
            error, _ = compare(our, their, in_db=False, tolerance=tolerance)
            if worst_pair is None or abs(error) > abs(worst):
                worst, worst_pair = error, (kind, our, their)
        if worst_pair is None:
            lines.append(f"edram  {name:<7} no edge after the first read  pass")
            continue
        passed = abs(worst) <= tolerance
        ok = ok and passed
        kind, our, their = worst_pair
        lines.append(f"edram  {name:<7} {len(ours)} edges, worst {kind:<4} delay model {our * 1e9:6.3f} ns  "
                     f"schematic {their * 1e9:6.3f} ns  error {100 * worst:+6.2f} %  {'pass' if passed else 'FAIL'}")
    return lines, ok


def store_run(log, folder, where):
    """The supply, latch samples and edges of one pattern run."""
    supply = [finite(value, f"{where}: supply") for value in re.findall(r"^record supply (\S+)\s*$", log, re.MULTILINE)]
    if len(supply) != 1:
        raise CheckError(f"{where} gives the supply {len(supply)} times, not once")
    waves = read_waves(os.path.join(folder, STORE_DATA))
    return {"supply": supply[0], "records": latch_records(log, where),
            "edges": store_edges(waves, supply[0], where)}


def stimuli(deck):
    """The bench's own sources, as lines, from a deck."""
    if not os.path.isfile(deck):
        raise CheckError(f"deck {deck} not found")
    with open(deck) as handle:
        return [line.strip() for line in handle if re.match(r"^v\w+\s", line) and not line.startswith("vsupply")]


def check_store(card, osdi, values, model_deck, work):
    """The run folder lies beside values.csv; the run must have ended and its
    figures script printed the errors, though a run of another point may
    have failed and left the row without values."""
    if not os.path.isfile(values):
        raise CheckError(f"{values} not found: run signoff on the block first")
    folder = os.path.join(os.path.dirname(os.path.abspath(values)), STORE_RUN)
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise CheckError(f"the pattern run at {POINT} is not in {folder}")
    with open(deck) as handle:
        title = handle.readline().strip()
    if title != STORE_TITLE:
        raise CheckError(f"{deck} is a run '{title}', not '{STORE_TITLE}'")
    ours, theirs = stimuli(model_deck), stimuli(deck)
    if not ours or ours != theirs:
        raise CheckError(f"the model deck {model_deck} and the pattern run {deck} differ in their stimuli")
    post = os.path.join(folder, "post.log")
    if not os.path.isfile(post):
        raise CheckError(f"the pattern run in {folder} has no figures ({post} not found)")
    with open(post, errors="replace") as handle:
        errors = re.findall(r"^errors = (\S+)\s*$", handle.read(), re.MULTILINE)
    if len(errors) != 1:
        raise CheckError(f"{post} gives the errors {len(errors)} times, not once")
    errors = finite(errors[0], f"{post}: errors")
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        log = handle.read()
    if not re.search(r"^record end\s*$", log, re.MULTILINE):
        raise CheckError(f"the pattern run in {folder} has no end record: it stopped early")
    block = store_run(log, folder, os.path.join(folder, "run.log"))

    model_folder = os.path.join(work, "edram", "pattern")
    model = store_run(run_deck(model_deck, card, osdi, model_folder), model_folder, model_folder)
    print(f"edram  compared with the pattern run on the schematic at {POINT} ({errors:g} errors there), "
          "because the store has no layout yet")
    lines, ok = judge_store(model, block)
    print("\n".join(lines))
    return ok

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compiled macromodels against sign-off's extracted figures")
    parser.add_argument("--block", required=True)
    parser.add_argument("--card", required=True)
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--deck", help="the model's own deck, where the block's bench probes inner nodes")
    options = parser.parse_args(argv)
    try:
        if options.block == "edram":
            if not options.deck:
                raise CheckError("the store's comparison needs --deck, the model's pattern deck")
            ok = check_store(options.card, options.osdi, options.values, options.deck, options.work)
        elif options.block == "decay":
            ok = check_decay(options.card, options.osdi, options.values, options.benches, options.work)
        else:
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
