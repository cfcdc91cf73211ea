# ==============================================================================
# test_fix_gds.py  Tests of the EXTBlock repair
# ==============================================================================

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT     = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
REPAIR   = os.path.join(ROOT, "layout", "fix_gds.py")
CASES    = os.path.join(ROOT, "tests", "cases", "fix_gds")
BUILT    = os.path.join(ROOT, "build", "tests", "fix_gds")
EXTBLOCK = (111, 0)


def read_expected():
    rows = []
    with open(os.path.join(CASES, "expected.txt")) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                assert words[1] in ("added", "unchanged") and len(words) % 4 == 2, line
                numbers = [float(word) for word in words[2:]]
                rows.append((words[0], words[1], [numbers[i:i + 4] for i in range(0, len(numbers), 4)]))
    return rows


EXPECTED = read_expected()


@pytest.fixture(scope="session")
def cases():
    shutil.rmtree(BUILT, ignore_errors=True)
    subprocess.run([sys.executable, os.path.join(CASES, "make_cases.py"), os.path.join(BUILT, "in")], check=True)
    os.makedirs(os.path.join(BUILT, "out"))
    return BUILT


def run(*arguments):
    result = subprocess.run([sys.executable, REPAIR, *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def read(path):
    with open(path, "rb") as handle:
        return handle.read()


def layers(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        result[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index)).merged()
    return result, layout.dbu


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, outcome, boxes", EXPECTED, ids=[row[0] for row in EXPECTED])
def test_case(cases, name, outcome, boxes):
    source = os.path.join(cases, "in", f"{name}.gds")
    output = os.path.join(cases, "out", f"{name}.gds")
    code, out, err = run(source, "-o", output)
    assert code == 0, out + err

    if outcome == "unchanged":
        assert "GDS unchanged" in out, out
        assert read(output) == read(source)
    else:
        assert "EXTBlock added" in out, out

    before, _ = layers(source)
    after, dbu = layers(output)
    wanted = db.Region()
    for x1, y1, x2, y2 in boxes:
        wanted.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    extblock = after.get(EXTBLOCK, db.Region())
    assert (extblock ^ wanted).is_empty(), f"EXTBlock {extblock} against {wanted}"
    assert extblock.count() == len(boxes)

    # nothing else moves
    for layer in set(before) | set(after):
        if layer != EXTBLOCK:
            assert (before.get(layer, db.Region()) ^ after.get(layer, db.Region())).is_empty(), layer


def test_in_place(cases):
    path = os.path.join(cases, "out", "in_place.gds")
    shutil.copyfile(os.path.join(cases, "in", "rppd.gds"), path)
    code, out, err = run(path)
    assert code == 0 and "EXTBlock added" in out, out + err
    repaired = read(path)
    assert not layers(path)[0][EXTBLOCK].is_empty()

    code, out, err = run(path)
    assert code == 0 and "GDS unchanged" in out, out + err
    assert read(path) == repaired


# ------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------

def test_missing(cases):
    output = os.path.join(cases, "out", "absent.gds")
    code, out, err = run(os.path.join(cases, "in", "absent.gds"), "-o", output)
    assert code == 2 and "missing" in err
    assert not os.path.exists(output)


@pytest.mark.parametrize("name", ["garbled", "truncated"])
def test_unreadable(cases, name):
    source = os.path.join(cases, "in", f"{name}.gds")
    original = read(source)
    code, out, err = run(source)
    assert code == 2 and "cannot be read" in err
    assert read(source) == original


def test_two_tops(cases):
    code, out, err = run(os.path.join(cases, "in", "two_tops.gds"), "-o", os.path.join(cases, "out", "two_tops.gds"))
    assert code == 2 and "2 top cells" in err


# ------------------------------------------------------------------------------
# Built layouts
# ------------------------------------------------------------------------------

# make builds the GDS when it is missing or stale; the OTA holds no rppd.
def test_ota(cases):
    result = subprocess.run(["make", "-s", "build/gds/ota.gds"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    source = os.path.join(ROOT, "build", "gds", "ota.gds")
    output = os.path.join(cases, "out", "ota.gds")
    code, out, err = run(source, "-o", output)
    assert code == 0 and "0 rppd bodies" in out and "GDS unchanged" in out, out + err
    assert read(output) == read(source)


# The test block's rppd is drawn by the leaf cell at (0, 0), 0.5 um by 10 um,
# so its body and its EXTBlock are those of the rppd case.
def test_passives(cases):
    result = subprocess.run(["make", "-s", "build/gds/passives.gds"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    built, dbu = layers(os.path.join(ROOT, "build", "gds", "passives.gds"))
    scale = round(1 / dbu)
    body     = db.Region(db.Box(0, 0, round(0.5 * scale), 10 * scale))
    extblock = db.Region(db.Box(round(-0.18 * scale), round(-0.61 * scale), round(0.68 * scale), round(10.61 * scale)))
    assert (built[(128, 0)] ^ body).is_empty(), built[(128, 0)]
    assert (built[EXTBLOCK] ^ extblock).is_empty(), built[EXTBLOCK]
