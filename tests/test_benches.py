import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from gable_bias import kit, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import startup  # noqa: E402
import vo  # noqa: E402

SCHEMATIC = CASES / "small_schematic.spice"


# settling after power-up

def powerup_wave(bump_v):
    time = np.arange(0, 3011) * 1e-6
    vo_wave = np.full(len(time), 1.2)
    vo_wave[:200] = 0.0
    vo_wave[1500] += bump_v
    return time, vo_wave


@pytest.mark.parametrize("bump_v, settle", [(2.001e-3, 1.491), (1.999e-3, 0.190)],
                         ids=["just-past-2mv", "just-inside-2mv"])
def test_settle_holds_the_band_to_the_end(bump_v, settle):
    time, vo_wave = powerup_wave(bump_v)
    assert startup.settle_ms(time, vo_wave, 1.2) == pytest.approx(settle, abs=1e-9)


def test_settle_of_a_vo_that_never_settles_is_the_whole_span():
    time, vo_wave = powerup_wave(0.0)
    vo_wave[-1] += 0.01
    assert startup.settle_ms(time, vo_wave, 1.2) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("slowest", ["settle_3v0_fresh_ms", "settle_3v6_dosed_ms"])
def test_settle_takes_the_slowest_of_six(slowest):
    cases = {f"settle_{volts}_{state}_ms": 0.17 for volts in ("3v0", "3v3", "3v6")
             for state in ("fresh", "dosed")}
    cases["settle_3v3_fresh_ms"] = 0.18
    cases[slowest] = 0.25
    assert cellnet.worst(cases) == (slowest, 0.25)


# vo error and the dead-loop guard

VTH = {"fresh": 1.075, "dosed": 1.475}


def runs(value, place):
    vo_runs = {(state, kind, load): VTH[state] + 0.001 for state in VTH
               for kind in ("static", "powerup") for load in ("sink", "source")}
    vo_runs[place] = value
    return vo_runs


@pytest.mark.parametrize("place, part", [(("fresh", "static", "sink"), "static"),
                                         (("dosed", "powerup", "source"), "dosed")],
                         ids=["first-run", "last-run"])
def test_vo_error_is_the_worst_run(place, part):
    error, parts = vo.errors_mv(runs(VTH[place[0]] - 0.030, place), VTH)
    assert error == pytest.approx(30.0)
    assert parts[part] == pytest.approx(30.0)
    assert min(parts.values()) == pytest.approx(1.0)


@pytest.mark.parametrize("currents, least", [((49e-9, 24.5e-9), 24.5e-9), ((24.5e-9, 49e-9), 24.5e-9)],
                         ids=["last-least", "first-least"])
def test_loop_figures_take_the_least_run(currents, least):
    found = cellnet.loop_figures(list(currents), 50e-9)
    assert found["loop_current_na"] == pytest.approx(least * 1e9)
    assert found["loop_current_ratio"] == pytest.approx(least / 50e-9)


@pytest.mark.parametrize("currents, predicted", [([], 50e-9), ([49e-9], 0.0), ([49e-9], float("nan"))],
                         ids=["no-run", "zero-prediction", "nan-prediction"])
def test_loop_figures_refuse_a_missing_run_or_prediction(currents, predicted):
    with pytest.raises(cellnet.BenchError):
        cellnet.loop_figures(currents, predicted)


# netlist reading

def test_garbled_device_line_is_refused():
    with pytest.raises(cellnet.BenchError, match="not a device line"):
        cellnet.read_cell(CASES / "garbled_extracted.spice")


def test_netlist_without_sensors_is_refused():
    cell = cellnet.read_cell(CASES / "no_sensors_extracted.spice")
    with pytest.raises(cellnet.BenchError, match="no sensor"):
        cellnet.sensors(cell, cellnet.read_cell(SCHEMATIC))


def test_netlist_short_of_a_sensor_is_refused():
    cell = cellnet.read_cell(CASES / "sensor_missing_extracted.spice")
    with pytest.raises(cellnet.BenchError, match="5 sensors"):
        cellnet.sensors(cell, cellnet.read_cell(SCHEMATIC))


def test_sensors_of_the_extracted_netlist():
    cell = cellnet.read_cell(CASES / "small_extracted.spice")
    found = cellnet.sensors(cell, cellnet.read_cell(SCHEMATIC))
    assert sorted(item.name for item in found) == ["X10", "X12", "X13", "X2", "X3", "X8"]


