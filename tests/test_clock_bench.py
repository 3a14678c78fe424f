import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from gable_bias import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import clock  # noqa: E402

VDD = 3.3
OUTPUT_EDGE_S = 20e-9
GAP_S = {"en_ti": 4.0e-6, "ti_sn": 4.2e-6, "sn_ti": 3.8e-6, "ti_en": 3.9e-6}
BREAK_S = {"sn_nl": 450e-9, "nl_sn": 400e-9}
PREDICTIONS = ROOT / "predictions" / "vth_extractor.clock.csv"

# the bench read 1.04 to 1.07 times the tool's gaps and 1.20 to 1.23 times its breaks at tt, 27 C, 3.3 V, so a
# prediction off by a factor of 2 either way, or a break stage's two edges swapped (1.07 and 1.38), leaves this band
RATIO_BAND = (0.95, 1.35)


# planted waveforms

def steps(pol, gaps=GAP_S, breaks=BREAK_S):
    """Switching times and new levels of EN, TI, SNB and NL in the order of events, the first after 100 ns."""
    found = {"EN": [], "TI": [], "SNB": [], "NL": []}
    for fall, rise in zip(clock.FALLS_S, clock.RISES_S):
        at = fall + 100e-9
        found["EN"].append((at, 0))
        found["TI"].append((at + gaps["en_ti"], 1))
        if pol:
            found["SNB"].append((at + gaps["en_ti"] + gaps["ti_sn"], 1))
            found["NL"].append((at + gaps["en_ti"] + gaps["ti_sn"] + breaks["sn_nl"], 1))
            at = rise + 100e-9
            found["NL"].append((at, 0))
            found["SNB"].append((at + breaks["nl_sn"], 0))
            found["TI"].append((at + breaks["nl_sn"] + gaps["sn_ti"], 0))
            found["EN"].append((at + breaks["nl_sn"] + gaps["sn_ti"] + gaps["ti_en"], 1))
        else:
            at = rise + 100e-9
            found["TI"].append((at, 0))
            found["EN"].append((at + gaps["ti_en"], 1))
    return found


def wave(start, switching, supply=VDD, edge=OUTPUT_EDGE_S):
    """Corner points of a rail-to-rail wave that ramps over EDGE from each switching time."""
    points, level = [(0.0, start * supply)], start
    for at, value in sorted(switching):
        points += [(at, level * supply), (at + edge, value * supply)]
        level = value
    return points + [(max(clock.STOP_S, points[-1][0]), level * supply)]


def plant(pol, switching=None, supply=VDD, current_a=20e-9, edges=None):
    """Traces as ngspice would write them up to STOP_S, on the union of every wave's corner points."""
    switching = switching or steps(pol)
    edges = {"CLK": clock.EDGE_S, **(edges or {})}
    clock_steps = [(at, 0) for at in clock.FALLS_S] + [(at, 1) for at in clock.RISES_S]
    corners = {"CLK": wave(1, clock_steps, supply, edges["CLK"])}
    corners.update({signal: wave(clock.START[signal], switching[signal], supply, edges.get(signal, OUTPUT_EDGE_S))
                    for signal in clock.START})
    time = np.unique([at for points in corners.values() for at, _ in points if at <= clock.STOP_S])
    waves = {"time": time}
    for signal, points in corners.items():
        at, level = zip(*points)
        waves[clock.SIGNALS[signal]] = np.interp(time, at, level)
    waves[clock.SUPPLY] = np.full(len(time), supply)
    waves[clock.CURRENT] = np.full(len(time), -current_a)
    return waves


def moved(pol, signal, index, at):
    switching = steps(pol)
    switching[signal][index] = (at, switching[signal][index][1])
    return switching


@pytest.mark.parametrize("pol", [0, 1])
def test_planted_order_gives_each_gap_and_break(pol):
    found = clock.judge(plant(pol), VDD, pol)
    wanted = ("en_ti", "ti_sn", "sn_ti", "ti_en") if pol else ("en_ti", "ti_en")
    assert sorted(found.gaps) == sorted(wanted)
    for name in wanted:
        assert found.gaps[name] == pytest.approx([GAP_S[name]] * 2, abs=1e-12)
    if pol:
        for name, value in BREAK_S.items():
            assert found.breaks[name] == pytest.approx([value] * 2, abs=1e-12)
    else:
        assert not found.breaks
    assert found.current == pytest.approx(20e-9)


