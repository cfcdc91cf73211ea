# ==============================================================================
# test_decay_reference.py  Tests of the decay cell's forward-Euler reference
# ==============================================================================

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT      = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT    = os.path.join(ROOT, "checker", "decay_reference.py")
CASES     = os.path.join(ROOT, "tests", "cases", "decay")
PDK       = "ihp-sg13g2"

sys.path.insert(0, os.path.dirname(SCRIPT))
import decay_reference  # noqa: E402

UNIT_US      = 10.0
NAMES        = ([f"t{test}c{index}" for test in (1, 2) for index in range(1, 8)]
                + [name for name, _, _ in decay_reference.RANGE])
FIGURES      = ("a", "b", "final_mv", "settle_us")
PARAM_LINE   = re.compile(r"^\.param\s+(.+)$", re.IGNORECASE)
ASSIGNMENT   = re.compile(r"^([a-z][a-z0-9_]*)=([-+0-9.e]+)$")
PRINTED      = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.MULTILINE)

# Forward Euler at T/1000 settles short by about a / 2000, 0.8 % at a = 16.
SETTLE_TOLERANCE = 0.01
FINAL_TOLERANCE  = 0.01


def closed_form_final_mv(a, b):
    return 600.0 - 100.0 * b / a


def closed_form_settle_us(a):
    return math.log(20.0) * UNIT_US / a


def closed_form_misses(rows):
    misses = []
    for row in rows:
        final = closed_form_final_mv(row["a"], row["b"])
        settle = closed_form_settle_us(row["a"])
        if abs(row["final_mv"] - final) > FINAL_TOLERANCE:
            misses.append(f"{row['case']}: final value {row['final_mv']:.4f} mV, closed form {final:.4f} mV")
        if abs(row["settle_us"] / settle - 1) > SETTLE_TOLERANCE:
            misses.append(f"{row['case']}: settling time {row['settle_us']:.4f} us, closed form {settle:.4f} us")
    return misses


def run(script, *arguments):
    result = subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    return result.returncode, result.stdout + result.stderr, lines[-1] if lines else ""


def read_reference(path):
    """Own reading of a reference file: every figure by name."""
    figures = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        match = PARAM_LINE.match(line)
        assert match, f"unexpected line in {path}: {line}"
        for field in match.group(1).split():
            assignment = ASSIGNMENT.match(field)
            assert assignment, f"unexpected field in {path}: {field}"
            assert assignment.group(1) not in figures, f"{assignment.group(1)} set twice in {path}"
            figures[assignment.group(1)] = float(assignment.group(2))
    return lines, figures


