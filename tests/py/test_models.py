# ==============================================================================
# test_models.py  Tests of the macromodel comparison
# ==============================================================================

import os
import shutil
import subprocess
import sys

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "models")

sys.path.insert(0, os.path.join(ROOT, "checker"))
import models  # noqa: E402


def values_file(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},{unit},{netlist}" for row, where, value, unit, netlist in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passes", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_linear_figure_just_inside_and_outside(ratio, passes):
    error, ok = models.compare(2.5 * ratio, 2.5, in_db=False)
    assert ok == passes
    assert error == pytest.approx(ratio - 1)


@pytest.mark.parametrize("ratio, passes", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_gain_compared_as_a_voltage_ratio(ratio, passes):
    import math
    block_db = 62.0
    model_db = block_db + 20 * math.log10(ratio)
    error, ok = models.compare(model_db, block_db, in_db=True)
    assert ok == passes
    assert error == pytest.approx(ratio - 1)


def test_ten_percent_of_the_decibels_is_not_taken():
    # 6.2 dB off is within 10 % of 62 dB but a factor of 2 in V/V
    assert models.compare(68.2, 62.0, in_db=True)[1] is False


# ------------------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------------------

def test_values_read_at_the_point(tmp_path):
    path = values_file(tmp_path / "values.csv", [
        ("gain", "tt vdd=1.08", "61.0", "dB", "layout"),
        ("gain", "tt vdd=1.2", "63.2", "dB", "layout"),
        ("gbw", "tt vdd=1.2", "2.54", "MHz", "layout"),
        ("gbw", "ss vdd=1.2", "2.40", "MHz", "layout"),
    ])
    assert models.read_values(path, ["gain", "gbw"]) == {"gain": 63.2, "gbw": 2.54}


@pytest.mark.parametrize("rows, message", [
    ([("gain", "tt vdd=1.2", "63.2", "dB", "layout")], "no value of gbw at tt vdd=1.2"),
    ([("gain", "tt vdd=1.2", "6x.2", "dB", "layout"), ("gbw", "tt vdd=1.2", "2.5", "MHz", "layout")],
     "row gain has '6x.2', not a number"),
    ([("gain", "tt vdd=1.2", "nan", "dB", "layout"), ("gbw", "tt vdd=1.2", "2.5", "MHz", "layout")],
     "not a finite number"),
    ([("gain", "tt vdd=1.2", "63", "dB", "layout"), ("gain", "tt vdd=1.2", "64", "dB", "layout"),
      ("gbw", "tt vdd=1.2", "2.5", "MHz", "layout")], "row gain at tt vdd=1.2 given twice"),
    ([("gain", "tt vdd=1.2", "63", "dB", "schematic"), ("gbw", "tt vdd=1.2", "2.5", "MHz", "schematic")],
     "is from the schematic, not the extracted layout"),
])
def test_bad_values_fail(rows, message, tmp_path):
    path = values_file(tmp_path / "values.csv", rows)
    with pytest.raises(models.CheckError, match=message):
        models.read_values(path, ["gain", "gbw"])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(models.CheckError, match="not found: run signoff on the block first"):
        models.read_values(str(tmp_path / "absent.csv"), ["gain"])


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("figure;value\ngain;63\n")
    with pytest.raises(models.CheckError, match="lacks row, where, value or netlist"):
        models.read_values(str(path), ["gain"])


# ------------------------------------------------------------------------------
# Whole check on a compiled card
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf not found")
    folder = tmp_path_factory.mktemp("osdi")
    osdi = folder / "amplifier.osdi"
    result = subprocess.run(["openvaf", os.path.join(ROOT, "views", "veriloga", "amplifier.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return str(osdi)


# The card of a single pole: gm1 = 100 uS through r1 = 1/gm2 into r2 = 1 Mohm,
# so the DC gain is 100 (40 dB) and, with the bench's 5 pF, the unity
# frequency is gm1 / (2 pi 5.0 pF) = 3.183 MHz.
def test_card_in_the_loop_bench_against_a_hand_calculation(compiled, tmp_path):
    import math
    figures = models.run_bench(os.path.join(ROOT, "designs", "ota", "benches", "loop.sp"),
                               os.path.join(CASES, "single_pole.spice"), compiled, str(tmp_path / "run"))
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.05)
    unity = 100e-6 * math.sqrt(1 - 1 / 100 ** 2) / (2 * math.pi * 5.0e-12) / 1e6
    assert figures["gbw_mhz"] == pytest.approx(unity, rel=0.01)


@pytest.mark.parametrize("ratio, status", [(1.09, 0), (0.91, 0), (1.11, 1), (0.89, 1)])
def test_whole_check_against_scaled_figures(compiled, tmp_path, ratio, status):
    figures = models.run_bench(os.path.join(ROOT, "designs", "ota", "benches", "loop.sp"),
                               os.path.join(CASES, "single_pole.spice"), compiled, str(tmp_path / "first"))
    path = values_file(tmp_path / "values.csv", [
        ("gain", "tt vdd=1.2", f"{figures['gain_db']:.6f}", "dB", "layout"),
        ("gbw", "tt vdd=1.2", f"{figures['gbw_mhz'] / ratio:.6f}", "MHz", "layout"),
    ])
    result = models.main(["--block", "ota", "--card", os.path.join(CASES, "single_pole.spice"), "--osdi", compiled,
                          "--values", path, "--benches", os.path.join(ROOT, "designs", "ota", "benches"),
                          "--work", str(tmp_path / "work")])
    assert result == status


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(models.CheckError, match="compiled model .* not found"):
        models.run_bench(os.path.join(ROOT, "designs", "ota", "benches", "loop.sp"),
                         os.path.join(CASES, "single_pole.spice"), str(tmp_path / "absent.osdi"), str(tmp_path / "run"))