@pytest.mark.parametrize("trace", clock.TRACES)
def test_a_missing_trace_fails(trace):
    waves = plant(1)
    del waves[trace]
    with pytest.raises(cellnet.BenchError, match=f"wrote no {trace.replace('(', '.').replace(')', '.')}"):
        clock.judge(waves, VDD, 1)


@pytest.mark.parametrize("signal, index, edge", [("NL", 2, "NL rise after the CLK fall at 3.000 ms"),
                                                 ("SNB", 1, "SNB fall after the CLK rise at 2.000 ms"),
                                                 ("EN", 3, "EN rise after the CLK rise at 4.000 ms")])
def test_a_missing_event_fails(signal, index, edge):
    switching = steps(1)
    switching[signal] = switching[signal][:index]
    with pytest.raises(cellnet.BenchError, match=f"no {edge}"):
        clock.judge(plant(1, switching), VDD, 1)


def test_an_event_past_the_end_of_the_run_is_missing():
    switching = steps(0)
    switching["EN"][-1] = (clock.STOP_S + 1e-6, 1)
    with pytest.raises(cellnet.BenchError, match="no EN rise after the CLK rise at 4.000 ms"):
        clock.judge(plant(0, switching), VDD, 0)


def test_a_missing_clock_edge_fails():
    waves = plant(1)
    waves[clock.SIGNALS["CLK"]][waves["time"] > 3.5e-3] = 0.0
    with pytest.raises(cellnet.BenchError, match="CLK crosses VDD/2 3 times"):
        clock.judge(waves, VDD, 1)


@pytest.mark.parametrize("pol", [0, 1])
def test_en_and_ti_overlapping_fails(pol):
    # TI rises 50 ns before EN falls after the second CLK fall
    at = clock.FALLS_S[1] + 100e-9
    switching = moved(pol, "TI", 2, at - 50e-9)
    with pytest.raises(cellnet.BenchError, match=r"EN and TI are both above VDD/2 at 3\.000060 ms"):
        clock.judge(plant(pol, switching), VDD, pol)


def test_sn_and_snl_both_on_fails():
    # NL rises 100 ns before SNB after the first CLK fall
    snb = steps(1)["SNB"][0][0]
    switching = moved(1, "NL", 0, snb - 100e-9)
    with pytest.raises(cellnet.BenchError, match="SN and SNL are both on at 1.008203 ms"):
        clock.judge(plant(1, switching), VDD, 1)


def test_sn_and_snl_are_judged_at_half_a_volt_not_at_half_vdd():
    # slow edges: SNB crosses VDD/2 before NL does, but SN is still on when NL passes 0.5 V
    switching = moved(1, "NL", 0, steps(1)["SNB"][0][0] + 60e-9)
    waves = plant(1, switching, edges={"SNB": 100e-9, "NL": 100e-9})
    time, snb, nl = waves["time"], waves[clock.SIGNALS["SNB"]], waves[clock.SIGNALS["NL"]]
    assert clock.crossings(time, nl, VDD / 2)[0][0] > clock.crossings(time, snb, VDD / 2)[0][0]
    with pytest.raises(cellnet.BenchError, match="SN and SNL are both on"):
        clock.judge(waves, VDD, 1)


def test_sn_and_nl_must_hold_low_with_pol_low():
    switching = steps(0)
    switching["NL"] = [(1.5e-3, 1), (1.5e-3 + 1e-6, 0)]
    with pytest.raises(cellnet.BenchError, match="SN and SNL are both on at 1.50000"):
        clock.judge(plant(0, switching), VDD, 0)
    switching = steps(0)
    switching["SNB"] = [(1.5e-3, 1), (1.5e-3 + 1e-6, 0)]
    with pytest.raises(cellnet.BenchError, match="SNB crosses VDD/2 at 1.500010 ms after the CLK fall"):
        clock.judge(plant(0, switching), VDD, 0)


