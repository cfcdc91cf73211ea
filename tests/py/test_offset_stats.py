# ==============================================================================
# test_offset_stats.py  Tests of the mismatch statistics script
# ==============================================================================

import os
import re
import subprocess
import sys

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "checker", "offset_stats.py")
FIGURE = re.compile(r"^\s+(\S+)\s+(-?\d+\.\d+)$", re.MULTILINE)

# Hand figures: mean 0.125, squared deviations 6.6875 over 3, sigma 1.49304
VALUES = [-1.5, 0.5, 2.0, -0.5]
MEAN   = 0.125
SIGMA  = 1.493039


def write_runs(folder, logs, prefix="tt_vdd_1.08"):
    for index, text in logs.items():
        run = folder / f"{prefix}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return folder


def printed(value):
    return f"Note: Simulation executed\noffset_mv = {value:.9e}\n"


def run(folder, samples=len(VALUES)):
    result = subprocess.run([sys.executable, SCRIPT, str(folder), "--samples", str(samples)],
                            capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, result.stdout, lines[-1] if lines else "", figures


def test_statistics_against_hand_figures(tmp_path):
    folder = write_runs(tmp_path, {index: printed(value) for index, value in enumerate(VALUES, 1)})
    status, output, last, figures = run(folder)
    assert status == 0 and last == "STATS DONE", output
    assert figures["mean"] == pytest.approx(MEAN, abs=1e-4)
    assert figures["sigma"] == pytest.approx(SIGMA, abs=1e-4)
    assert figures["3sigma"] == pytest.approx(3 * SIGMA, abs=1e-4)
    assert figures["mean-3sigma"] == pytest.approx(MEAN - 3 * SIGMA, abs=1e-4)
    assert figures["mean+3sigma"] == pytest.approx(MEAN + 3 * SIGMA, abs=1e-4)
    assert (figures["least"], figures["greatest"]) == (-1.5, 2.0)


def test_order_of_samples_does_not_matter(tmp_path):
    folder = write_runs(tmp_path, {index: printed(value) for index, value in enumerate(reversed(VALUES), 1)})
    status, _, _, figures = run(folder)
    assert status == 0
    assert figures["mean"] == pytest.approx(MEAN, abs=1e-4) and figures["sigma"] == pytest.approx(SIGMA, abs=1e-4)


@pytest.mark.parametrize("logs, samples, message", [
    ({1: printed(1.0), 2: printed(2.0), 4: printed(3.0)},           3, "expected 1 to 3"),
    ({1: printed(1.0), 2: printed(2.0)},                            3, "expected 1 to 3"),
    ({1: printed(1.0), 2: printed(2.0), 3: printed(3.0)},           2, "expected 1 to 2"),
    ({1: printed(1.0), 2: "offset_mv = high\n"},                    2, "is not a number"),
    ({1: printed(1.0), 2: "offset_mv = nan\n"},                     2, "is not finite"),
    ({1: printed(1.0), 2: printed(2.0) + printed(2.0)},             2, "printed 2 times"),
    ({1: printed(1.0), 2: "Note: nothing printed\n"},               2, "printed 0 times"),
    ({1: printed(1.0), 2: "Error: unknown subckt\n" + printed(2.0)}, 2, "ngspice reported an error"),
    ({1: printed(1.0)},                                             1, "at least two samples"),
])
def test_bad_runs_fail(logs, samples, message, tmp_path):
    status, output, last, _ = run(write_runs(tmp_path, logs), samples)
    assert status == 1 and last == "STATS FAIL"
    assert message in output


def test_runs_of_two_supplies_fail(tmp_path):
    write_runs(tmp_path, {1: printed(1.0), 2: printed(2.0)})
    write_runs(tmp_path, {1: printed(1.0), 2: printed(2.0)}, prefix="tt_vdd_1.2")
    status, output, last, _ = run(tmp_path, 2)
    assert status == 1 and "runs of 2 corners or supplies" in output


def test_missing_folder_and_log_fail(tmp_path):
    status, output, _, _ = run(tmp_path / "none", 2)
    assert status == 1 and "not found" in output

    (tmp_path / "tt_vdd_1.08_sample_1").mkdir()
    write_runs(tmp_path, {2: printed(2.0)})
    status, output, _, _ = run(tmp_path, 2)
    assert status == 1 and "run.log not found" in output
