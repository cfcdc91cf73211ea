# ==============================================================================
# test_predict.py  Tests of the prediction check
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CHECK   = os.path.join(ROOT, "checker", "predict.py")
CASES   = os.path.join(ROOT, "tests", "cases", "predict")
NETLIST = os.path.join(ROOT, "build", "netlist", "ota.spice")
BENCHES = os.path.join(ROOT, "designs", "ota", "benches")

sys.path.insert(0, os.path.dirname(CHECK))
import predict  # noqa: E402

FIGURE    = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.MULTILINE)
DR6_MV    = 2.58
MC_SPREAD = 0.15

# Simulated figures of the unit tests: 60 dB is 1000 V/V
SIMULATED = {"gain_db": 60.0, "gbw_mhz": 2.0, "pm_deg": 70.0, "idd_ua": 30.0, "pair_id_ua": 6.0,
             "pair_sigma_mv": 1.0}
MATCHED = {"gain_vv": 1000.0, "gbw_mhz": 2.0, "pm_deg": 70.0, "idd_ua": 30.0, "offset_3sigma_mv": 4.5,
           "pair_model": "sg13_lv_nmos", "pair_w_um": 20.8, "pair_l_um": 1.0, "pair_nf": 8, "pair_id_ua": 6.0,
           "pair_sigma_mv": 1.0}
PAIR = {"name": "xm1", "model": "sg13_lv_nmos", "w_um": 20.8, "l_um": 1.0, "nf": 8}


def rows_by_figure(prediction, simulated=SIMULATED, pair=PAIR):
    return {row["figure"]: row for row in predict.evaluate(prediction, simulated, pair)}


def run_check(predicted, work, netlist=NETLIST, benches=BENCHES):
    result = subprocess.run([sys.executable, CHECK, "--predicted", predicted, "--netlist", netlist,
                             "--bench-dir", benches, "--work", str(work)], capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    return result.returncode, result.stdout, lines[-1] if lines else ""


def write_prediction(path, values):
    units = {name: unit for name, unit, _ in predict.ROWS}
    with open(path, "w") as handle:
        handle.write("figure\tvalue\tunit\n")
        for name, _, _ in predict.ROWS:
            value = values[name]
            text = f"{value:.6g}" if isinstance(value, float) else str(value)
            handle.write(f"{name}\t{text}\t{units[name]}\n")
        for name, value in values.items():
            if predict.STACKED.match(name):
                handle.write(f"{name}\t{value:.6g}\tmV\n")


# ------------------------------------------------------------------------------
# Comparison fed with numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figure", ["gain_vv", "gbw_mhz", "idd_ua", "pair_id_ua"])
@pytest.mark.parametrize("factor, ok", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False)])
def test_ota_figure_at_30_percent(figure, factor, ok):
    prediction = dict(MATCHED, **{figure: MATCHED[figure] * factor})
    rows = rows_by_figure(prediction)
    assert rows[figure]["ok"] is ok
    assert all(row["ok"] for name, row in rows.items() if name != figure)


@pytest.mark.parametrize("factor, ok", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False)])
def test_pair_sigma_at_20_percent(factor, ok):
    prediction = dict(MATCHED, pair_sigma_mv=factor, offset_3sigma_mv=4.5)
    assert rows_by_figure(prediction)["pair_sigma_mv"]["ok"] is ok


def test_gain_twice_simulated_fails_although_6_db():
    prediction = dict(MATCHED, gain_vv=2000.0)
    assert not rows_by_figure(prediction)["gain_vv"]["ok"]

    # The same error in dB lies well inside 30 %, which is why the check compares V/V
    in_db = 20 * math.log10(prediction["gain_vv"])
    assert abs(in_db - SIMULATED["gain_db"]) <= 0.3 * SIMULATED["gain_db"]


def test_gain_ratio_from_db():
    assert predict.gain_ratio(60.0) == pytest.approx(1000.0, rel=1e-12)
    assert predict.gain_ratio(20 * math.log10(2)) == pytest.approx(2.0, rel=1e-12)
    assert predict.gain_ratio(-20.0) == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize("figure", ["gain_db", "gbw_mhz", "idd_ua", "pair_id_ua", "pair_sigma_mv"])
def test_figure_not_simulated_fails(figure):
    simulated = {name: value for name, value in SIMULATED.items() if name != figure}
    rows = predict.evaluate(MATCHED, simulated, PAIR)
    assert not all(row["ok"] for row in rows)


