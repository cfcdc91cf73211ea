#!/usr/bin/env python3
# ==============================================================================
# offset_stats.py  Mean and sigma of a figure over mismatch runs
# ==============================================================================

import argparse
import math
import os
import re
import sys

import numpy as np

RUN   = re.compile(r"^(.+)_sample_(\d+)$")
FAULT = re.compile(r"^\s*(error|fatal)\b", re.MULTILINE | re.IGNORECASE)


class StatsError(Exception):
    pass


def read_sample(log, figure):
    if not os.path.isfile(log):
        raise StatsError(f"{log} not found")
    with open(log, errors="replace") as handle:
        text = handle.read()
    if FAULT.search(text):
        raise StatsError(f"{log}: ngspice reported an error")
    found = re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise StatsError(f"{log}: {figure} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise StatsError(f"{log}: {figure} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise StatsError(f"{log}: {figure} = {found[0]} is not finite")
    return value


def read_runs(folder, figure, samples):
    if not os.path.isdir(folder):
        raise StatsError(f"run folder {folder} not found")
    runs = {}
    for name in os.listdir(folder):
        match = RUN.match(name)
        if match:
            runs.setdefault(match.group(1), {})[int(match.group(2))] = os.path.join(folder, name, "run.log")
    if len(runs) != 1:
        raise StatsError(f"{folder} holds runs of {len(runs)} corners or supplies ({' '.join(sorted(runs))}), "
                         "expected one")
    (where, found), = runs.items()
    if sorted(found) != list(range(1, samples + 1)):
        raise StatsError(f"{folder}: samples {min(found)} to {max(found)}, {len(found)} in all, "
                         f"expected 1 to {samples}")
    return where, np.array([read_sample(found[index], figure) for index in range(1, samples + 1)])


def statistics(values):
    if len(values) < 2:
        raise StatsError("a sigma needs at least two samples")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "3sigma": 3 * sigma, "mean-3sigma": mean - 3 * sigma,
            "mean+3sigma": mean + 3 * sigma, "least": float(np.min(values)), "greatest": float(np.max(values))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mean and sigma of one printed figure over mismatch samples.")
    parser.add_argument("folder", help="folder holding one run folder per sample, NAME_sample_N/run.log")
    parser.add_argument("--figure", default="offset_mv")
    parser.add_argument("--samples", type=int, required=True)
    options = parser.parse_args(argv)

    try:
        where, values = read_runs(options.folder, options.figure, options.samples)
        result = statistics(values)
    except StatsError as error:
        print(f"error: {error}")
        print("STATS FAIL")
        return 1

    print(f"{options.figure} over {len(values)} samples at {where}")
    for key in ("mean", "sigma", "3sigma", "mean-3sigma", "mean+3sigma", "least", "greatest"):
        print(f"  {key:<12} {result[key]:>10.4f}")
    print("STATS DONE")
    return 0


if __name__ == "__main__":
    sys.exit(main())
