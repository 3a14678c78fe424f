import numpy as np
import pytest

from gable_bias import acm, calibrate, predict, sbcs

PREDICTIONS = "predictions/vth_extractor.csv"


# ---- vo_gain against the ideal-sink runs ----

def test_vo_gain_of_the_committed_cell_is_the_predictions_column(drawn, committed, sensor_tt27):
    p = sensor_tt27
    gain = sbcs.vo_gain(drawn, p.ish, p.n, p.vth, acm.thermal_voltage(27), committed.k)
    expected = predict.lookup(predict.read(PREDICTIONS), "tt", 27)["vo_gain"]
    assert gain == pytest.approx(expected, rel=1e-4)


def test_vo_gain_against_ideal_sink_runs(committed, figure):
    step = 2e-3
    runs = [calibrate.crossing(committed.groups, committed.current, "tt", 27, offset=offset)["vo"]
            for offset in (step, -step)]
    simulated = (runs[0] - runs[1]) / (2 * step)
    predicted = predict.lookup(predict.read(PREDICTIONS), "tt", 27)["vo_gain"]
    figure("dVO/d(VX - VR), ideal-sink runs at +-2 mV, tt 27 C", simulated)
    figure("dVO/d(VX - VR), vo_gain of the UICM solve, tt 27 C", predicted)

    def agrees(model):
        return abs(simulated / model - 1.0) <= 0.15
    # the criterion must catch a reversed sign and a factor 2 either way
    assert not any(agrees(wrong) for wrong in (-predicted, 2 * predicted, predicted / 2))
    assert agrees(predicted)


@pytest.mark.parametrize("offset, found", [(-4e-3, True), (4e-3, True), (0.5, False)])
def test_crossing_finds_the_offset_or_refuses(monkeypatch, tmp_path, committed, offset, found):
    # VX - VR rises by 0.1 mV for every nA above 50 nA
    current = np.linspace(5e-9, 500e-9, 496)
    vdd = np.full_like(current, 3.3)
    t = {"v(vdd)": vdd, "v(vx)": vdd - 0.05 + 1e5 * (current - 50e-9), "v(vr)": vdd - 0.05,
         "v(vg)": vdd - 1.0 - current * 1e6, "v(g34)": vdd - 1.4, "i(vsense)": current}
    monkeypatch.setattr(calibrate.spice, "run", lambda deck, name: tmp_path)
    monkeypatch.setattr(calibrate.spice, "traces", lambda path, names: t)
    if found:
        cross = calibrate.crossing(committed.groups, 40e-9, "tt", 27, offset=offset)
        assert cross["current"] == pytest.approx(50e-9 + offset * 1e-5, rel=1e-6)
    else:
        with pytest.raises(calibrate.CalibrationError, match="does not reach 500 mV"):
            calibrate.crossing(committed.groups, 40e-9, "tt", 27, offset=offset)