@pytest.mark.parametrize("simulated", [0.0, -30.0, math.nan, math.inf])
def test_simulated_value_that_cannot_hold(simulated):
    assert not predict.compare("idd_ua", 30.0, simulated, 0.3)["ok"]


def test_phase_margin_shown_only():
    rows = rows_by_figure(dict(MATCHED, pm_deg=30.0))
    assert rows["pm_deg"]["ok"] and rows["pm_deg"]["ratio"] == pytest.approx(30 / 70)


@pytest.mark.parametrize("offset, ok", [(2.99, False), (3.01, True)])
def test_offset_at_least_three_pair_sigma(offset, ok):
    assert rows_by_figure(dict(MATCHED, offset_3sigma_mv=offset))["offset_3sigma_mv"]["ok"] is ok


@pytest.mark.parametrize("key, value", [("pair_w_um", 10.4), ("pair_l_um", 2.0), ("pair_nf", 4),
                                        ("pair_model", "sg13_lv_pmos")])
def test_pair_size_against_netlist(key, value):
    assert not rows_by_figure(dict(MATCHED, **{key: value}))[key]["ok"]


# A stacked device's VDS and VDSAT, each held within 10 mV of ngspice
DEVICES = {"vds_M3_mv": 240.0, "vdsat_M3_mv": 116.0, "vds_M11_mv": 251.0, "vdsat_M11_mv": 141.0}


