# ==============================================================================
# test_margin.py  Tests of the VDS-minus-VDSAT margin check
# ==============================================================================

import os
import re
import subprocess
import sys

import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CHECK   = os.path.join(ROOT, "checker", "margin.py")
CASES   = os.path.join(ROOT, "tests", "cases", "margin")
PARAMS  = os.path.join(ROOT, "designs", "ota", "ota.params.tcl")
NETLIST = os.path.join(ROOT, "build", "netlist", "ota.spice")
BENCH   = os.path.join(ROOT, "designs", "ota", "benches", "op.sp")

sys.path.insert(0, os.path.dirname(CHECK))
import margin  # noqa: E402

TWIN       = os.path.join(CASES, "twin.params.tcl")
TWIN_SPICE = os.path.join(CASES, "twin.spice")
TWIN_BENCH = os.path.join(CASES, "twin_op.sp")
ROW        = re.compile(r"^(\w+)\s+(tt|ss|ff)\s+(\S+)\s+(\S+)\s+(\S+)\s+(held|diode|exempt)\s+(pass|FAIL|LISTED|-)$",
                        re.MULTILINE)
SECOND_MV  = 0.1


def case(name):
    return os.path.join(CASES, name)


def twin_rows(point_file, exempt=(), min_mv=80.0):
    params = margin.read_params(TWIN)
    exemptions = margin.read_exemptions(list(exempt), params)
    rows = margin.judge(margin.mos_devices(params), "tt", margin.read_recorded(case(point_file)), min_mv,
                        exemptions)
    lines, ok = margin.report(rows, exemptions, [], 1.2, min_mv)
    return {row["device"]: row for row in rows}, lines, ok


def run_main(monkeypatch, capsys, point_file, *extra, params=TWIN, netlist=TWIN_SPICE, bench=TWIN_BENCH,
             work="unused"):
    """The whole command with each corner's ngspice run replaced by a recorded operating point."""
    monkeypatch.setattr(margin, "simulate", lambda *arguments: margin.read_recorded(case(point_file)))
    status = margin.main(["--params", params, "--netlist", netlist, "--bench", bench, "--work", str(work),
                          *extra])
    output = capsys.readouterr().out
    return status, output, output.strip().splitlines()[-1]


