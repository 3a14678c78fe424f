import copy
import itertools

import numpy as np
import pandas as pd
import pytest

from gable_bias import clock, design, netlist, sizing_file

DESIGN = "design/vth_extractor.toml"
SIZING = "design/vth_extractor.sizing.toml"


@pytest.fixture(scope="module")
def table():
    return clock.settings(design.load(DESIGN))


@pytest.fixture(scope="module")
def sized():
    return sizing_file.read(SIZING).clock


def flat_point(current_a=1e-6, charge_per_volt=1e-12, fixed_per_volt=0.0, switch=1.5, vdd=3.0, chain_a=None):
    """A stage with constant currents and a linear gate charge, whose delays a hand can work out."""
    node = np.linspace(0.0, vdd, 301)
    currents = {f"{side}_{role}": np.full_like(node, current_a) for side in "np" for role in ("gap", "bbm")}
    chains = {name: np.full_like(node, chain_a or current_a) for name in currents}
    return clock.Curves(node, currents, switch, charge_per_volt * node, fixed_per_volt * node, chains)


# delays by hand

def test_stage_delays_against_a_hand_calculation(table):
    point = flat_point(current_a=2e-6, charge_per_volt=0.5e-12, fixed_per_volt=0.1e-12, switch=1.2, vdd=3.0)
    fall, rise = clock.stage_delays(point, table, "gap", 4, 3.0)

    # C = 4 * 0.5 pF + 0.1 pF; fall from 3.0 V to 1.2 V, rise from 0 V to 1.2 V, each at 2 uA
    assert fall == pytest.approx(2.1e-12 * 1.8 / 2e-6, rel=1e-6)
    assert rise == pytest.approx(2.1e-12 * 1.2 / 2e-6, rel=1e-6)


def test_stage_delays_take_each_edge_from_its_own_device(table):
    point = flat_point()
    point.currents["n_gap"] = point.currents["n_gap"] * 2
    fall, rise = clock.stage_delays(point, table, "gap", 1, 3.0)
    assert fall == pytest.approx(1e-12 * 1.5 / 2e-6, rel=1e-6)
    assert rise == pytest.approx(1e-12 * 1.5 / 1e-6, rel=1e-6)


def test_stage_delays_refuse_a_falling_charge_or_a_dead_device(table):
    point = flat_point()
    bent = clock.Curves(point.node, point.currents, point.switch, -point.unit_charge, point.fixed_charge,
                        point.chains)
    with pytest.raises(clock.ClockError, match="gate charge does not rise"):
        clock.stage_delays(bent, table, "gap", 1, 3.0)
    dead = copy.deepcopy(point)
    dead.currents["p_bbm"][10] = 0.0
    with pytest.raises(clock.ClockError, match="carries no current"):
        clock.stage_delays(dead, table, "bbm", 1, 3.0)


def test_cap_units_take_the_nearest_count(table):
    point = flat_point()
    one = sum(clock.stage_delays(point, table, "gap", 1, 3.0)) / 2
    assert clock.cap_units(point, table, "gap", 6.4 * one, 3.0) == 6
    assert clock.cap_units(point, table, "gap", 6.6 * one, 3.0) == 7
    with pytest.raises(clock.ClockError, match="64 capacitor units"):
        clock.cap_units(point, table, "gap", 100 * one, 3.0)


@pytest.mark.parametrize("order", ["gap-worse", "bbm-worse"])
def test_switch_share_is_the_worst_edge_against_a_hand_value(table, order):
    # a switch that leaves a chain 2 % (gap) or 5 % (break) of its own current lengthens each edge by 1/(1 - x) - 1
    point = flat_point(current_a=0.98e-6, chain_a=1e-6)
    loss = {"gap": 0.98, "bbm": 0.95} if order == "bbm-worse" else {"gap": 0.95, "bbm": 0.98}
    for side in "np":
        for role, share in loss.items():
            point.currents[f"{side}_{role}"] = point.chains[f"{side}_{role}"] * share
    found = clock.switch_share(point, table, {"gap": 9, "bbm": 3}, 3.0)
    assert found == pytest.approx(100 * (1 / 0.95 - 1), rel=1e-6)


def test_a_switch_just_past_its_share_is_refused(table):
    assert clock.check_switch(clock.SWITCH_SHARE_PCT, table) == clock.SWITCH_SHARE_PCT
    with pytest.raises(clock.ClockError, match=r"0.42/2 um switch lengthens a stage.s edge by 15 %, past 15 %"):
        clock.check_switch(clock.SWITCH_SHARE_PCT + 0.001, table)


# the bounds of the predictions

def frame(**changes):
    row = {"corner": "tt", "temp": 27.0, "vdd": 3.3, "gap_min_us": 2.0, "gap_max_us": 5.0, "bbm_ns": 300.0}
    row.update(changes)
    return pd.DataFrame([row])


@pytest.mark.parametrize("changes, message", [
    ({"gap_min_us": 0.999}, "a gap of 0.999 us, under 1 us"),
    ({"gap_max_us": 20.001}, "a gap of 20 us, past 20 us"),
    ({"bbm_ns": 99.9}, "a break before make of 99.9 ns, under 100 ns"),
], ids=["gap-short", "gap-long", "break-short"])
def test_judge_refuses_a_point_just_past_each_bound(changes, message):
    failures = clock.judge(frame(**changes))
    assert len(failures) == 1 and message in failures[0] and "tt 27 C 3.3 V" in failures[0]


def test_judge_passes_the_bounds_themselves():
    assert clock.judge(frame(gap_min_us=1.0, gap_max_us=20.0, bbm_ns=100.0)) == []


