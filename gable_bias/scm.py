"""Self-cascode MOSFET (SCM): inversion levels, alpha and the middle-node voltage.

The odd device sits at the well (linear region), the even one is diode-connected
on top of it. The even device carries ratio*I, the middle node gives up tap*I more,
so the odd device carries (ratio + tap)*I. Voltages are in thermal voltages and
are V(middle) - V(well), negative in the PMOS form.
"""
from dataclasses import dataclass

from . import acm


def alpha(s_odd, s_even, ratio, tap=1.0):
    """if_odd / if_even for the two aspect ratios ("Readout Circuit of an Ionizing-Radiation Dosimeter", eq. 9)."""
    return 1.0 + (s_even / s_odd) * (ratio + tap) / ratio


def vx_over_phit(if_even, alpha_value):
    """Middle-node voltage over phi_t ("Readout Circuit of an Ionizing-Radiation Dosimeter", eq. 13)."""
    return float(acm.F(if_even) - acm.F(alpha_value * if_even))


def alpha_for_vx(if_odd, vx):
    """The alpha that puts the middle node at vx (phi_t units) with the odd device at if_odd."""
    if vx >= 0:
        raise ValueError(f"middle-node voltage must be negative in phi_t, got {vx}")
    if_even = float(acm.F_inverse(vx + acm.F(if_odd)))
    return if_odd / if_even


@dataclass
class Levels:
    if_odd: float
    if_even: float
    alpha: float
    vx: float


def levels(current, ish, s_odd, s_even, ratio, tap=1.0):
    """Inversion levels and middle-node voltage of an SCM at loop current I."""
    if_even = ratio * current / (ish * s_even)
    a = alpha(s_odd, s_even, ratio, tap)
    return Levels(a * if_even, if_even, a, vx_over_phit(if_even, a))


def sizes(current, ish, if_odd, vx, ratio, tap=1.0):
    """Aspect ratios (S_odd, S_even) for the odd device at if_odd and the middle node at vx."""
    a = alpha_for_vx(if_odd, vx)
    if a <= 1.0:
        raise ValueError(f"alpha = {a:.4g} leaves no room for the odd device")
    if_even = if_odd / a
    s_even = ratio * current / (ish * if_even)
    s_odd = s_even * (ratio + tap) / ratio / (a - 1.0)
    return s_odd, s_even


def resistance(current, ish, s_odd, s_even, ratio, tap=1.0):
    """R = 1/(gms_even + gmd_odd) seen into the middle node, in units of phi_t/ISH.

    The odd device's reverse level equals the even device's forward level.
    """
    lv = levels(current, ish, s_odd, s_even, ratio, tap)
    return 1.0 / (acm.gms(s_even, lv.if_even, 1.0) + acm.gms(s_odd, lv.if_even, 1.0))
