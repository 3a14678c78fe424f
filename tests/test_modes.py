import math
from dataclasses import replace
from pathlib import Path

import pandas as pd
import pytest

from gable_bias import design, kit, modes, netlist, spice, xschem
from gable_bias.sbcs import SizingError

DESIGN = Path("design/vth_extractor.toml")
MODES = Path("cells/modes.spice")
SWITCHES = Path("predictions/vth_extractor.switches.csv")


@pytest.fixture(scope="module")
def cells():
    return netlist.read(MODES, "modes")


def instance(name, group, nodes):
    return f"x{name} {nodes} {group.model} W={group.w:g} L={group.l:g}"


def inner(name, group):
    return f"@m.x{name}.m{group.model}"


# SN's drop

def sn_drop_op(folder, switch, current, corner, temp, vdd):
    """V(VDD) - V(NWS) of the drawn SN, every unit in parallel, with CURRENT drawn out of NWS."""
    units = [instance(f"sn{index}", switch, "NWS 0 VDD VDD") for index in range(switch.units)]
    text = "\n".join([f"drawn SN at {corner}, {temp} C", f".lib {kit.model_library()} {corner}", f".temp {temp}",
                      f"vdd VDD 0 {vdd}", f"iload NWS 0 {current:g}", *units,
                      ".control", "set num_threads=1", "op", "let drop = v(VDD) - v(NWS)", "print drop", ".endc",
                      ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sn.sp").write_text(text)
    return spice.figures(spice.batch(folder, "sn.sp", "sn.log"))["drop"]


def test_sn_drop_against_an_op_of_the_drawn_switch(tmp_path, cells, drawn, figure):
    share = modes.loop_share(drawn)
    current = 53e-9
    tool = modes.nws_drop(cells["SN"], share, current, "ss", 100, modes.DROP_VDD)
    measured = sn_drop_op(tmp_path, cells["SN"], share * current, "ss", 100, modes.DROP_VDD)
    figure("SN drop at 11 x 53 nA, ss, 100 C, 3.0 V, tool", tool * 1e3, "mV")
    figure("SN drop at 11 x 53 nA, ss, 100 C, 3.0 V, .op of the drawn switch", measured * 1e3, "mV")
    assert share == pytest.approx(11.0)
    assert tool == pytest.approx(measured, rel=0.1)


def test_committed_sn_meets_its_drop(committed):
    target = design.load(DESIGN)["nws_switch"]["drop_mv"]
    assert committed.notes["sn_drop_mv"] <= target
    assert committed.modes["SN"].model == "sky130_fd_pr__pfet_g5v0d10v5"


def test_sn_width_scales_its_conductance(cells):
    one = modes.on_conductance(cells["SN"], 3.0, "tt", 27)
    two = modes.on_conductance(replace(cells["SN"], units=2 * cells["SN"].units), 3.0, "tt", 27)
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_sn_gate_drive_past_its_sweep_refused(cells):
    with pytest.raises(SizingError, match="outside its sweep"):
        modes.on_conductance(cells["SN"], 5.0, "tt", 27)


# transmission gate overdrive

def overdrive_op(folder, cells, rows):
    """|VGS| - |VTH| of each closed half from the kit model's own threshold, at the node voltage of its row."""
    lines, control, names = [], [], []
    first = rows.iloc[0]
    for index, row in rows.reset_index(drop=True).iterrows():
        group = cells[f"{row['switch']}{row['half'][0].upper()}"]
        node = f"n{index}"
        gate, bulk = ("VDD", "0") if row["half"] == "nfet" else ("0", "VDD")
        lines += [f"v{node} {node} 0 {row['node_v']:.6g}", instance(node, group, f"{node} {gate} {node} {bulk}")]
        probe = inner(node, group)
        control.append(f"let od_{index} = abs({probe}[vgs]) - abs({probe}[vth])")
        names.append(f"od_{index}")
    text = "\n".join([f"closed halves at {first['corner']}, {first['temp']:g} C",
                      f".lib {kit.model_library()} {first['corner']}", f".temp {first['temp']:g}",
                      f"vdd VDD 0 {first['vdd']:g}", *lines, ".control", "set num_threads=1", "op", *control,
                      f"print {' '.join(names)}", ".endc", ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "halves.sp").write_text(text)
    found = spice.figures(spice.batch(folder, "halves.sp", "halves.log"))
    return [found[name] * 1e3 for name in names]


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_overdrive_of_each_half_against_an_op(tmp_path, cells, corner, figure):
    table = pd.read_csv(SWITCHES, comment="#")
    rows = table[table["corner"] == corner]
    assert len(rows) == 4
    measured = overdrive_op(tmp_path, cells, rows)
    for (_, row), value in zip(rows.iterrows(), measured):
        figure(f"{row['switch']} {row['half']} overdrive at {corner}, tool against the model's vth",
               row["overdrive_mv"] - value, "mV")
        assert row["overdrive_mv"] == pytest.approx(value, abs=100.0)
        assert math.copysign(1, row["overdrive_mv"]) == math.copysign(1, value)


def half(switch, polarity, overdrive_v, temp=-40.0):
    return modes.Half("ss", temp, 3.0, -0.4, switch, polarity, 1.2, 1.2 + overdrive_v, 0.0, 1.2)


@pytest.mark.parametrize("order", ["better-first", "better-last"])
@pytest.mark.parametrize("better_v, fails", [(0.199, True), (0.201, False)], ids=["just-below", "just-above"])
def test_judge_takes_the_better_half_of_each_gate(order, better_v, fails):
    rows = [half("SD4", "n", better_v), half("SD4", "p", -0.4)]
    if order == "better-last":
        rows.reverse()
    rows += [half("SD2", "n", 0.5), half("SD2", "p", -0.1)]
    failures = modes.judge_overdrive(rows, 200)
    assert bool(failures) == fails
    if fails:
        assert len(failures) == 1 and failures[0].startswith("SD4 ") and "(nfet)" in failures[0]


def test_judge_refuses_a_half_that_is_not_a_number():
    with pytest.raises(SizingError, match="overdrive"):
        modes.judge_overdrive([half("SD2", "n", float("nan"))], 200)
    with pytest.raises(SizingError, match="no transmission gate"):
        modes.judge_overdrive([], 200)


def test_committed_gates_have_a_half_with_overdrive():
    table = pd.read_csv(SWITCHES, comment="#")
    least = design.load(DESIGN)["transmission"]["min_overdrive_mv"]
    assert len(table) == 8
    assert (table.groupby(["switch", "corner"])["overdrive_mv"].max() >= least).all()


# design file

@pytest.mark.parametrize("table, key, value, message", [
    ("tie", "p_device", "sky130_fd_pr__pfet_01v8", "g5v0d10v5"),
    ("hold", "n_device", "sky130_fd_pr__pfet_g5v0d10v5", "not an nfet"),
    ("cut", "device", "sky130_fd_pr__pfet_01v8", "g5v0d10v5"),
    ("nws_switch", "drop_mv", 0, "above 0"),
    ("transmission", "min_overdrive_mv", -5, "above 0")])
def test_design_switch_field_refused(tmp_path, table, key, value, message):
    text = DESIGN.read_text()
    old = f"{key} = "
    start = text.index(f"[{table}]")
    line_start = text.index(old, start)
    line_end = text.index("\n", line_start)
    rendered = f'"{value}"' if isinstance(value, str) else str(value)
    path = tmp_path / "vth_extractor.toml"
    path.write_text(text[:line_start] + f"{key} = {rendered}" + text[line_end:])
    with pytest.raises(design.DesignError, match=message):
        design.load(path)


def test_design_without_a_switch_table_refused(tmp_path):
    text = DESIGN.read_text()
    path = tmp_path / "vth_extractor.toml"
    path.write_text(text.replace("[tie]", "[tied]"))
    with pytest.raises(design.DesignError, match=r"no \[tie\] table"):
        design.load(path)


# netlists

def test_modes_netlist_reads_back_with_its_nets(cells):
    assert set(cells) == {"SN", "SNL", "SD2N", "SD2P", "SD4N", "SD4P", "STVXN", "STVXP", "STVRN", "STVRP",
                          "STD2N", "STD2P", "STD4N", "STD4P", "SG0G12", "SG1G12", "SG0G34", "SG1G34", "SG1CN", "SG1CP"}
    assert (cells["SG1G34"].g, cells["SG1CN"].d, cells["SG1CN"].s) == ("SG1G", "SG1G", "T1B")
    assert (cells["SN"].d, cells["SN"].g, cells["SN"].s, cells["SN"].b) == ("NWS", "SNB", "VDD", "VDD")
    assert (cells["SNL"].d, cells["SNL"].g, cells["SNL"].s) == ("NWS", "NL", "VSS")
    assert all(group.model.endswith("g5v0d10v5") for group in cells.values())


def test_top_netlist_holds_the_three_cells_and_five_pins(tmp_path):
    drawn = xschem.netlist("xschem/vth_extractor.sch", tmp_path / "vth_extractor.spice")
    ports, parts = netlist.devices(drawn, netlist.TOP)
    assert ports == ("VDD", "VSS", "CLK", "POL", "VG") == netlist.PORTS[netlist.TOP]
    assert [(name, model, nets) for name, (model, _, _, nets) in parts.items()] == [
        ("XCORE", "sbcs", netlist.PORTS["sbcs"]), ("XMODES", "modes", netlist.PORTS["modes"]),
        ("XCLOCK", "clock", netlist.PORTS["clock"])]
    assert "*.PININFO VDD:B VSS:B CLK:I POL:I VG:B" in drawn.read_text().splitlines()
    assert not set(netlist.CONTROLS) & set(ports)
