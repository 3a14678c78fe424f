import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from gable_bias import acm, design, extract, kit, modes, sbcs, spice
from gable_bias.sbcs import Group, SizingError

DESIGN = Path("design/vth_extractor.toml")
THICK_N = "sky130_fd_pr__nfet_g5v0d10v5"


def edited_design(tmp_path, old, new):
    text = DESIGN.read_text()
    assert text.count(old) == 1
    path = tmp_path / "vth_extractor.toml"
    path.write_text(text.replace(old, new))
    return path


# oxide thickness from the kit

@pytest.mark.parametrize("device, toxe", [("sky130_fd_pr__nfet_01v8", 4.148e-9), ("sky130_fd_pr__pfet_01v8", 4.23e-9),
                                          (THICK_N, 1.16e-8), ("sky130_fd_pr__pfet_g5v0d10v5", 1.175e-8)])
def test_toxe_of_every_device(device, toxe):
    assert kit.toxe_m(device) == toxe
    assert kit.cox(device) == pytest.approx(3.9 * 8.854e-12 / toxe, rel=1e-12)


def test_cox_of_the_thick_nfet_by_hand():
    assert kit.cox(THICK_N) * 1e3 == pytest.approx(2.9768, abs=1e-4)


def fake_kit(tmp_path, monkeypatch, text):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    folder.mkdir(parents=True)
    (tmp_path / "sky130A" / "libs.tech").mkdir()
    if text is not None:
        (folder / "sky130_fd_pr__nfet_g5v0d10v5__tt.pm3.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize("text, message", [
    (None, "has no model file"),
    ("* no oxide here\n+ vth0 = 0.5\n", "has no toxe"),
    ("+ toxe = {abc+1}\n", "cannot read toxe"),
    ("+ toxe = {1.16e-08+x}\n+ toxe = 1.2e-08\n", "2 values of toxe"),
    ("+ toxe = 1.16e-03\n", "is no oxide thickness"),
], ids=["missing", "none", "garbled", "two-values", "not-a-thickness"])
def test_toxe_refuses_a_missing_or_garbled_model_file(tmp_path, monkeypatch, text, message):
    fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(kit.KitError, match=message):
        kit.toxe_m(THICK_N)


def test_toxe_reads_a_bare_value(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "+ toxe = 1.2e-08\n+ toxe = {1.2e-08+MC*0}\n")
    assert kit.toxe_m(THICK_N) == 1.2e-8


# capacitors on the sink stacks

def test_inversion_charge_by_hand():
    group = Group("MX", "sky130_fd_pr__nfet_01v8", "A", "G", "VSS", "VSS", 3.0, 4.0, levels=3, units=2)
    # 2 x 3 um x 4 um x 8 fF/um2 x 1.4 x 25 mV x (sqrt(1 + 3) - 1)
    assert sbcs.inversion_charge(group, 8e-3, 1.4, 0.025, 3.0) == pytest.approx(6.72e-15, rel=1e-12)


def test_square_side_by_hand():
    assert sbcs.square_side(40e-15, 2.5e-3) == pytest.approx(4.0)
    assert sbcs.square_side(40.5e-15, 2.5e-3) == pytest.approx(4.02)


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, math.nan])
def test_square_side_refuses_no_capacitance(capacitance):
    with pytest.raises(SizingError, match="cannot be drawn"):
        sbcs.square_side(capacitance, 2.5e-3)


def test_committed_sink_capacitors_follow_their_rule(committed):
    groups, notes = committed.groups, committed.notes
    caps = design.load(DESIGN)["caps"]
    phi_t = acm.thermal_voltage(27)
    for name in sbcs.SINKS:
        group = groups[name]
        charge = group.units * group.w * group.l * 1e-12 * kit.cox(group.model) * notes["mirror_n"] * phi_t * (
            math.sqrt(1 + 4) - 1)
        side = math.sqrt(charge / caps["swing_v"] / kit.cox(THICK_N)) * 1e6
        for node in [group.d] + sbcs.inner_nodes(group):
            cap = groups["MCAP" + node.replace("_", "")]
            assert (cap.d, cap.g, cap.s, cap.b) == ("VSS", node, "VSS", "VSS")
            assert cap.w == cap.l == pytest.approx(side, abs=0.006)
    assert groups["MCAPMN41"].w > 2.5 * groups["MCAPM71"].w