@pytest.mark.parametrize("figure", ["vds_M3_mv", "vdsat_M3_mv", "vds_M11_mv", "vdsat_M11_mv"])
@pytest.mark.parametrize("shift, ok", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_device_voltage_at_10_mv(figure, shift, ok):
    prediction = dict(MATCHED, **DEVICES)
    prediction[figure] += shift
    rows = rows_by_figure(prediction, dict(SIMULATED, **DEVICES))
    assert rows[figure]["ok"] is ok
    assert all(row["ok"] for name, row in rows.items() if name != figure)


def test_device_voltage_not_simulated_fails():
    simulated = dict(SIMULATED, **{name: value for name, value in DEVICES.items() if name != "vdsat_M11_mv"})
    rows = rows_by_figure(dict(MATCHED, **DEVICES), simulated)
    assert not rows["vdsat_M11_mv"]["ok"] and rows["vds_M11_mv"]["ok"]


def test_stacked_devices_read_from_netlist():
    stacked = predict.read_stacked(os.path.join(ROOT, "build", "netlist", "opamp.spice"), "opamp")
    assert "M7" not in stacked and "MB8" not in stacked and "M5" not in stacked
    assert stacked["M8"] == "sg13_lv_nmos" and stacked["M11"] == "sg13_lv_pmos"
    assert sorted(stacked) == sorted(["M1", "M2", "M3", "M4", "M6", "M8", "M9", "M10", "M11", "M12", "M13",
                                      "MB2", "MB4", "MB6"])


@pytest.mark.parametrize("index", [0, -1])
def test_one_failing_row_fails_the_check_in_either_place(index, tmp_path, monkeypatch):
    def rows(prediction, simulated, pair):
        good = [{"figure": name, "predicted": 1.0, "reference": 1.0, "source": "ngspice", "ratio": 1.0,
                 "limit": "30 %", "ok": True}
                for name in ("first", "second", "third")]
        good[index]["ok"] = False
        return good

    monkeypatch.setattr(predict, "evaluate", rows)
    monkeypatch.setattr(predict, "simulate_loop", lambda *arguments: {})
    monkeypatch.setattr(predict, "simulate_op", lambda *arguments: {})
    monkeypatch.setattr(predict, "simulate_pair", lambda *arguments: 1.0)
    netlist = os.path.join(CASES, "nokit_ota.spice")
    assert not predict.check(os.path.join(CASES, "example.tsv"), netlist, BENCHES, tmp_path)


# ------------------------------------------------------------------------------
# Prediction file and netlist
# ------------------------------------------------------------------------------

def test_example_file_reads():
    prediction = predict.read_prediction(os.path.join(CASES, "example.tsv"))
    assert prediction["gain_vv"] == 1580.0
    assert prediction["pair_model"] == "sg13_lv_nmos"
    assert prediction["pair_nf"] == 8
    assert prediction["pair_sigma_mv"] == 0.70
    assert len(prediction) == len(predict.ROWS)


@pytest.mark.parametrize("case, message", [
    ("missing.tsv",          "not found"),
    ("empty.tsv",            "header"),
    ("wrong_header.tsv",     "header"),
    ("missing_row.tsv",      "missing figures: pair_sigma_mv"),
    ("extra_row.tsv",        "unknown figure 'slew_vus'"),
    ("duplicate_row.tsv",    "gbw_mhz given twice"),
    ("non_numeric.tsv",      "gain_vv is not a number"),
    ("nonfinite.tsv",        "gbw_mhz is not finite"),
    ("wrong_unit.tsv",       "gain_vv has unit 'dB'"),
    ("spaces.tsv",           "garbled line"),
    ("fraction_nf.tsv",      "pair_nf is not a whole number"),
    ("negative_current.tsv", "idd_ua must be positive"),
    ("device_garbled.tsv",   "vds_M4_mv is not a number"),
    ("device_unpaired.tsv",  "M4 has no row vdsat_M4_mv"),
    ("device_unit.tsv",      "vdsat_M4_mv has unit 'V'"),
    ("device_negative.tsv",  "vds_M4_mv is a magnitude and cannot be negative"),
])
def test_bad_prediction_file(case, message, tmp_path):
    with pytest.raises(predict.CheckError, match=re.escape(message)):
        predict.read_prediction(os.path.join(CASES, case))

    status, output, last = run_check(os.path.join(CASES, case), tmp_path)
    assert status == 1 and last == "PREDICT FAIL"
    assert message in output


def test_missing_arguments_fail():
    result = subprocess.run([sys.executable, CHECK, "--predicted", os.path.join(CASES, "example.tsv")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.strip().splitlines()[-1] == "PREDICT FAIL"


def test_pair_read_from_netlist():
    first, second = predict.read_pair(os.path.join(CASES, "nokit_ota.spice"))
    assert (first["name"], second["name"]) == ("xm1", "xm2")
    assert first["w_um"] == pytest.approx(10.4) and first["l_um"] == pytest.approx(4.0) and first["nf"] == 8


@pytest.mark.parametrize("case, message", [
    ("no_ota.spice",      "has no subcircuit ota"),
    ("uneven_pair.spice", "differ in w_um"),
    ("missing.spice",     "not found"),
])
def test_bad_netlist(case, message):
    with pytest.raises(predict.CheckError, match=re.escape(message)):
        predict.read_pair(os.path.join(CASES, case))


@pytest.mark.parametrize("drawn, changed, message", [
    ("w=10.4u", "w=1e400u",  "input device XM1 has w=1e400u, which converts to inf um, not a finite positive size"),
    ("l=4u",    "l=1e-400u", "input device XM1 has l=1e-400u, which converts to 0.0 um, not a finite positive size"),
])
def test_nonfinite_pair_size_in_netlist(drawn, changed, message, tmp_path):
    with open(os.path.join(CASES, "nokit_ota.spice")) as handle:
        text = handle.read()
    netlist = tmp_path / "ota.spice"
    netlist.write_text(text.replace(drawn, changed))
    with pytest.raises(predict.CheckError, match=re.escape(message)):
        predict.read_pair(str(netlist))


@pytest.mark.parametrize("figure, text, message", [
    ("pair_w_um", "1e400",  "pair_w_um is not finite: '1e400'"),
    ("pair_l_um", "1e-400", "pair_l_um must be positive: '1e-400'"),
])
def test_nonfinite_pair_size_in_prediction(figure, text, message, tmp_path):
    path = tmp_path / "predicted.tsv"
    write_prediction(path, dict(MATCHED, **{figure: text}))
    with pytest.raises(predict.CheckError, match=re.escape(message)):
        predict.read_prediction(str(path))


def test_spice_numbers():
    assert predict.spice_number("10.4u") == pytest.approx(10.4e-6)
    assert predict.spice_number("2Meg") == pytest.approx(2e6)
    assert predict.spice_number("3m") == pytest.approx(3e-3)
    assert predict.spice_number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(predict.CheckError):
        predict.spice_number("{width}")


# ------------------------------------------------------------------------------
# Second calculation of the simulated figures
# ------------------------------------------------------------------------------

def kit_coefficients():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models",
                        "sg13g2_moslv_mismatch.lib")
    with open(path) as handle:
        text = handle.read()
    values = {name: float(value) for name, value in
              re.findall(r"^\.param\s+sg13g2_lv_nmos_(\w+)_mm\s*=\s*(\S+)", text, re.MULTILINE)}
    assert set(values) == {"delvto", "factuo", "dw", "dl"}, values
    return values


def hand_sigma_mv(w_um, l_um, id_over_gm_v):
    """Sigma of the VGS difference of two diode-connected devices from the kit's coefficients."""
    kit = kit_coefficients()
    root_area = math.sqrt(w_um * l_um)
    threshold_mv = kit["delvto"] * 1e3 / root_area
    current = math.sqrt((kit["factuo"] / root_area) ** 2 + (kit["dw"] * 1e6 / w_um) ** 2
                        + (kit["dl"] * 1e6 / l_um) ** 2)
    return math.sqrt(2) * math.hypot(threshold_mv, current * id_over_gm_v * 1e3)


def spice(folder, text):
    log = predict.run_deck(str(folder), text)
    return {name: float(value) for name, value in FIGURE.findall(log)}


def device_gm(folder, w_um, l_um, nf, id_ua):
    deck = f"""* device  nominal operating point of one diode-connected sg13_lv_nmos
.lib cornerMOSlv.lib mos_tt
.temp 27
ifeed 0 gate dc {id_ua}u
xdevice gate gate 0 0 sg13_lv_nmos w={w_um}u l={l_um}u ng={nf}
.control
set num_threads=1
op
print @n.xdevice.nsg13_lv_nmos[gm] @n.xdevice.nsg13_lv_nmos[ids]
.endc
.end
"""
    figures = spice(folder, deck)
    return figures["@n.xdevice.nsg13_lv_nmos[gm]"], figures["@n.xdevice.nsg13_lv_nmos[ids]"]


def test_kit_coefficients_are_the_documented_ones():
    assert kit_coefficients() == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}


def test_pair_sigma_against_kit_coefficients(tmp_path):
    gm, current = device_gm(tmp_path / "device", 20.8, 1, 8, 7)
    assert current == pytest.approx(7e-6, rel=1e-3)
    hand = hand_sigma_mv(20.8, 1, current / gm)
    simulated = predict.simulate_pair("sg13_lv_nmos", 20.8, 1, 8, 7, tmp_path)

    # One device's coefficient alone would be sqrt(2) low, and 200 samples scatter about 5 %
    assert simulated == pytest.approx(hand, rel=MC_SPREAD)
    assert abs(simulated - hand / math.sqrt(2)) > abs(simulated - hand)


def test_pair_sigma_against_design_review(tmp_path):
    # 2 uA puts a 2/2 um device at gm/ID near 14.5, in moderate inversion
    gm, current = device_gm(tmp_path / "device", 2, 2, 1, 2)
    assert 12 <= gm / current <= 16
    simulated = predict.simulate_pair("sg13_lv_nmos", 2, 2, 1, 2, tmp_path)
    assert simulated == pytest.approx(DR6_MV, rel=MC_SPREAD)
    assert simulated == pytest.approx(hand_sigma_mv(2, 2, current / gm), rel=MC_SPREAD)


def test_pair_draws_differ_by_instance_and_repeat_by_seed(tmp_path):
    first = predict.simulate_pair("sg13_lv_nmos", 2, 2, 1, 2, tmp_path / "first", samples=20, seed=3)
    again = predict.simulate_pair("sg13_lv_nmos", 2, 2, 1, 2, tmp_path / "again", samples=20, seed=3)
    other = predict.simulate_pair("sg13_lv_nmos", 2, 2, 1, 2, tmp_path / "other", samples=20, seed=4)
    assert first > 0.5 and first == again and first != other


# ------------------------------------------------------------------------------
# Built OTA
# ------------------------------------------------------------------------------

def netlist_devices():
    assert os.path.isfile(NETLIST), f"{NETLIST} is missing: run make all first"
    devices, inside = [], False
    with open(NETLIST) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", "ota"]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0].lower().startswith("x"):
                devices.append({"name": words[0].lower(), "drain": words[1], "gate": words[2],
                                "source": words[3], "model": words[5],
                                **dict(word.split("=") for word in words[6:])})
    return devices


@pytest.fixture(scope="session")
def second(tmp_path_factory):
    """The OTA's figures from decks of this test, which break the loop with an inductor."""
    folder = tmp_path_factory.mktemp("second")
    devices = netlist_devices()
    supplied = [device for device in devices if "VDD" in (device["drain"], device["source"])]
    inputs = [device for device in devices if device["gate"] in ("INP", "INN")]
    tails = [device for device in devices if device["drain"] == inputs[0]["source"]]
    assert len(inputs) == 2 and len(tails) == 1
    probes = " ".join(f"@n.xdut.{device['name']}.n{device['model']}[{key}]"
                      for device in supplied + inputs + tails for key in ("ids", "gm"))
    stacked = [device for device in devices if device["drain"] != device["gate"]]
    voltages = "\n".join(f"print @n.xdut.{device['name']}.n{device['model']}[vds] "
                         f"@n.xdut.{device['name']}.n{device['model']}[vdss]" for device in stacked)

    deck = f"""* open loop  OTA gain from INN to OUT, loop closed at DC through an inductor
.lib cornerMOSlv.lib mos_tt
.include {NETLIST}
.temp 27
vsupply    vdd   0     dc 1.2
vinput     inp   0     dc 0.6
ireference vdd   ibias dc 2u
xdut       vdd 0 inp inn out ibias ota
cload      out   0     5p
lfeedback  out   inn   1e12
cinject    inn   drive 1
vdrive     drive 0     dc 0 ac 1
.control
set num_threads=1
op
print {probes}
{voltages}
ac dec 40 1 1g
let open_db = db(-v(out)/v(inn))
let open_deg = cph(-v(out)/v(inn))*180/pi
meas ac unity_hz when open_db=0 fall=1
meas ac unity_deg find open_deg when open_db=0 fall=1
meas ac low_db find open_db at=10
.endc
.end
"""
    figures = spice(folder / "open", deck)

    def current(device, key="ids"):
        return abs(figures[f"@n.xdut.{device['name']}.n{device['model']}[{key}]"])

    pair = inputs[0]
    w_um, l_um = predict.spice_number(pair["w"]) * 1e6, predict.spice_number(pair["l"]) * 1e6
    pair_id = sum(current(device) for device in inputs) / 2
    sigma = hand_sigma_mv(w_um, l_um, pair_id / current(pair, "gm"))
    # The inductor closes the loop at DC, so the quiescent point is the follower's
    points = {}
    for device in stacked:
        name = device["name"][1:].upper()
        points[f"vds_{name}_mv"] = abs(figures[f"@n.xdut.{device['name']}.n{device['model']}[vds]"]) * 1e3
        points[f"vdsat_{name}_mv"] = abs(figures[f"@n.xdut.{device['name']}.n{device['model']}[vdss]"]) * 1e3
    return {**points, "gain_vv": 10 ** (figures["low_db"] / 20), "gbw_mhz": figures["unity_hz"] / 1e6,
            "pm_deg": 180 + figures["unity_deg"],
            "idd_ua": (sum(current(device) for device in supplied) + 2e-6) * 1e6,
            "pair_id_ua": pair_id * 1e6, "tail_id_ua": current(tails[0]) * 1e6,
            "pair_model": pair["model"], "pair_w_um": w_um, "pair_l_um": l_um, "pair_nf": int(pair["ng"]),
            "pair_sigma_mv": sigma, "offset_3sigma_mv": 3 * math.sqrt(2) * sigma}


@pytest.fixture(scope="session")
def simulated(second, tmp_path_factory):
    work = tmp_path_factory.mktemp("simulated")
    pair = predict.read_pair(NETLIST)
    figures = predict.simulate_loop(NETLIST, BENCHES, work)
    figures.update(predict.simulate_op(NETLIST, BENCHES, work, pair))
    return figures


def test_gain_against_open_loop(simulated, second):
    # 30 % of 68 dB is 20 dB; in V/V the two methods agree within a few percent
    assert predict.gain_ratio(simulated["gain_db"]) == pytest.approx(second["gain_vv"], rel=0.05)


def test_gbw_and_phase_margin_against_open_loop(simulated, second):
    # The open loop leaves INN's gate capacitance off the output, so its GBW reads about 3 % high
    assert simulated["gbw_mhz"] == pytest.approx(second["gbw_mhz"], rel=0.10)
    assert simulated["pm_deg"] == pytest.approx(second["pm_deg"], abs=3)


def test_supply_current_against_device_currents(simulated, second):
    assert simulated["idd_ua"] == pytest.approx(second["idd_ua"], rel=0.01)


def test_pair_current_against_tail(simulated, second):
    assert simulated["pair_id_ua"] == pytest.approx(second["tail_id_ua"] / 2, rel=0.01)


def test_whole_check_passes_on_second_figures(second, tmp_path):
    write_prediction(tmp_path / "predicted.tsv", second)
    status, output, last = run_check(str(tmp_path / "predicted.tsv"), tmp_path / "work")
    assert status == 0 and last == "PREDICT PASS", output
    for figure in ("gain_vv", "gbw_mhz", "idd_ua", "pair_id_ua", "pair_sigma_mv", "vds_M4_mv", "vdsat_M8_mv"):
        assert re.search(rf"^{figure}\s.*\spass$", output, re.MULTILINE), output


@pytest.mark.parametrize("shift", [10.5, -10.5])
def test_whole_check_fails_with_a_vds_just_past_10_mv(second, shift, tmp_path):
    write_prediction(tmp_path / "predicted.tsv", dict(second, vds_M4_mv=second["vds_M4_mv"] + shift))
    status, output, last = run_check(str(tmp_path / "predicted.tsv"), tmp_path / "work")
    assert status == 1 and last == "PREDICT FAIL"
    assert re.search(r"^vds_M4_mv\s.*\sFAIL$", output, re.MULTILINE), output
    assert re.search(r"^vdsat_M4_mv\s.*\spass$", output, re.MULTILINE), output


def test_whole_check_fails_without_a_device_row(second, tmp_path):
    figures = {name: value for name, value in second.items() if name not in ("vds_M8_mv", "vdsat_M8_mv")}
    write_prediction(tmp_path / "predicted.tsv", figures)
    status, output, last = run_check(str(tmp_path / "predicted.tsv"), tmp_path / "work")
    assert status == 1 and last == "PREDICT FAIL"
    assert "no VDS and VDSAT rows for the stacked devices M8" in output


def test_whole_check_fails_with_a_row_of_a_diode(second, tmp_path):
    write_prediction(tmp_path / "predicted.tsv", dict(second, vds_M7_mv=300.0, vdsat_M7_mv=140.0))
    status, output, last = run_check(str(tmp_path / "predicted.tsv"), tmp_path / "work")
    assert status == 1 and last == "PREDICT FAIL"
    assert "rows for M7, which are no stacked devices of ota" in output


def test_whole_check_fails_with_gain_doubled(second, tmp_path):
    write_prediction(tmp_path / "predicted.tsv", dict(second, gain_vv=2 * second["gain_vv"]))
    status, output, last = run_check(str(tmp_path / "predicted.tsv"), tmp_path / "work")
    assert status == 1 and last == "PREDICT FAIL"
    assert re.search(r"^gain_vv\s.*\sFAIL$", output, re.MULTILINE), output
    assert re.search(r"^gbw_mhz\s.*\spass$", output, re.MULTILINE), output


@pytest.mark.parametrize("case, message", [
    ("no_ota.spice",    "has no subcircuit ota"),
    ("nokit_ota.spice", "unknown subckt"),
])
def test_failed_ngspice_run(case, message, second, tmp_path):
    write_prediction(tmp_path / "predicted.tsv", second)
    status, output, last = run_check(str(tmp_path / "predicted.tsv"), tmp_path / "work",
                                     netlist=os.path.join(CASES, case))
    assert status == 1 and last == "PREDICT FAIL"
    assert message in output
    assert re.search(r"error: ngspice in \S+loop failed", output), output


def test_unparsed_bench_output(second, tmp_path):
    benches = tmp_path / "benches"
    shutil.copytree(BENCHES, benches)
    with open(benches / "op.sp") as handle:
        text = handle.read()
    assert "print idd_ua" in text
    with open(benches / "op.sp", "w") as handle:
        handle.write(text.replace("print idd_ua", "print v(out)"))
    write_prediction(tmp_path / "predicted.tsv", second)
    status, output, last = run_check(str(tmp_path / "predicted.tsv"), tmp_path / "work", benches=str(benches))
    assert status == 1 and last == "PREDICT FAIL"
    assert "op bench: idd_ua not printed" in output
