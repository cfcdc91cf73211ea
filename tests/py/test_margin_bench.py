# ==============================================================================
# test_margin_bench.py  omegm's margin bench against a second simulation
# ==============================================================================

import os
import re
import subprocess
import sys

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES  = os.path.join(ROOT, "tests", "cases")
OMEGM  = os.path.join(ROOT, "bin", "omegm")
FIGURE = re.compile(r"^margin_(\w+)_mv = (\S+)$", re.MULTILINE)

sys.path.insert(0, os.path.join(ROOT, "checker"))
import margin  # noqa: E402

# A swapped VDS and VDSAT, a factor of 2 or a finger taken for the wrong
# device all move a margin by tens of mV.
AGREE_MV = 0.5


def test_fingers_against_checker(tmp_path):
    """The bench on the twin cell split into renamed fingers against the
    checker's own run of the schematic at tt and 1.2 V."""
    params = margin.read_params(os.path.join(CASES, "margin", "twin.params.tcl"))
    point = margin.simulate(params, os.path.join(CASES, "margin", "twin.spice"),
                            os.path.join(CASES, "margin", "twin_op.sp"), str(tmp_path / "checker"), "tt", 1.2)

    result = subprocess.run(
        ["tclsh", OMEGM, "margin", os.path.join(CASES, "margin", "twin.params.tcl"),
         "-circuit", os.path.join(CASES, "margin", "twin_op.sp"),
         "-netlist", os.path.join(CASES, "margin_bench", "twin_fingers.spice"),
         "-header", os.path.join(CASES, "margin_bench", "header_tt.sp"),
         "-work", str(tmp_path / "bench")],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    bench = {name.upper(): float(value) for name, value in FIGURE.findall(result.stdout)}

    # Every non-diode device is held; the diode MD is not.
    assert sorted(bench) == ["MA", "MB", "MC", "MP"]
    for name, value in bench.items():
        vds, vdsat = point[name]
        assert abs(value - (abs(vds) - abs(vdsat)) * 1e3) < AGREE_MV, name