def test_a_glitch_fails():
    switching = steps(1)
    switching["TI"] += [(1.5e-3, 0), (1.5e-3 + 1e-6, 1)]
    with pytest.raises(cellnet.BenchError, match="TI crosses VDD/2 3 times after the CLK fall at 1.000 ms"):
        clock.judge(plant(1, switching), VDD, 1)


def test_events_in_the_wrong_order_give_a_negative_gap():
    # SNB rises 1 us before TI after the first CLK fall
    ti = steps(1)["TI"][0][0]
    switching = moved(1, "SNB", 0, ti - 1e-6)
    switching = {**switching, "NL": [(ti + 1e-6, 1), *steps(1)["NL"][1:]]}
    found = clock.judge(plant(1, switching), VDD, 1, clock.Junction(0.0, 0.0, "planted"))
    assert found.gaps["ti_sn"][0] == pytest.approx(-1e-6, abs=1e-12)
    assert clock.summary([found, transient(3.6, 1)])["gap_min_us"] == pytest.approx(-1.0, abs=1e-6)


def ramped(waves, signals=("CLK", "EN")):
    """WAVES with VDD and the signals that start high ramped up from 0 over the bench's power-up."""
    share = np.clip(waves["time"] / clock.RAMP_S, 0.0, 1.0)
    for trace in [clock.SUPPLY, *(clock.SIGNALS[signal] for signal in signals)]:
        waves[trace] = waves[trace] * share
    return waves


def with_power_up(waves, times):
    """WAVES on a time axis that resolves the power-up ramp as well."""
    time = np.unique(np.concatenate([times, waves["time"]]))
    return {name: np.interp(time, waves["time"], wave) if name != "time" else time for name, wave in waves.items()}


def test_power_up_with_clk_high_is_no_event():
    waves = ramped(with_power_up(plant(1), np.linspace(0, 2 * clock.RAMP_S, 41)))
    assert waves[clock.SIGNALS["EN"]][0] == 0.0
    found = clock.judge(waves, VDD, 1)
    assert found.gaps["en_ti"] == pytest.approx([GAP_S["en_ti"]] * 2, abs=1e-12)


def test_a_state_left_wrong_by_the_power_up_fails():
    switching = steps(1)
    switching["SNB"] = [(400e-6, 1), (500e-6, 0)] + steps(1)["SNB"]
    with pytest.raises(cellnet.BenchError, match="SNB crosses VDD/2 at 0.400010 ms, before the first CLK edge"):
        clock.judge(plant(1, switching), VDD, 1)
    switching = steps(1)
    switching["EN"] = [(100e-6, 0), (300e-6, 1)] + steps(1)["EN"]
    with pytest.raises(cellnet.BenchError, match="EN is low after the power-up"):
        clock.judge(plant(1, switching), VDD, 1)


def test_sn_is_judged_on_against_the_ramping_supply():
    # NL glitches to 1 V early in the ramp, while VDD - V(SNB) is still under half a volt
    waves = ramped(with_power_up(plant(0), np.linspace(0, 2 * clock.RAMP_S, 81)))
    early = waves["time"] <= 1e-6
    waves[clock.SIGNALS["NL"]][early] = 1.0
    clock.judge(waves, VDD, 0)
    late = (waves["time"] > 5e-6) & (waves["time"] <= 6e-6)
    waves[clock.SIGNALS["NL"]][late] = 1.0
    with pytest.raises(cellnet.BenchError, match="SN and SNL are both on at 0.004875 ms"):
        clock.judge(waves, VDD, 0)


# junctions

JUNCTION_CELL = CASES / "clock_junctions.spice"


def test_junctions_are_taken_once_each_from_the_netlist():
    cell = cellnet.read_cell(JUNCTION_CELL, "clock")
    found = [(anode.lower(), cathode.lower()) for anode, cathode, _ in clock.junctions(cell)]
    assert found == [("en", "vdd"), ("vss", "vdd"), ("vss", "ti"), ("vss", "tib")]


def planted_junctions(values):
    """Printed figures of a run of junction_lines over JUNCTION_CELL: {index: (volts, seconds)}."""
    found = {}
    for index, (volts, at) in values.items():
        found[f"soa_run_{index}"] = volts
        found[f"soa_run_{index}_at"] = at
    return found


