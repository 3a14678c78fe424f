import math

import numpy as np
import pytest

import sizings
from gable_bias import acm, calibrate, check, design, extract, kit, netlist, sbcs, scm
from gable_bias.sbcs import SENSOR

ISH = 32e-9
DESIGN = "design/vth_extractor.toml"
NETLIST = "cells/sbcs.spice"
SIZING = "design/vth_extractor.sizing.toml"


def plateau_sweep(spread, step=0.001):
    """gm/ID rises by `spread` in every 60 mV up to 0.4 V, drops 10% at once, then falls as in strong inversion."""
    vgs = np.round(np.arange(0.0, 1.6 + step / 2, step), 7)
    rate = math.log(1.0 + spread) / 0.060
    top = 20.0 * math.exp(rate * 0.4)
    ratio = np.where(vgs <= 0.4, 20.0 * np.exp(rate * vgs), 0.9 * top / (1.0 + ((vgs - 0.4) / 0.25) ** 2))
    log_id = np.concatenate([[0.0], np.cumsum((ratio[1:] + ratio[:-1]) / 2 * np.diff(vgs))])
    return vgs, 1e-12 * np.exp(log_id)


# ---- plateau flatness, 2% over 60 mV ----

def test_plateau_with_spread_1_9_percent_passes():
    vgs, current = plateau_sweep(0.019)
    vth, ish, n, gmid_max = extract.parameters_from_sweep(vgs, current, 10, 10, 27)
    assert 0.4 < vth < 0.8


def test_plateau_with_spread_2_1_percent_refused():
    vgs, current = plateau_sweep(0.021)
    with pytest.raises(extract.ExtractionError, match=r"best spread 2\.1%"):
        extract.parameters_from_sweep(vgs, current, 10, 10, 27)


def test_half_mv_sweep_judges_flatness_over_60_mv():
    # 3% in 60 mV is 1.5% in 30 mV: a window counted in points of 1 mV would take it
    vgs, current = plateau_sweep(0.03, step=0.0005)
    with pytest.raises(extract.ExtractionError, match="no weak-inversion plateau"):
        extract.parameters_from_sweep(vgs, current, 10, 10, 27)


@pytest.mark.parametrize("first, second", [(20.0, 21.0), (21.0, 20.0)], ids=["higher-last", "higher-first"])
def test_plateau_takes_the_higher_of_two_flat_windows(first, second):
    ratio = np.concatenate([np.full(100, first), np.full(50, 5.0), np.full(100, second), np.full(50, 5.0)])
    mean, end = extract.plateau(np.arange(len(ratio)) * 0.001, ratio)
    assert mean == 21.0
    assert ratio[end] == ratio[end - 60] == 21.0


@pytest.mark.parametrize("spike, refused", [(0.019, False), (0.021, True)])
def test_plateau_must_reach_the_greatest_gm_id_within_2_percent(spike, refused):
    ratio = np.concatenate([np.full(100, 20.0), np.full(20, 5.0), [20.0 * (1 + spike)], np.full(20, 5.0)])
    vgs = np.arange(len(ratio)) * 0.001
    if refused:
        with pytest.raises(extract.ExtractionError, match="below the sweep's greatest gm/ID"):
            extract.plateau(vgs, ratio)
    else:
        assert extract.plateau(vgs, ratio)[0] == 20.0


def test_sweep_of_61_points_reaches_the_plateau_and_60_does_not():
    vgs = np.arange(61) * 0.001
    current = 1e-12 * np.exp(20.0 * vgs)
    with pytest.raises(extract.ExtractionError, match="never falls to k_gm"):
        extract.parameters_from_sweep(vgs, current, 10, 10, 27)
    with pytest.raises(extract.ExtractionError, match="shorter than the plateau window"):
        extract.parameters_from_sweep(vgs[:60], current[:60], 10, 10, 27)


# ---- sweep steps of 1 mV ----

def test_sweep_steps_of_1_0_mv_pass():
    vgs, current = plateau_sweep(0.01, step=0.001)
    extract.parameters_from_sweep(vgs, current, 10, 10, 27)


def test_sweep_steps_of_1_1_mv_refused():
    vgs, current = plateau_sweep(0.01, step=0.0011)
    with pytest.raises(extract.ExtractionError, match="at most 1 mV"):
        extract.parameters_from_sweep(vgs, current, 10, 10, 27)


def test_falling_sweep_refused():
    vgs, current = plateau_sweep(0.01)
    with pytest.raises(extract.ExtractionError, match="must rise"):
        extract.parameters_from_sweep(vgs[::-1], current[::-1], 10, 10, 27)


def test_zero_current_refused():
    vgs, current = plateau_sweep(0.01)
    current[10] = 0.0
    with pytest.raises(extract.ExtractionError, match="non-positive current"):
        extract.parameters_from_sweep(vgs, current, 10, 10, 27)