def test_committed_bias_capacitors_are_eight_cascode_gates_to_vdd(committed):
    cascode = committed.groups["MCPB"]
    for node in ("PB", "PS"):
        cap = committed.groups[f"MCAP{node}"]
        ratio = cap.w * cap.l * kit.cox(cap.model) / (cascode.w * cascode.l * kit.cox(cascode.model))
        assert ratio == pytest.approx(8.0, abs=0.02)
        assert (cap.model, cap.d, cap.g, cap.s, cap.b) == ("sky130_fd_pr__pfet_g5v0d10v5", "VDD", node, "VDD", "VDD")


# the start-up chain into Y6

def test_chain_levels_at_and_just_past_the_limit():
    currents = {1: 900e-9, 2: 450e-9, 3: 300e-9}
    assert sbcs.chain_levels(currents, 450e-9) == 2
    assert sbcs.chain_levels(currents, 449.9e-9) == 3
    assert sbcs.chain_levels(currents, 1e-6) == 1
    assert sbcs.chain_levels({3: 300e-9, 1: 900e-9, 2: 450e-9}, 449.9e-9) == 3


@pytest.mark.parametrize("currents, message", [({1: 900e-9, 2: 450e-9}, "still carries 450 nA"),
                                               ({1: math.nan, 2: 450e-9}, "carries nan"),
                                               ({1: -1e-6, 2: 450e-9}, "carries -1e-06")],
                         ids=["too-few-levels", "nan", "negative"])
def test_chain_levels_refused(currents, message):
    with pytest.raises(SizingError, match=message):
        sbcs.chain_levels(currents, 440e-9)


@pytest.fixture(scope="module")
def chain():
    return sbcs.chain_currents(design.load(DESIGN), "sky130A")


def test_chain_current_falls_as_one_over_its_levels(chain, figure):
    figure("start-up chain of 4 levels, tt 27 C 3.3 V", chain[4] * 1e9, "nA")
    for count in sbcs.CHAIN_LEVELS:
        assert chain[count] > 0
        assert chain[1] / chain[count] == pytest.approx(count, rel=0.08)


def test_committed_chain_is_the_fewest_levels_under_the_loop_current(chain, committed):
    levels = committed.groups["MSC"].levels
    limit = modes.loop_share(committed.groups) * committed.current
    assert chain[levels] <= limit < chain[levels - 1]
    assert committed.notes["chain_levels"] == levels == 4


def test_chain_run_without_its_figures_refused(tmp_path, monkeypatch):
    (tmp_path / "chain.out").write_text("chain1 = 1e-6\n")
    monkeypatch.setattr(sbcs.spice, "run", lambda deck, name: tmp_path)
    monkeypatch.setattr(sbcs.spice, "remove", lambda folder: None)
    with pytest.raises(SizingError, match="no current for 2 levels"):
        sbcs.chain_currents(design.load(DESIGN), "sky130A")


def test_committed_startup_and_parks(committed):
    groups = committed.groups
    assert (groups["MS"].d, groups["MS"].g, groups["MS"].s, groups["MS"].l) == ("SY6", "SG", "EN", 0.5)
    assert (groups["MSC"].d, groups["MSC"].g, groups["MSC"].s) == ("Y6", "VSS", "SY6")
    assert (groups["MS2"].d, groups["MSV"].d, groups["MSV"].g, groups["MSV"].s) == ("SVBN", "VBN", "VSS", "SVBN")
    assert groups["MSV"].levels == groups["MSC"].levels
    assert "MQVBN" not in groups
    assert (groups["MQY6"].d, groups["MQY6"].g, groups["MQY6"].s) == ("Y6", "ENB", "N8")
    assert (groups["MQY5"].d, groups["MQY5"].g, groups["MQY5"].s) == ("Y5", "EN", "VDD")
    assert all((groups[f"MQ{node}"].w, groups[f"MQ{node}"].l) == (0.42, 0.5)
               for node in sbcs.PARKED_HIGH + sbcs.PARKED_LOW)


def test_committed_ties_on_every_inner_sensor_node(committed):
    groups = committed.groups
    inner = [node for name in sbcs.SENSORS for node in sbcs.inner_nodes(groups[name])]
    assert inner == ["M3_1", "M4_1"]
    for node in inner:
        n, p = groups[f"MT{node.replace('_', '')}N"], groups[f"MT{node.replace('_', '')}P"]
        assert (n.d, n.g, n.s, p.d, p.g, p.s) == (node, "ENB", "NWS", node, "EN", "NWS")


# SG1 and its gate chain