def load_copy(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def rows():
    return {row["case"]: row
            for row in decay_reference.reference_rows(decay_reference.CASES + decay_reference.RANGE_CASES)}


@pytest.fixture
def fresh(tmp_path):
    """A reference file just written by the script, so that no test reads or checks the committed one."""
    path = tmp_path / "fresh" / "reference.inc"
    status, output, last = run(SCRIPT, "--output", str(path))
    assert status == 0 and last == "REFERENCE DONE", output
    return str(path)


# ------------------------------------------------------------------------------
# Against the closed form
# ------------------------------------------------------------------------------

def test_every_case_of_both_tables(rows):
    assert list(rows) == NAMES


@pytest.mark.parametrize("name", NAMES)
def test_settling_within_one_percent_of_closed_form(name, rows):
    row = rows[name]
    assert row["settle_us"] == pytest.approx(closed_form_settle_us(row["a"]), rel=SETTLE_TOLERANCE)


@pytest.mark.parametrize("name", NAMES)
def test_final_value_against_closed_form(name, rows):
    row = rows[name]
    assert abs(row["final_mv"] - closed_form_final_mv(row["a"], row["b"])) <= FINAL_TOLERANCE


def test_coefficients_follow_the_word(rows):
    for name, na, nb, _ in decay_reference.CASES + decay_reference.RANGE_CASES:
        assert (rows[name]["a"], rows[name]["b"]) == (na / 2, nb / 2)


def test_second_calculation_at_t1c7():
    """Forward Euler at T/10000 against the closed-form exponential, at the fastest case."""
    a, b = 16.0, 8.0
    times, euler = decay_reference.integrate(a, b, steps_per_unit=10000)
    final = closed_form_final_mv(a, b)
    exact = final + (600.0 - final) * np.exp(-a * times / UNIT_US)

    exact_settle = decay_reference.settling_time(times, exact)
    euler_settle = decay_reference.settling_time(times, euler)
    assert exact_settle == pytest.approx(closed_form_settle_us(a), rel=1e-5)
    assert euler_settle == pytest.approx(exact_settle, rel=1e-3)
    assert abs(euler[-1] - final) <= FINAL_TOLERANCE

    # the error of the T/1000 step is ten times that of T/10000
    coarse_times, coarse = decay_reference.integrate(a, b)
    coarse_error = decay_reference.settling_time(coarse_times, coarse) / exact_settle - 1
    assert coarse_error / (euler_settle / exact_settle - 1) == pytest.approx(10, rel=0.05)


# ------------------------------------------------------------------------------
# Settling time on hand traces
# ------------------------------------------------------------------------------

STEP_TRACE    = [0.0, 0.5, 0.9, 0.949, 0.951, 0.99, 1.0, 1.0]
RINGING_TRACE = [0.0, 1.2, 0.9, 1.06, 0.97, 1.01, 1.0, 1.0]


@pytest.mark.parametrize("start, scale", [(0.0, 1.0), (1.0, -1.0), (600.0, -200.0), (400.0, 2.0)])
def test_band_edge_between_samples(start, scale):
    # 0.949 lies 0.051 off the end value and 0.951 lies 0.049 off, so the edge is half a sample after 0.949
    times = np.arange(len(STEP_TRACE)) * 2.0
    values = start + scale * np.array(STEP_TRACE)
    assert decay_reference.settling_time(times, values) == pytest.approx(7.0, abs=1e-9)


@pytest.mark.parametrize("scale", [1.0, -1.0])
def test_last_excursion_counts(scale):
    # outside at 1.2, 0.9 and 1.06; 1.06 falls to 1.05 after a ninth of a sample
    times = np.arange(len(RINGING_TRACE)) * 1.0
    values = scale * np.array(RINGING_TRACE)
    assert decay_reference.settling_time(times, values) == pytest.approx(3 + 1 / 9, abs=1e-9)


@pytest.mark.parametrize("trace, message", [
    ([0.0, 0.5, 0.8, 1.0],        "still outside 5 % of its step at its end"),
    ([0.5, 0.6, 0.4, 0.5],        "no step"),
])
def test_traces_without_a_settling_time_fail(trace, message):
    with pytest.raises(decay_reference.ReferenceError, match=message):
        decay_reference.settling_time(np.arange(len(trace)) * 1.0, np.array(trace))


# ------------------------------------------------------------------------------
# Reference file
# ------------------------------------------------------------------------------

def test_check_of_a_fresh_file_passes(fresh):
    status, output, last = run(SCRIPT, "--check", "--output", fresh)
    assert status == 0 and last == "REFERENCE DONE", output
    assert "matches a fresh run" in output


def test_written_file_parses_back(fresh, rows):
    lines, figures = read_reference(fresh)
    assert lines[0].startswith("* Generated by checker/decay_reference.py") and "Do not edit" in lines[0]
    expected = {f"{name}_{figure}" for name in NAMES for figure in FIGURES}
    expected |= {"ref_unit_us", "ref_vin_before_mv", "ref_vin_after_mv", "ref_band"}
    assert set(figures) == expected
    assert (figures["ref_unit_us"], figures["ref_vin_before_mv"], figures["ref_vin_after_mv"]) == (10, 600, 500)
    for name in NAMES:
        assert figures[f"{name}_a"] == rows[name]["a"] and figures[f"{name}_b"] == rows[name]["b"]
        assert figures[f"{name}_final_mv"] == pytest.approx(rows[name]["final_mv"], abs=5.1e-5)
        assert figures[f"{name}_settle_us"] == pytest.approx(rows[name]["settle_us"], abs=5.1e-5)


def test_ngspice_reads_the_file(fresh, tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    spiceinit = os.path.join(pdk_root, PDK, "libs.tech", "ngspice", ".spiceinit")
    assert os.path.isfile(spiceinit), f"kit file {spiceinit} not found"
    assert shutil.which("ngspice"), "ngspice not found"

    _, figures = read_reference(fresh)
    shutil.copy(spiceinit, tmp_path)
    deck = ["reference read-back", f".include {fresh}"]
    deck += [f".csparam {name}={{{name}}}" for name in figures]
    deck += ["vtie tie 0 0", "rtie tie 0 1k", ".control", "set num_threads=1", "set numdgt=12", "op"]
    deck += [f"print {name}" for name in figures]
    deck += [".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    printed = {name: float(value) for name, value in PRINTED.findall(result.stdout)}
    assert set(printed) == set(figures)
    for name, value in figures.items():
        assert printed[name] == pytest.approx(value, rel=1e-9), name


def test_case_table_file_gives_the_built_in_reference(tmp_path):
    built_in, from_table = tmp_path / "built_in.inc", tmp_path / "table.inc"
    assert run(SCRIPT, "--output", str(built_in))[0] == 0
    status, output, _ = run(SCRIPT, "--cases", os.path.join(CASES, "cases.tsv"), "--output", str(from_table))
    assert status == 0, output
    assert from_table.read_text() == built_in.read_text()


def edit_value(text):
    return text.replace("t1c5_settle_us=7.4743", "t1c5_settle_us=7.4744")


def drop_line(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith(".param t2c7_")) + "\n"


def add_param(text):
    return text + ".param t3c1_a=1\n"


def add_line(text):
    return text + "vstray 1 0 0\n"


def edit_comment(text):
    return text.replace("Do not edit.", "Edit freely.")


@pytest.mark.parametrize("edit, message", [
    (edit_value,   "t1c5_settle_us is 7.4744 in the file, 7.4743 in a fresh run"),
    (drop_line,    "t2c7_a is missing, a fresh run gives 5"),
    (add_param,    "t3c1_a is not written by a fresh run"),
    (add_line,     "unparsed line 'vstray 1 0 0'"),
    (edit_comment, "the comment lines differ from a fresh run"),
])
def test_check_finds_a_difference(edit, message, fresh, tmp_path):
    path = tmp_path / "reference.inc"
    with open(fresh) as handle:
        path.write_text(edit(handle.read()))
    status, output, last = run(SCRIPT, "--check", "--output", str(path))
    assert status == 1 and last == "REFERENCE FAIL"
    assert message in output


def test_check_of_a_missing_file_fails(tmp_path):
    status, output, last = run(SCRIPT, "--check", "--output", str(tmp_path / "absent.inc"))
    assert status == 1 and last == "REFERENCE FAIL"
    assert "absent.inc not found" in output


# ------------------------------------------------------------------------------
# Case tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("table, message", [
    ("absent.tsv",      "absent.tsv not found"),
    ("header.tsv",      "header is 'case\ta\tb\tfinal_mv', expected case na nb final_mv separated by tabs"),
    ("spaces.tsv",      "header is 'case na nb final_mv'"),
    ("fields.tsv",      "line 4: 3 fields, expected 4"),
    ("fraction.tsv",    "line 4: na = '4.5' is not a whole number"),
    ("final.tsv",       "line 4: final_mv = '5OO' is not a number"),
    ("duplicate.tsv",   "case t1c1 listed twice"),
    ("empty.tsv",       "no cases"),
    ("wrong_final.tsv", "case t1c3: integrated final value 550.0000 mV, the case table lists 500 mV"),
])
def test_bad_case_tables_fail(table, message, tmp_path):
    status, output, last = run(SCRIPT, "--cases", os.path.join(CASES, table), "--output", str(tmp_path / "out.inc"))
    assert status == 1 and last == "REFERENCE FAIL"
    assert message in output
    assert not (tmp_path / "out.inc").exists()


@pytest.mark.parametrize("na, nb, message", [
    (63, 31, None),
    (1,  1,  None),
    (1,  2,  None),
    (1,  3,  "b/a = 3/1, over 2"),
    (15, 31, "b/a = 31/15, over 2"),
    (16, 31, None),
    (64, 31, "na = 64, outside 1 to 63"),
    (0,  4,  "na = 0, outside 1 to 63"),
    (63, 32, "nb = 32, outside 1 to 31"),
    (2,  0,  "nb = 0, outside 1 to 31"),
])
def test_word_limits(na, nb, message):
    cases = [("edge", na, nb, 600.0)]
    if message is None:
        assert decay_reference.check_cases(cases, "table") == cases
    else:
        with pytest.raises(decay_reference.ReferenceError, match=message):
            decay_reference.check_cases(cases, "table")


@pytest.mark.parametrize("listed, passes", [(400.049, True), (399.951, True), (400.051, False), (399.949, False)])
def test_listed_final_slack(listed, passes):
    rows = [{"case": "t1c1", "final_mv": 400.0}]
    cases = [("t1c1", 2, 4, listed)]
    if passes:
        decay_reference.check_listed_finals(rows, cases)
    else:
        with pytest.raises(decay_reference.ReferenceError, match=f"the case table lists {listed:g} mV"):
            decay_reference.check_listed_finals(rows, cases)


# ------------------------------------------------------------------------------
# Planted bugs
# ------------------------------------------------------------------------------

@pytest.fixture(params=["b_sign", "a_doubled"])
def patched(request, tmp_path):
    copy = tmp_path / "checker" / "decay_reference.py"
    copy.parent.mkdir()
    shutil.copy(SCRIPT, copy)
    with open(os.path.join(CASES, f"{request.param}.patch")) as patch:
        result = subprocess.run(["patch", "-p1", "-s", "-F", "0", "--no-backup-if-mismatch"], cwd=tmp_path,
                                stdin=patch, capture_output=True, text=True)
    assert result.returncode == 0, f"{request.param}.patch did not apply: {result.stdout}{result.stderr}"
    return request.param, str(copy)


WRONG_T1C1 = {"b_sign": "800.0000", "a_doubled": "500.0000"}


def test_planted_bug_fails_its_run(patched, tmp_path):
    bug, copy = patched
    status, output, last = run(copy, "--output", str(tmp_path / "out.inc"))
    assert status == 1 and last == "REFERENCE FAIL"
    assert f"case t1c1: integrated final value {WRONG_T1C1[bug]} mV, the case table lists 400 mV" in output


def test_planted_bug_fails_the_check(patched, fresh):
    bug, copy = patched
    status, output, last = run(copy, "--check", "--output", fresh)
    assert status == 1 and last == "REFERENCE FAIL"
    assert f"integrated final value {WRONG_T1C1[bug]} mV" in output


def test_planted_bug_misses_the_closed_form(patched):
    bug, copy = patched
    module = load_copy(copy, f"decay_reference_{bug}")
    misses = closed_form_misses(module.reference_rows(module.CASES + module.RANGE_CASES))
    for name in NAMES:
        assert any(miss.startswith(f"{name}: final value") for miss in misses)
        assert any(miss.startswith(f"{name}: settling time") for miss in misses) == (bug == "a_doubled")


# The committed file is generated; it must equal a fresh run of its generator.
def test_committed_reference_is_fresh():
    status, output, last = run(SCRIPT, "--check", "--output",
                               os.path.join(ROOT, "designs", "decay", "benches", "reference.inc"))
    assert status == 0, output


# ------------------------------------------------------------------------------
# Words of the benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["cases.sp", "range.sp"])
def test_benches_run_only_words_within_the_window(deck, rows):
    """Every name that a settling bench runs has its reference row, and b/a of
    at most 2; the calibration's t1c1 comes first and is listed too."""
    with open(os.path.join(ROOT, "designs", "decay", "benches", deck)) as handle:
        text = handle.read()
    found = re.findall(r"^set caselist = \( (.+) \)$", text, re.MULTILINE)
    assert len(found) == 1
    names = found[0].split()
    assert names and len(set(names)) == len(names)
    for name in names + ["t1c1"]:
        assert name in rows
        assert rows[name]["b"] <= 2 * rows[name]["a"]
        assert re.search(rf"^\.csparam {name}_a=", text, re.MULTILINE), name