@pytest.mark.parametrize("order", ["worst-first", "worst-last"])
def test_forward_takes_the_greatest_junction_in_either_order(order):
    cell = cellnet.read_cell(JUNCTION_CELL, "clock")
    values = {0: (0.31, 1e-3), 1: (-3.3, 0.0), 2: (0.29, 2e-3), 3: (-0.5, 0.0)}
    if order == "worst-last":
        values = {0: (0.29, 1e-3), 1: (-3.3, 0.0), 2: (0.31, 2e-3), 3: (-0.5, 0.0)}
    found = clock.forward(planted_junctions(values), cell, "run")
    assert found.volts == pytest.approx(0.31)
    assert found.time == (1e-3 if order == "worst-first" else 2e-3)
    assert ("drain EN" if order == "worst-first" else "drain TI") in found.what


def test_forward_of_reverse_junctions_is_clamped_at_zero():
    cell = cellnet.read_cell(JUNCTION_CELL, "clock")
    found = clock.forward(planted_junctions({0: (-0.2, 1e-3), 1: (-3.3, 0.0), 2: (-0.001, 2e-3), 3: (-0.5, 0)}),
                          cell, "run")
    assert found.volts == 0.0 and "drain TI" in found.what
    found = clock.forward(planted_junctions({0: (0.001, 1e-3), 1: (-3.3, 0.0), 2: (-0.1, 2e-3), 3: (-0.5, 0)}),
                          cell, "run")
    assert found.volts == pytest.approx(0.001)


@pytest.mark.parametrize("missing", ["soa_run_2", "soa_run_2_at"])
def test_forward_with_a_junction_missing_from_the_run_fails(missing):
    cell = cellnet.read_cell(JUNCTION_CELL, "clock")
    found = planted_junctions({index: (0.1, 1e-3) for index in range(4)})
    del found[missing]
    with pytest.raises(cellnet.BenchError, match=f"the run run printed no {missing}"):
        clock.forward(found, cell, "run")


def test_a_netlist_without_junctions_fails(tmp_path):
    path = tmp_path / "clock.spice"
    path.write_text(".subckt clock VDD VSS CLK POL EN ENB TI TIB T0 T1B SNB NL\n"
                    "XN VSS CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends clock\n")
    with pytest.raises(cellnet.BenchError, match="no junction to judge"):
        clock.junctions(cellnet.read_cell(path, "clock"))


@pytest.mark.parametrize("en_over, ti_under", [(0.2, 0.25), (0.25, 0.2)], ids=["ti-worse", "en-worse"])
def test_junction_lines_in_ngspice_against_hand_values(tmp_path, en_over, ti_under, figure):
    # EN peaks over VDD at 1 ms and TI dips under VSS at 2 ms, both mid-run, driven by the deck itself
    cell = cellnet.read_cell(JUNCTION_CELL, "clock")
    lines = ["junctions of a planted run", f".lib {kit.model_library()} tt", f".include {JUNCTION_CELL.resolve()}",
             f"vdd VDD 0 {VDD}", "vclk CLK 0 0", "vtib TIB 0 1",
             f"ven EN 0 pwl(0 0 0.9m {VDD} 1m {VDD + en_over} 1.1m {VDD})",
             f"vti TI 0 pwl(0 1 1.9m 0 2m {-ti_under} 2.1m 0 2.2m 1)",
             f"xdut {' '.join(clock.INSTANCE)} clock", ".control", "set num_threads=1", "tran 1u 3m",
             *clock.junction_lines(cell, "run"), "let run_end = time[length(time) - 1]", "print run_end",
             ".endc", ".end"]
    found = cellnet.run("\n".join(lines) + "\n", tmp_path, ["run_end"])
    worst = clock.forward(found, cell, "run")
    figure(f"planted junction run, EN {en_over:g} V over VDD, TI {ti_under:g} V under VSS", worst.volts, "V")
    assert worst.volts == pytest.approx(max(en_over, ti_under), abs=1e-6)
    assert worst.time == pytest.approx(2e-3 if ti_under > en_over else 1e-3, abs=1e-9)
    assert ("drain TI" if ti_under > en_over else "drain EN") in worst.what
    assert found["soa_run_1"] == pytest.approx(-VDD)


