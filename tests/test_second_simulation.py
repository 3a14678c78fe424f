import pytest

import decks
from gable_bias import acm


@pytest.fixture(scope="module")
def meas_deck(tmp_path_factory):
    return decks.run("gmid_meas.sp", tmp_path_factory.mktemp("gmid"), [])


def test_gmid_deck_vth_within_1_mv(meas_deck, device_10_10, figure):
    figure("gmid deck - tool, VTH", (meas_deck["vth_v"] - device_10_10.vth) * 1e3, "mV")
    assert meas_deck["vth_v"] == pytest.approx(device_10_10.vth, abs=1e-3)


def test_gmid_deck_ish_within_2_percent(meas_deck, device_10_10, figure):
    figure("gmid deck / tool - 1, ISH", (meas_deck["ish_na"] * 1e-9 / device_10_10.ish - 1) * 100, "%")
    assert meas_deck["ish_na"] * 1e-9 == pytest.approx(device_10_10.ish, rel=0.02)


def test_gmid_deck_n_within_2_percent(meas_deck, device_10_10, figure):
    figure("gmid deck / tool - 1, n", (meas_deck["n_slope"] / device_10_10.n - 1) * 100, "%")
    assert meas_deck["n_slope"] == pytest.approx(device_10_10.n, rel=0.02)


def test_sign_and_size_of_vo_against_if(tmp_path, device_10_10, figure):
    p = device_10_10
    step = decks.run("diode_sign.sp", tmp_path, [
        f".param i_low = {0.3 * p.ish * p.w / p.l:.6e} i_high = {10 * p.ish * p.w / p.l:.6e}"])["vsg_step_mv"]
    predicted = p.n * acm.thermal_voltage(27) * float(acm.F(10.0) - acm.F(0.3)) * 1e3
    figure("diode VSG(if=10) - VSG(if=0.3), ngspice", step, "mV")
    figure("diode VSG step, n*phi_t*(F(10) - F(0.3))", predicted, "mV")

    def agrees(model_mv):
        return abs(step / model_mv - 1.0) <= 0.15
    assert agrees(predicted)
    # the criterion must catch a reversed sign and a factor 2 in n either way
    assert not any(agrees(wrong) for wrong in (-predicted, 2 * predicted, predicted / 2))
