import numpy as np
import pytest

import hazards

THIN_V = 1.95
FORWARD_V = 0.3
DRAINS = ["xcore.n2", "xcore.n4", "xcore.n7"]
PARKED = ["xcore.n2", "xcore.n4", "xcore.n7", "xcore.n8",
          *(f"xcore.{name}_{index}" for name, count in hazards.STACKS.items() for index in range(1, count + 1))]
FORMS = {"c4ca55a": hazards.OLD, "committed": hazards.CELLS}
RUNS = {}


def waves(form, corner, temp, supply, pol):
    key = (form, corner, temp, supply, pol)
    if key not in RUNS:
        RUNS[key] = hazards.run(FORMS[form], corner, temp, supply, pol)
    return RUNS[key]


def r36(form):
    """The 1.8 V sinks' drains over power-up and the restart, ff 100 C 3.6 V, POL = 0."""
    time, found = waves(form, "ff", 100, 3.6, 0)
    return max(hazards.extreme(time, found, DRAINS, window)[0] for window in ("powerup", "restart"))


def r37(form):
    """The sensor gates over VDD as NWS returns, POL = 1."""
    time, found = waves(form, "ff", 100, 3.6, 1)
    found = {"g12": hazards.over(found, "vg", "vdd"), "g34": hazards.over(found, "g34", "vdd")}
    return hazards.extreme(time, found, ["g12", "g34"], "return")[0]


def r38(form):
    """The sensors' inner series nodes over NWS through PGI irradiation."""
    time, found = waves(form, "ff", 100, 3.6, 1)
    found = {"m3": hazards.over(found, "xcore.m3_1", "nws"), "m4": hazards.over(found, "xcore.m4_1", "nws")}
    return hazards.extreme(time, found, ["m3", "m4"], "irradiation")[0]


def r39(form):
    """Parked and inner nodes of the 1.8 V and bias stacks under VSS at EN's fall, both polarities."""
    least = []
    for corner, temp, supply, pol in (("ff", 100, 3.6, 0), ("ss", -40, 3.0, 1)):
        time, found = waves(form, corner, temp, supply, pol)
        least.append(min(hazards.extreme(time, found, PARKED, window, sign=-1)[0]
                         for window in ("fall", "irradiation")))
    return min(least)


def test_r36_the_old_sinks_are_overstressed_and_the_committed_ones_are_not(figure):
    old, new = r36("c4ca55a"), r36("committed")
    figure("R36 cut, c4ca55a, greatest sink drain", old, "V")
    figure("R36 cut, committed, greatest sink drain", new, "V")
    assert old > THIN_V and new <= THIN_V


def test_r37_the_old_hold_lets_the_gates_over_vdd_and_the_committed_one_does_not(figure):
    old, new = r37("c4ca55a"), r37("committed")
    figure("R37 cut, c4ca55a, gate over VDD", old, "V")
    figure("R37 cut, committed, gate over VDD", new, "V")
    assert old > FORWARD_V and new <= FORWARD_V


def test_r38_the_old_inner_sensor_nodes_float_over_nws_and_the_committed_ones_are_tied(figure):
    old, new = r38("c4ca55a"), r38("committed")
    figure("R38 cut, c4ca55a, inner sensor node over NWS", old, "V")
    figure("R38 cut, committed, inner sensor node over NWS", new, "V")
    assert old > FORWARD_V and new <= FORWARD_V


def test_r39_the_old_parks_leave_nodes_under_vss_and_the_committed_ones_do_not(figure):
    old, new = r39("c4ca55a"), r39("committed")
    figure("R39 cut, c4ca55a, least parked node", old, "V")
    figure("R39 cut, committed, least parked node", new, "V")
    assert old < -FORWARD_V and new >= -FORWARD_V


def test_extreme_picks_the_worst_node_in_either_order():
    time = np.linspace(0, 500, 501)
    low = np.where(time == 300, 1.0, 0.0)
    high = np.where(time == 320, 2.0, 0.0)
    assert hazards.extreme(time, {"a": low, "b": high}, ["a", "b"], "irradiation") == (2.0, "b", 320.0)
    assert hazards.extreme(time, {"a": high, "b": low}, ["a", "b"], "irradiation") == (2.0, "a", 320.0)


def test_extreme_reads_only_its_window_and_the_least_with_sign():
    time = np.linspace(0, 500, 501)
    wave = np.where(time == 100, -5.0, 0.0) + np.where(time == 300, -0.5, 0.0)
    assert hazards.extreme(time, {"a": wave}, ["a"], "irradiation", sign=-1)[:2] == (-0.5, "a")


def test_a_node_the_run_lacks_fails():
    with pytest.raises(KeyError):
        hazards.extreme(np.arange(3.0), {"a": np.zeros(3)}, ["b"], "powerup")
