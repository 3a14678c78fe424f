import re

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