def run_check(*arguments):
    result = subprocess.run([sys.executable, CHECK, *arguments], capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    return result.returncode, result.stdout, lines[-1] if lines else ""


# ------------------------------------------------------------------------------
# Judging a recorded operating point
# ------------------------------------------------------------------------------

def test_every_device_clear_passes():
    rows, lines, ok = twin_rows("passes.op")
    assert ok and lines[-1] == "MARGIN PASS"
    assert rows["MA"]["margin_mv"] == pytest.approx(81.0) and rows["MA"]["result"] == "pass"
    assert [row["result"] for row in rows.values()] == ["pass", "pass", "pass", "-", "pass"]


@pytest.mark.parametrize("point_file, low, high", [("ma79_mb81.op", "MA", "MB"), ("ma81_mb79.op", "MB", "MA")])
def test_79_fails_and_81_passes_in_either_order(point_file, low, high):
    rows, lines, ok = twin_rows(point_file)
    assert not ok and lines[-1] == "MARGIN FAIL"
    assert rows[low]["margin_mv"] == pytest.approx(79.0) and rows[low]["result"] == "FAIL"
    assert rows[high]["margin_mv"] == pytest.approx(81.0) and rows[high]["result"] == "pass"
    assert f"least held margin at tt: {low} 79.00 mV" in lines


@pytest.mark.parametrize("point_file, ok", [("pmos81.op", True), ("pmos79.op", False)])
def test_pmos_read_as_magnitudes(point_file, ok):
    rows, _, verdict = twin_rows(point_file)
    assert rows["MP"]["vds_mv"] == pytest.approx(231.0 if ok else 229.0)
    assert rows["MP"]["vdsat_mv"] == pytest.approx(150.0)
    assert rows["MP"]["margin_mv"] == pytest.approx(81.0 if ok else 79.0)
    assert rows["MP"]["result"] == ("pass" if ok else "FAIL") and verdict is ok


def test_diode_connected_device_not_held():
    rows, _, ok = twin_rows("passes.op")
    assert rows["MD"]["role"] == "diode" and rows["MD"]["margin_mv"] == pytest.approx(5.0)
    assert rows["MD"]["result"] == "-" and ok


def test_exempt_device_not_held_and_reason_printed():
    rows, _, ok = twin_rows("mc_low.op")
    assert rows["MC"]["result"] == "FAIL" and not ok

    rows, lines, ok = twin_rows("mc_low.op", exempt=["MC=cascode of the test cell, left low on purpose"])
    assert rows["MC"]["role"] == "exempt" and rows["MC"]["result"] == "-" and ok
    assert "exempt MC: cascode of the test cell, left low on purpose" in lines


@pytest.mark.parametrize("text, message", [
    ("MC",        "gives no reason"),
    ("MC=",       "gives no reason"),
    ("MC=  ",     "gives no reason"),
    ("MZ=absent", "no such device"),
    ("MD=diode",  "diode-connected"),
    ("R1=passive", "not a MOS device"),
])
def test_bad_exemption(text, message):
    with pytest.raises(margin.CheckError, match=re.escape(message)):
        margin.read_exemptions([text], margin.read_params(TWIN))


def test_exemption_given_twice():
    with pytest.raises(margin.CheckError, match="given twice"):
        margin.read_exemptions(["MC=one", "mc=two"], margin.read_params(TWIN))


@pytest.mark.parametrize("point_file, name, role", [("missing.op", "MB", "held"), ("missing_diode.op", "MD", "diode")])
def test_device_missing_from_operating_point_fails(point_file, name, role):
    rows, lines, ok = twin_rows(point_file)
    assert rows[name]["vds_mv"] is None and rows[name]["result"] == "FAIL" and not ok
    assert re.search(rf"^{name}\s+tt\s+missing\s+missing\s+missing\s+{role}\s+FAIL$", "\n".join(lines),
                     re.MULTILINE)


@pytest.mark.parametrize("point_file, message", [
    ("garbled_fields.op", "garbled line"),
    ("garbled_number.op", "not a number"),
    ("garbled_nan.op",    "not a finite number"),
    ("duplicate.op",      "given twice"),
    ("empty.op",          "holds no device"),
    ("absent.op",         "not found"),
])
def test_garbled_operating_point_fails(point_file, message, monkeypatch, capsys):
    with pytest.raises(margin.CheckError, match=re.escape(message)):
        margin.read_recorded(case(point_file))

    status, output, last = run_main(monkeypatch, capsys, point_file)
    assert status == 1 and last == "MARGIN FAIL" and message in output


def test_stray_device_in_operating_point_fails(monkeypatch, capsys):
    status, output, last = run_main(monkeypatch, capsys, "stray.op")
    assert status == 1 and last == "MARGIN FAIL" and "MZ, not MOS devices" in output


@pytest.mark.parametrize("point_file, status", [("ma79_mb81.op", 1), ("ma81_mb79.op", 1), ("passes.op", 0)])
def test_exit_status_follows_the_rows(point_file, status, monkeypatch, capsys):
    code, output, last = run_main(monkeypatch, capsys, point_file, "--corners", "tt", "ff")
    assert code == status and last == ("MARGIN PASS" if status == 0 else "MARGIN FAIL")
    assert {corner for _, corner, *_ in ROW.findall(output)} == {"tt", "ff"}
    assert len(ROW.findall(output)) == 10


def test_limit_from_command_line(monkeypatch, capsys):
    status, _, last = run_main(monkeypatch, capsys, "passes.op", "--min-mv", "82")
    assert status == 1 and last == "MARGIN FAIL"
    status, _, last = run_main(monkeypatch, capsys, "ma79_mb81.op", "--min-mv", "78")
    assert status == 0 and last == "MARGIN PASS"


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def test_listed_miss_passes(monkeypatch, capsys):
    status, output, last = run_main(monkeypatch, capsys, "ma79_mb81.op", "--corners", "tt",
                                    "--pending", case("listed_ma.pending"))
    assert status == 0 and last == "MARGIN PASS, 1 miss listed", output
    assert re.search(r"^MA\s+tt\s+209\.00\s+130\.00\s+79\.00\s+held\s+LISTED$", output, re.MULTILINE)
    assert "listed MA at tt: held under the limit on purpose, to test the listed miss" in output


def test_listed_misses_counted_at_every_corner(monkeypatch, capsys):
    status, output, last = run_main(monkeypatch, capsys, "ma79_mb81.op", "--corners", "tt", "ff",
                                    "--pending", case("listed_ma.pending"))
    assert status == 0 and last == "MARGIN PASS, 2 misses listed", output
    assert "listed MA at tt, ff:" in output


def test_same_miss_unlisted_fails(monkeypatch, capsys):
    status, output, last = run_main(monkeypatch, capsys, "ma79_mb81.op")
    assert status == 1 and last == "MARGIN FAIL" and "LISTED" not in output
    status, output, last = run_main(monkeypatch, capsys, "ma79_mb81.op", "--pending", case("other_keys.pending"))
    assert status == 1 and last == "MARGIN FAIL, 0 misses listed", output
    assert re.search(r"^MA\s+tt\s+\S+\s+\S+\s+79\.00\s+held\s+FAIL$", output, re.MULTILINE)


# MA is listed in both orders: at 79 mV its row stands, at 81 mV it must go,
# and MB's own miss at 79 mV is not covered by MA's row.
def test_listed_device_that_passes_fails(monkeypatch, capsys):
    status, output, last = run_main(monkeypatch, capsys, "ma81_mb79.op", "--pending", case("listed_ma.pending"))
    assert status == 1 and last == "MARGIN FAIL, 0 misses listed", output
    assert "pending row twin:margin:MA: MA does not miss at any corner, so remove the row" in output
    assert re.search(r"^MB\s+tt\s+\S+\s+\S+\s+79\.00\s+held\s+FAIL$", output, re.MULTILINE)

    status, output, last = run_main(monkeypatch, capsys, "passes.op", "--pending", case("listed_ma.pending"))
    assert status == 1 and last == "MARGIN FAIL, 0 misses listed"
    assert "so remove the row" in output


def test_other_keys_ignored(monkeypatch, capsys):
    assert margin.read_pending(case("other_keys.pending"), margin.read_params(TWIN)) == {}
    status, output, last = run_main(monkeypatch, capsys, "passes.op", "--pending", case("other_keys.pending"))
    assert status == 0 and last == "MARGIN PASS, 0 misses listed", output


@pytest.mark.parametrize("pending_file, message", [
    ("absent.pending",         "pending file"),
    ("unknown_device.pending", "no device MZ in the params file"),
    ("passive.pending",        "R1 is not a MOS device"),
    ("no_reason.pending",      "gives no reason"),
    ("twice.pending",          "MA is listed twice"),
    ("pattern.pending",        "is a pattern"),
    ("block_pattern.pending",  "gives its block as a pattern"),
    ("no_device.pending",      "names no single device"),
])
def test_bad_pending_file_fails(pending_file, message, monkeypatch, capsys):
    with pytest.raises(margin.CheckError, match=re.escape(message)):
        margin.read_pending(case(pending_file), margin.read_params(TWIN))

    status, output, last = run_main(monkeypatch, capsys, "ma79_mb81.op", "--pending", case(pending_file))
    assert status == 1 and last.startswith("MARGIN FAIL") and message in output


# A missing reading is no miss, so a listed row neither covers it nor is judged stale by it
def test_listed_device_missing_still_fails(monkeypatch, capsys):
    status, output, last = run_main(monkeypatch, capsys, "missing.op", "--pending", case("listed_mb.pending"))
    assert status == 1 and last == "MARGIN FAIL, 0 misses listed" and "remove the row" not in output
    assert re.search(r"^MB\s+tt\s+missing\s+missing\s+missing\s+held\s+FAIL$", output, re.MULTILINE)


# ------------------------------------------------------------------------------
# Params file, netlist and bench
# ------------------------------------------------------------------------------

def test_params_with_passives_read():
    params = margin.read_params(TWIN)
    assert params["block"] == "twin"
    assert [device["kind"] for device in params["devices"]] == ["nmos", "nmos", "pmos", "nmos", "nmos", "res", "cap"]
    assert [device["name"] for device in margin.mos_devices(params)] == ["MA", "MB", "MP", "MD", "MC"]
    assert params["devices"][5]["p"] == "NA" and params["devices"][6]["n"] == "VSS"


def test_ota_params_read():
    params = margin.read_params(PARAMS)
    assert params["block"] == "ota"
    diodes = [device["name"] for device in margin.mos_devices(params) if margin.diode_connected(device)]
    assert diodes == ["M7", "MB1", "MB3", "MB5", "MB7", "MB8"]


@pytest.mark.parametrize("params_file, message", [
    ("absent.params.tcl",           "not found"),
    ("garbled_keyword.params.tcl",  "garbled line"),
    ("odd_pairs.params.tcl",        "odd key-value list"),
    ("unknown_kind.params.tcl",     "unknown device kind 'npn'"),
    ("missing_key.params.tcl",      "MA lacks g"),
    ("bad_size.params.tcl",         "not a positive number"),
    ("passives_only.params.tcl",    "no MOS device lines"),
    ("duplicate_device.params.tcl", "device ma given twice"),
    ("instance.params.tcl",         "instance XI1 of opamp: the margin check probes the block's own devices only"),
])
def test_bad_params_file_fails(params_file, message, tmp_path):
    with pytest.raises(margin.CheckError, match=re.escape(message)):
        margin.read_params(case(params_file))

    status, output, last = run_check("--params", case(params_file), "--netlist", TWIN_SPICE, "--bench", TWIN_BENCH,
                                     "--work", str(tmp_path))
    assert status == 1 and last == "MARGIN FAIL" and message in output


# Sizes that the params reader of omegm refuses too, from its own cases
@pytest.mark.parametrize("params_file, message", [
    ("mos_width_huge.params.tcl",  "mos_width_huge.params.tcl:8: MN has w '1e400', which converts to inf, "
                                   "not a finite positive number in um"),
    ("mos_width_tiny.params.tcl",  "mos_width_tiny.params.tcl:8: MN has w '1e-400', which converts to 0.0, "
                                   "not a finite positive number in um"),
    ("res_length_huge.params.tcl", "res_length_huge.params.tcl:8: R1 has l '1e400', which converts to inf"),
    ("cap_width_tiny.params.tcl",  "cap_width_tiny.params.tcl:9: CH has w '1e-400', which converts to 0.0"),
])
def test_nonfinite_size_fails(params_file, message, tmp_path):
    path = os.path.join(ROOT, "tests", "cases", "params", params_file)
    with pytest.raises(margin.CheckError, match=re.escape(message)):
        margin.read_params(path)

    status, output, last = run_check("--params", path, "--netlist", TWIN_SPICE, "--bench", TWIN_BENCH,
                                     "--work", str(tmp_path))
    assert status == 1 and last == "MARGIN FAIL" and message in output


def test_sizes_at_the_kit_bounds_read():
    params = margin.read_params(os.path.join(ROOT, "tests", "cases", "params", "mos_bounds_inside.params.tcl"))
    sizes = [(device["name"], device["w"], device["l"], device["nf"]) for device in params["devices"]]
    assert sizes[2] == ("MN3", "1000", "0.13", "100")
    assert sizes[7] == ("MP4", "1e3", "1e1", "100")


@pytest.mark.parametrize("netlist, message", [
    ("absent.spice",           "not found"),
    ("twin_no_mc.spice",       "no instance XMC"),
    ("twin_wrong_model.spice", "makes MP a sg13_lv_pmos"),
    ("other_cell.spice",       "holds 0 subcircuits twin"),
])
def test_bad_netlist_fails(netlist, message, tmp_path):
    status, output, last = run_check("--params", TWIN, "--netlist", case(netlist), "--bench", TWIN_BENCH,
                                     "--work", str(tmp_path))
    assert status == 1 and last == "MARGIN FAIL" and message in output


@pytest.mark.parametrize("bench, message", [
    ("absent.sp",       "not found"),
    ("no_op.sp",        "0 op lines"),
    ("other_block.sp",  "no single instance xdut of twin"),
    ("no_vdd.sp",       "takes no {vdd}"),
    ("own_lib.sp",      "sets its own .lib"),
])
def test_bad_bench_fails(bench, message, tmp_path):
    status, output, last = run_check("--params", TWIN, "--netlist", TWIN_SPICE, "--bench", case(bench),
                                     "--work", str(tmp_path))
    assert status == 1 and last == "MARGIN FAIL" and message in output


@pytest.mark.parametrize("arguments", [
    ["--params", TWIN],
    ["--params", TWIN, "--netlist", TWIN_SPICE, "--bench", TWIN_BENCH, "--work", "unused", "--corners", "nokit"],
    ["--params", TWIN, "--netlist", TWIN_SPICE, "--bench", TWIN_BENCH, "--work", "unused", "--corners", "tt", "tt"],
    ["--params", TWIN, "--netlist", TWIN_SPICE, "--bench", TWIN_BENCH, "--work", "unused", "--vdd", "-1.2"],
    ["--params", TWIN, "--netlist", TWIN_SPICE, "--bench", TWIN_BENCH, "--work", "unused", "--min-mv", "nan"],
])
def test_bad_command_line_fails(arguments):
    status, _, last = run_check(*arguments)
    assert status != 0 and last == "MARGIN FAIL"


def test_probes_follow_the_op_line():
    lines, op_line = margin.read_bench(TWIN_BENCH, "twin")
    devices = margin.mos_devices(margin.read_params(TWIN))
    deck = margin.build_deck(lines, op_line, TWIN_SPICE, "ss", 1.2, devices).splitlines()
    assert deck[0] == lines[0]
    assert deck[1:6] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                         f".include {TWIN_SPICE}", ".param vdd=1.2"]
    start = deck.index("op") + 1
    assert deck[start] == "print @n.xdut.xma.nsg13_lv_nmos[vds] @n.xdut.xma.nsg13_lv_nmos[vdss]"
    assert deck[start + 2] == "print @n.xdut.xmp.nsg13_lv_pmos[vds] @n.xdut.xmp.nsg13_lv_pmos[vdss]"
    assert deck[start + 5] == ".endc"


