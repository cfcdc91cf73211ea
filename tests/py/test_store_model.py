# ==============================================================================
# test_store_model.py  Tests of the store model and its comparison
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES  = os.path.join(ROOT, "tests", "cases", "models")
CARD   = os.path.join(CASES, "edram_card.spice")
WRITER = os.path.join(ROOT, "designs", "edram", "benches", "make_pattern.tcl")

sys.path.insert(0, os.path.join(ROOT, "checker"))
import models  # noqa: E402


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf not found")
    path = tmp_path_factory.mktemp("edram_osdi") / "edram.osdi"
    result = subprocess.run(["openvaf", os.path.join(ROOT, "views", "veriloga", "edram.va"), "-o", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return str(path)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    path = tmp_path_factory.mktemp("edram_deck") / "pattern_model.sp"
    subprocess.run(["tclsh", WRITER, "-model", "-o", str(path)], check=True)
    return str(path)


def card(folder, **values):
    """The test card with some of its parameters replaced."""
    text = open(CARD).read()
    for key, value in values.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text)
        assert count == 1, key
    path = os.path.join(folder, "card.spice")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_model(deck, osdi, folder, **values):
    log = models.run_deck(deck, card(folder + "_card", **values), osdi, folder)
    return models.store_run(log, folder, folder)


def words(run):
    """The word that each latch sample reads, by cycle and latch."""
    result = {}
    for (cycle, latch, _), levels in run["records"]:
        result[(cycle, latch)] = sum(1 << bit for bit, level in zip(range(7, -1, -1), levels)
                                     if level > run["supply"] / 2)
    return result


# ------------------------------------------------------------------------------
# Model against a hand calculation
# ------------------------------------------------------------------------------

# Every latch sample holds the word last read into it, and every edge
# comes trise or tfall after the falling RE before it.
def test_model_reads_the_pattern_words_with_its_delays(deck, osdi, tmp_path):
    run = run_model(deck, osdi, str(tmp_path / "run"), trise="1.5e-09", tfall="0.7e-09")
    for (cycle, latch, word), levels in run["records"]:
        expected = [(int(word, 16) >> bit) & 1 for bit in range(7, -1, -1)]
        assert [int(level > 0.6) for level in levels] == expected, (cycle, latch)
    assert run["edges"]
    for name, kind, _, delay in run["edges"]:
        assert delay == pytest.approx(1.5e-9 if kind == "rise" else 0.7e-9, rel=0.02), name


# Rows 0, 7, 3 and 4 are written 205 ns before their reads (WE falls 25 ns
# into its cycle, RE 30 ns into the cycle four later), the coefficient pair
# 105 ns before, and row 6 is read 50 ns after the start. A retention of
# 200 ns inverts the reads of cycles 5 to 8 and 13 to 16, one of 210 ns none.
READS = {"QA": [0, 5, 8, 13, 16, 19], "QB": [6, 7, 14, 15, 20]}
AGED  = {5, 6, 7, 8, 13, 14, 15, 16}


@pytest.mark.parametrize("retention, inverted", [("200e-9", True), ("210e-9", False)])
def test_retention_just_inside_and_outside(deck, osdi, tmp_path, retention, inverted):
    run = run_model(deck, osdi, str(tmp_path / "run"), retention=retention)
    flipped = 0
    for (cycle, latch, word), levels in run["records"]:
        value = sum(1 << bit for bit, level in zip(range(7, -1, -1), levels) if level > 0.6)
        last = max(read for read in READS[latch] if read <= cycle)
        expected = int(word, 16) ^ (0xFF if inverted and last in AGED else 0)
        flipped += expected != int(word, 16)
        assert value == expected, (cycle, latch, word)
    assert (flipped > 0) == inverted


# ------------------------------------------------------------------------------
# Whole check against a second run of the model
# ------------------------------------------------------------------------------

def block_run(deck, osdi, root, **values):
    """A sign-off folder whose pattern run at tt and 1.2 V is the model's own
    with the given parameters, as signoff leaves it."""
    folder = os.path.join(root, "spec", "pattern", "tt_vdd_1.2")
    log = models.run_deck(deck, card(os.path.join(root, "card"), **values), osdi, folder)
    with open(deck) as handle:
        lines = handle.read().splitlines()
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join([models.STORE_TITLE] + lines[1:]) + "\n")
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write("errors = 0\n")
    values_path = os.path.join(root, "spec", "values.csv")
    with open(values_path, "w") as handle:
        handle.write("row,where,value,unit,netlist\npattern,tt vdd=1.2,0,bits,schematic\n")
    return values_path


def check(deck, osdi, values, work, **card_values):
    return models.main(["--block", "edram", "--card", card(os.path.join(work, "model_card"), **card_values),
                        "--osdi", osdi, "--values", values, "--benches", os.path.dirname(WRITER),
                        "--work", os.path.join(work, "work"), "--deck", deck])


