"""Tests of tests/tcl/all.tcl, the runner whose totals `make test` reads."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNNER = ROOT / "tests" / "tcl" / "all.tcl"
CASES = ROOT / "tests" / "cases" / "runner"


def run(*arguments):
    return subprocess.run(["tclsh", str(RUNNER), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_passing_folder_passes():
    result = run(CASES / "passes")
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip().endswith("1 passed, 0 failed")


def test_failing_test_fails():
    result = run(CASES / "fails")
    assert result.returncode == 1
    assert "0 passed, 1 failed" in result.stdout


def test_reset_counts_fail():
    # Without the guard the second file's cleanupTests leaves "1 passed, 0 failed".
    result = run(CASES / "resets")
    assert result.returncode == 1
    assert "b.test reset the test counts" in result.stdout


def test_empty_folder_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "no test files" in result.stdout


def test_two_folders_refused():
    result = run(CASES / "passes", CASES / "fails")
    assert result.returncode == 2