def test_hold_conductance_by_hand():
    # 3.6 V x 1 mS / 2 pF = 1.8 V/ns through 1 pF at 0.3 V
    assert modes.hold_conductance(1e-12, 2e-12, 3.6, 1e-3) == pytest.approx(6e-3, rel=1e-12)
    assert modes.hold_conductance(2e-12, 2e-12, 3.6, 1e-3) == pytest.approx(12e-3, rel=1e-12)


def test_gate_chain_levels_at_and_just_past_the_limit():
    # 25 ns a level against 10 x 0.4 pC / (400 uS x 0.3 V) = 33.3 ns
    assert modes.gate_chain_levels(10e-6, 250e-15, 0.4e-12, 400e-6, 10) == (2, pytest.approx(33.333e-9, rel=1e-4))
    charge = 50e-9 * 400e-6 * 0.3 / 10
    assert modes.gate_chain_levels(10e-6, 250e-15, charge, 400e-6, 10)[0] == 2
    assert modes.gate_chain_levels(10e-6, 250e-15, charge * 1.0001, 400e-6, 10)[0] == 3


@pytest.mark.parametrize("values, message", [((10e-6, 250e-15, 4e-12, 400e-6, 10), "short of"),
                                             ((math.nan, 250e-15, 0.4e-12, 400e-6, 10), "cannot be sized"),
                                             ((10e-6, 250e-15, 0.4e-12, 0.0, 10), "cannot be sized")],
                         ids=["too-few-levels", "nan", "no-ties"])
def test_gate_chain_levels_refused(values, message):
    with pytest.raises(SizingError, match=message):
        modes.gate_chain_levels(*values)


def test_committed_holds_follow_their_rule(committed):
    cells, notes = committed.modes, committed.notes
    hold = design.load(DESIGN)["hold"]
    width = 0.0
    for name, sensors in (("SG1G12", ("M1", "M2")), ("SG1G34", ("M3", "M4"))):
        group = cells[name]
        oxide = modes.oxide_capacitance([committed.groups[s] for s in sensors])
        everything = modes.oxide_capacitance([committed.groups[s] for s in sbcs.SENSORS])
        target = oxide / everything * 3.6 * notes["sn_conductance_us"] / 0.3
        assert notes[f"{name.lower()}_target_us"] == pytest.approx(target, rel=1e-6)
        assert notes[f"{name.lower()}_conductance_us"] >= target
        assert group.w <= hold["max_finger_um"] and group.g == "SG1G"
        width += group.w * group.units
    assert width > 40.0
    for name in ("SG1CN", "SG1CP"):
        assert (cells[name].d, cells[name].s, cells[name].levels) == ("SG1G", "T1B", notes["chain_levels_sg1"])
    assert (cells["SG1CN"].g, cells["SG1CP"].g) == ("VDD", "VSS")


def test_sg1_conductance_against_an_op_of_the_drawn_fingers(tmp_path, committed, figure):
    group = committed.modes["SG1G34"]
    corner, temp = committed.notes["sg1_fastest"].replace(" C", "").split()
    units = [f"xsg{index} D 0 VDD VDD {group.model} W={group.w:g} L={group.l:g}" for index in range(group.units)]
    text = "\n".join([f"drawn SG1G34 at {corner} {temp} C", f".lib {kit.model_library()} {corner}", f".temp {temp}",
                      "vdd VDD 0 3.6", "vd D 0 3.59", *units, ".control", "set num_threads=1", "op",
                      "let siemens = abs(i(vd)) / 0.01", "print siemens", ".endc", ".end", ""])
    (tmp_path / "sg1.sp").write_text(text)
    measured = spice.figures(spice.batch(tmp_path, "sg1.sp", "sg1.log"))["siemens"]
    figure("SG1G34 on-conductance, .op of the drawn fingers", measured * 1e6, "uS")
    figure("SG1G34 on-conductance, tool", committed.notes["sg1g34_conductance_us"], "uS")
    assert committed.notes["sg1g34_conductance_us"] * 1e-6 == pytest.approx(measured, rel=0.1)


# the design file's new tables

