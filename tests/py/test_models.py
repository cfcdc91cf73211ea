# ==============================================================================
# test_models.py  Tests of the macromodel comparison
# ==============================================================================

import math
import os
import re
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
      ("gbw", "tt vdd=1.2", "2.5", "MHz", "layout")], "row gain at tt vdd=1.2 given 2 times"),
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


@pytest.mark.parametrize("line", ["gain,tt vdd=1.2,63.2,dB", "gain,tt vdd=1.2,63.2,dB,layout,extra"])
def test_line_of_other_width_fails(line, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\n{line}\ngbw,tt vdd=1.2,2.5,MHz,layout\n")
    with pytest.raises(models.CheckError, match=":2: the line's fields do not match the header"):
        models.read_values(str(path), ["gain", "gbw"])


# ------------------------------------------------------------------------------
# Whole check on a compiled card
# ------------------------------------------------------------------------------

def compile_module(tmp_path_factory, module):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf not found")
    osdi = tmp_path_factory.mktemp(f"{module}_osdi") / f"{module}.osdi"
    result = subprocess.run(["openvaf", os.path.join(ROOT, "views", "veriloga", f"{module}.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return str(osdi)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return compile_module(tmp_path_factory, "amplifier")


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


# ------------------------------------------------------------------------------
# Limit by count
# ------------------------------------------------------------------------------

# steps.sp prints the points of its one transient; a limit of exactly that
# count lets it end, one fewer stops it, and a stopped run fails.
def test_step_limit_just_inside_and_outside(compiled, tmp_path):
    deck = os.path.join(CASES, "steps.sp")
    card = os.path.join(CASES, "single_pole.spice")
    points = int(models.run_bench(deck, card, compiled, str(tmp_path / "count"))["points"])
    assert points > 500
    assert models.run_bench(deck, card, compiled, str(tmp_path / "inside"), step_limit=points)["points"] == points
    with pytest.raises(models.CheckError, match=f"reached {points - 1} points in one analysis and was stopped"):
        models.run_bench(deck, card, compiled, str(tmp_path / "outside"), step_limit=points - 1)


def test_deck_without_control_section_fails(compiled, tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain  A deck without a control section\nv1 a 0 dc 1\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(models.CheckError, match="has 0 control sections, not one"):
        models.run_bench(str(deck), os.path.join(CASES, "single_pole.spice"), compiled, str(tmp_path / "run"))


# ------------------------------------------------------------------------------
# Decay cell
# ------------------------------------------------------------------------------

DECAY_BENCHES = os.path.join(ROOT, "designs", "decay", "benches")
DECAY_CARD    = os.path.join(CASES, "decay_card.spice")
DECAY_VALUES  = os.path.join(CASES, "decay_values.csv")

# decay_card.spice: R0 of 8 units of 250 kohm, Cf of 4.1 pF with trims of
# 0.4, 0.8 and 1.6 pF, 60 fF a unit of line, 2 mV of offset, 1 GHz amplifiers
UNIT_OHM   = 250e3
UNIT_F     = 60e-15
CF_F       = 4.1e-12
TRIM_F     = [0.4e-12, 0.8e-12, 1.6e-12]
VOS_MV     = 2.0
LINE_UNITS = [16, 8, 4, 2, 1, 2]


@pytest.fixture(scope="module")
def decay_osdi(tmp_path_factory):
    return compile_module(tmp_path_factory, "decay")


@pytest.fixture(scope="module")
def decay_run(decay_osdi, tmp_path_factory):
    return models.run_decay(DECAY_CARD, decay_osdi, DECAY_BENCHES, str(tmp_path_factory.mktemp("decay_work")))


@pytest.fixture(scope="module")
def words():
    return models.read_words(os.path.join(DECAY_BENCHES, "reference.inc"))


def ratio_by_hand(a, settle_us, code):
    word = round(2 * a)
    lines = sum(units for bit, units in enumerate(LINE_UNITS) if word >> bit & 1)
    cf = CF_F + sum(trim for bit, trim in enumerate(TRIM_F) if code >> bit & 1) - lines * UNIT_F / 6
    return math.log(20) * 8 * UNIT_OHM * cf / a / (settle_us * 1e-6)


def reference_settle_us(name):
    with open(os.path.join(DECAY_BENCHES, "reference.inc")) as handle:
        text = handle.read()
    return float(re.search(rf"\b{name}_settle_us=(\S+)", text).group(1))


# The final value is y = (b/a) (VIN - VCM) + vos (1 - b/a), so the bench's
# signed deviation from 600 mV - 100 mV b/a is 2 mV (1 - b/a). Calibrated on
# t1c1 (a = 1, bank A's 8-unit line), the codes give 0.804, 0.884 and 0.964,
# so code 1 is kept, and every case settles in ln(20) R0 C / a with C the
# fixed and trim capacitors less a sixth of bank A's lines switched on.
def test_decay_model_against_a_hand_calculation(decay_run, words):
    assert [ratio_by_hand(1, reference_settle_us("t1c1"), code) for code in (0, 1, 2)] == \
        pytest.approx([0.8044, 0.8844, 0.9645], abs=1e-4)
    assert decay_run["trim_code"] == [1]
    assert len(decay_run["cases"]) == 14
    for number, name in enumerate(decay_run["cases"]):
        a, b, _ = words[name]
        assert decay_run["final_dev_mv"][number] == pytest.approx(VOS_MV * (1 - b / a), abs=0.02), name
        assert decay_run["settle_ratio"][number] == pytest.approx(ratio_by_hand(a, reference_settle_us(name), 1),
                                                                 rel=0.005), name


def block_like(run, words):
    """The model's own figures as values.csv would hold them."""
    kept = models.distinct(run["cases"], words)
    index = [run["cases"].index(name) for name in kept]
    return {"final_deviation": [run["final_dev_mv"][number] for number in index],
            "settling": [run["settle_ratio"][number] for number in index]}, kept


def test_decay_against_its_own_figures_passes(decay_run, words):
    reference, kept = block_like(decay_run, words)
    lines, ok = models.judge_decay(decay_run, reference, words)
    assert ok and len(lines) == 2 * len(kept) == 24


# The model's figure of t1c7 stands ratio times the block's; its final value
# is compared as y, its distance from VCM (-50 mV here).
@pytest.mark.parametrize("row", ["final_deviation", "settling"])
@pytest.mark.parametrize("ratio, passes", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_decay_figure_just_inside_and_outside(decay_run, words, row, ratio, passes):
    reference, kept = block_like(decay_run, words)
    position = kept.index("t1c7")
    if row == "settling":
        reference[row][position] /= ratio
    else:
        final = words["t1c7"][2]
        y_model = reference[row][position] + final - models.COMMON_MV
        reference[row][position] = y_model / ratio - (final - models.COMMON_MV)
    lines, ok = models.judge_decay(decay_run, reference, words)
    failed = [line for line in lines if line.endswith("FAIL")]
    assert ok == passes
    assert len(failed) == (0 if passes else 1)
    if failed:
        assert failed[0].startswith("decay  t1c7") and f"{100 * (ratio - 1):+6.2f} %" in failed[0]


def test_repeated_words_have_no_value_of_their_own(words):
    assert models.distinct(["t1c1", "t1c2", "t2c1", "t2c3", "t2c2"], words) == ["t1c1", "t1c2", "t2c2"]
    with pytest.raises(models.CheckError, match="case t9c9 is not in the reference"):
        models.distinct(["t1c1", "t9c9"], words)


@pytest.mark.parametrize("dropped", [0, 1])
def test_decay_values_of_other_count_fail(decay_run, words, dropped):
    reference, kept = block_like(decay_run, words)
    if dropped:
        reference["settling"].pop()
    else:
        reference["settling"].append(reference["settling"][0])
    with pytest.raises(models.CheckError, match="values of settling at tt vdd=1.2, not one for each of the 12"):
        models.judge_decay(decay_run, reference, words)


def test_decay_fixture_read_at_the_point():
    found = models.read_rows(DECAY_VALUES, ["final_deviation", "settling"])
    assert len(found["final_deviation"]) == len(found["settling"]) == 12
    assert found["final_deviation"][0] == -1.987 and found["settling"][-1] == 0.8642


def decay_main(osdi, values, work):
    return models.main(["--block", "decay", "--card", DECAY_CARD, "--osdi", osdi, "--values", values,
                        "--benches", DECAY_BENCHES, "--work", str(work)])


def test_whole_decay_check_against_the_fixture(decay_osdi, tmp_path, capsys):
    assert decay_main(decay_osdi, DECAY_VALUES, tmp_path / "work") == 0
    assert capsys.readouterr().out.rstrip().endswith("MODELS PASS")


def test_whole_decay_check_without_values_fails(decay_osdi, tmp_path, capsys):
    assert decay_main(decay_osdi, str(tmp_path / "absent.csv"), tmp_path / "work") == 1
    assert "not found: run signoff on the block first" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("settling,tt vdd=1.2,0.8859,,layout", "settling,tt vdd=1.2,0.88x59,,layout", "has '0.88x59', not a number"),
    ("settling,tt vdd=1.2,0.8859,,layout", "settling;tt vdd=1.2;0.8859", "the line's fields do not match"),
    ("final_deviation,tt vdd=1.2,", "final_deviation,ss vdd=1.2,", "no value of final_deviation at tt vdd=1.2"),
])
def test_whole_decay_check_on_garbled_values_fails(decay_osdi, tmp_path, capsys, old, new, message):
    text = open(DECAY_VALUES).read()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    assert decay_main(decay_osdi, str(path), tmp_path / "work") == 1
    out = capsys.readouterr().out
    assert message in out and out.rstrip().endswith("MODELS FAIL")
