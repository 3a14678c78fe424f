"""The kit calibration of SCM34: ngspice runs of the two sensor SCMs with ideal sinks.

This characterisation deck lives inside the tool and is never part of a cell.
"""
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq

from . import kit, netlist, spice
from .sbcs import SENSOR as SENSOR_MODEL, loop_ratios

SWEEP_POINTS = 1000


class CalibrationError(RuntimeError):
    pass


TIES = {"NWS": "VDD", "D2": "VG", "D4": "G34"}
SENSORS = ("M1", "M2", "M3", "M4")


def deck(groups, current, corner, temp, vdd=3.3, k_scale=1.0, kit_name="sky130A", delvto=0.0, mulu0=None):
    """Both SCMs, M5 and M6 taken as ideal sinks of I and K*I, the mirrors as N*I and J*I.

    NWS, D2 and D4 are tied to VDD, VG and G34 as in the extraction mode; delvto (V) is added to
    every sensor's own value, and mulu0 replaces every sensor's mobility multiplier of 1.
    """
    n_ratio, j_ratio, k_ratio = loop_ratios(groups)
    sensors = []
    for name in SENSORS:
        group = groups[name]
        if name in ("M3", "M4"):
            group = replace(group, w=group.w * k_scale)
        group = replace(group, d=TIES.get(group.d, group.d), s=TIES.get(group.s, group.s), b=TIES.get(group.b, group.b))
        sensors.append(group)
    body = [line for group in sensors for line in netlist.group_lines(group)]
    inner = [f"@m.{line.split()[0].lower()}.m{SENSOR_MODEL}" for line in body]
    dose = spice.dose_lines(inner, delvto) if delvto else []
    if mulu0 is not None:
        dose += ["set numdgt=12", "op", *spice.mobility_lines(inner, mulu0)]
    low, high = 0.1 * current, 10.0 * current
    step = (high - low) / SWEEP_POINTS
    return "\n".join([
        f"ideal-sink SCMs at {corner}, {temp} C",
        f".lib {kit.model_library(kit_name)} {corner}",
        f".temp {temp}",
        ".option abstol=1e-15 reltol=1e-6",
        f"vdd VDD 0 {vdd}",
        "vsense VDD ref 0",
        f"iref ref 0 {current:.6g}",
        "f5 VX 0 vsense 1",
        f"f2 VG 0 vsense {n_ratio:.6g}",
        f"f6 VR 0 vsense {k_ratio:.6g}",
        f"f4 G34 0 vsense {j_ratio:.6g}",
        *body,
        ".control",
        "set num_threads=1",
        *dose,
        f"dc iref {low:.6g} {high:.6g} {step:.6g}",
        "write scm.raw v(VDD) v(VX) v(VR) v(VG) v(G34) i(vsense)",
        "quit",
        ".endc",
        ".end",
        ""])


def crossing(groups, current, corner, temp, vdd=3.3, k_scale=1.0, kit_name="sky130A", delvto=0.0, offset=0.0,
             mulu0=None):
    """Loop current, VX - V(NWS), VSG1 and VSG3 where V(VX) - V(VR) = offset (V).

    A nonzero offset stands for the Wilson pair's VSG5 - VSG6, in the sense of sbcs.solve.
    """
    text = deck(groups, current, corner, temp, vdd, k_scale, kit_name, delvto, mulu0)
    folder = spice.run(text, "scm")
    try:
        if delvto:
            spice.check_dose(spice.figures((folder / "scm.out").read_text()), delvto,
                             [f"device {index}" for index in range(text.count("[delvto] ="))])
        if mulu0 is not None:
            spice.check_mobility(spice.figures((folder / "scm.out").read_text()), mulu0,
                                 [f"device {index}" for index in range(text.count("[mulu0] ="))])
        t = spice.traces(folder / "scm.raw", ["v(vdd)", "v(vx)", "v(vr)", "v(vg)", "v(g34)", "i(vsense)"])
    finally:
        spice.remove(folder)
    diff = t["v(vx)"] - t["v(vr)"] - offset
    changes = np.nonzero(np.sign(diff[:-1]) != np.sign(diff[1:]))[0]
    if len(changes) == 0:
        raise CalibrationError(f"VX - VR does not reach {offset * 1e3:g} mV between 0.1 and 10 times I at "
                               f"{corner}, {temp} C (VX - VR from {(diff[0] + offset) * 1e3:.2f} to "
                               f"{(diff[-1] + offset) * 1e3:.2f} mV)")
    j = changes[0]
    f = diff[j] / (diff[j] - diff[j + 1])

    def at(x):
        return float(x[j] + f * (x[j + 1] - x[j]))
    vdd_v = at(t["v(vdd)"])
    return {"current": at(t["i(vsense)"]), "vx": at(t["v(vx)"]) - vdd_v, "vo": vdd_v - at(t["v(vg)"]),
            "vsg34": vdd_v - at(t["v(g34)"])}


def find_k(groups, current, vth, corner, temp, kit_name="sky130A", low=0.7, high=1.8, tolerance_v=1e-4):
    """The one factor on S3 and S4 that puts VSG1 = VTH at the crossing."""
    def error(k):
        value = crossing(groups, current, corner, temp, k_scale=k, kit_name=kit_name)["vo"] - vth
        print(f"calibration at {corner} {temp:g} C: k = {k:.5f} gives VO - VTH = {value * 1e3:+.3f} mV", flush=True)
        return value
    e_low, e_high = error(low), error(high)
    if e_low * e_high > 0:
        raise CalibrationError(f"VO - VTH keeps one sign for k in [{low}, {high}]: "
                               f"{e_low * 1e3:.1f} and {e_high * 1e3:.1f} mV")
    return brentq(error, low, high, xtol=1e-4, maxiter=30)
