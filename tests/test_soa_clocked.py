import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import clocked  # noqa: E402
import soa  # noqa: E402

NETLIST = CASES / "soa_cell.spice"
LINES = ["xdut vdd vss nws a b soa_cell"]
CELL, TOP = clocked.circuit(NETLIST, LINES, "soa_cell")
PAIRS = soa.pairs(CELL, "vss", 2)
NODES = clocked.nets(CELL)

# two peaks of xcore_gw over VSS (X1 drain to bulk) and of B over NWS (X2's p+ drain in NWS)
PEAKS = {"worst-first": {"core": ((1.2e-3, 2.1), (2.2e-3, 1.8)), "b": ((0.8e-3, 3.71), (1.5e-3, 3.5))},
         "worst-last": {"core": ((1.2e-3, 1.8), (2.2e-3, 2.1)), "b": ((0.8e-3, 3.5), (1.5e-3, 3.71))}}
HAND = {"worst-first": {"thin": (2.1, 1.2e-3), "forward": (0.41, 0.8e-3)},
        "worst-last": {"thin": (2.1, 2.2e-3), "forward": (0.41, 1.5e-3)}}
THIN_WORST = ("xdut.X1 drain to bulk", "vss", "xdut.xcore_gw")
FORWARD_WORST = ("xdut.X2 drain b, p+ over n-well nws", "b", "nws")


def pwl(base, peaks):
    """BASE V with a triangle of 0.1 ms either side up to each (time, volts) peak."""
    points = [(0.0, base)]
    for at, value in peaks:
        points += [(at - 1e-4, base), (at, value), (at + 1e-4, base)]
    points.append((clocked.STOP_S, base))
    return " ".join(f"{at:.9g} {value:g}" for at, value in points)


def sources(order, alter=False):
    core, b = pwl(1.0, PEAKS[order]["core"]), pwl(3.0, PEAKS[order]["b"])
    if alter:
        return [f"alter @vcore[pwl] = [ {core} ]", f"alter @vb[pwl] = [ {b} ]"]
    return [f"vcore xdut.xcore_gw 0 pwl({core})", f"vb b 0 pwl({b})"]