# picks

def transient(supply, pol, gaps=None, breaks=None, current=20e-9, forward=0.1):
    gaps = gaps if gaps is not None else {"en_ti": [4e-6, 4e-6], "ti_en": [4e-6, 4e-6]}
    breaks = breaks if breaks is not None else ({"sn_nl": [400e-9, 400e-9]} if pol else {})
    junction = None if forward is None else clock.Junction(forward, 1e-3, f"a junction at {supply:g} V")
    return clock.Transient(supply, pol, gaps, breaks, current, junction)


@pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
def test_summary_takes_the_least_and_greatest_gap(reverse):
    runs = [transient(3.0, 1, gaps={"en_ti": [4e-6, 3.1e-6], "ti_sn": [5e-6, 5e-6]}),
            transient(3.6, 0, gaps={"en_ti": [4e-6, 4e-6], "ti_en": [4e-6, 7.2e-6]})]
    found = clock.summary(runs[::-1] if reverse else runs)
    assert found["gap_min_us"] == pytest.approx(3.1)
    assert found["gap_max_us"] == pytest.approx(7.2)
    assert found["gap_min_us_3v0_pol1"] == pytest.approx(3.1)
    assert found["gap_max_us_3v6_pol0"] == pytest.approx(7.2)
    assert found["en_ti_us_3v0_pol1"] == pytest.approx(3.1)


@pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
def test_summary_takes_the_least_break_of_pol_high(reverse):
    runs = [transient(3.0, 1, breaks={"sn_nl": [600e-9, 600e-9], "nl_sn": [550e-9, 600e-9]}),
            transient(3.6, 1, breaks={"sn_nl": [500e-9, 480e-9], "nl_sn": [490e-9, 490e-9]}),
            transient(3.6, 0, breaks={"sn_nl": [10e-9]})]
    found = clock.summary(runs[::-1] if reverse else runs)
    assert found["bbm_ns"] == pytest.approx(480.0)
    assert found["bbm_ns_3v0_pol1"] == pytest.approx(550.0)
    assert "bbm_ns_3v6_pol0" not in found


@pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
def test_supply_current_is_the_larger_pol_at_3v6(reverse):
    runs = [transient(3.6, 0, current=15e-9), transient(3.6, 1, current=26e-9), transient(3.0, 1, current=90e-9)]
    found = clock.summary(runs[::-1] if reverse else runs)
    assert found["clock_idd_na"] == pytest.approx(26.0)
    assert found["clock_idd_na_3v0_pol1"] == pytest.approx(90.0)


@pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
def test_forward_is_the_worst_of_every_run(reverse):
    runs = [transient(3.0, 1, forward=0.12), transient(3.6, 1, forward=0.31), transient(3.6, 0, forward=0.0)]
    found = clock.summary(runs[::-1] if reverse else runs)
    assert found["forward_v"] == pytest.approx(0.31)
    assert found["forward_v_3v0_pol1"] == pytest.approx(0.12)
    assert clock.worst_run(runs[::-1] if reverse else runs).supply == 3.6


@pytest.mark.parametrize("runs, message", [([], "no transient"),
                                           ([transient(3.6, 0)], "no run with POL = 1"),
                                           ([transient(3.0, 1)], "no run at 3.6 V"),
                                           ([transient(3.6, 1, breaks={})], "no break before make"),
                                           ([transient(3.6, 1, gaps={})], "measured no gap"),
                                           ([transient(3.6, 1, forward=None)], "judged no junction")],
                         ids=["nothing", "no-pol-high", "no-3v6", "no-break", "no-gap", "no-junction"])
def test_summary_of_missing_runs_fails(runs, message):
    with pytest.raises(cellnet.BenchError, match=message):
        clock.summary(runs)


def test_mean_current_covers_one_period():
    time = np.linspace(0, clock.STOP_S, 4101)
    current = np.full(len(time), -10e-9)

    # a 1 mA spike of 1 nC at 2 ms, inside the window, and one at 3.6 ms, outside it
    current[2000] = current[3600] = -1e-3
    assert clock.mean_current(time, current) == pytest.approx(10e-9 + 1e-9 / 2e-3, rel=1e-4)


