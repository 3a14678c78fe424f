import math
import sys
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import soa  # noqa: E402

CELL = cellnet.read_cell(CASES / "soa_cell.spice", "soa_cell")
INSTANCE = ("supply", "ground", "well", "a_in", "b_in")
SUBSTRATE = "VSS"

# soa_deck.sp holds the past state; the inside state moves two sources
PAST = {"vdd": 3.6, "vss": 0.0, "nws": 3.3, "a": 1.0, "b": 3.61,
        "gw": 2.0, "p0": 3.0, "xcore_gw": 1.96, "n1": 0.05}
INSIDE = {**PAST, "xcore_gw": 1.94, "b": 3.59}
HAND = {"past": (PAST, 1.96, 0.31), "inside": (INSIDE, 1.94, 0.29)}
ALTERS = {"vcore": INSIDE["xcore_gw"], "vb": INSIDE["b"]}

THIN_WORST = ("X1", ("drain", "bulk"))
FORWARD_WORST = "X2 drain B, p+ over n-well NWS"


# both states in one ngspice run

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    control = [".control", "set num_threads=1", "set numdgt=12",
               "op", *soa.probe_lines(CELL, INSTANCE, "past", SUBSTRATE),
               *(f"alter {name} dc={value:g}" for name, value in ALTERS.items()),
               "op", *soa.probe_lines(CELL, INSTANCE, "inside", SUBSTRATE),
               ".endc"]
    found = decks.run("soa_deck.sp", tmp_path_factory.mktemp("soa"),
                      [f".include {CASES / 'soa_cell.spice'}", *control])
    return {tag: soa.voltages(found, CELL, INSTANCE, tag, SUBSTRATE) for tag in HAND}


@pytest.mark.parametrize("tag", HAND)
def test_probes_read_every_net_back(measured, tag):
    assert measured[tag] == pytest.approx(HAND[tag][0], abs=1e-6)


@pytest.mark.parametrize("tag", HAND)
def test_thin_oxide_of_the_run_against_hand_values(measured, tag, figure):
    volts, name, pair = soa.thin_oxide(measured[tag], CELL, 2)
    figure(f"soa case {tag} thin_oxide_v", volts, "V")
    assert volts == pytest.approx(HAND[tag][1], abs=1e-3)
    assert (name, pair) == THIN_WORST
    assert (volts > 1.95) == (tag == "past")


@pytest.mark.parametrize("tag", HAND)
def test_forward_of_the_run_against_hand_values(measured, tag, figure):
    volts, junction = soa.forward(measured[tag], CELL, SUBSTRATE)
    figure(f"soa case {tag} forward_v", volts, "V")
    assert volts == pytest.approx(HAND[tag][2], abs=1e-3)
    assert junction == FORWARD_WORST
    assert (volts > 0.3) == (tag == "past")


# picking the worst

QUIET = {"VDD": 3.6, "VSS": 0.0, "NWS": 3.6, "A": 0.2, "B": 0.0,
         "gw": 3.6, "p0": 3.5, "xcore_gw": 0.0, "n1": 0.1}


@pytest.mark.parametrize("gw, xcore_gw, worst", [(2.1, 1.2, ("X0", 1.5)), (2.4, 1.3, ("X1", 1.3))],
                         ids=["worst-first", "worst-last"])
def test_thin_oxide_takes_the_worst_device(gw, xcore_gw, worst):
    volts, name, _ = soa.thin_oxide({**QUIET, "gw": gw, "xcore_gw": xcore_gw}, CELL, 2)
    assert (name, volts) == (worst[0], pytest.approx(worst[1], abs=1e-12))


@pytest.mark.parametrize("p0, a, worst", [(3.8, -0.1, ("X0 source p0, p+ over n-well VDD", 0.2)),
                                          (3.7, -0.25, ("X3 drain A, n+ under p-well VSS", 0.25))],
                         ids=["worst-first", "worst-last"])
def test_forward_takes_the_worst_junction(p0, a, worst):
    volts, junction = soa.forward({**QUIET, "p0": p0, "A": a}, CELL, SUBSTRATE)
    assert (junction, volts) == (worst[0], pytest.approx(worst[1], abs=1e-12))


def test_forward_names_an_n_well_under_the_substrate():
    device = cellnet.Device("X0", "P", "P", "P", "W", "sky130_fd_pr__pfet_01v8", 1, 1)
    cell = cellnet.Cell(("P", "W", "VSS"), (device,))
    assert soa.forward({"P": -0.5, "W": -0.2, "VSS": 0.0}, cell, "VSS") == (
        pytest.approx(0.2, abs=1e-12), "n-well W under substrate VSS")


def test_forward_of_reverse_junctions_is_zero():
    device = cellnet.Device("X0", "D", "D", "S", "VSS", "sky130_fd_pr__nfet_01v8", 1, 1)
    cell = cellnet.Cell(("D", "S", "VSS"), (device,))
    assert soa.forward({"D": 1.0, "S": 0.2, "VSS": 0.0}, cell, "VSS") == (0.0, "X0 source S, n+ under p-well VSS")


