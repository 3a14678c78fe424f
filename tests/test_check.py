import math
from dataclasses import replace

import numpy as np
import pytest

import decks
from gable_bias import acm, calibrate, check, cli, extract, netlist, predict, sbcs, sizing_file
from gable_bias.sbcs import Sizing

DESIGN = "design/vth_extractor.toml"
NETLIST = "cells/sbcs.spice"
SIZING = "design/vth_extractor.sizing.toml"
PREDICTIONS = "predictions/vth_extractor.csv"


@pytest.fixture(scope="module")
def tt27():
    rows, failures = check.run(NETLIST, SIZING, corners=("tt",), temps=(27,))
    return rows[0], failures


@pytest.fixture(scope="module")
def wilson_tt27(drawn):
    m5 = drawn["M5"]
    return extract.extract(m5.model, m5.w, m5.l, "tt", 27)


def doubled_m6(groups):
    """M6 drawn with twice K times M5's aspect, as twice its units."""
    out = dict(groups)
    out["M6"] = replace(groups["M6"], units=2 * groups["M6"].units)
    return out


def test_committed_netlist_passes_check_at_tt_27(tt27):
    row, failures = tt27
    assert failures == []
    assert abs(row.uicm_mv) < 1.0 and abs(row.ideal_sink_mv) < 1.0
    assert row.wilson_mv == 0.0


def test_ideal_sink_figure_is_the_predictions_vo_cal_error(tt27, figure):
    row = tt27[0]
    expected = predict.lookup(predict.read(PREDICTIONS), "tt", 27)
    figure("check, ideal-sink VO - VTH, tt 27 C", row.ideal_sink_mv, "mV")
    assert row.ideal_sink_mv == pytest.approx(expected["vo_cal_error_mv"], abs=0.05)
    assert row.vth == pytest.approx(expected["vth"], abs=1e-5)


def test_check_extracts_every_device_at_the_point_it_solves(monkeypatch, drawn):
    calls = []
    real = extract.extract_many

    def recording(requests, *args, **kwargs):
        calls.extend((request.device, request.corner, request.temp) for request in requests)
        return real(requests, *args, **kwargs)
    monkeypatch.setattr(extract, "extract_many", recording)
    monkeypatch.setattr(calibrate, "crossings", lambda groups, current, jobs, *args, **kwargs:
                        [{"vo": 1.0, "current": 5e-8} for _ in jobs])
    rows, _ = check.run(NETLIST, SIZING, corners=("ss",), temps=(-40, 100))
    assert [(row.corner, row.temp) for row in rows] == [("ss", -40), ("ss", 100)]
    assert sorted(calls) == sorted({(group.model, corner, temp) for group in (drawn["M1"], drawn["M5"])
                                   for corner, temp in (("ss", -40), ("ss", 100))})


# ---- the Wilson offset: V(VX) - V(VR) = VSG5 - VSG6 ----

def test_wilson_offset_of_an_m6_drawn_twice_k_times_m5(tmp_path, drawn, committed, sensor_tt27, wilson_tt27,
                                                       tt27, figure):
    path = tmp_path / "sbcs.spice"
    netlist.write(Sizing("doubled", doubled_m6(drawn), committed.current), path)
    rows, _ = check.run(path, SIZING, corners=("tt",), temps=(27,))
    row = rows[0]

    # hand value from M5's own parameters at the point
    m5, m6 = drawn["M5"], doubled_m6(drawn)["M6"]
    k_ratio = sbcs.loop_ratios(drawn)[2]
    phi_t = acm.thermal_voltage(27)
    if5 = row.current_uicm / (wilson_tt27.ish * m5.aspect)
    if6 = k_ratio * row.current_uicm / (wilson_tt27.ish * m6.aspect)
    hand_mv = wilson_tt27.n * phi_t * float(acm.F(if5) - acm.F(if6)) * 1e3
    figure("Wilson offset, M6 at 2*K*S5, tt 27 C", row.wilson_mv, "mV")
    assert hand_mv > 0
    assert row.wilson_mv == pytest.approx(hand_mv, rel=1e-6)

    p = sensor_tt27
    gain = sbcs.vo_gain(drawn, p.ish, p.n, p.vth, phi_t, committed.k, (wilson_tt27.ish, wilson_tt27.n))
    moved_mv = row.uicm_mv - tt27[0].uicm_mv
    figure("UICM VO moved by that offset", moved_mv, "mV")
    figure("vo_gain times that offset", gain * hand_mv, "mV")
    assert moved_mv == pytest.approx(gain * hand_mv, rel=0.10)


