from pathlib import Path

import pytest

import decks
from gable_bias import acm, predict, sbcs, scm


@pytest.fixture(scope="module")
def op_deck(tmp_path_factory):
    cell = Path("cells/sbcs.spice").resolve()
    return decks.run("sbcs_op.sp", tmp_path_factory.mktemp("op"),
                     [f".include {cell}", ".temp 27", ".param vdd_v = 3.3", ".csparam dose = 0"])


@pytest.fixture(scope="module")
def uicm(drawn, committed, sensor_tt27):
    p = sensor_tt27
    return sbcs.solve(drawn, p.ish, p.n, p.vth, acm.thermal_voltage(27), committed.k)


def test_op_loop_current_within_10_percent_of_the_uicm(op_deck, uicm, figure):
    simulated = op_deck["loop_current_na"] * 1e-9
    figure(".op loop current", simulated * 1e9, "nA")
    figure("UICM solve loop current (committed k)", uicm.current * 1e9, "nA")
    assert simulated == pytest.approx(uicm.current, rel=0.10)


def test_op_if1_within_0_3_of_the_uicm(op_deck, uicm, drawn, sensor_tt27, figure):
    simulated = op_deck["loop_current_na"] * 1e-9
    m1, m2 = drawn["M1"], drawn["M2"]
    n_ratio = sbcs.loop_ratios(drawn)[0]
    if1 = scm.levels(simulated, sensor_tt27.ish, m1.aspect, m2.aspect, n_ratio, 1.0).if_odd
    figure("if1 from the .op current", if1)
    figure("if1 of the UICM solve", uicm.if1)
    assert if1 == pytest.approx(uicm.if1, abs=0.3)


def test_op_vo_within_2_mv_of_vth(op_deck, sensor_tt27, figure):
    figure(".op VO - VTH, tt 27 C 3.3 V", (op_deck["vo_v"] - sensor_tt27.vth) * 1e3, "mV")
    assert op_deck["vo_v"] == pytest.approx(sensor_tt27.vth, abs=2e-3)


def within(measured, predicted, rel):
    return abs(measured - predicted) <= rel * abs(predicted)


@pytest.mark.parametrize("column, rel", [("vx_cal_mv", 0.05), ("vx_uicm_mv", 0.30)])
def test_predicted_vx_against_the_op(op_deck, column, rel, figure):
    predicted = predict.lookup(predict.read("predictions/vth_extractor.csv"), "tt", 27)[column]
    figure(f"{column}, tt 27 C", predicted, "mV")
    figure(".op VX - V(NWS), tt 27 C", op_deck["vx_mv"], "mV")
    assert within(op_deck["vx_mv"], predicted, rel)
    # the criterion must catch a reversed sign and a factor 2 either way
    assert not any(within(op_deck["vx_mv"], wrong, rel) for wrong in (-predicted, 2 * predicted, predicted / 2))


def test_op_loop_current_within_10_percent_of_the_ideal_sink_prediction(op_deck):
    predicted = predict.lookup(predict.read("predictions/vth_extractor.csv"), "tt", 27)["i_cal_na"]
    assert within(op_deck["loop_current_na"], predicted, 0.10)
    assert not any(within(op_deck["loop_current_na"], wrong, 0.10) for wrong in (-predicted, 2 * predicted, predicted / 2))


def test_predicted_dosed_vo_against_the_op_at_3v0(tmp_path, figure):
    cell = Path("cells/sbcs.spice").resolve()
    found = decks.run("sbcs_op.sp", tmp_path, [f".include {cell}", ".temp 27", ".param vdd_v = 3.0",
                                               f".csparam dose = {predict.DOSE_V}"])
    predicted = predict.lookup(predict.read("predictions/vth_extractor.csv"), "tt", 27)["vo_cal_dosed"]
    figure("vo_cal_dosed - .op VO, dosed, tt 27 C 3.0 V", (predicted - found["vo_v"]) * 1e3, "mV")
    assert found["vo_v"] == pytest.approx(predicted, abs=2e-3)