# refusals

@pytest.mark.parametrize("voltages", [{net: value for net, value in PAST.items() if net != "xcore_gw"},
                                      {**PAST, "n1": math.nan}, {**PAST, "vdd": None}],
                         ids=["missing", "nan", "none"])
def test_bad_net_voltage_is_refused(voltages):
    with pytest.raises(cellnet.BenchError, match="net"):
        soa.thin_oxide(voltages, CELL, 2)


def test_missing_probe_in_the_run_is_refused():
    found = {soa.vector("past", index): 1.0 for index in range(len(soa.nets(CELL, SUBSTRATE)) - 1)}
    with pytest.raises(cellnet.BenchError, match="printed no soa_past_"):
        soa.voltages(found, CELL, INSTANCE, "past", SUBSTRATE)


def test_netlist_short_of_a_thin_device_is_refused():
    with pytest.raises(cellnet.BenchError, match="2 1.8 V devices"):
        soa.thin_oxide(PAST, CELL, 3)


@pytest.mark.parametrize("expected", [0, 1])
def test_netlist_without_thin_devices_is_refused(expected):
    cell = cellnet.read_cell(CASES / "soa_faults.spice", "thick_only")
    with pytest.raises(cellnet.BenchError, match="0 1.8 V devices"):
        soa.thin_oxide({net: 0.0 for net in soa.nets(cell, SUBSTRATE)}, cell, expected)


@pytest.mark.parametrize("path, cell", [("soa_faults.spice", "cut_line"), ("soa_faults.spice", "unknown_model"),
                                        ("soa_faults.spice", "no_devices"), ("soa_empty.spice", "soa_cell")])
def test_garbled_netlist_is_refused(path, cell):
    with pytest.raises(cellnet.BenchError):
        soa.nets(cellnet.read_cell(CASES / path, cell), SUBSTRATE)


def test_instance_of_the_wrong_width_is_refused():
    with pytest.raises(cellnet.BenchError, match="5 ports"):
        soa.probe_lines(CELL, INSTANCE[:-1], "past", SUBSTRATE)


def test_substrate_outside_the_cell_is_refused():
    with pytest.raises(cellnet.BenchError, match="substrate"):
        soa.nets(CELL, "SUB")


# over a transient

def test_transient_worst_of_a_held_deck_equals_the_hand_values(tmp_path, figure):
    control = [".control", "set num_threads=1", "set numdgt=12", "tran 1u 10u",
               *soa.transient_lines(CELL, INSTANCE, "held", SUBSTRATE, 2), ".endc"]
    found = decks.run("soa_deck.sp", tmp_path, [f".include {CASES / 'soa_cell.spice'}", *control])
    thin, forward = soa.transient_worst(found, CELL, "held", SUBSTRATE, 2)
    figure("soa case past, over a transient, thin_oxide_v", thin[0], "V")
    assert thin[0] == pytest.approx(1.96, abs=1e-3) and thin[1] == "X1 drain to bulk"
    assert forward[0] == pytest.approx(0.31, abs=1e-3) and forward[1] == FORWARD_WORST


def transient_found(values):
    return {soa.vector("t", index): value for index, value in enumerate(values)}


@pytest.mark.parametrize("order", ["worst-first", "worst-last"])
def test_transient_worst_takes_the_greatest_of_each_kind_in_either_order(order):
    pairs = soa.pairs(CELL, SUBSTRATE, 2)
    kinds = [kind for kind, *_ in pairs]
    values = [0.5 if kind == "thin" else -0.2 for kind in kinds]
    thin_at = [index for index, kind in enumerate(kinds) if kind == "thin"]
    forward_at = [index for index, kind in enumerate(kinds) if kind == "forward"]
    pick = 0 if order == "worst-first" else -1
    values[thin_at[pick]] = 1.96
    values[forward_at[pick]] = 0.31
    thin, forward = soa.transient_worst(transient_found(values), CELL, "t", SUBSTRATE, 2)
    assert thin == (1.96, pairs[thin_at[pick]][3])
    assert forward == (0.31, pairs[forward_at[pick]][3])


def test_transient_forward_is_clamped_at_zero():
    kinds = [kind for kind, *_ in soa.pairs(CELL, SUBSTRATE, 2)]
    values = [0.5 if kind == "thin" else -0.2 for kind in kinds]
    assert soa.transient_worst(transient_found(values), CELL, "t", SUBSTRATE, 2)[1][0] == 0.0


def test_transient_missing_vector_fails():
    found = transient_found([0.1] * len(soa.pairs(CELL, SUBSTRATE, 2)))
    del found[soa.vector("t", 1)]
    with pytest.raises(cellnet.BenchError, match="printed no"):
        soa.transient_worst(found, CELL, "t", SUBSTRATE, 2)
