#!/usr/bin/env python3
# ==============================================================================
# decay_values.py  Writes the decay cell's sign-off figures for the tests
# ==============================================================================

# decay_values.csv holds the figures that a block close to decay_card.spice
# would leave in sign-off's values.csv at tt and 1.2 V: the card's hand
# figures, each moved a little so that no two values are equal, because
# sign-off keeps each distinct value of a row once. Run from anywhere:
#   python3 tests/cases/models/decay_values.py

import math
import os
import re

HERE      = os.path.dirname(os.path.abspath(__file__))
ROOT      = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
REFERENCE = os.path.join(ROOT, "designs", "decay", "benches", "reference.inc")
OUTPUT    = os.path.join(HERE, "decay_values.csv")

CASES = "t1c1 t1c2 t1c3 t1c4 t1c5 t1c6 t1c7 t2c1 t2c2 t2c3 t2c4 t2c5 t2c6 t2c7".split()

# decay_card.spice, and the code its calibration keeps
UNIT_OHM = 250e3
UNIT_F   = 60e-15
CF_F     = 4.1e-12
TRIM_F   = [0.4e-12, 0.8e-12, 1.6e-12]
VOS_MV   = 2.0
CODE     = 1

# units in series in each path of bank A, bit 0 first; bit 5 is two paths
LINE_UNITS = [16, 8, 4, 2, 1, 2]

WORD = re.compile(r"^\.param\s+(\w+)_a=(\S+)\s+\1_b=(\S+)\s+\1_final_mv=\S+\s+\1_settle_us=(\S+)", re.MULTILINE)


def main():
    with open(REFERENCE) as handle:
        words = {name: (float(a), float(b), float(settle)) for name, a, b, settle in WORD.findall(handle.read())}

    deviations, ratios, seen = [], [], set()
    for name in CASES:
        a, b, settle_us = words[name]
        if (a, b) in seen:
            continue
        seen.add((a, b))
        sign = (-1) ** len(seen)
        count = len(seen)

        # y = (b/a) (VIN - VCM) + vos (1 - b/a); R0 Cf / a from the trim and bank A's lines
        word = round(2 * a)
        lines = sum(units for bit, units in enumerate(LINE_UNITS) if word >> bit & 1)
        cf = CF_F + sum(trim for bit, trim in enumerate(TRIM_F) if CODE >> bit & 1) - lines * UNIT_F / 6
        ratio = math.log(20) * 8 * UNIT_OHM * cf / a / (settle_us * 1e-6)
        deviations.append(round(VOS_MV * (1 - b / a) - sign * 0.013 * count, 4))
        ratios.append(round(ratio * (1 - sign * 0.0017 * count), 4))

    rows = ["row,where,value,unit,netlist"]
    rows += [f"final_deviation,tt vdd=1.2,{value},mV,layout" for value in deviations]
    rows += [f"settling,tt vdd=1.2,{value},,layout" for value in ratios]

    # other rows and points, which the check passes over
    rows += ["final_error,tt vdd=1.2,2.013,mV,layout", "final_deviation,tt vdd=1.08,-7.5,mV,layout",
             "settling,ss vdd=1.2,0.31,,layout", "settling,tt vdd=1.32,1.9,,layout",
             "current,tt vdd=1.2,93.3,uA,layout"]
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