# The block's delays are 1 ns; the model's just inside and outside 10 %,
# slower and faster, on rising and on falling edges.
@pytest.mark.parametrize("trise, tfall, status", [
    ("1.08e-9", "1e-9", 0), ("1e-9", "0.92e-9", 0),
    ("1.12e-9", "1e-9", 1), ("1e-9", "0.88e-9", 1),
])
def test_store_delay_just_inside_and_outside(deck, osdi, tmp_path, trise, tfall, status):
    values = block_run(deck, osdi, str(tmp_path / "block"))
    assert check(deck, osdi, values, str(tmp_path), trise=trise, tfall=tfall) == status


# A model whose bits go wrong earlier than the block's differs in its latch
# samples and edges, whichever of the two holds the shorter retention.
@pytest.mark.parametrize("block_retention, model_retention", [("1e-3", "200e-9"), ("200e-9", "1e-3")])
def test_store_retention_either_way_fails(deck, osdi, tmp_path, capsys, block_retention, model_retention):
    values = block_run(deck, osdi, str(tmp_path / "block"), retention=block_retention)
    assert check(deck, osdi, values, str(tmp_path), retention=model_retention) == 1
    assert "differ  FAIL" in capsys.readouterr().out


def test_store_against_itself_passes(deck, osdi, tmp_path, capsys):
    values = block_run(deck, osdi, str(tmp_path / "block"))
    assert check(deck, osdi, values, str(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "304 compared, 0 differ  pass" in out and "MODELS PASS" in out


@pytest.mark.parametrize("damage, message", [
    ("values", "not found: run signoff"),
    ("post", "has no figures"),
    ("end", "no end record"),
    ("title", "is a run '* run at ss"),
    ("stimulus", "differ in their stimuli"),
    ("waves", "pattern.dat:6: not 23 numbers"),
    ("names", "no line of vector names"),
    ("vector", "has no vector v(qb0)"),
])
def test_store_missing_or_garbled_input_fails(deck, osdi, tmp_path, capsys, damage, message):
    values = block_run(deck, osdi, str(tmp_path / "block"))
    folder = os.path.join(os.path.dirname(values), "pattern", "tt_vdd_1.2")

    def edit(name, old, new):
        path = os.path.join(folder, name)
        text = open(path).read()
        assert old in text, (name, old)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new, 1))

    if damage == "values":
        os.remove(values)
    elif damage == "post":
        os.remove(os.path.join(folder, "post.log"))
    elif damage == "end":
        edit("run.log", "record end", "record ended")
    elif damage == "title":
        edit("run.sp", "run at tt, 1.2 V", "run at ss, 1.2 V")
    elif damage == "stimulus":
        edit("run.sp", "{start+55n} {vdd*1}", "{start+56n} {vdd*1}")
    elif damage == "waves":
        lines = open(os.path.join(folder, "pattern.dat")).read().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        with open(os.path.join(folder, "pattern.dat"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    elif damage == "names":
        lines = open(os.path.join(folder, "pattern.dat")).read().splitlines()
        with open(os.path.join(folder, "pattern.dat"), "w") as handle:
            handle.write("\n".join(lines[1:]) + "\n")
    elif damage == "vector":
        edit("pattern.dat", "v(qb0)", "v(qbx)")
    assert check(deck, osdi, values, str(tmp_path)) == 1
    out = capsys.readouterr().out
    assert message in out and "MODELS FAIL" in out


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_placed_linearly_in_both_directions():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    level = [0.0, 0.4, 1.2, 1.2, 0.0]
    assert models.crossings(time, level, 0.6) == [(pytest.approx(1.25), "rise"), (pytest.approx(3.5), "fall")]


# RE falls at 10.05, 60.05 and 110.05 ns; the first two reads are of even
# rows, the third of an odd one. QA[0] rises in the first read, which is
# left out, and falls 1 ns after the second.
def test_edge_of_the_first_read_is_left_out_and_later_ones_kept():
    ns = 1e-9
    time = [0, 10 * ns, 10.1 * ns, 11 * ns, 11.5 * ns, 60 * ns, 60.1 * ns, 61 * ns, 61.1 * ns,
            100 * ns, 110 * ns, 110.1 * ns, 120 * ns]
    re   = [1.2, 1.2, 0, 0, 0, 1.2, 0, 0, 0, 1.2, 1.2, 0, 0]
    a0   = [0] * 9 + [1.2] * 4
    qa0  = [0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 0, 0, 0, 0, 0]
    waves = {"time": time, "v(re)": re, "v(a0)": [0] * len(time)}
    for name in models.OUTPUTS:
        waves[name] = [0] * len(time)
    waves["v(qa0)"] = qa0
    with pytest.raises(models.CheckError, match="no read of the odd rows"):
        models.store_edges(waves, 1.2, "case")
    waves["v(a0)"] = a0
    edges = models.store_edges(waves, 1.2, "case")
    assert [(name, kind, read) for name, kind, read, _ in edges] == [("v(qa0)", "fall", 2)]
    assert edges[0][3] == pytest.approx(1.0 * ns, rel=1e-6)