@pytest.mark.parametrize("order", ["worst-first", "worst-last"])
def test_worst_picks_each_extreme_in_either_order(order):
    rows = [{"corner": "ss", "temp": 100.0, "vdd": 3.0, "gap_min_us": 3.0, "gap_max_us": 9.0, "bbm_ns": 500.0},
            {"corner": "ff", "temp": -40.0, "vdd": 3.6, "gap_min_us": 1.5, "gap_max_us": 4.0, "bbm_ns": 150.0}]
    if order == "worst-last":
        rows.reverse()
    found = clock.worst(pd.DataFrame(rows))
    assert found["gap_min_us"] == (1.5, "ff", -40.0, 3.6)
    assert found["gap_max_us"] == (9.0, "ss", 100.0, 3.0)
    assert found["bbm_ns"] == (150.0, "ff", -40.0, 3.6)


# the cell

def test_committed_predictions_hold_every_point():
    predicted = pd.read_csv("predictions/vth_extractor.clock.csv", comment="#")
    assert len(predicted) == 5 * 3 * 3
    assert clock.judge(predicted) == []
    assert (predicted["gap_min_us"] <= predicted[["en_ti_us", "ti_sn_us", "sn_ti_us", "ti_en_us"]].min(axis=1)).all()


def test_sized_cell_has_one_chain_and_capacitor_count_per_role(sized, table):
    for stage, (a, _, role) in clock.STAGES.items():
        assert sized[f"{stage}LN"].levels == table[f"{role}_levels_n"]
        assert sized[f"{stage}LP"].levels == table[f"{role}_levels_p"]
        assert sized[f"{stage}CN"].units == sized[f"{stage}CP"].units

        # only the short switches take the stage's input; the chains are always on
        assert (sized[f"{stage}LN"].g, sized[f"{stage}LP"].g) == ("VDD", "VSS")
        for side in "NP":
            switch, chain = sized[f"{stage}S{side}"], sized[f"{stage}L{side}"]
            assert (switch.g, switch.d, switch.s, switch.levels) == (a, f"{stage}X", chain.d, 1)
            assert (switch.w, switch.l) == (table["switch_w"], table["switch_l"])
    assert sized["DECN"].units != sized["BSCN"].units
    assert all(group.model.endswith("g5v0d10v5") for group in sized.values())


def logic(sized, inputs):
    """Settled levels of every net from the transistors alone, each gate's nets solved by switch paths."""
    levels = dict(inputs, VDD=1, VSS=0)
    nets = {net for group in sized.values() for net in (group.d, group.s, group.g)}
    for _ in range(200):
        changed = False
        for net in nets - set(levels):
            up = path(sized, levels, net, "VDD", set())
            down = path(sized, levels, net, "VSS", set())
            if up != down and up is not None and down is not None:
                value = 1 if up else 0
                if levels.get(net) != value:
                    levels[net] = value
                    changed = True
        if not changed:
            break
    return levels


def path(sized, levels, net, rail, seen):
    """True if a chain of conducting devices joins NET to RAIL, False if none can, None while a gate is unknown."""
    if net == rail:
        return True
    seen = seen | {net}
    unknown = False
    for group in sized.values():
        if group.d == group.s or net not in (group.d, group.s):
            continue
        gate = levels.get(group.g)
        if gate is None:
            unknown = True
            continue
        on = gate == 1 if "nfet" in group.model else gate == 0
        other = group.s if group.d == net else group.d
        if not on or other in seen or other in ("VDD", "VSS") and other != rail:
            continue
        found = path(sized, levels, other, rail, seen)
        if found:
            return True
        unknown = unknown or found is None
    return None if unknown else False


@pytest.mark.parametrize("clk, pol", list(itertools.product((0, 1), (0, 1))))
def test_settled_outputs_match_the_states_of_the_mode_switches(sized, clk, pol):
    # the delay stages are settled, so each delayed net equals its input
    delayed = {"DENB": 1 - clk, "DTI": 1 - clk, "DTIB": clk, "DSNB": (1 - clk) * pol, "DNL": (1 - clk) * pol,
               "DSN2": (1 - clk) * pol}
    levels = logic({name: group for name, group in sized.items() if not name[:2] in clock.STAGES},
                   {"CLK": clk, "POL": pol, **delayed})
    state = "extraction" if clk else ("pgi" if pol else "ngi")
    expected = {"extraction": {"EN": 1, "ENB": 0, "TI": 0, "TIB": 1, "T0": 0, "T1B": 1, "SNB": 0, "NL": 0},
                "ngi": {"EN": 0, "ENB": 1, "TI": 1, "TIB": 0, "T0": 1, "T1B": 1, "SNB": 0, "NL": 0},
                "pgi": {"EN": 0, "ENB": 1, "TI": 1, "TIB": 0, "T0": 0, "T1B": 0, "SNB": 1, "NL": 1}}[state]
    assert {net: levels.get(net) for net in expected} == expected


def test_ports_of_the_tool_netlist_and_the_design_file_refusals(tmp_path):
    assert netlist.PORTS["clock"] == clock.PORTS
    text = open(DESIGN).read().replace("gap_levels_n = 10", "gap_levels_n = 0")
    (tmp_path / "bad.toml").write_text(text)
    with pytest.raises(design.DesignError, match="gap_levels_n must be a whole number"):
        design.load(tmp_path / "bad.toml")
    text = open(DESIGN).read().replace("[clock]", "[clocks]")
    (tmp_path / "none.toml").write_text(text)
    with pytest.raises(design.DesignError, match=r"has no \[clock\] table"):
        design.load(tmp_path / "none.toml")