# ------------------------------------------------------------------------------
# Reading ngspice logs
# ------------------------------------------------------------------------------

# The logs are written by hand in the form that ngspice 45 prints
def twin_log(log_file):
    with open(case(log_file)) as handle:
        text = handle.read()
    return margin.read_log(text, margin.mos_devices(margin.read_params(TWIN)), log_file)


def test_log_read():
    point = twin_log("log_mb79.txt")
    assert point["MB"] == (pytest.approx(0.209), pytest.approx(0.13))
    assert point["MP"] == (pytest.approx(0.3), pytest.approx(0.15))
    assert len(point) == 5


def test_device_absent_from_log_is_missing():
    point = twin_log("log_absent.txt")
    assert "MB" not in point and len(point) == 4
    params = margin.read_params(TWIN)
    rows = margin.judge(margin.mos_devices(params), "tt", point, 80.0, {})
    assert [row["device"] for row in rows if row["result"] == "FAIL"] == ["MB"]


@pytest.mark.parametrize("log_file, message", [
    ("log_nan.txt",         "not a finite number"),
    ("log_no_analysis.txt", "no analysis ran"),
    ("log_hot.txt",         "analysis at 85.000000 C"),
    ("log_error.txt",       "singular matrix"),
    ("log_half.txt",        "vds and vdss of MC not printed"),
])
def test_bad_log_fails(log_file, message):
    with pytest.raises(margin.CheckError, match=re.escape(message)):
        twin_log(log_file)


