# ==============================================================================
# test_centroid.py  Tests of the common-centroid check
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CHECK   = os.path.join(ROOT, "layout", "centroid.py")
CASES   = os.path.join(ROOT, "tests", "cases", "centroid")
BUILT   = os.path.join(ROOT, "build", "tests", "centroid")
SIDE    = re.compile(r"(\w+) (\d+) fingers x (-?\d+\.\d+) y (-?\d+\.\d+)")
MISSING = re.compile(r"(\w+) no fingers")
DIFF    = re.compile(r"difference x (-?\d+\.\d+) y (-?\d+\.\d+) um")
TIGHT   = 1e-4


UNITS   = re.compile(r"(\w+)(?:\.\.)? (\d+) units x (-?\d+\.\d+) y (-?\d+\.\d+)")
NONE    = re.compile(r"(\w+)(?:\.\.)? no units")


def read_expected(name="expected.txt"):
    rows = []
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                assert len(words) == 9, line
                rows.append(words)
    return rows


EXPECTED = read_expected()
EXPECTED_UNITS = read_expected("expected_units.txt")


@pytest.fixture(scope="session")
def cases():
    shutil.rmtree(BUILT, ignore_errors=True)
    subprocess.run([sys.executable, os.path.join(CASES, "make_cases.py"), BUILT], check=True)
    return BUILT


