import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

import decks
from gable_bias import acm, calibrate, extract, headroom, kit, predict, spice
from gable_bias.sbcs import SENSOR

CELL = Path("cells/sbcs.spice").resolve()
HEADROOM = "predictions/vth_extractor.headroom.csv"
DOSE = -0.4


def op_run(folder, corner, temp, vdd, dose):
    return decks.run("sbcs_op.sp", folder, [f".include {CELL}", f".temp {temp}", f".param vdd_v = {vdd}",
                                            f".csparam dose = {dose}"], corner=corner)


def agrees(measured, predicted, rel, floor):
    return abs(measured - predicted) <= max(rel * abs(predicted), floor)


# ---- dosed VTH by extract --delvto ----

@pytest.fixture(scope="module")
def dosed_meas(tmp_path_factory):
    return decks.run("gmid_meas_dosed.sp", tmp_path_factory.mktemp("dosed"), [])


@pytest.fixture(scope="module")
def dosed_10_10():
    return extract.extract(SENSOR, 10.0, 10.0, "tt", 27, delvto=DOSE)


def test_dosed_vth_within_1_mv_of_the_meas_deck(dosed_meas, dosed_10_10, figure):
    figure("gmid deck - tool, dosed VTH", (dosed_meas["vth_v"] - dosed_10_10.vth) * 1e3, "mV")
    assert dosed_meas["delvto_set"] - dosed_meas["delvto_own"] == pytest.approx(DOSE, abs=1e-9)
    assert dosed_meas["vth_v"] == pytest.approx(dosed_10_10.vth, abs=1e-3)


def test_dosed_vth_moves_by_the_dose(dosed_10_10, device_10_10, figure):
    shift_mv = (dosed_10_10.vth - device_10_10.vth) * 1e3
    figure("extract --delvto -0.4: VTH shift", shift_mv, "mV")
    assert shift_mv == pytest.approx(-DOSE * 1e3, abs=5.0)


@pytest.mark.parametrize("log, message", [
    ("", "no delvto read-back for device 0"),
    ("delvto_own_0 = 0.04\n", "no delvto read-back"),
    ("delvto_own_0 = 0.04\ndelvto_set_0 = -0.36\n", None),
    ("delvto_own_0 = 0.04\ndelvto_set_0 = 0.04\n", "reads back delvto 0.04"),
    ("delvto_own_0 = 0.04\ndelvto_set_0 = -0.3600001\n", "reads back"),
    ("delvto_own_0 = 0.04\ndelvto_set_0 = -0.36\ndelvto_own_1 = 0.02\n", "device 1"),
])
def test_delvto_read_back(log, message):
    names = [f"device {index}" for index in range(2 if "_1" in log else 1)]
    if message is None:
        spice.check_dose(spice.figures(log), DOSE, names)
    else:
        with pytest.raises(spice.SimulationError, match=message):
            spice.check_dose(spice.figures(log), DOSE, names)


def test_dosed_crossing_reads_every_sensor_back(committed):
    deck = calibrate.deck(committed.groups, committed.current, "tt", 27, delvto=DOSE)
    sensors = sum(g.levels * g.units for name, g in committed.groups.items() if name in calibrate.SENSORS)
    assert deck.count("alter @m.") == sensors == deck.count("print delvto_own_")


def test_sweep_cache_misses_when_the_deck_changes(tmp_path):
    extract.sweep(SENSOR, 10.0, 10.0, "tt", 27, cache=tmp_path)
    extract.sweep(SENSOR, 10.0, 10.0, "tt", 27, cache=tmp_path, delvto=DOSE)
    files = sorted(tmp_path.glob("*.npz"))
    assert len(files) == 2
    assert not list(tmp_path.glob("*.part*"))


def test_sweep_cache_misses_when_vds_changes(tmp_path, monkeypatch):
    first = extract.sweep(SENSOR, 10.0, 10.0, "tt", 27, cache=tmp_path)
    monkeypatch.setattr(extract, "drain_volts", lambda device, temp: -0.5)
    second = extract.sweep(SENSOR, 10.0, 10.0, "tt", 27, cache=tmp_path)
    assert len(list(tmp_path.glob("*.npz"))) == 2
    assert second["id"].iloc[-1] > 2 * first["id"].iloc[-1]


@pytest.mark.parametrize("device, sign", [(SENSOR, -1), ("sky130_fd_pr__nfet_g5v0d10v5", 1)])
@pytest.mark.parametrize("temp", [-40, 27, 100])
def test_sweep_deck_holds_vds_at_half_phi_t_and_the_model_path(device, sign, temp):
    text = extract.sweep_deck(device, 10.0, 10.0, "tt", temp)
    line = next(line for line in text.splitlines() if line.startswith("vd0 d0 0 "))
    assert float(line.split()[3]) == pytest.approx(sign * acm.thermal_voltage(temp) / 2, rel=1e-5)
    assert f".lib {kit.model_library()} tt" in text


# ---- headroom: the tool against the whole cell's .op ----

@pytest.fixture(scope="module")
def predicted_headroom():
    return pd.read_csv(HEADROOM, comment="#")