def test_sweep_cache_tells_widths_0_01_um_apart(tmp_path):
    # widths on the 0.01 um grid past 100 um
    extract.sweep(SENSOR, 123.45, 10, "tt", 27, cache=tmp_path)
    extract.sweep(SENSOR, 123.46, 10, "tt", 27, cache=tmp_path)
    assert len(list(tmp_path.glob("*.npz"))) == 2


# ---- check's 25 mV, on the UICM figure and on the ideal-sink figure ----

def fake_figures(monkeypatch, uicm_mv, ideal_sink_mv):
    """Every point at VTH = 1 V, with its VO - VTH by the UICM and by the ideal-sink run taken in turn."""
    uicm, ideal_sink = iter(uicm_mv), iter(ideal_sink_mv)
    parameters = extract.Parameters(SENSOR, 19.17, 15.33, "tt", 27, 1.0, ISH, 1.78, 21.7)

    def solve(groups, ish, n, vth, phi_t, k=1.0, wilson=None, offset=0.0):
        return sbcs.OperatingPoint(ish, 3.0, 1.0, 70.0, 50.1, -0.04, vth + next(uicm) * 1e-3, 0.5, 0.1)
    monkeypatch.setattr(extract, "extract_many", lambda requests, *args, **kwargs: [parameters for _ in requests])
    monkeypatch.setattr(sbcs, "solve", solve)
    monkeypatch.setattr(calibrate, "crossings", lambda groups, current, jobs, *args, **kwargs:
                        [{"vo": 1.0 + next(ideal_sink) * 1e-3, "current": 5e-8} for _ in jobs])


@pytest.mark.parametrize("model", ["uicm", "ideal-sink"])
@pytest.mark.parametrize("error_mv, fails", [(24.9, False), (-24.9, False), (25.1, True), (-25.1, True)])
def test_check_limit_25_mv(monkeypatch, model, error_mv, fails):
    assert check.LIMIT_MV == 25.0
    figures = {"uicm": [0.0], "ideal-sink": [0.0]}
    figures[model] = [error_mv]
    fake_figures(monkeypatch, figures["uicm"], figures["ideal-sink"])
    rows, failures = check.run(NETLIST, SIZING, corners=("tt",), temps=(27,))
    assert dict(rows[0].figures())[model] == pytest.approx(error_mv)
    assert failures == ([f"tt, 27 C: VO - VTH by the {model} is {error_mv:+.2f} mV, past 25 mV"] if fails else [])


@pytest.mark.parametrize("model", ["uicm", "ideal-sink"])
@pytest.mark.parametrize("errors_mv, failing", [((24.9, 25.1), "ss, 27 C"), ((25.1, 24.9), "tt, 27 C")])
def test_check_names_the_failing_point_in_either_order(monkeypatch, model, errors_mv, failing):
    figures = {"uicm": (0.0, 0.0), "ideal-sink": (0.0, 0.0)}
    figures[model] = errors_mv
    fake_figures(monkeypatch, figures["uicm"], figures["ideal-sink"])
    _, failures = check.run(NETLIST, SIZING, corners=("tt", "ss"), temps=(27,))
    assert len(failures) == 1 and failures[0].startswith(failing)
    assert f"by the {model} is +25.10 mV" in failures[0]


# ---- first crossing: calibrate.crossing and sbcs.solve ----

@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["rising-first", "falling-first"])
def test_crossing_takes_the_first_of_two(monkeypatch, tmp_path, committed, sign):
    current = np.linspace(4e-9, 400e-9, 1001)
    low, high = 50e-9, 200e-9
    vdd = np.full_like(current, 3.3)
    t = {"v(vdd)": vdd, "v(vx)": vdd - 0.05 - sign * (current - low) * (current - high) * 1e12,
         "v(vr)": vdd - 0.05, "v(vg)": vdd - 1.0 - current * 1e6, "v(g34)": vdd - 1.4, "i(vsense)": current}
    monkeypatch.setattr(calibrate, "traces", lambda groups, current, jobs, *args, **kwargs: [t for _ in jobs])
    cross = calibrate.crossing(committed.groups, 40e-9, "tt", 27)
    assert cross["current"] == pytest.approx(low, rel=1e-3)
    assert cross["vo"] == pytest.approx(1.0 + low * 1e6, rel=1e-6)