@pytest.mark.parametrize("old, new, message", [
    ("swing_v = 0.5", "swing_v = 0", "[caps] swing_v must be a finite number above 0, got 0"),
    ("cascode_ratio = 8\n", "", "[caps] has no cascode_ratio"),
    ('bias_device = "sky130_fd_pr__pfet_g5v0d10v5"', 'bias_device = "sky130_fd_pr__nfet_g5v0d10v5"',
     "[caps] bias_device = 'sky130_fd_pr__nfet_g5v0d10v5': the capacitors of PB and PS"),
    ('[caps]\ndevice = "sky130_fd_pr__nfet_g5v0d10v5"', '[caps]\ndevice = "sky130_fd_pr__pfet_g5v0d10v5"',
     "[caps] device = 'sky130_fd_pr__pfet_g5v0d10v5': the capacitors"),
    ('[caps]\ndevice = "sky130_fd_pr__nfet_g5v0d10v5"', '[caps]\ndevice = "sky130_fd_pr__nfet_01v8"',
     "[caps] device = 'sky130_fd_pr__nfet_01v8': the capacitors"),
    ("chain_margin = 10", "chain_margin = -10", "[hold] chain_margin must be a finite number above 0, got -10"),
    ("switch_l = 0.5", "switch_l = true", "[startup] switch_l must be a finite number above 0, got True"),
    ("switch_l = 0.5", "switch_l = 0.5\nlevels = 1", "[startup] has unknown keys levels"),
    ("swing_v = 0.5", "swing = 0.5", "[caps] has no swing_v"),
], ids=["swing-zero", "no-ratio", "nfet-bias-caps", "pfet-caps", "thin-caps", "margin-negative", "switch-boolean", "unknown-key",
        "misspelt-key"])
def test_design_new_fields_refused(tmp_path, old, new, message):
    path = edited_design(tmp_path, old, new)
    with pytest.raises(design.DesignError, match=f"^{re.escape(f'{path} {message}')}"):
        design.load(path)


def test_design_unknown_key_refused_in_any_table(tmp_path):
    path = edited_design(tmp_path, "J = 8", "J = 8\nj = 9")
    with pytest.raises(design.DesignError, match=r"\[loop\] has unknown keys j"):
        design.load(path)


def test_design_without_a_caps_table_refused(tmp_path):
    path = edited_design(tmp_path, '[caps]\ndevice = "sky130_fd_pr__nfet_g5v0d10v5"\n'
                         'bias_device = "sky130_fd_pr__pfet_g5v0d10v5"\nswing_v = 0.5\ncascode_ratio = 8\n', "")
    with pytest.raises(design.DesignError, match=r"has no \[caps\] table"):
        design.load(path)


def test_sweeps_of_the_thick_devices_reach_the_highest_supply():
    table = extract.sweep(THICK_N, 1.0, 0.5, "tt", 27)
    assert table["vgs"].max() == pytest.approx(3.6, abs=1e-6)
    switch = Group("SN", THICK_N, "A", "G", "VSS", "VSS", 1.0, 0.5)
    assert modes.conductance(switch, table, 3.6, 27) > modes.conductance(switch, table, 3.3, 27)
    with pytest.raises(SizingError, match="outside its sweep"):
        modes.conductance(replace(switch), table, 3.7, 27)


def test_size_hold_at_and_just_past_its_target(monkeypatch):
    hold = design.load(DESIGN)

    def fixed(value):
        return lambda groups, points, vgs, *args, **kwargs: {groups[0].name: {points[0]: value}}

    monkeypatch.setattr(modes, "conductances", fixed(1e-3))
    group, reached = modes.size_hold(hold, "SG1G34", "G34", 1e-3, ("ff", -40))
    assert reached == 1e-3 and group.g == "SG1G"
    monkeypatch.setattr(modes, "conductances", fixed(0.999e-3))
    with pytest.raises(SizingError, match="short of 1 mS|short of 1000 uS"):
        modes.size_hold(hold, "SG1G34", "G34", 1e-3, ("ff", -40))


def test_sensor_charge_by_hand(monkeypatch, committed):
    groups = committed.groups
    found = extract.Parameters("sky130_fd_pr__pfet_g5v0d10v5", 1.0, 1.0, "tt", 27.0, 1.0, 10e-9, 1.5, 20.0)
    monkeypatch.setattr(modes.extract, "extract", lambda *args, **kwargs: found)
    n_ratio, j_ratio, k_ratio = sbcs.loop_ratios(groups)
    phi_t = acm.thermal_voltage(27)
    expected = 0.0
    for name, share in (("M3", j_ratio + k_ratio), ("M4", j_ratio)):
        group = groups[name]
        level = share * 40e-9 / (10e-9 * group.aspect)
        expected += group.levels * group.units * group.w * group.l * 1e-12 * kit.cox(group.model) * 1.5 * phi_t * (
            math.sqrt(1 + level) - 1)
    assert modes.sensor_charge(groups, ("M3", "M4"), 40e-9, "tt", 27) == pytest.approx(expected, rel=1e-12)
    assert modes.sensor_charge(groups, ("M3",), 40e-9, "tt", 27) < expected
