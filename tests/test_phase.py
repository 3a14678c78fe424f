import shutil
import sys
from pathlib import Path

import pytest

from gable_bias import kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import phase  # noqa: E402

TIE_TO_VX = ("XSTVXN_1_1", "XSTVXP_1_1")


def schematic_run(folder, monkeypatch, corner="tt", temp=27, drop=()):
    """The phase bench on the flattened schematic of a copy of cells/, less the device lines named in DROP."""
    library = folder / "cells"
    shutil.copytree(ROOT / "cells", library)
    modes = library / "modes.spice"
    kept = [line for line in modes.read_text().splitlines() if not line.startswith(drop or ("never",))]
    modes.write_text("\n".join(kept) + "\n")
    flat = folder / "flat.spice"
    cellnet.write_cell(cellnet.flatten(library / "vth_extractor.spice", phase.TOP, library), phase.TOP, flat)
    header = folder / "header.spice"
    header.write_text(f".lib {kit.model_library()} {corner}\n.temp {temp}\n")
    for name, value in (("SIGNOFF_NETLIST", flat), ("SIGNOFF_HEADER", header), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_CORNER", corner), ("SIGNOFF_VDD", 3.3), ("SIGNOFF_TEMP", temp)):
        monkeypatch.setenv(name, str(value))
    return phase.measure()


def test_phase_on_the_schematic_meets_every_row(tmp_path, monkeypatch, figure):
    measured = schematic_run(tmp_path, monkeypatch)
    for name in ("vo_error_mv", "idd_ua", "thin_oxide_v", "forward_v", "bias_error_mv", "nws_drop_mv",
                 "loop_current_ratio", "clock_rail_mv"):
        figure(f"phase bench on the schematic, tt 27 C, {name}", measured[name])
    assert measured["vo_error_mv"] <= 25 and measured["bias_error_mv"] <= 10
    assert measured["idd_ua"] <= 2 and measured["thin_oxide_v"] <= 1.95 and measured["forward_v"] <= 0.3
    assert measured["loop_current_ratio"] >= 0.5 and measured["clock_rail_mv"] <= phase.RAIL_V * 1e3
    assert measured["nws_drop_mv"] == pytest.approx(measured["nws_drop_predicted_mv"], rel=0.1)


def test_bias_check_fails_without_the_tie_to_vx(tmp_path, monkeypatch, figure):
    measured = schematic_run(tmp_path, monkeypatch, drop=TIE_TO_VX)
    figure("phase bench without the tie to VX, tt 27 C, bias_error_mv", measured["bias_error_mv"], "mV")
    assert measured["bias_error_mv"] > 10


def test_phase_fails_when_clk_does_not_set_the_state_asked_for(tmp_path, monkeypatch):
    swapped = {**phase.STATES, "extraction": {"CLK": 0, "POL": 0}}
    monkeypatch.setattr(phase, "STATES", swapped)
    with pytest.raises(cellnet.BenchError, match=r"the clock's EN sits at 0\.000 V in the fresh run, not within "
                                                 r"0\.01 V of VDD: CLK = 0, POL = 0 did not settle"):
        schematic_run(tmp_path, monkeypatch)


# the clock's outputs against the state asked for

def clock_found(tag, state, supply, off=None):
    found = {phase.clock_name(net, tag): level * supply for net, level in phase.CLOCK_OUTPUTS[state].items()}
    for net, departure in (off or {}).items():
        found[phase.clock_name(net, tag)] += departure
    return found


@pytest.mark.parametrize("state", sorted(phase.CLOCK_OUTPUTS))
@pytest.mark.parametrize("net", ["EN", "TI", "SNB", "NL"])
@pytest.mark.parametrize("sense", [1, -1], ids=["above", "below"])
def test_clock_output_just_past_its_rail_fails(state, net, sense):
    level = phase.CLOCK_OUTPUTS[state][net]
    inside = clock_found("x", state, 3.6, {net: sense * 0.0099})
    assert phase.clock_departure(inside, "x", state, 3.6) == pytest.approx(0.0099, abs=1e-9)
    past = clock_found("x", state, 3.6, {net: sense * 0.0101})
    rail = "VDD" if level else "VSS"
    with pytest.raises(cellnet.BenchError, match=f"the clock's {net} sits at .* in the x run, not within 0.01 V "
                                                 f"of {rail}"):
        phase.clock_departure(past, "x", state, 3.6)


@pytest.mark.parametrize("first, second", [(0.002, 0.005), (0.005, 0.002)], ids=["worst-last", "worst-first"])
def test_clock_departure_takes_the_greater_of_two_outputs(first, second):
    found = clock_found("x", "pgi", 3.0, {"EN": first, "NL": -second})
    assert phase.clock_departure(found, "x", "pgi", 3.0) == pytest.approx(max(first, second), abs=1e-9)


def test_clock_output_in_the_state_of_the_other_polarity_fails():
    found = clock_found("x", "ngi", 3.6)
    with pytest.raises(cellnet.BenchError, match="the clock's SNB sits at 0.000 V .* did not settle the clock in "
                                                 "the pgi state"):
        phase.clock_departure(found, "x", "pgi", 3.6)


@pytest.mark.parametrize("value", [None, "nan", float("inf")], ids=["missing", "garbled", "infinite"])
def test_clock_output_missing_or_garbled_fails(value):
    found = clock_found("x", "extraction", 3.3)
    if value is None:
        del found[phase.clock_name("TI", "x")]
    else:
        found[phase.clock_name("TI", "x")] = value
    with pytest.raises(cellnet.BenchError, match="clock_ti_x"):
        phase.clock_departure(found, "x", "extraction", 3.3)


def bias_found(tag, gate, ties):
    found = {f"g12_{tag}": gate, f"g34_{tag}": gate}
    found.update({f"{net}_{tag}": value for net, value in zip(phase.BIAS_NETS, ties)})
    return found


@pytest.mark.parametrize("state, gate", [("ngi", -3.6), ("pgi", 3.6)])
@pytest.mark.parametrize("tie_v, error_mv", [(0.0101, 10.1), (-0.0099, 9.9)], ids=["just-past", "just-inside"])
@pytest.mark.parametrize("where", [0, 3], ids=["first-tie", "last-tie"])
def test_bias_error_takes_the_worst_tie_in_either_place(state, gate, tie_v, error_mv, where):
    ties = [0.001, 0.002, 0.001, 0.002]
    ties[where] = tie_v
    found = bias_found("x", gate, ties)
    assert phase.bias_error_mv(found, "x", state, 3.6) == pytest.approx(error_mv, abs=1e-9)


def test_bias_error_sees_a_gate_held_the_wrong_way():
    found = bias_found("x", -3.6, [0.0] * 4)
    assert phase.bias_error_mv(found, "x", "pgi", 3.6) == pytest.approx(7200.0)
    found["g34_x"] = -3.589
    assert phase.bias_error_mv(found, "x", "ngi", 3.6) == pytest.approx(11.0, abs=1e-9)


def test_bias_error_of_a_missing_node_fails():
    found = bias_found("x", -3.6, [0.0] * 4)
    del found["vr_x"]
    with pytest.raises(KeyError):
        phase.bias_error_mv(found, "x", "ngi", 3.6)


def test_flatten_names_inner_nets_as_magic_does(tmp_path):
    cell = cellnet.flatten(ROOT / "cells" / "vth_extractor.spice", phase.TOP)
    nets = {node for item in cell.devices for node in (item.d, item.g, item.s, item.b)}
    assert {"xcore_gw", "xcore_sg", "xclock_dti", "NWS", "VX", "G34", "EN", "TI"} <= nets
    parts = [cellnet.read_cell(ROOT / "cells" / f"{name}.spice", name) for name in ("sbcs", "modes", "clock")]
    assert len(cell.devices) == sum(len(part.devices) for part in parts)


def test_flatten_refuses_an_instance_of_the_wrong_width(tmp_path):
    text = (ROOT / "cells" / "vth_extractor.spice").read_text().replace(" ENB sbcs", " sbcs")
    (tmp_path / "top.spice").write_text(text)
    with pytest.raises(cellnet.BenchError, match="gives 10 nodes to sbcs"):
        cellnet.flatten(tmp_path / "top.spice", phase.TOP)