@pytest.mark.parametrize("offset_v, refused", [(0.5e-9, False), (2e-9, True)])
def test_delvto_read_back_must_equal_the_dose(offset_v, refused):
    sensors = cellnet.sensors(cellnet.read_cell(CASES / "small_extracted.spice"), cellnet.read_cell(SCHEMATIC))
    names = [f"sensor {item.name}" for item in sensors]
    found = {}
    for index in range(len(sensors)):
        found[f"delvto_own_{index}"] = -0.04
        found[f"delvto_set_{index}"] = -0.44
    found[f"delvto_set_{len(sensors) - 1}"] += offset_v
    assert sorted(spice.dose_figures(len(sensors))) == sorted(found)
    if refused:
        with pytest.raises(spice.SimulationError, match=f"sensor {sensors[-1].name} reads back"):
            spice.check_dose(found, cellnet.DOSE_V, names)
    else:
        spice.check_dose(found, cellnet.DOSE_V, names)


def test_dose_lines_reach_every_sensor_of_the_bench():
    sensors = cellnet.sensors(cellnet.read_cell(CASES / "small_extracted.spice"), cellnet.read_cell(SCHEMATIC))
    lines = spice.dose_lines([item.inner for item in sensors], cellnet.DOSE_V)
    assert [line.split()[1] for line in lines if line.startswith("alter")] == \
        [f"@m.xdut.{item.instance}.m{item.model.lower()}[delvto]" for item in sensors]


def test_top_levels_map_through_swapped_drains_and_sources():
    cell = cellnet.read_cell(CASES / "small_extracted.spice")
    stacks = cellnet.top_devices(cell, cellnet.read_cell(SCHEMATIC), ("M5", "MC7", "M7", "MN4"))
    names = {group: sorted(item.name for item in items) for group, items in stacks.items()}
    assert names == {"M5": ["X7", "X9"], "MC7": ["X11"], "M7": ["X6"], "MN4": ["X1", "X4"]}


def test_group_missing_from_the_netlist_is_refused():
    cell = cellnet.read_cell(CASES / "no_sensors_extracted.spice")
    with pytest.raises(cellnet.BenchError, match="0 netlist devices match the 1 of group M1's top level"):
        cellnet.top_devices(cell, cellnet.read_cell(SCHEMATIC), ("M5", "M1"))


# ngspice runs

DIVIDER = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\n{probe}print half\n.endc\n.end\n"


def test_run_returns_the_printed_figures(tmp_path):
    assert cellnet.run(DIVIDER.format(probe=""), tmp_path, ["half"]) == {"half": pytest.approx(0.5)}


def test_run_without_a_figure_fails(tmp_path):
    with pytest.raises(cellnet.BenchError, match="printed no quarter"):
        cellnet.run(DIVIDER.format(probe=""), tmp_path, ["half", "quarter"])


def test_run_with_an_error_line_fails(tmp_path):
    probe = "let gone = @m.xdut.x9.msky130_fd_pr__nfet_01v8[vds]\n"
    with pytest.raises(cellnet.BenchError, match="no such device"):
        cellnet.run(DIVIDER.format(probe=probe), tmp_path, ["half"])


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cellnet.BenchError, match="ngspice is not on PATH"):
        cellnet.run(DIVIDER.format(probe=""), tmp_path, ["half"])


# the first core's dead start

FIRST_CORE_GROUPS = tuple(name for name in vo.HEADROOM_GROUPS if name not in ("MPB", "MCPB", "MBN"))


def test_first_core_dead_start_fails_vo_at_ss_cold(tmp_path, monkeypatch, figure):
    netlist = tmp_path / "sbcs.spice"
    shutil.copy(CASES / "first_core.spice", netlist)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit.model_library()} ss\n.temp -40\n")
    settings = {"NETLIST": netlist, "HEADER": header, "DIR": tmp_path / "runs", "CORNER": "ss",
                "PROCESS": "ss", "VDD": "3.3", "TEMP": "-40", "SEED": "1"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    # the old core has no MPB, MCPB or MBN
    measured = vo.measure(schematic=netlist, predictions=CASES / "first_core_predictions.csv",
                          groups=FIRST_CORE_GROUPS)
    for name in ("vo_static_mv", "vo_powerup_mv", "vo_error_mv"):
        figure(f"first core {name}, ss -40 C", measured[name], "mV")
    assert measured["vo_static_mv"] < 25
    assert measured["vo_error_mv"] > 25
    assert measured["vo_powerup_mv"] > 25
