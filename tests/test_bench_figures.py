import functools
import math
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

import decks
from gable_bias import kit, predict, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import loop_post  # noqa: E402
import mob  # noqa: E402
import phase  # noqa: E402
import soa  # noqa: E402
import startup  # noqa: E402
import track  # noqa: E402
import vo  # noqa: E402

SCHEMATIC = ROOT / "cells" / "sbcs.spice"
VTH = {"fresh": 1.0, "dosed": 1.4}
I_CAL_NA = 50.0
OWN_DELVTO = 0.02
BOLTZMANN = 1.380649e-23


# planted runs

@pytest.fixture
def predictions(tmp_path):
    row = {name: 1.0 for name in predict.COLUMNS}
    row.update(corner="tt", temp=27, vth=VTH["fresh"], vth_dosed=VTH["dosed"], i_cal_na=I_CAL_NA)
    path = tmp_path / "predictions.csv"
    pd.DataFrame([row], columns=predict.COLUMNS).to_csv(path, index=False)
    return path


def settings(monkeypatch, folder, netlist=SCHEMATIC, vdd=3.3):
    for name, value in (("NETLIST", netlist), ("HEADER", folder / "header.spice"), ("DIR", folder / "runs"),
                        ("CORNER", "tt"), ("VDD", vdd), ("TEMP", 27)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def plant(monkeypatch, runs, waves=None):
    """cellnet.run in place: each run folder's printed figures from RUNS, its VO wave from WAVES."""
    used = []

    def run(text, folder, expected):
        folder = Path(folder)
        found = runs[folder.name]
        missing = [name for name in expected if name.lower() not in found]
        assert not missing, f"nothing planted for {missing[:3]} in {folder.name}"
        if waves is not None:
            folder.mkdir(parents=True, exist_ok=True)
            np.savetxt(folder / startup.WAVE, np.column_stack(waves[folder.name]))
        used.append(folder.name)
        return dict(found)

    monkeypatch.setattr(cellnet, "run", run)
    return used


def read_back(count, delta, tag=""):
    found = {}
    for index in range(count):
        found[f"delvto_own{tag}_{index}"] = OWN_DELVTO
        found[f"delvto_set{tag}_{index}"] = OWN_DELVTO + delta
    return found


@pytest.fixture(scope="module")
def cell():
    return cellnet.read_cell(SCHEMATIC)


@pytest.fixture(scope="module")
def sensor_count(cell):
    return len(cellnet.sensors(cell, cell))


# vo bench

VO_RUNS = ("fresh_3v3_sink", "fresh_3v3_source", "dosed_3v0_sink", "dosed_3v0_source", "fresh_3v0_sink")


@pytest.fixture(scope="module")
def stacks(cell):
    return cellnet.top_devices(cell, cell, vo.HEADROOM_GROUPS)


def headroom_probes(item, vds, vdsat):
    sign = -1.0 if "pfet" in item.model.lower() else 1.0
    return {f"vds_{item.instance}": sign * vds, f"vdsat_{item.instance}": sign * vdsat}


def vo_runs(stacks, sensor_count):
    runs = {}
    for name in VO_RUNS:
        state = name.split("_")[0]
        found = {"vo_static": VTH[state] + 0.001, "vx_vr_static": 0.0005, "loop_static": 45e-9}
        if name != "fresh_3v0_sink":
            found.update(vo_powerup=VTH[state] - 0.002, powerup_end=vo.STOP_S)
        if state == "dosed":
            found.update(read_back(sensor_count, cellnet.DOSE_V))
        if name.endswith("3v0_sink"):
            for items in stacks.values():
                for item in items:
                    found.update(headroom_probes(item, 0.6, 0.2))
        runs[name] = found
    return runs


def vo_measure(monkeypatch, tmp_path, predictions, runs):
    settings(monkeypatch, tmp_path)
    used = plant(monkeypatch, runs)
    measured = vo.measure(schematic=SCHEMATIC, predictions=predictions)
    assert sorted(used) == sorted(VO_RUNS)
    return measured


@pytest.mark.parametrize("order", ["least-first", "least-last"])
def test_vo_headroom_is_the_least_group_in_either_order(order, stacks, sensor_count, predictions, tmp_path,
                                                        monkeypatch):
    groups = list(stacks)
    low, high = (groups[0], groups[-1]) if order == "least-first" else (groups[-1], groups[0])
    low_run, high_run = ("dosed_3v0_sink", "fresh_3v0_sink") if order == "least-first" else \
        ("fresh_3v0_sink", "dosed_3v0_sink")
    low_item = stacks[low][0] if order == "least-first" else stacks[low][-1]
    runs = vo_runs(stacks, sensor_count)
    runs[low_run].update(headroom_probes(low_item, 0.30, 0.18))
    runs[high_run].update(headroom_probes(stacks[high][-1], 0.35, 0.20))

    measured = vo_measure(monkeypatch, tmp_path, predictions, runs)
    assert measured["headroom_mv"] == pytest.approx(120.0, abs=1e-9)
    assert measured[f"hr_{low.lower()}_mv"] == pytest.approx(120.0, abs=1e-9)
    assert measured[f"hr_{high.lower()}_mv"] == pytest.approx(150.0, abs=1e-9)
    assert measured[f"hr_{groups[1].lower()}_mv"] == pytest.approx(400.0, abs=1e-9)


@pytest.mark.parametrize("run, figure, part", [("fresh_3v3_sink", "vo_static", "vo_static_mv"),
                                               ("dosed_3v0_source", "vo_powerup", "vo_dosed_mv")],
                         ids=["first-run", "last-dosed-run"])
def test_vo_error_of_the_measured_runs(run, figure, part, stacks, sensor_count, predictions, tmp_path,
                                       monkeypatch):
    runs = vo_runs(stacks, sensor_count)
    runs[run][figure] = VTH[run.split("_")[0]] - 0.020
    measured = vo_measure(monkeypatch, tmp_path, predictions, runs)
    assert measured["vo_error_mv"] == pytest.approx(20.0, abs=1e-9)
    assert measured[part] == pytest.approx(20.0, abs=1e-9)
    assert measured["vo_powerup_mv"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("run", ["fresh_3v3_sink", "fresh_3v0_sink"], ids=["first-run", "headroom-run"])
def test_vo_loop_ratio_takes_the_least_run(run, stacks, sensor_count, predictions, tmp_path, monkeypatch):
    runs = vo_runs(stacks, sensor_count)
    runs[run]["loop_static"] = 30e-9
    measured = vo_measure(monkeypatch, tmp_path, predictions, runs)
    assert measured["loop_current_na"] == pytest.approx(30.0)
    assert measured["loop_current_ratio"] == pytest.approx(0.6)


# startup bench

STARTUP_RUNS = tuple(f"{state}_{cellnet.volts(supply)}" for supply in startup.SUPPLIES for state in startup.STATES)


def startup_wave(bump_us):
    """VO at 0 V over the ramp, then at 1.2 V with one 5 mV point at BUMP_US."""
    time = np.arange(0, 3011) * 1e-6
    wave = np.full(len(time), 1.2)
    wave[:5] = 0.0
    wave[bump_us] += 0.005
    return time, wave


@pytest.mark.parametrize("slow", [STARTUP_RUNS[0], STARTUP_RUNS[-1]], ids=["slowest-first", "slowest-last"])
def test_startup_settle_and_loop_take_the_worst_run(slow, sensor_count, predictions, tmp_path, monkeypatch):
    runs, waves = {}, {}
    for name in STARTUP_RUNS:
        runs[name] = {"vo_static": 1.2, "vx_vr_static": 0.0005, "loop_static": 45e-9,
                      "powerup_end": startup.STOP_S}
        if name.startswith("dosed"):
            runs[name].update(read_back(sensor_count, cellnet.DOSE_V))
        waves[name] = startup_wave(500)
    waves[slow] = startup_wave(900)
    runs[slow]["loop_static"] = 30e-9

    settings(monkeypatch, tmp_path)
    used = plant(monkeypatch, runs, waves)
    measured = startup.measure(schematic=SCHEMATIC, predictions=predictions)
    assert sorted(used) == sorted(STARTUP_RUNS)
    state, volts = slow.split("_")
    assert measured["settle_ms"] == pytest.approx(0.891, abs=1e-9)
    assert measured[f"settle_{volts}_{state}_ms"] == pytest.approx(0.891, abs=1e-9)
    assert min(measured[f"settle_{name.split('_')[1]}_{name.split('_')[0]}_ms"]
               for name in STARTUP_RUNS) == pytest.approx(0.491, abs=1e-9)
    assert measured["loop_current_ratio"] == pytest.approx(0.6)


# track bench

def track_run(vo_steps, sensor_count, loop=45e-9):
    found = {}
    for index, value in enumerate(vo_steps):
        found[f"vo_{index}"], found[f"loop_{index}"] = value, loop
    for number in range(sensor_count):
        value = OWN_DELVTO
        for index, delta in enumerate(track.deltas()):
            found[f"delvto_own_{index}_{number}"] = value
            value += delta
            found[f"delvto_set_{index}_{number}"] = value
    return found


STEEP_FIRST = (1.0, 1.102, 1.201, 1.301, 1.401)
SHALLOW_LAST = (1.0, 1.1, 1.2, 1.299, 1.395)


@pytest.mark.parametrize("nominal, low, slope, slope_3v0", [(STEEP_FIRST, SHALLOW_LAST, 1.02, 0.96),
                                                            (SHALLOW_LAST, STEEP_FIRST, 0.96, 1.02)],
                         ids=["worst-first-step", "worst-last-step"])
def test_track_slopes_of_each_supply(nominal, low, slope, slope_3v0, sensor_count, predictions, tmp_path,
                                     monkeypatch):
    runs = {"track_3v3": track_run(nominal, sensor_count), "track_3v0": track_run(low, sensor_count)}
    runs["track_3v0"]["loop_4"] = 35e-9
    settings(monkeypatch, tmp_path)
    used = plant(monkeypatch, runs)
    measured = track.measure(schematic=SCHEMATIC, predictions=predictions)
    assert sorted(used) == ["track_3v0", "track_3v3"]
    assert measured["slope"] == pytest.approx(slope, abs=1e-9)
    assert measured["slope_3v0"] == pytest.approx(slope_3v0, abs=1e-9)
    assert measured["loop_current_ratio"] == pytest.approx(0.7)


# mob bench

def mob_runs(sensor_count, slow_vo):
    found = {"vo_fresh": 1.2, "vx_vr_fresh": 0.0005, "loop_fresh": 40e-9,
             "vo_slow": slow_vo, "vx_vr_slow": 0.0005, "loop_slow": 36e-9}
    for index in range(sensor_count):
        found[f"mulu0_own_{index}"], found[f"mulu0_set_{index}"] = 1.0, mob.MOBILITY
    return {"mob": found}


@pytest.mark.parametrize("slow_vo, shift_mv", [(1.2036, 3.6), (1.1964, -3.6)], ids=["vo-up", "vo-down"])
def test_mob_shift_in_percent_of_vo(slow_vo, shift_mv, sensor_count, predictions, tmp_path, monkeypatch):
    settings(monkeypatch, tmp_path)
    plant(monkeypatch, mob_runs(sensor_count, slow_vo))
    measured = mob.measure(schematic=SCHEMATIC, predictions=predictions)
    assert measured["vo_shift_pct"] == pytest.approx(0.3, abs=1e-9)
    assert measured["vo_shift_mv"] == pytest.approx(shift_mv, abs=1e-9)
    assert measured["loop_shift_pct"] == pytest.approx(10.0, abs=1e-9)
    assert measured["loop_current_ratio"] == pytest.approx(0.72)


def test_mob_prints_the_shift_as_signoff_reads_it(sensor_count, predictions, tmp_path, monkeypatch, capsys):
    settings(monkeypatch, tmp_path)
    plant(monkeypatch, mob_runs(sensor_count, 1.2036))
    cellnet.main(functools.partial(mob.measure, schematic=SCHEMATIC, predictions=predictions))
    printed = spice.figures(capsys.readouterr().out)
    assert printed["vo_shift_pct"] == pytest.approx(0.3, rel=1e-6)
    assert printed["loop_current_ratio"] == pytest.approx(0.72, rel=1e-6)


# phase bench: the figures of the six states

PHASE_CELL = cellnet.Cell(phase.INSTANCE_NODES, (
    cellnet.Device("X0", "A", "B", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1.0, 1.0),
    cellnet.Device("X1", "P", "G", "W", "W", "sky130_fd_pr__pfet_g5v0d10v5", 1.0, 1.0)))
QUIET_NETS = {"a": 0.5, "b": 1.0, "p": 2.0, "vss": 0.0, "w": 3.0}


def phase_runs(tmp_path):
    signoff = cellnet.Signoff(tmp_path / "top.spice", tmp_path / "header.spice", tmp_path, "tt", 3.3, 27.0)
    return phase.deck(signoff, PHASE_CELL, [], 11.0)[2]


def phase_state(tag, supply, state, cell=PHASE_CELL, nets=QUIET_NETS):
    found = {f"idd_{tag}": 1.0e-6, f"vo_{tag}": VTH["dosed" if tag == "dosed" else "fresh"] + 0.003,
             f"nws_{tag}": 2e-4, f"loop_{tag}": 45e-9}
    gate = phase.GATE_SIGN.get(state, 0.0) * supply
    found.update({f"g12_{tag}": gate, f"g34_{tag}": gate})
    found.update({f"{net}_{tag}": 0.001 for net in phase.BIAS_NETS})
    found.update({phase.clock_name(net, tag): level * supply for net, level in phase.CLOCK_OUTPUTS[state].items()})
    found.update({soa.vector(tag, index): nets[net] for index, net in enumerate(soa.nets(cell, phase.SUBSTRATE))})
    return found



@pytest.mark.parametrize("order", ["worst-first", "worst-last"])
def test_phase_figures_take_the_worst_state_in_either_order(order, tmp_path):
    runs = phase_runs(tmp_path)
    assert [tag for tag, _, _ in runs] == ["fresh", "ngi_3v6", "pgi_3v6", "ngi_3v0", "pgi_3v0", "dosed"]
    found = {}
    for tag, supply, state in runs:
        found.update(phase_state(tag, supply, state))
    worst, biased, vo_tag = ("fresh", "ngi_3v6", "fresh") if order == "worst-first" else ("dosed", "pgi_3v0", "dosed")
    loud = phase_state(worst, 3.3, "extraction", nets={**QUIET_NETS, "b": 1.9, "p": 3.2})
    found.update({name: value for name, value in loud.items() if name.startswith("soa_")})
    found[f"idd_{worst}"] = 1.5e-6
    found[f"vr_{biased}"] = 0.0085
    found[f"vo_{vo_tag}"] = VTH[vo_tag] - 0.006

    measured = phase.judge(found, runs, PHASE_CELL, 1, VTH)
    assert measured["idd_ua"] == pytest.approx(1.5, abs=1e-9)
    assert measured[f"idd_ua_{worst}"] == pytest.approx(1.5, abs=1e-9)
    assert measured["thin_oxide_v"] == pytest.approx(1.9, abs=1e-9)
    assert measured["forward_v"] == pytest.approx(0.2, abs=1e-9)
    assert measured["bias_error_mv"] == pytest.approx(8.5, abs=1e-9)
    assert measured[f"bias_error_mv_{biased}"] == pytest.approx(8.5, abs=1e-9)
    assert measured["vo_error_mv"] == pytest.approx(6.0, abs=1e-9)
    other = "dosed" if vo_tag == "fresh" else "fresh"
    assert measured[f"vo_{vo_tag}_mv"] == pytest.approx(6.0, abs=1e-9)
    assert measured[f"vo_{other}_mv"] == pytest.approx(3.0, abs=1e-9)


def test_phase_quiet_states_read_by_hand(tmp_path):
    runs = phase_runs(tmp_path)
    found = {}
    for tag, supply, state in runs:
        found.update(phase_state(tag, supply, state))
    measured = phase.judge(found, runs, PHASE_CELL, 1, VTH)
    assert measured["idd_ua"] == pytest.approx(1.0, abs=1e-9)
    assert measured["thin_oxide_v"] == pytest.approx(1.0, abs=1e-9)
    assert measured["forward_v"] == 0.0
    assert measured["bias_error_mv"] == pytest.approx(1.0, abs=1e-9)
    assert measured["vo_error_mv"] == pytest.approx(3.0, abs=1e-9)


@pytest.fixture
def flat_top(tmp_path):
    flat = tmp_path / "top.spice"
    cellnet.write_cell(cellnet.flatten(ROOT / "cells" / "vth_extractor.spice", phase.TOP), phase.TOP, flat)
    return flat


@pytest.mark.parametrize("least", ["fresh", "dosed"])
def test_phase_loop_ratio_takes_the_least_extraction(least, flat_top, sensor_count, predictions, tmp_path,
                                                     monkeypatch):
    top = cellnet.read_cell(flat_top, phase.TOP)
    zero = {net: 0.0 for net in soa.nets(top, phase.SUBSTRATE)}
    found = read_back(sensor_count, cellnet.DOSE_V)
    for tag, supply, state in phase_runs(tmp_path):
        found.update(phase_state(tag, supply, state, cell=top, nets=zero))
    found[f"loop_{least}"] = 30e-9

    settings(monkeypatch, tmp_path, netlist=flat_top)
    used = plant(monkeypatch, {"states": found})
    measured = phase.measure(predictions=predictions)
    assert used == ["states"]
    assert measured["loop_current_ratio"] == pytest.approx(0.6)
    assert measured["vo_error_mv"] == pytest.approx(3.0, abs=1e-9)


# plain decks, run on planted cells

def plain_run(bench, folder, cell, parameters):
    """A plain bench as signoff puts it together: title, temperature, parameters and cell ahead of its body."""
    title, *body = decks.bench_lines(ROOT / "build" / "benches" / bench)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / bench).write_text("\n".join([title, ".temp 27", f".param {parameters}",
                                           f".include {CASES / cell}", *body]) + "\n")
    return spice.figures(spice.batch(folder, bench, "run.log"))


def post_step(folder, predictions, monkeypatch):
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    return loop_post.measure(predictions=predictions)


# the switch closes on the way down at sense = 1 and on the way up at sense = -1
@pytest.mark.parametrize("sense, up_pct, down_pct", [(1, 0.5, 0.9), (-1, 0.011 / 1.2 * 100, 0.5)],
                         ids=["down-greater", "up-greater"])
def test_line_takes_the_greater_sweep(sense, up_pct, down_pct, tmp_path):
    found = plain_run("line.sp", tmp_path, "line_held_cell.spice", f"vdd=3.3 sense={sense}")
    assert found["vo_3v3"] == pytest.approx(1.2, abs=1e-9)
    assert found["spread_up_pct"] == pytest.approx(up_pct, abs=1e-6)
    assert found["spread_down_pct"] == pytest.approx(down_pct, abs=1e-6)
    assert found["vo_line_pct"] == pytest.approx(max(up_pct, down_pct), abs=1e-6)


def test_line_loop_ratio_from_the_deck_log(tmp_path, predictions, monkeypatch):
    found = plain_run("line.sp", tmp_path / "line", "line_held_cell.spice", "vdd=3.3 sense=1")
    assert found["loop_static"] == pytest.approx(40e-9, rel=1e-9)
    assert post_step(tmp_path / "line", predictions, monkeypatch)["loop_current_ratio"] == pytest.approx(0.8)


def test_noise_of_one_resistor_in_uvrms(tmp_path, predictions, monkeypatch):
    found = plain_run("noise.sp", tmp_path / "noise", "noise_resistor_cell.spice", "vdd=3.3")
    hand_uv = math.sqrt(4 * BOLTZMANN * 300.15 * 1e6 * (1e3 - 1)) * 1e6
    assert found["vo_noise_uvrms"] == pytest.approx(hand_uv, rel=1e-4)
    assert post_step(tmp_path / "noise", predictions, monkeypatch)["loop_current_ratio"] == pytest.approx(0.8)


# delvto read-back on the kit's sensor device

def read_back_deck():
    inner = {name: f"@m.x{name}.m{cellnet.SENSOR_MODEL}" for name in ("a", "b")}
    control = ["set num_threads=1"]
    control += [f"alter {probe}[delvto] = {OWN_DELVTO:g}" for probe in inner.values()]
    control += spice.dose_lines([inner["a"]], cellnet.DOSE_V, tag="_a")
    # alter is bound to echo for device b, so its delvto stays its own
    control += ["alias alter echo", *spice.dose_lines([inner["b"]], cellnet.DOSE_V, tag="_b"), "unalias alter"]
    control += ["op", "let id_a = abs(i(vda))", "let id_b = abs(i(vdb))", "print id_a id_b"]
    lines = ["delvto read-back of two sensor devices, the alter of the second one bound to echo",
             f".lib {kit.model_library()} tt", ".temp 27",
             "vs s 0 0", "vg g 0 -1.3", "vda da 0 -1.3", "vdb db 0 -1.3",
             f"xa da g s s {cellnet.SENSOR_MODEL} w=10 l=10",
             f"xb db g s s {cellnet.SENSOR_MODEL} w=10 l=10",
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def read_back_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("read_back")
    (folder / "deck.sp").write_text(read_back_deck())
    return spice.figures(spice.batch(folder, "deck.sp", "run.log"))


def test_read_back_of_a_dosed_device(read_back_run):
    assert read_back_run["delvto_own_a_0"] == pytest.approx(OWN_DELVTO, abs=1e-12)
    assert read_back_run["delvto_set_a_0"] == pytest.approx(OWN_DELVTO + cellnet.DOSE_V, abs=1e-12)
    spice.check_dose(read_back_run, cellnet.DOSE_V, ["sensor a"], tag="_a")


def test_read_back_sees_an_alter_that_missed_the_device(read_back_run):
    # the dosed device a carries far less current than b at the same bias, so b was not dosed
    assert read_back_run["id_a"] < read_back_run["id_b"] / 10
    with pytest.raises(spice.SimulationError, match="sensor b reads back delvto 0.02 V"):
        spice.check_dose(read_back_run, cellnet.DOSE_V, ["sensor b"], tag="_b")