# ------------------------------------------------------------------------------
# Built OTA
# ------------------------------------------------------------------------------

def ota_rows(output):
    return {(device, corner): {"vds_mv": vds, "vdsat_mv": vdsat, "margin_mv": margin_mv, "role": role,
                               "result": result}
            for device, corner, vds, vdsat, margin_mv, role, result in ROW.findall(output)}


@pytest.fixture(scope="module")
def ota_check(tmp_path_factory):
    assert os.path.isfile(NETLIST), f"{NETLIST} is missing: run make all first"
    work = tmp_path_factory.mktemp("ota")
    return run_check("--params", PARAMS, "--netlist", NETLIST, "--bench", BENCH, "--work", str(work),
                     "--corners", "tt")


def second_point(folder, devices):
    """VDS, VDSAT and PSP's own VDS - VDSAT of the devices from the first point of a DC sweep."""
    with open(BENCH) as handle:
        lines = handle.read().splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    names = {device["name"]: f"@n.xdut.x{device['name'].lower()}.n{margin.MODELS[device['kind']]}"
             for device in devices}
    ports = {port.lower() for port in margin.read_params(PARAMS)["ports"]}
    nets = sorted({device[key].lower() for device in devices for key in ("d", "s")})
    assert not ports & set(nets), "the node voltages are read inside xdut"
    nets = [f"v(xdut.{net})" for net in nets]

    control = ["set num_threads=1", "save " + " ".join(f"{probe}[{key}]" for probe in names.values()
                                                       for key in ("vds", "vdss", "vsat")) + " " + " ".join(nets),
               "dc vsweep 0 1 1"]
    for number, (name, probe) in enumerate(names.items()):
        for key in ("vds", "vdss", "vsat"):
            control.append(f"let sweep_{key}_{number} = {probe}[{key}]")
            control.append(f"let point_{key}_{number} = sweep_{key}_{number}[0]")
        control.append(f"echo second {name} $&point_vds_{number} $&point_vdss_{number} $&point_vsat_{number}")
    for number, net in enumerate(nets):
        control.append(f"let sweep_net_{number} = {net}")
        control.append(f"let point_net_{number} = sweep_net_{number}[0]")
        control.append(f"echo net {net} $&point_net_{number}")

    # A source of its own is swept, so the first point is the bench's quiescent point
    deck = [lines[0], ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
            f".include {NETLIST}", ".param vdd=1.2", *lines[1:start], "vsweep sweep 0 dc 0", "rsweep sweep 0 1k",
            ".control", *control, ".endc", ".end"]
    log = margin.run_deck(str(folder), "\n".join(deck) + "\n")

    values = {name: tuple(float(value) * 1e3 for value in found)
              for name, *found in re.findall(r"^second (\w+) (\S+) (\S+) (\S+)$", log, re.MULTILINE)}
    voltages = {net: float(value) for net, value in re.findall(r"^net (\S+) (\S+)$", log, re.MULTILINE)}
    assert set(values) == set(names) and set(voltages) == set(nets), log
    return values, voltages