def two_root_levels(sign, roots):
    def levels(current, ish, s_odd, s_even, ratio, tap=1.0):
        vx = sign * math.prod(math.log(current / r) for r in roots) if ratio == 1 else 0.0
        return scm.Levels(3.0, 1.0, 3.0, vx)
    return levels


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["rising-first", "falling-first"])
def test_solve_takes_the_first_of_two_operating_points(monkeypatch, sign):
    monkeypatch.setattr(scm, "levels", two_root_levels(sign, (0.5 * ISH, 20 * ISH)))
    op = sbcs.solve(sizings.design_point(ISH), ISH, 1.3, 1.0, acm.thermal_voltage(27))
    assert op.current == pytest.approx(0.5 * ISH, rel=1e-9)


@pytest.mark.parametrize("root, found", [(1.1e-4, True), (0.9e-4, False), (0.9e4, True), (1.1e4, False)])
def test_solve_searches_1e_minus_4_to_1e4_ish(monkeypatch, root, found):
    monkeypatch.setattr(scm, "levels", two_root_levels(1.0, (root * ISH,)))
    groups = sizings.design_point(ISH)
    if found:
        assert sbcs.solve(groups, ISH, 1.3, 1.0, acm.thermal_voltage(27)).current == pytest.approx(root * ISH)
    else:
        with pytest.raises(sbcs.SizingError, match="no nonzero operating point"):
            sbcs.solve(groups, ISH, 1.3, 1.0, acm.thermal_voltage(27))


# ---- calibration bracket k in [0.7, 1.8] ----

@pytest.mark.parametrize("k_true, found", [(0.71, True), (0.69, False), (1.79, True), (1.81, False)])
def test_find_k_bracket(monkeypatch, committed, k_true, found):
    monkeypatch.setattr(calibrate, "crossing", lambda groups, current, corner, temp, k_scale, kit_name:
                        {"vo": 1.0 + 0.1 * (k_scale - k_true)})
    if found:
        assert calibrate.find_k(committed.groups, 40e-9, 1.0, "tt", 27) == pytest.approx(k_true, abs=2e-4)
    else:
        with pytest.raises(calibrate.CalibrationError, match="keeps one sign"):
            calibrate.find_k(committed.groups, 40e-9, 1.0, "tt", 27)


# ---- sizing limits: model-bin length, finger width, design ratios ----

@pytest.mark.parametrize("length, levels", [(19.99, 1), (20.01, 2)])
def test_split_stacks_past_the_model_bin_length(length, levels):
    group = sbcs.split("M", SENSOR, ("D", "G", "S", "B"), 1.0, length ** 2)
    assert group.levels == levels and group.l <= kit.LMAX_UM
    assert group.levels * group.l == pytest.approx(length, abs=0.01)


@pytest.mark.parametrize("width, units", [(25.0, 1), (25.01, 2)])
def test_split_fingers_past_the_widest_finger(width, units):
    group = sbcs.split("M", SENSOR, ("D", "G", "S", "B"), width / 10.0, width * 10.0, max_finger=25.0)
    assert group.units == units and group.w <= 25.0


@pytest.mark.parametrize("old, new, refused", [
    ("N = 1", "N = 0", True), ("J = 8", "J = 1", False),
    ("if3 = 70.0", "if3 = 3.0", True), ("if3 = 70.0", "if3 = 3.01", False),
    ("current_na = 40", "current_na = 0", True), ("current_na = 40", "current_na = 0.001", False)])
def test_design_ratio_limits(tmp_path, old, new, refused):
    path = tmp_path / "edge.toml"
    path.write_text(open(DESIGN).read().replace(old, new))
    if refused:
        with pytest.raises(design.DesignError):
            design.load(path)
    else:
        design.load(path)


@pytest.mark.parametrize("vx, refused", [(-1e-6, False), (0.0, True), (1e-6, True)])
def test_middle_node_must_sit_below_the_well(vx, refused):
    if refused:
        with pytest.raises(ValueError, match="must be negative"):
            scm.sizes(ISH, ISH, 70.0, vx, 8, 1)
    else:
        s_odd, s_even = scm.sizes(ISH, ISH, 70.0, vx, 8, 1)
        assert s_odd > s_even > 0


# ---- netlist read-back: a group's units must be equal ----

@pytest.mark.parametrize("unit", ["XMN4_1_1 ", "XMN4_3_8 "], ids=["first-unit", "last-unit"])
def test_netlist_group_with_one_unequal_unit_refused(tmp_path, unit):
    lines = [line.replace("W=3.34", "W=3.35") if line.startswith(unit) else line
             for line in open(NETLIST).read().splitlines()]
    (tmp_path / "unequal.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(netlist.NetlistError, match="group MN4 is not 3 levels of 8 equal units"):
        netlist.read(tmp_path / "unequal.spice")


def test_netlist_group_with_a_missing_unit_refused(tmp_path):
    lines = [line for line in open(NETLIST).read().splitlines() if not line.startswith("XMN4_2_5 ")]
    (tmp_path / "short.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(netlist.NetlistError, match="group MN4"):
        netlist.read(tmp_path / "short.spice")