def transient(name, stop=clocked.STOP_S, nodes=NODES):
    return [*clocked.save_lines(nodes), f"tran 10u {stop:g} 0 20u", f"write {name}.raw", "destroy all"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both orders, a run cut at 2 ms and a run that saved every node but n1, all in one ngspice process."""
    folder = tmp_path_factory.mktemp("soa_run")
    short = tuple(node for node in NODES if node != "xdut.n1")
    control = [".control", "set num_threads=1",
               *transient("worst-first"),
               *transient("short", stop=2e-3),
               "delete all", *transient("no_n1", nodes=short), "delete all",
               *sources("worst-last", alter=True), *transient("worst-last"),
               "quit", ".endc"]
    decks.run("soa_run.sp", folder, [f".include {NETLIST}", *sources("worst-first"), *control])
    return folder


# the planted run, read from its raw file

@pytest.mark.parametrize("order", HAND)
def test_thin_oxide_of_a_planted_run_against_hand_values(runs, order, figure):
    time, waves = clocked.waves(runs / f"{order}.raw", NODES, 3.6)
    worst = soa.peaks(time, waves, PAIRS)["thin"]
    figure(f"soa planted run {order} thin_oxide_v", worst.value, "V")
    assert worst.value == pytest.approx(HAND[order]["thin"][0], abs=1e-6)
    assert worst.at == pytest.approx(HAND[order]["thin"][1], abs=1e-9)
    assert (worst.what, worst.first, worst.second) == THIN_WORST


@pytest.mark.parametrize("order", HAND)
def test_forward_of_a_planted_run_against_hand_values(runs, order, figure):
    time, waves = clocked.waves(runs / f"{order}.raw", NODES, 3.6)
    worst = soa.peaks(time, waves, PAIRS)["forward"]
    figure(f"soa planted run {order} forward_v", worst.value, "V")
    assert worst.value == pytest.approx(HAND[order]["forward"][0], abs=1e-6)
    assert worst.at == pytest.approx(HAND[order]["forward"][1], abs=1e-9)
    assert (worst.what, worst.first, worst.second) == FORWARD_WORST


def test_run_stopped_short_fails(runs):
    with pytest.raises(cellnet.BenchError, match="stopped at 0.002 s"):
        clocked.waves(runs / "short.raw", NODES, 3.6)


def test_node_missing_from_the_run_fails(runs):
    with pytest.raises(cellnet.BenchError, match=r"v\(xdut.n1\)"):
        clocked.waves(runs / "no_n1.raw", NODES, 3.6)


def test_wrong_supply_fails(runs):
    with pytest.raises(cellnet.BenchError, match="VDD of the run"):
        clocked.waves(runs / "worst-first.raw", NODES, 3.0)


def test_truncated_raw_file_fails(runs, tmp_path):
    whole = (runs / "worst-first.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[:len(whole) * 2 // 3])
    with pytest.raises(cellnet.BenchError):
        clocked.waves(cut, NODES, 3.6)


@pytest.mark.parametrize("damage", ["header", "noise"])
def test_garbled_raw_file_fails(runs, tmp_path, damage):
    whole = (runs / "worst-first.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    if damage == "header":
        garbled.write_bytes(whole.replace(b"No. Points:", b"No. Pts:", 1))
    else:
        garbled.write_bytes(bytes(range(256)) * 64)
    with pytest.raises(cellnet.BenchError):
        clocked.waves(garbled, NODES, 3.6)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(cellnet.BenchError, match="no raw file"):
        clocked.waves(tmp_path / "absent.raw", NODES, 3.6)


# picking the worst over time

TIME = np.linspace(0, clocked.STOP_S, 301)


def quiet_waves():
    levels = {"vdd": 3.6, "vss": 0.0, "nws": 3.3, "a": 1.0, "b": 3.0,
              "xdut.gw": 2.0, "xdut.p0": 3.0, "xdut.xcore_gw": 1.0, "xdut.n1": 0.05}
    return {net: np.full(len(TIME), value) for net, value in levels.items()}


@pytest.mark.parametrize("first, second, at", [(2.3, 2.0, 100), (2.0, 2.3, 200)], ids=["worst-first", "worst-last"])
def test_peaks_take_the_greatest_time_point_of_any_pair(first, second, at):
    waves = quiet_waves()
    waves["xdut.xcore_gw"][100] = first
    waves["xdut.gw"][200] = 3.6 - second
    worst = soa.peaks(TIME, waves, PAIRS)["thin"]
    assert worst.value == pytest.approx(2.3, abs=1e-12)
    assert worst.at == pytest.approx(TIME[at])
    assert worst.what == ("xdut.X1 drain to bulk" if at == 100 else "xdut.X0 drain to gate")


@pytest.mark.parametrize("first, second, at", [(0.5, 0.35, 150), (0.35, 0.5, 250)], ids=["worst-first", "worst-last"])
def test_peaks_take_the_most_forward_junction_at_any_time(first, second, at):
    waves = quiet_waves()
    waves["b"][150] = 3.3 + first
    waves["a"][250] = -second
    worst = soa.peaks(TIME, waves, PAIRS)["forward"]
    assert worst.value == pytest.approx(0.5, abs=1e-12)
    assert worst.at == pytest.approx(TIME[at])
    assert worst.what == ("xdut.X2 drain b, p+ over n-well nws" if at == 150 else "xdut.X3 drain a, n+ under p-well vss")


def test_peaks_of_a_net_missing_from_the_waves_fail():
    waves = quiet_waves()
    del waves["xdut.p0"]
    with pytest.raises(cellnet.BenchError, match="no wave of xdut.p0"):
        soa.peaks(TIME, waves, PAIRS)


# the named cases

NAMED_TOP = {"vdd": "vdd", "vg": "vg", "g34": "xdut.g34", "d2": "xdut.d2", "nws": "xdut.nws", "en": "en"}
EN_RISE = 251


def named_waves():
    waves = {net: np.zeros(len(TIME)) for net in NAMED_TOP.values()}
    waves["vdd"][:] = 3.6
    waves["xdut.nws"][:] = 3.6
    waves["en"][:] = 3.6
    waves["en"][100:EN_RISE] = 0.0
    waves["vg"][:] = 2.5
    waves["xdut.g34"][:] = 1.5
    waves["xdut.d2"][:] = 2.5
    return waves


def test_d2_over_nws_counts_from_en_rise_on():
    waves = named_waves()
    waves["xdut.d2"][EN_RISE - 1] = 4.6
    waves["xdut.d2"][EN_RISE + 3] = 3.9
    case = soa.named_cases(TIME, waves, NAMED_TOP, 3.6, 0)["d2_nws_v"]
    assert case.value == pytest.approx(0.3, abs=1e-12)
    assert case.at == pytest.approx(TIME[EN_RISE + 3])


@pytest.mark.parametrize("net", ["vg", "xdut.g34"])
def test_sg1_drain_takes_the_higher_gate_after_clk_rise(net):
    waves = named_waves()
    early = int(np.searchsorted(TIME, clocked.RISE_S)) - 2
    waves["vg"][early] = 5.0
    waves[net][EN_RISE - 10] = 4.7
    case = soa.named_cases(TIME, waves, NAMED_TOP, 3.6, 1)["sg1_drain_v"]
    assert case.value == pytest.approx(1.1, abs=1e-12)
    assert case.first == net


def test_sg1_drain_is_judged_only_with_pol_1():
    assert "sg1_drain_v" not in soa.named_cases(TIME, named_waves(), NAMED_TOP, 3.6, 0)


def test_en_that_never_rises_again_fails():
    waves = named_waves()
    waves["en"][100:] = 0.0
    with pytest.raises(cellnet.BenchError, match="never rises"):
        soa.named_cases(TIME, waves, NAMED_TOP, 3.6, 0)


# figures over the four runs

def judged(thin, forward):
    """Peaks of the four runs; THIN and FORWARD map a run to its value, the rest 1.0 and -0.1 V."""
    found = {}
    for run in clocked.RUNS:
        found[run] = {"thin_oxide_v": soa.Peak(thin.get(run, 1.0), "thin", "x", "y", 1e-3),
                      "forward_v": soa.Peak(forward.get(run, -0.1), "forward", "x", "y", 1e-3),
                      "d2_nws_v": soa.Peak(-0.2, "d2", "x", "y", 2.1e-3)}
        if run[1]:
            found[run]["sg1_drain_v"] = soa.Peak(0.9, "sg1", "x", "y", 2e-3)
    return found


@pytest.mark.parametrize("pol", [0, 1])
def test_figures_take_the_worse_pol_of_each_supply(pol):
    measured, _ = soa.figures(judged({(3.6, pol): 2.4, (3.6, 1 - pol): 2.2, (3.0, pol): 1.9}, {}))
    assert measured["thin_oxide_v"] == 2.4 and measured["thin_oxide_v_3v0"] == 1.9
    assert measured[f"thin_oxide_v_3v6_pol{1 - pol}"] == 2.2


def test_forward_figures_are_clamped_at_zero():
    measured, _ = soa.figures(judged({}, {(3.0, 1): 0.2}))
    assert measured["forward_v"] == 0.0 and measured["forward_v_3v6_pol0"] == 0.0
    assert measured["forward_v_3v0"] == 0.2
    assert measured["d2_nws_v"] == -0.2 and measured["sg1_drain_v"] == 0.9


def test_log_names_device_pair_and_time_of_each_worst():
    _, log = soa.figures(judged({(3.6, 0): 2.4}, {}))
    assert "worst thin_oxide_v (VDD 3.6 V, POL 0): 2.4000 V, thin, x and y, at 1000.00 us" in log
    assert not any("=" in line for line in log)


# the deck and its cache

def test_deck_runs_every_transient_from_power_up_with_gear():
    text = clocked.deck("title", NETLIST, NETLIST, LINES, NODES)
    assert ".option method=gear" in text.splitlines()
    assert text.count("\ntran ") == 4 and " uic" not in text
    assert "alter @vdd[pwl] = [ 0 0 1e-05 3 ]" in text and "alter vpolshare dc=1" in text


def test_cache_key_follows_the_included_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    shutil.copy(NETLIST, netlist)
    text = clocked.deck("title", NETLIST, netlist, LINES, NODES)
    first = clocked.key(text)
    netlist.write_text(netlist.read_text().replace("w=2 l=1", "w=2 l=2", 1))
    assert clocked.key(text) != first


def test_cache_serves_a_finished_deck_without_ngspice(tmp_path, monkeypatch):
    text = clocked.deck("title", NETLIST, NETLIST, LINES, NODES)
    (tmp_path / clocked.key(text)).mkdir()
    decks.stub_ngspice(tmp_path / "bin", monkeypatch)
    assert clocked.simulate(text, cache=tmp_path) == (tmp_path / clocked.key(text), True)


def test_failed_run_is_not_cached(tmp_path, monkeypatch):
    decks.stub_ngspice(tmp_path / "bin", monkeypatch, "exit 1\n")
    text = clocked.deck("title", NETLIST, NETLIST, LINES, NODES)
    with pytest.raises(cellnet.BenchError):
        clocked.simulate(text, cache=tmp_path / "cache")
    assert not (tmp_path / "cache" / clocked.key(text)).exists()


# the loop current at the end of each extraction phase

PROBES = ("@m.xdut.x1.m[id]", "@m.xdut.x2.m[id]")


def loop_waves(first_end, second_end):
    """Sensor currents of 11 I in all (I = 40 nA) with 1 nA of load, a dead dip mid-run and set phase ends."""
    total = np.full(len(TIME), 11 * 40e-9 + 1e-9)
    total[150] = 0.0
    total[np.searchsorted(TIME, clocked.FALL_S, side="right") - 1] = 11 * first_end + 1e-9
    total[-1] = 11 * second_end + 1e-9
    return {PROBES[0]: -0.75 * total, PROBES[1]: 0.25 * total}


@pytest.mark.parametrize("first_end, second_end", [(19e-9, 41e-9), (41e-9, 19e-9)],
                         ids=["first-phase-least", "second-phase-least"])
def test_loop_current_is_read_at_the_end_of_each_extraction_phase(first_end, second_end):
    currents = soa.loop_currents(TIME, loop_waves(first_end, second_end), PROBES, 11.0)
    assert currents == [pytest.approx(first_end, rel=1e-9), pytest.approx(second_end, rel=1e-9)]
    assert cellnet.loop_figures(currents, 40e-9)["loop_current_ratio"] == pytest.approx(19 / 40)


def test_loop_current_of_a_missing_probe_fails():
    waves = loop_waves(40e-9, 40e-9)
    del waves[PROBES[1]]
    with pytest.raises(cellnet.BenchError, match="no wave of @m.xdut.x2"):
        soa.loop_currents(TIME, waves, PROBES, 11.0)