def test_mean_current_of_a_short_run_fails():
    time = np.linspace(0, 3e-3, 100)
    with pytest.raises(cellnet.BenchError, match="not the current's window"):
        clock.mean_current(time, np.zeros(len(time)))


def test_clock_wave_is_high_from_the_start_and_falls_at_1_ms():
    words = clock.clock_wave()[4:-1].split()
    points = list(zip(map(float, words[::2]), map(float, words[1::2])))
    assert points[0] == (0.0, 1.0)
    assert points[1:3] == [(1e-3, 1.0), pytest.approx((1e-3 + clock.EDGE_S, 0.0))]
    assert points[-1] == pytest.approx((4e-3 + clock.EDGE_S, 1.0))


def test_missing_extracted_load_fails(tmp_path):
    with pytest.raises(cellnet.BenchError, match="signoff extract signoff/vth_extractor.toml modes"):
        clock.load_netlist(tmp_path / "modes.spice")


def test_a_load_with_its_ports_reordered_fails(tmp_path):
    text = (ROOT / "cells" / "modes.spice").read_text().replace("VDD VSS NWS", "VSS VDD NWS", 1)
    (tmp_path / "modes.spice").write_text(text)
    with pytest.raises(cellnet.BenchError, match="has ports VSS VDD NWS"):
        clock.load_netlist(tmp_path / "modes.spice")


# ngspice runs at one point

def schematic_run(folder, monkeypatch, netlist, corner="tt", temp=27):
    """One transient of the bench at VDD and POL = 1, with the schematic modes as the load."""
    header = folder / "header.spice"
    header.write_text(f".lib {kit.model_library()} {corner}\n.temp {temp}\n")
    for name, value in (("NETLIST", netlist), ("HEADER", header), ("DIR", folder), ("CORNER", corner),
                        ("VDD", VDD), ("TEMP", temp)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    waves, found, cell = clock.simulate(cellnet.environment(), clock.SCHEMATIC_LOAD, [(VDD, 1)])
    return clock.judge(waves[clock.tag(VDD, 1)], VDD, 1, clock.forward(found, cell, clock.tag(VDD, 1)))


def test_a_clock_without_its_gap_stage_fails_gap_min(tmp_path, monkeypatch, figure):
    # EN is one gate from ENB and TI two, so EN still falls first and the overlap check stays quiet
    found = schematic_run(tmp_path, monkeypatch, CASES / "clock_without_gap_stage.spice")
    gap_us = min(found.gaps["en_ti"]) * 1e6
    figure("clock bench without the DE stage, tt 27 C 3.3 V, en_ti", gap_us, "us")
    assert gap_us < 0.1


def test_predicted_gaps_agree_with_the_bench(tmp_path, monkeypatch, figure):
    found = schematic_run(tmp_path, monkeypatch, ROOT / clock.SCHEMATIC)
    frame = pd.read_csv(PREDICTIONS, comment="#")
    rows = frame[(frame["corner"] == "tt") & (frame["temp"] == 27) & (frame["vdd"] == VDD)]
    assert len(rows) == 1, f"{PREDICTIONS} holds {len(rows)} rows for tt 27 C {VDD} V"
    row = rows.iloc[0]
    measured = {**{f"{name}_us": np.mean(values) * 1e6 for name, values in found.gaps.items()},
                **{f"{name}_ns": np.mean(values) * 1e9 for name, values in found.breaks.items()}}
    assert len(measured) == 6
    figure(f"clock bench on the schematic, tt 27 C 3.3 V, POL = 1, forward bias ({found.forward.what})",
           found.forward.volts, "V")
    for name, value in measured.items():
        ratio = value / row[name]
        figure(f"clock bench over prediction, tt 27 C 3.3 V, {name}", ratio)
        assert RATIO_BAND[0] <= ratio <= RATIO_BAND[1], f"{name}: bench {value:.4g}, tool {row[name]:.4g}"


def test_the_overlap_check_fails_a_clock_without_its_gap_stage(tmp_path, monkeypatch):
    with pytest.raises(cellnet.BenchError, match="EN and TI are both above VDD/2"):
        schematic_run(tmp_path, monkeypatch, CASES / "clock_without_gap_stage.spice")
