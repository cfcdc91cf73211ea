#!/usr/bin/env python3
# ==============================================================================
# decay_reference.py  Forward-Euler reference of the decay cell cases
# ==============================================================================

import argparse
import math
import os
import re
import sys

import numpy as np

ROOT           = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT         = os.path.join(ROOT, "designs", "decay", "benches", "reference.inc")
GENERATOR      = "checker/decay_reference.py"

UNIT_US        = 10.0
VCM_MV         = 600.0
VIN_BEFORE_MV  = 600.0
VIN_AFTER_MV   = 500.0
BAND           = 0.05
STEPS_PER_UNIT = 1000
STEPS_PER_POLE = 62.5
RUN_UNITS      = 20.0
FINAL_SLACK_MV = 0.05
NA_BITS        = 6
NB_BITS        = 5

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# Tests 1 and 2 of "Solving Differential Equations in Analog Domain", section
# 5.3.2: expressions of tables 5.5 and 5.6, expected values of tables 5.8 and
# 5.9 (listed to 0.1 mV). The cell sets a = na / 2 and b = nb / 2.
HEADER = ["case", "na", "nb", "final_mv"]
CASES = [
    ("t1c1",  2,  4, 400.0),
    ("t1c2",  4,  4, 500.0),
    ("t1c3",  8,  4, 550.0),
    ("t1c4",  8,  8, 500.0),
    ("t1c5",  8, 16, 400.0),
    ("t1c6", 16, 16, 500.0),
    ("t1c7", 32, 16, 550.0),
    ("t2c1",  2,  4, 400.0),
    ("t2c2",  3,  4, 466.7),
    ("t2c3",  4,  4, 500.0),
    ("t2c4",  4,  5, 475.0),
    ("t2c5",  4,  6, 450.0),
    ("t2c6",  5,  6, 480.0),
    ("t2c7", 10,  6, 540.0),
]

# Words of the range bench, chosen to span the word range: the slowest a
# (na = 1) at b/a of 2 and 1, the fastest a (na = 63) with bank B's two low
# bits alone, together and with every bit, a = 16 with B[0] alone, the
# largest b near b/a = 2, and words between. A word with b/a over 2 is
# refused, because the integrator's output would leave the amplifier's
# window at 1.08 V. The final value is 600 mV - 100 mV b/a.
RANGE = [
    ("w1x2",    1,  2),
    ("w1x1",    1,  1),
    ("w3x5",    3,  5),
    ("w7x13",   7, 13),
    ("w16x31", 16, 31),
    ("w32x1",  32,  1),
    ("w33x5",  33,  5),
    ("w40x8",  40,  8),
    ("w48x17", 48, 17),
    ("w63x1",  63,  1),
    ("w63x2",  63,  2),
    ("w63x3",  63,  3),
    ("w63x31", 63, 31),
]
RANGE_CASES = [(name, na, nb, VCM_MV - 100.0 * nb / na) for name, na, nb in RANGE]

CASE_NAME = re.compile(r"^[a-z][a-z0-9]*$")
INTEGER   = re.compile(r"^[0-9]+$")


class ReferenceError(Exception):
    pass


def check_cases(cases, where):
    if not cases:
        raise ReferenceError(f"{where}: no cases")
    seen = set()
    for name, na, nb, final_mv in cases:
        if not CASE_NAME.match(name):
            raise ReferenceError(f"{where}: case name '{name}' is not lower-case letters and digits")
        if name in seen:
            raise ReferenceError(f"{where}: case {name} listed twice")
        seen.add(name)
        if not 1 <= na < 2 ** NA_BITS:
            raise ReferenceError(f"{where}: case {name} has na = {na}, outside 1 to {2 ** NA_BITS - 1}")
        if not 1 <= nb < 2 ** NB_BITS:
            raise ReferenceError(f"{where}: case {name} has nb = {nb}, outside 1 to {2 ** NB_BITS - 1}")
        if nb > 2 * na:
            raise ReferenceError(f"{where}: case {name} has b/a = {nb}/{na}, over 2, so the integrator's output "
                                 f"would leave the amplifier's window")
        if not math.isfinite(final_mv):
            raise ReferenceError(f"{where}: case {name} has final_mv = {final_mv}, not finite")
    return cases


