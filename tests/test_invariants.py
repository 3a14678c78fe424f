import math
import re
from dataclasses import replace

import pytest

import sizings
from gable_bias import acm, design, sbcs, scm

ISH = 32e-9


@pytest.mark.parametrize("vth, n, temp", [(1.0754, 1.78, 27), (0.5, 1.3, -40), (2.1, 1.05, 100)])
def test_if_3_gives_vo_equal_vth_exactly(vth, n, temp):
    assert acm.vo(vth, n, acm.thermal_voltage(temp), 3.0) == vth


def test_equal_sizes_and_n_1_give_alpha_3_if2_1_and_vx():
    assert scm.alpha(1.0, 1.0, 1) == 3.0
    lv = scm.levels(ISH, ISH, 1.0, 1.0, 1)
    assert lv.if_even == pytest.approx(1.0, rel=1e-12)
    assert lv.if_odd == pytest.approx(3.0, rel=1e-12)
    assert lv.vx == pytest.approx(-1.46716, abs=1e-5)


def test_if3_70_and_j_8_at_the_same_vx():
    vx = scm.vx_over_phit(1.0, 3.0)
    a = scm.alpha_for_vx(70.0, vx)
    assert a == pytest.approx(1.397, abs=0.001)
    assert 70.0 / a == pytest.approx(50.1, abs=0.1)
    s3, s4 = scm.sizes(ISH, ISH, 70.0, vx, 8, 1)
    lv = scm.levels(ISH, ISH, s3, s4, 8, 1)
    assert (lv.if_odd, lv.alpha) == (pytest.approx(70.0), pytest.approx(1.397, abs=0.001))
    assert lv.if_even == pytest.approx(50.1, abs=0.1)


def test_committed_netlist_meets_r12_above_r34(drawn, committed, sensor_tt27):
    # the UICM solve is scale-free in I/ISH, so R12 and R34 (phi_t/ISH) are the same at every corner
    p = sensor_tt27
    op = sbcs.require_stable(sbcs.solve(drawn, p.ish, p.n, p.vth, acm.thermal_voltage(27), committed.k))
    assert op.r12 > op.r34


def test_uicm_sizing_meets_r12_above_r34(sensor_tt27):
    p = sensor_tt27
    uicm = sbcs.size(design.load("design/vth_extractor.toml"), k=1.0)
    sbcs.require_stable(sbcs.solve(uicm.groups, p.ish, p.n, p.vth, acm.thermal_voltage(27)))


def test_design_point_meets_r12_above_r34():
    op = sbcs.solve(sizings.design_point(ISH), ISH, 1.3, 1.0, acm.thermal_voltage(27))
    assert op.current == pytest.approx(ISH, rel=1e-3)
    assert (op.r12, op.r34) == (pytest.approx(0.6036, abs=1e-3), pytest.approx(0.1327, abs=1e-3))
    sbcs.require_stable(op)


def test_scms_swapped_whole_refused_naming_both_values():
    op = sbcs.solve(sizings.swapped_whole(sizings.design_point(ISH)), ISH, 1.3, 1.0, acm.thermal_voltage(27))
    with pytest.raises(sbcs.SizingError, match=r"R12 = 0\.13\d <= R34 = 0\.60\d"):
        sbcs.require_stable(op)


def test_committed_netlist_swapped_whole_refused(drawn, committed, sensor_tt27):
    p = sensor_tt27
    op = sbcs.solve(sizings.swapped_whole(drawn), p.ish, p.n, p.vth, acm.thermal_voltage(27), committed.k)
    with pytest.raises(sbcs.SizingError) as refusal:
        sbcs.require_stable(op)
    r12, r34 = map(float, re.search(r"R12 = ([\d.]+) <= R34 = ([\d.]+)", str(refusal.value)).groups())
    assert (r12, r34) == (pytest.approx(op.r12, abs=1e-3), pytest.approx(op.r34, abs=1e-3))


# ---- offset and Wilson offset, both V(VX) - V(VR) ----

def scm_difference(groups, current, ish, phi_t, k=1.0):
    n_ratio, j_ratio, k_ratio = sbcs.loop_ratios(groups)
    l12 = scm.levels(current, ish, groups["M1"].aspect, groups["M2"].aspect, n_ratio, 1.0)
    l34 = scm.levels(current, ish, groups["M3"].aspect / k, groups["M4"].aspect / k, j_ratio, k_ratio)
    return phi_t * (l12.vx - l34.vx)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_offset_holds_vx_that_far_above_vr(offset):
    groups, phi_t = sizings.design_point(ISH), acm.thermal_voltage(27)
    op = sbcs.solve(groups, ISH, 1.3, 1.0, phi_t, offset=offset)
    assert scm_difference(groups, op.current, ISH, phi_t) == pytest.approx(offset, abs=1e-9)


def test_wilson_offset_deep_in_weak_inversion_is_n_phi_t_ln_2():
    # M6 at twice K times M5's aspect, and an ISH that puts M5 below if5 = 1e-4
    groups, phi_t, n5 = sizings.design_point(ISH), acm.thermal_voltage(27), 1.24
    groups["M6"] = replace(groups["M6"], units=2 * groups["M6"].units)
    op = sbcs.solve(groups, ISH, 1.3, 1.0, phi_t, wilson=(1e5 * ISH, n5))
    assert op.current / (1e5 * ISH) < 1e-4
    assert op.wilson == pytest.approx(n5 * phi_t * math.log(2), rel=1e-3)
    assert scm_difference(groups, op.current, ISH, phi_t) == pytest.approx(op.wilson, abs=1e-9)


def test_wilson_offset_is_zero_with_m6_k_times_m5():
    groups, phi_t = sizings.design_point(ISH, k=2), acm.thermal_voltage(27)
    plain = sbcs.solve(groups, ISH, 1.3, 1.0, phi_t)
    paired = sbcs.solve(groups, ISH, 1.3, 1.0, phi_t, wilson=(0.1 * ISH, 1.24))
    assert paired.wilson == 0.0 and paired.current == pytest.approx(plain.current, rel=1e-9)


def test_vo_gain_is_the_ratio_of_the_slopes_in_loop_current(drawn, committed, sensor_tt27):
    p, phi_t, k = sensor_tt27, acm.thermal_voltage(27), committed.k
    op = sbcs.solve(drawn, p.ish, p.n, p.vth, phi_t, k)
    n_ratio = sbcs.loop_ratios(drawn)[0]
    step = 1e-4

    def vo(current):
        if1 = scm.levels(current, p.ish, drawn["M1"].aspect, drawn["M2"].aspect, n_ratio, 1.0).if_odd
        return float(acm.vo(p.vth, p.n, phi_t, if1))
    up, down = op.current * math.exp(step), op.current * math.exp(-step)
    slope = (vo(up) - vo(down)) / (scm_difference(drawn, up, p.ish, phi_t, k) - scm_difference(drawn, down, p.ish, phi_t, k))
    assert sbcs.vo_gain(drawn, p.ish, p.n, p.vth, phi_t, k) == pytest.approx(slope, rel=1e-3)