def run(gds, groups="pair.groups", params="pair.params.tcl"):
    result = subprocess.run([sys.executable, CHECK, gds, os.path.join(CASES, groups), os.path.join(CASES, params)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def number(text):
    return None if text == "-" else float(text)


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row", EXPECTED, ids=[f"{row[0]}-{row[1]}" for row in EXPECTED])
def test_case(cases, row):
    name, params, verdict = row[:3]
    m1_x, m1_y, m2_x, m2_y, dx, dy = [number(text) for text in row[3:]]
    code, out, err = run(os.path.join(cases, f"{name}.gds"), params=f"{params}.params.tcl")
    assert code == (0 if verdict == "pass" else 1), out + err

    group = [line for line in out.splitlines() if line.startswith("M1 M2:")]
    assert len(group) == 1, out
    sides = {side: (int(count), float(x), float(y)) for side, count, x, y in SIDE.findall(group[0])}
    for side, x, y in (("M1", m1_x, m1_y), ("M2", m2_x, m2_y)):
        if x is None:
            assert side not in sides and side in MISSING.findall(group[0]), group[0]
        else:
            assert sides[side][0] == 4
            assert abs(sides[side][1] - x) < TIGHT and abs(sides[side][2] - y) < TIGHT, group[0]

    difference = DIFF.search(group[0])
    if dx is None:
        assert difference is None, group[0]
    else:
        assert abs(float(difference.group(1)) - dx) < TIGHT, group[0]
        assert abs(float(difference.group(2)) - dy) < TIGHT, group[0]
    assert ("common centroid" in group[0]) == (verdict == "pass"), group[0]


# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row", EXPECTED_UNITS, ids=[f"{row[0]}-{row[1]}" for row in EXPECTED_UNITS])
def test_units_case(cases, row):
    name, groups, verdict = row[:3]
    ra_x, ra_y, ru_x, ru_y, dx, dy = [number(text) for text in row[3:]]
    code, out, err = run(os.path.join(cases, f"{name}.gds"), groups=f"{groups}.groups", params="units.params.tcl")
    assert code == (0 if verdict == "pass" else 1), out + err

    group = [line for line in out.splitlines() if line.startswith("units R:")]
    assert len(group) == 1, out
    sides = {side: (int(count), float(x), float(y)) for side, count, x, y in UNITS.findall(group[0])}
    for side, x, y in (("RA_1", ra_x, ra_y), ("RU_1", ru_x, ru_y)):
        if x is None:
            assert side not in sides and side in NONE.findall(group[0]), group[0]
        else:
            assert abs(sides[side][1] - x) < TIGHT and abs(sides[side][2] - y) < TIGHT, group[0]

    difference = DIFF.search(group[0])
    if dx is None:
        assert difference is None, group[0]
    else:
        assert abs(float(difference.group(1)) - dx) < TIGHT, group[0]
        assert abs(float(difference.group(2)) - dy) < TIGHT, group[0]
    stated = "within the stated" in group[0]
    assert stated == (verdict == "pass" and groups.startswith("units_within")), group[0]
    assert ("common centroid" in group[0]) == (verdict == "pass" and not stated), group[0]


def test_units_count(cases):
    code, out, err = run(os.path.join(cases, "units_one_missing.gds"), groups="units.groups",
                         params="units.params.tcl")
    assert code == 1 and "RA_1.. has 1 units in the GDS, the params 2" in out, out + err


@pytest.mark.parametrize("groups, message", [
    ("units_one_side.groups",  "garbled units line"),
    ("units_mos.groups",       "unit M1 is a MOS device, not a resistor"),
    ("units_cap.groups",       "unit CX is a cap, not a resistor"),
    ("units_unknown.groups",   "unit RZ_9 is not in the params file"),
    ("units_bound.groups",     "bound 'two' is not a number"),
    ("units_negative.groups",  "bound -1 um is negative"),
    ("units_twice.groups",     "names a unit twice"),
])
def test_bad_units(cases, groups, message):
    code, out, err = run(os.path.join(cases, "units_abba.gds"), groups=groups, params="units.params.tcl")
    assert code == 2 and message in err, out + err


def test_units_alike(cases):
    code, out, err = run(os.path.join(cases, "units_abba.gds"), groups="units.groups",
                         params="units_same.params.tcl")
    assert code == 2 and "cannot tell the sides apart" in err, out + err


# ------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------

def test_missing_gds(cases):
    code, out, err = run(os.path.join(cases, "absent.gds"))
    assert code == 2 and "missing" in err


def test_garbled_gds(cases):
    code, out, err = run(os.path.join(cases, "garbled.gds"))
    assert code == 2 and "cannot be read" in err


def test_missing_groups(cases):
    code, out, err = run(os.path.join(cases, "abba.gds"), groups="absent.groups")
    assert code == 2 and "cannot be read" in err


@pytest.mark.parametrize("groups", ["garbled.groups", "empty.groups", "other_block.groups"])
def test_bad_groups(cases, groups):
    code, out, err = run(os.path.join(cases, "abba.gds"), groups=groups)
    assert code == 2 and "centroid.py:" in err


@pytest.mark.parametrize("params", ["absent.params.tcl", "garbled.params.tcl"])
def test_bad_params(cases, params):
    code, out, err = run(os.path.join(cases, "abba.gds"), params=params)
    assert code == 2 and "centroid.py:" in err


def test_sides_alike(cases):
    code, out, err = run(os.path.join(cases, "abba.gds"), params="same_nets.params.tcl")
    assert code == 2 and "cannot tell them apart" in err


# ------------------------------------------------------------------------------
# Passives in the params file
# ------------------------------------------------------------------------------

def test_passives_beside_pair(cases):
    code, out, err = run(os.path.join(cases, "abba.gds"), params="passives.params.tcl")
    assert code == 0 and err == "", out + err
    group = [line for line in out.splitlines() if line.startswith("M1 M2:")]
    assert len(group) == 1 and group[0].endswith("common centroid"), out
    assert "pair: centroid check passed" in out


def test_group_naming_capacitor(cases):
    code, out, err = run(os.path.join(cases, "abba.gds"), groups="capacitor.groups", params="passives.params.tcl")
    assert code == 2 and "device CC is a cap, not a MOS device" in err, out + err


# ------------------------------------------------------------------------------
# Placed blocks in the params file
# ------------------------------------------------------------------------------

def test_instance_beside_pair(cases):
    code, out, err = run(os.path.join(cases, "abba.gds"), params="instance.params.tcl")
    assert code == 0 and err == "", out + err
    assert "pair: centroid check passed" in out


def test_group_naming_instance(cases):
    code, out, err = run(os.path.join(cases, "abba.gds"), groups="instance.groups", params="instance.params.tcl")
    assert code == 2 and "device XB is an instance of buf, not a MOS device" in err, out + err


# ------------------------------------------------------------------------------
# Built blocks
# ------------------------------------------------------------------------------

# make builds the GDS when it is missing or stale, and fails when it cannot.
def test_blocks():
    result = subprocess.run(["make", "-s", "centroid"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for block in ("ota", "opamp", "decay"):
        with open(os.path.join(ROOT, "build", "layout", f"{block}.groups")) as handle:
            groups = [line for line in handle if line.startswith(("pair ", "units "))]
        assert len(groups) >= 1, f"{block}.groups names no group"
        assert f"{block}: centroid check passed" in result.stdout, result.stdout
        assert f"{block}: {len(groups)} matched groups" in result.stdout, result.stdout
    pairs = [line for line in result.stdout.splitlines() if " fingers x " in line]
    assert pairs and all(line.endswith("common centroid") for line in pairs), result.stdout

    # The decay cell's bits of one unit cannot share R0's centroid; every
    # other group must, and a stated bound may not pass half a unit pitch.
    units = [line for line in result.stdout.splitlines() if line.startswith("units ")]
    assert len(units) == 12, result.stdout
    stated = [line for line in units if "within the stated" in line]
    assert [line.split(":")[0] for line in stated] == ["units A4", "units B4"], result.stdout
    assert all(line.endswith("within the stated 0.490 um") for line in stated), result.stdout
    assert all(line.endswith("common centroid") for line in units if line not in stated), result.stdout
