import itertools

import pytest
import sympy as sp

from gable_bias import acm, scm

i = sp.Symbol("i", positive=True)


def F(x):
    return sp.sqrt(1 + x) - 2 + sp.log(sp.sqrt(1 + x) - 1)


IF_ODD, IF_EVEN, S_ODD, S_EVEN, RATIO, TAP, CURRENT, ISH, ALPHA = sp.symbols(
    "if_odd if_even S_odd S_even N T I I_SH alpha", positive=True)


def scm_closed_forms():
    """Eqs. 9-13 of "Readout Circuit of an Ionizing-Radiation Dosimeter" (section 7.1) from the UICM, PMOS form mirrored: potentials below the well in phi_t, well at 0."""
    vp, x = sp.symbols("v_P x", real=True)
    # odd device: source at the well, drain on x, in the linear region with ir_odd = if_even
    ir_odd = IF_EVEN
    levels = sp.solve([sp.Eq(S_EVEN * ISH * IF_EVEN, RATIO * CURRENT),
                       sp.Eq(S_ODD * ISH * (IF_ODD - ir_odd), (RATIO + TAP) * CURRENT)], [IF_ODD, IF_EVEN])
    alpha = sp.simplify(levels[IF_ODD] / levels[IF_EVEN])
    # (VP - VS)/phi_t = F(if) at the odd source (the well) and at the even source (x)
    p = sp.solve(sp.Eq(vp - 0, F(IF_ODD)), vp)[0]
    middle = sp.solve(sp.Eq(p - x, F(IF_EVEN)), x)[0]
    # V(VX) - V(NWS) = -x in the PMOS form
    vx = (-middle).subs(IF_ODD, ALPHA * IF_EVEN)
    return alpha, vx, levels


def test_alpha_is_eq_9_and_matches_scm():
    alpha, _, _ = scm_closed_forms()
    assert sp.simplify(alpha.subs(TAP, 1) - (1 + S_EVEN / S_ODD * (1 + 1 / RATIO))) == 0
    for so, se, n, t in itertools.product((0.3, 1.0, 2.5), (0.2, 1.0), (1, 8), (1, 2)):
        value = float(alpha.subs({S_ODD: so, S_EVEN: se, RATIO: n, TAP: t}))
        assert scm.alpha(so, se, n, t) == pytest.approx(value, rel=1e-12)


def test_vx_is_eq_13_and_matches_scm():
    _, vx, _ = scm_closed_forms()
    eq13 = (sp.sqrt(IF_EVEN + 1) - sp.sqrt(ALPHA * IF_EVEN + 1)
            + sp.log((sp.sqrt(1 + IF_EVEN) - 1) / (sp.sqrt(ALPHA * IF_EVEN + 1) - 1)))
    assert sp.simplify(sp.expand_log(vx - eq13, force=True)) == 0
    for level, alpha in itertools.product((0.01, 1.0, 50.1, 300.0), (1.05, 1.397, 3.0, 9.0)):
        value = float(vx.subs({IF_EVEN: level, ALPHA: alpha}))
        assert scm.vx_over_phit(level, alpha) == pytest.approx(value, rel=1e-10)
    assert float(vx.subs({IF_EVEN: 1, ALPHA: 3})) == pytest.approx(-1.46716, abs=1e-5)


def test_levels_are_eqs_10_to_12_and_match_scm():
    _, _, levels = scm_closed_forms()
    for so, se, n, t, amps in [(1.25, 1.25, 1, 1, 40e-9), (0.566, 0.2, 8, 1, 40e-9), (3.0, 0.5, 2, 2, 1e-7)]:
        point = {S_ODD: so, S_EVEN: se, RATIO: n, TAP: t, CURRENT: amps, ISH: 32e-9}
        lv = scm.levels(amps, 32e-9, so, se, n, t)
        assert lv.if_odd == pytest.approx(float(levels[IF_ODD].subs(point)), rel=1e-12)
        assert lv.if_even == pytest.approx(float(levels[IF_EVEN].subs(point)), rel=1e-12)


def test_sizes_invert_the_levels():
    # eq. 14 of the same work: S_odd = (N + T) I / (ISH (if_odd - if_even)), S_even = N I / (ISH if_even)
    vx = scm.vx_over_phit(1.0, 3.0)
    s_odd, s_even = scm.sizes(40e-9, 32e-9, 70.0, vx, 8, 1)
    lv = scm.levels(40e-9, 32e-9, s_odd, s_even, 8, 1)
    assert (lv.if_odd, lv.vx) == (pytest.approx(70.0, rel=1e-9), pytest.approx(vx, rel=1e-9))
    assert s_odd == pytest.approx(9 * 40e-9 / (32e-9 * (lv.if_odd - lv.if_even)), rel=1e-12)


def test_f_of_3_is_zero_and_f_rises():
    assert sp.simplify(F(sp.Integer(3))) == 0
    assert sp.simplify(sp.diff(F(i), i) - 1 / (2 * (sp.sqrt(1 + i) - 1))) == 0


def extraction_constants():
    """k_gm, k_id from the UICM: if = 3 at the source, VDS = phi_t/2, gm/ID over its weak-inversion limit."""
    ir = sp.Symbol("ir", positive=True)
    # F(ir) = F(if) - VDS/phi_t; F(3) = 0
    i_r = sp.nsolve(F(ir) - (F(sp.Integer(3)) - sp.Rational(1, 2)), ir, 0.5, prec=30)
    # d(if)/d(VP/phi_t) = 1/F'(i); gm = (IS/n) d(if - ir)/dVP, so n*phi_t*gm/ID:
    slope = 1 / sp.diff(F(i), i)
    share = lambda a, b: (slope.subs(i, a) - slope.subs(i, b)) / (a - b)
    t = sp.Symbol("t", positive=True)
    weak = sp.limit(share(t, t * sp.exp(-sp.Rational(1, 2))), t, 0)
    return float(share(sp.Integer(3), i_r) / weak), float(3 - i_r), weak


def test_extraction_constants_from_the_uicm():
    k_gm, k_id, weak = extraction_constants()
    assert weak == 1
    assert (k_gm, k_id) == (pytest.approx(0.531, abs=5e-4), pytest.approx(0.88, abs=1e-3))
    tool = acm.extraction_constants()
    assert tool == (pytest.approx(k_gm, rel=1e-9), pytest.approx(k_id, rel=1e-9))