def read_cases(path):
    if not os.path.isfile(path):
        raise ReferenceError(f"case table {path} not found")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not rows or rows[0][1].split("\t") != HEADER:
        found = rows[0][1] if rows else "nothing"
        raise ReferenceError(f"{path}: header is '{found}', expected {' '.join(HEADER)} separated by tabs")

    cases = []
    for number, line in rows[1:]:
        fields = line.split("\t")
        if len(fields) != len(HEADER):
            raise ReferenceError(f"{path} line {number}: {len(fields)} fields, expected {len(HEADER)}")
        name, na, nb, final = fields
        for key, text in (("na", na), ("nb", nb)):
            if not INTEGER.match(text):
                raise ReferenceError(f"{path} line {number}: {key} = '{text}' is not a whole number")
        try:
            final_mv = float(final)
        except ValueError:
            raise ReferenceError(f"{path} line {number}: final_mv = '{final}' is not a number") from None
        cases.append((name, int(na), int(nb), final_mv))
    return check_cases(cases, path)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# The state is y = V(Y) - VCM. The integrator holds its summing node at VCM,
# bank A returns the integrator's output deviation x with a / R0 and bank B
# feeds VIN with b / R0, so T x' = -a x - b (VIN - VCM), and the inverting
# summer gives y = -x. Hence T y' = -a y + b (VIN - VCM), which is y' = -a y - b
# in units of 100 mV once VIN has stepped 100 mV under VCM.
def derivative(y, a, b, vin_mv):
    return -a * y + b * (vin_mv - VCM_MV)


def integrate(a, b, steps_per_unit=STEPS_PER_UNIT, run_units=RUN_UNITS):
    """Times in us and V(Y) in mV from the step at t = 0 to run_units T / a."""
    dt = 1.0 / steps_per_unit
    count = int(math.ceil(run_units / a * steps_per_unit))

    # settled state before the step
    y = b * (VIN_BEFORE_MV - VCM_MV) / a

    values = np.empty(count + 1)
    values[0] = y
    for index in range(1, count + 1):
        y = y + dt * derivative(y, a, b, VIN_AFTER_MV)
        values[index] = y
    times = np.arange(count + 1) * dt * UNIT_US
    return times, values + VCM_MV


def settling_time(times, values, band=BAND):
    """Last time the trace lies outside band times its own step from its end value."""
    final = values[-1]
    step = final - values[0]
    if step == 0:
        raise ReferenceError("the trace has no step")
    limit = band * abs(step)
    outside = np.nonzero(np.abs(values - final) > limit)[0]
    last = outside[-1]
    if last >= len(values) - 2:
        raise ReferenceError(f"the trace is still outside {plain(band * 100)} % of its step at its end")

    # band edge between the last sample outside and the next
    edge = final + math.copysign(limit, values[last] - final)
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


# Forward Euler settles short by about a dt / 2, so above a = 16 the step
# shrinks with T / a to keep that under 0.8 %.
def steps_for(a, steps_per_unit=STEPS_PER_UNIT):
    return max(steps_per_unit, int(math.ceil(STEPS_PER_POLE * a)))


def reference_rows(cases, steps_per_unit=STEPS_PER_UNIT):
    rows = []
    for name, na, nb, _ in cases:
        a, b = na / 2, nb / 2
        times, values = integrate(a, b, steps_for(a, steps_per_unit))
        try:
            settle_us = settling_time(times, values)
        except ReferenceError as error:
            raise ReferenceError(f"case {name}: {error}") from None
        rows.append({"case": name, "a": a, "b": b, "final_mv": float(values[-1]), "settle_us": settle_us})
    return rows


def check_listed_finals(rows, cases):
    for row, (name, _, _, listed_mv) in zip(rows, cases):
        if abs(row["final_mv"] - listed_mv) > FINAL_SLACK_MV:
            raise ReferenceError(f"case {name}: integrated final value {row['final_mv']:.4f} mV, "
                                 f"the case table lists {listed_mv:g} mV")


# ------------------------------------------------------------------------------
# Reference file
# ------------------------------------------------------------------------------

def plain(value):
    return f"{value:g}"


