# ==============================================================================
# test_rules.py  Tests of the LU.b and wide-metal rule scripts
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPTS = {name: os.path.join(ROOT, "rules", f"{name}.py") for name in ("latchup", "wide_metal")}
CASES   = os.path.join(ROOT, "tests", "cases", "rules")
BUILT   = os.path.join(ROOT, "build", "tests", "rules")
NUMBER  = r"(-?\d+\.\d+)"
LARGEST = re.compile(rf"^LU\.b largest distance {NUMBER} um at \({NUMBER}, {NUMBER}\) um$", re.M)
NO_AREA = re.compile(r"^LU\.b largest distance: no N\+ area outside NWell$", re.M)
NO_TIE  = re.compile(r"^LU\.b largest distance: none, \d+ N\+ areas have no substrate tie$", re.M)
TIGHT   = 0.001


def read_expected():
    rows = []
    with open(os.path.join(CASES, "expected.txt")) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                assert len(words) == 8, line
                rows.append(words)
    return rows


EXPECTED = read_expected()


@pytest.fixture(scope="session")
def cases():
    shutil.rmtree(BUILT, ignore_errors=True)
    subprocess.run([sys.executable, os.path.join(CASES, "make_cases.py"), BUILT], check=True)
    return BUILT


def run(script, gds, layers=None):
    command = [sys.executable, SCRIPTS[script], gds]
    if layers:
        command += ["--layers", layers]
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout, result.stderr


def close(text, value):
    return abs(float(text) - float(value)) <= TIGHT


def rule_line(out, rule):
    lines = [line for line in out.splitlines() if line.startswith(f"{rule} ")]
    assert len(lines) == 1, out
    return lines[0]


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row", EXPECTED, ids=[f"{row[0]}-{row[3]}" for row in EXPECTED])
def test_case(cases, row):
    name, script, verdict, rule, distance, length, x, y = row
    code, out, err = run(script, os.path.join(cases, f"{name}.gds"))
    assert code == (0 if verdict == "pass" else 1), out + err
    assert ("PASS" if verdict == "pass" else "FAIL") in out.splitlines()[-1], out

    if script == "latchup":
        if distance == "-":
            assert NO_AREA.search(out), out
        elif distance == "none":
            assert NO_TIE.search(out), out
        else:
            found = LARGEST.search(out)
            assert found, out
            assert close(found.group(1), distance), found.group(0)
            assert close(found.group(2), x) and close(found.group(3), y), found.group(0)
        return

    line = rule_line(out, rule)
    if distance == "-":
        assert "least space none" in line, line
        return
    found = re.search(rf"least space {NUMBER} over a run of {NUMBER} at \({NUMBER}, {NUMBER}\)", line)
    assert found, line
    assert close(found.group(1), distance), line
    assert close(found.group(2), length), line
    assert close(found.group(3), x) and close(found.group(4), y), line


# Only the narrower space of the two neighbours breaks M1.e.
@pytest.mark.parametrize("side", ["left", "right"])
def test_one_violation_of_two_neighbours(cases, side):
    code, out, err = run("wide_metal", os.path.join(cases, f"m1_two_neighbours_wide_{side}.gds"))
    violations = [line for line in out.splitlines() if line.startswith("VIOLATION")]
    assert code == 1 and len(violations) == 1, out + err
    assert "space 0.215" in violations[0], violations[0]


def test_every_case_listed(cases):
    drawn  = {name[:-4] for name in os.listdir(cases) if name.endswith(".gds")}
    broken = {"truncated", "garbled", "text", "no_cell", "two_tops"}
    assert drawn - broken == {row[0] for row in EXPECTED}


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("script", ["latchup", "wide_metal"])
@pytest.mark.parametrize("name", ["missing", "truncated", "garbled", "text", "no_cell", "two_tops"])
def test_broken_layout(cases, script, name):
    code, out, err = run(script, os.path.join(cases, f"{name}.gds"))
    assert code == 2, out + err
    assert "PASS" not in out and err.strip(), out + err


@pytest.mark.parametrize("script, layers", [("latchup", "no_psd.lyp"), ("wide_metal", "no_metal3.lyp"),
                                            ("latchup", "garbled.lyp"), ("wide_metal", "garbled.lyp"),
                                            ("latchup", "missing.lyp"), ("wide_metal", "missing.lyp")])
def test_broken_layer_map(cases, script, layers):
    code, out, err = run(script, os.path.join(cases, "lu_axis_pass_tie_left.gds"), os.path.join(cases, layers))
    assert code == 2, out + err
    assert "PASS" not in out and err.strip(), out + err


# The cases' own complete map passes, so the broken maps above fail for the
# layer that they lack and not for their format.
@pytest.mark.parametrize("script, name", [("latchup", "lu_axis_pass_tie_left"), ("wide_metal", "m1_space_pass_wide_left")])
def test_own_layer_map(cases, script, name):
    code, out, err = run(script, os.path.join(cases, f"{name}.gds"), os.path.join(cases, "full.lyp"))
    assert code == 0, out + err