def test_ota_against_second_simulation(ota_check, tmp_path):
    status, output, last = ota_check
    rows = ota_rows(output)
    params = margin.read_params(PARAMS)
    devices = [device for device in margin.mos_devices(params) if device["name"] in ("M5", "M3")]
    second, voltages = second_point(tmp_path / "second", devices)

    for device in devices:
        row = rows[(device["name"], "tt")]
        vds, vdss, vsat = second[device["name"]]
        assert float(row["vds_mv"]) == pytest.approx(vds, abs=SECOND_MV)
        assert float(row["vdsat_mv"]) == pytest.approx(vdss, abs=SECOND_MV)
        assert float(row["margin_mv"]) == pytest.approx(vsat, abs=SECOND_MV)

        # Node voltages give the same VDS, with the PMOS's sign turned
        drop = (voltages[f"v(xdut.{device['d'].lower()})"] - voltages[f"v(xdut.{device['s'].lower()})"]) * 1e3
        assert float(row["vds_mv"]) == pytest.approx(abs(drop), abs=SECOND_MV)
        assert (drop > 0) == (device["kind"] == "nmos")


def test_ota_verdict_follows_its_rows(ota_check):
    status, output, last = ota_check
    rows = ota_rows(output)
    devices = margin.mos_devices(margin.read_params(PARAMS))
    assert sorted(device for device, _ in rows) == sorted(device["name"] for device in devices)

    failing = [device for (device, _), row in rows.items() if row["result"] == "FAIL"]
    for (device, _), row in rows.items():
        if row["role"] == "held":
            assert (row["result"] == "pass") == (float(row["margin_mv"]) >= 80.0)
    assert (status, last) == ((1, "MARGIN FAIL") if failing else (0, "MARGIN PASS")), output