def test_wilson_offset_against_ngspice_of_the_pair(tmp_path, drawn, committed, wilson_tt27, figure):
    doubled = doubled_m6(drawn)
    k_ratio = sbcs.loop_ratios(drawn)[2]
    sources = {"M5": "VX", "M6": "VR"}
    lines = [line for name in sources for line in netlist.group_lines(replace(doubled[name], d="GW", s=sources[name]))]
    simulated = decks.run("wilson_pair.sp", tmp_path, [
        f".param i_loop = {committed.current:.6e} k_ratio = {k_ratio:.6g}", *lines])["wilson_offset_v"]
    predicted = sbcs.wilson_offset(doubled, committed.current, wilson_tt27.ish, wilson_tt27.n,
                                   acm.thermal_voltage(27))
    figure("Wilson pair V(VX) - V(VR), M6 at 2*K*S5, ngspice", simulated * 1e3, "mV")
    figure("Wilson pair V(VX) - V(VR), n5*phi_t*(F(if5) - F(if6))", predicted * 1e3, "mV")

    def agrees(model):
        return abs(simulated / model - 1.0) <= 0.10
    # the criterion must catch a reversed sign, a factor 2 either way and the offset without n5
    assert not any(agrees(wrong) for wrong in (-predicted, 2 * predicted, predicted / 2,
                                               predicted / wilson_tt27.n))
    assert agrees(predicted)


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
    monkeypatch.setattr(calibrate, "traces", lambda groups, current, jobs, *args, **kwargs: [t for _ in jobs])
    if found:
        cross = calibrate.crossing(committed.groups, 40e-9, "tt", 27, offset=offset)
        assert cross["current"] == pytest.approx(50e-9 + offset * 1e-5, rel=1e-6)
    else:
        with pytest.raises(calibrate.CalibrationError, match="does not reach 500 mV"):
            calibrate.crossing(committed.groups, 40e-9, "tt", 27, offset=offset)


# ---- refusals and the printed table ----

def test_check_without_a_sizing_file_refused(tmp_path):
    with pytest.raises(sizing_file.SizingFileError, match="no sizing file"):
        check.run(NETLIST, tmp_path / "absent.sizing.toml", corners=("tt",), temps=(27,))


def test_check_with_a_failed_ideal_sink_run_refused(monkeypatch, capsys):
    def failed(*args, **kwargs):
        raise calibrate.CalibrationError("VX - VR does not reach 0 mV")
    monkeypatch.setattr(calibrate, "crossings", failed)
    assert cli.main(["check", DESIGN]) == 2
    assert "does not reach" in capsys.readouterr().err


def fake_rows(ideal_sink_mv):
    return [check.Row("tt", 27, 1.0754, -0.06, ideal_sink_mv, 2.997, 0.0, 0.483, 0.106, 39.9e-9, 50.5e-9)]


@pytest.mark.parametrize("ideal_sink_mv, status", [(-0.06, 0), (25.1, 1)])
def test_cli_check_prints_the_models_and_its_verdict(monkeypatch, capsys, ideal_sink_mv, status):
    rows = fake_rows(ideal_sink_mv)
    monkeypatch.setattr(check, "run", lambda *args, **kwargs: (rows, check.judge(rows)))
    if status:
        with pytest.raises(SystemExit) as verdict:
            cli.main(["check", DESIGN])
        assert verdict.value.code == status
    else:
        assert cli.main(["check", DESIGN]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("VTH is the gm/ID-method threshold of M1 at each point")
    for column in ("vo-vth uicm mV", "vo-vth ideal-sink mV", "if1 uicm", "R12", "R34"):
        assert column in lines[1]
    assert lines[2].split()[:5] == ["tt", "27", "1.0754", "-0.06", f"{ideal_sink_mv:.2f}"]
    assert lines[-1] == ("FAIL tt, 27 C: VO - VTH by the ideal-sink is +25.10 mV, past 25 mV" if status
                         else "check passed")


@pytest.mark.parametrize("model", ["uicm", "ideal-sink"])
def test_figure_that_is_not_a_number_fails(model):
    row = fake_rows(0.0)[0]
    setattr(row, "uicm_mv" if model == "uicm" else "ideal_sink_mv", math.nan)
    failures = check.judge([row])
    assert len(failures) == 1 and f"by the {model} is +nan mV" in failures[0]