def render(rows):
    lines = [
        f"* Generated by {GENERATOR} (make reference). Do not edit.",
        "* ==============================================================================",
        "* reference.inc  Forward-Euler settling reference of the decay cases",
        "* ==============================================================================",
        "",
        f"* T y' = -a y + b (VIN - VCM) with y = V(Y) - VCM, VCM = {plain(VCM_MV)} mV, T = {plain(UNIT_US)} us,",
        f"* VIN stepped from {plain(VIN_BEFORE_MV)} to {plain(VIN_AFTER_MV)} mV at t = 0, step T/{STEPS_PER_UNIT}, "
        f"or T/({plain(STEPS_PER_POLE)} a)",
        f"* where that is shorter. settle_us is the last time V(Y) lies outside {plain(BAND * 100)} % of its own "
        f"step from final_mv.",
        "",
        f".param ref_unit_us={plain(UNIT_US)} ref_vin_before_mv={plain(VIN_BEFORE_MV)} "
        f"ref_vin_after_mv={plain(VIN_AFTER_MV)} ref_band={plain(BAND)}",
        "",
    ]
    for row in rows:
        name = row["case"]
        fields = [f"{name}_a={plain(row['a'])}", f"{name}_b={plain(row['b'])}",
                  f"{name}_final_mv={row['final_mv']:.4f}", f"{name}_settle_us={row['settle_us']:.4f}"]
        widths = [len(name) + width for width in (6, 6, 19, 20)]
        lines.append(".param " + " ".join(field.ljust(width) for field, width in zip(fields, widths)).rstrip())
    return "\n".join(lines) + "\n"


PARAM = re.compile(r"([a-z][a-z0-9_]*)=(\S+)")


def parse(text, where):
    """Header lines and name-to-text map of every .param of a reference file."""
    header, params = [], {}
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            header.append(stripped)
            continue
        if not stripped.lower().startswith(".param "):
            raise ReferenceError(f"{where} line {line_number}: unparsed line '{stripped}'")
        fields = stripped.split()[1:]
        for field in fields:
            match = PARAM.fullmatch(field)
            if not match:
                raise ReferenceError(f"{where} line {line_number}: unparsed field '{field}'")
            if match.group(1) in params:
                raise ReferenceError(f"{where} line {line_number}: {match.group(1)} set twice")
            params[match.group(1)] = match.group(2)
    return header, params


def compare(path, fresh_text):
    if not os.path.isfile(path):
        raise ReferenceError(f"{path} not found")
    with open(path, errors="replace") as handle:
        header, params = parse(handle.read(), path)
    fresh_header, fresh = parse(fresh_text, "fresh run")

    differences = []
    if header != fresh_header:
        differences.append("the comment lines differ from a fresh run")
    for name in fresh:
        if name not in params:
            differences.append(f"{name} is missing, a fresh run gives {fresh[name]}")
        elif params[name] != fresh[name]:
            differences.append(f"{name} is {params[name]} in the file, {fresh[name]} in a fresh run")
    for name in params:
        if name not in fresh:
            differences.append(f"{name} is not written by a fresh run")
    return differences


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Forward-Euler settling reference of the decay cell cases.")
    parser.add_argument("--cases", help="tab-separated case table (case, na, nb, final_mv) instead of the built-in one")
    parser.add_argument("--output", default=OUTPUT, help="reference file to write or check")
    parser.add_argument("--check", action="store_true", help="compare the file with a fresh run instead of writing it")
    options = parser.parse_args(argv)

    try:
        cases = read_cases(options.cases) if options.cases else check_cases(CASES + RANGE_CASES, "built-in case table")
        rows = reference_rows(cases)
        check_listed_finals(rows, cases)
        text = render(rows)

        print(f"{'case':<6} {'a':>5} {'b':>5} {'final_mv':>10} {'settle_us':>10}")
        for row in rows:
            print(f"{row['case']:<6} {plain(row['a']):>5} {plain(row['b']):>5} "
                  f"{row['final_mv']:>10.4f} {row['settle_us']:>10.4f}")

        if options.check:
            differences = compare(options.output, text)
            if differences:
                for difference in differences:
                    print(f"error: {options.output}: {difference}")
                print("REFERENCE FAIL")
                return 1
            print(f"{options.output} matches a fresh run")
        else:
            folder = os.path.dirname(os.path.abspath(options.output))
            os.makedirs(folder, exist_ok=True)
            with open(options.output, "w") as handle:
                handle.write(text)
            print(f"wrote {options.output}")
    except ReferenceError as error:
        print(f"error: {error}")
        print("REFERENCE FAIL")
        return 1

    print("REFERENCE DONE")
    return 0


if __name__ == "__main__":
    sys.exit(main())