def test_failed_ngspice_run(tmp_path):
    with open(BENCH) as handle:
        text = handle.read()
    assert "\nxdut " in text
    bench = tmp_path / "op.sp"
    bench.write_text(text.replace("\nxdut ", "\nxextra out 0 nokit_cell\nxdut "))
    status, output, last = run_check("--params", PARAMS, "--netlist", NETLIST, "--bench", str(bench),
                                     "--work", str(tmp_path / "work"), "--corners", "tt")
    assert status == 1 and last == "MARGIN FAIL"
    assert re.search(r"error: ngspice in \S+ failed \(exit 1\): Error: unknown subckt", output), output


def test_run_at_another_temperature_fails(tmp_path):
    with open(BENCH) as handle:
        text = handle.read()
    assert "\n.control\n" in text
    bench = tmp_path / "op.sp"
    bench.write_text(text.replace("\n.control\n", "\n.temp 85\n.control\n"))
    status, output, last = run_check("--params", PARAMS, "--netlist", NETLIST, "--bench", str(bench),
                                     "--work", str(tmp_path / "work"), "--corners", "tt")
    assert status == 1 and last == "MARGIN FAIL" and "expected 27 C" in output


# ------------------------------------------------------------------------------
# The sign-off row of the whole block
# ------------------------------------------------------------------------------

# The row that signoff judges lists every miss of the block, MA and MB alike,
# in both orders of the two devices' margins.
@pytest.mark.parametrize("point_file", ["ma79_mb81.op", "ma81_mb79.op"])
def test_block_row_lists_every_miss(point_file, monkeypatch, capsys):
    status, output, last = run_main(monkeypatch, capsys, point_file, "--corners", "tt",
                                    "--pending", case("listed_block.pending"))
    assert status == 0 and last == "MARGIN PASS, 1 miss listed", output
    assert "listed under twin:spec:headroom (" in output


def test_block_row_with_nothing_missing_fails(monkeypatch, capsys):
    status, output, last = run_main(monkeypatch, capsys, "passes.op", "--pending", case("listed_block.pending"))
    assert status == 1 and last == "MARGIN FAIL, 0 misses listed", output
    assert ("pending row twin:spec:headroom: every held device keeps its margin at every corner, "
            "so remove the row") in output


def test_block_row_given_twice_fails(monkeypatch, capsys):
    status, output, last = run_main(monkeypatch, capsys, "ma79_mb81.op", "--pending", case("block_twice.pending"))
    assert status == 1 and "twin:spec:headroom is given twice" in output