@pytest.mark.parametrize("corner, dose", [("ss", 0.0), ("sf", DOSE)], ids=["ss-fresh", "sf-dosed"])
def test_headroom_prediction_against_the_cell_op(tmp_path, predicted_headroom, corner, dose, figure):
    found = op_run(tmp_path, corner, -40, 3.0, dose)
    rows = predicted_headroom[(predicted_headroom["corner"] == corner) & (predicted_headroom["delvto"] == dose)]
    assert len(rows) == len(headroom.GROUPS)
    misses = []
    for group, predicted in zip(rows["group"], rows["headroom_mv"]):
        measured = found[f"hr_{group.lower()}"]
        figure(f"headroom {group} {corner} -40 C 3.0 V dose {dose:g}: .op - tool", measured - predicted, "mV")
        if not agrees(measured, predicted, 0.15, 25.0):
            misses.append(f"{group}: .op {measured:.1f} mV, tool {predicted:.1f} mV")
        # the same bound must refuse a flipped sign and a factor 2 wherever the headroom is past 100 mV
        if abs(predicted) > 100.0:
            assert not any(agrees(measured, wrong, 0.15, 25.0) for wrong in (-predicted, 2 * predicted, predicted / 2))
    assert not misses


def test_predicted_headroom_meets_100_mv(predicted_headroom):
    least = headroom.least(predicted_headroom)
    assert len(least) == len(headroom.GROUPS)
    assert least["headroom_mv"].min() >= headroom.LIMIT_MV


def test_least_picks_the_lower_row_in_either_order():
    for values in ((120.0, 80.0), (80.0, 120.0)):
        frame = pd.DataFrame({"group": ["M7", "M7"] + list(headroom.GROUPS[1:]) + ["M5"],
                              "headroom_mv": list(values) + [500.0] * (len(headroom.GROUPS) - 1) + [300.0],
                              "corner": ["ss", "sf"] + ["ss"] * len(headroom.GROUPS)})
        least = headroom.least(frame).set_index("group")
        assert least.loc["M7", "headroom_mv"] == 80.0
        assert least.loc["M7", "corner"] == ("sf" if values[1] < values[0] else "ss")
        assert least.loc["M5", "headroom_mv"] == 300.0


@pytest.mark.parametrize("frame", [pd.DataFrame({"group": [], "headroom_mv": []}),
                                   pd.DataFrame({"group": ["M7"], "headroom_mv": [math.nan]})],
                         ids=["empty", "nan"])
def test_least_refuses_an_empty_or_nan_table(frame):
    with pytest.raises(headroom.HeadroomError):
        headroom.least(frame)


def test_headroom_run_without_a_figure_refused(monkeypatch, tmp_path, committed):
    (tmp_path / "headroom.out").write_text("vds_m5_c0 = 0.9\nvdsat_m5_c0 = 0.03\n")
    monkeypatch.setattr(headroom.calibrate, "crossings", lambda groups, current, jobs, *a, **k:
                        [{"current": 5e-8, "vx": -0.04, "vo": 1.2, "vsg34": 1.6} for _ in jobs])
    monkeypatch.setattr(headroom.spice, "run", lambda deck, name: tmp_path)
    monkeypatch.setattr(headroom.spice, "remove", lambda folder: None)
    with pytest.raises(headroom.HeadroomError, match="no vds or vdsat for M6"):
        headroom.at_condition(committed.groups, 5e-8, "ss", -40, 3.0, 0.0)


# ---- start-up: live-state current and the loop it leaves ----

@pytest.fixture(scope="module")
def hot_op(tmp_path_factory):
    return op_run(tmp_path_factory.mktemp("hot"), "ff", 100, 3.6, 0.0)


@pytest.fixture(scope="module")
def predicted_hot():
    return predict.lookup(predict.read("predictions/vth_extractor.csv"), "ff", 100)


def test_startup_is_off_in_the_live_state(hot_op, figure):
    figure("start-up VSG, ff 100 C 3.6 V", hot_op["vsg_startup_mv"], "mV")
    assert abs(hot_op["vsg_startup_mv"]) < 1.0

    # the short switches MS and MS2 leak, but three decades below the loop current
    assert hot_op["i_startup_live_fa"] * 1e-15 < 1e-3 * hot_op["loop_current_na"] * 1e-9


def test_startup_live_current_against_the_uicm(hot_op, predicted_hot, figure):
    figure("start-up live current, .op, ff 100 C 3.6 V", hot_op["i_startup_live_fa"], "fA")
    figure("start-up live current, UICM", predicted_hot["i_startup_live_fa"], "fA")
    assert predicted_hot["i_startup_live_fa"] * 1e-15 < 1e-3 * predicted_hot["i_cal_na"] * 1e-9
    assert 0.5 <= hot_op["i_startup_live_fa"] / predicted_hot["i_startup_live_fa"] <= 2.0


def test_loop_current_through_nws_against_the_prediction(hot_op, predicted_hot):
    assert hot_op["loop_current_na"] == pytest.approx(predicted_hot["i_cal_na"], rel=0.10)
