"""The kit calibration of SCM34: ngspice runs of the two sensor SCMs with ideal sinks.

This characterisation deck lives inside the tool and is never part of a cell.
"""
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import kit, netlist, spice
from .sbcs import SENSOR as SENSOR_MODEL, loop_ratios

SWEEP_POINTS = 1000
CACHE = Path("build/crossings")
NODES = ("VDD", "VX", "VR", "VG", "G34")


class CalibrationError(RuntimeError):
    pass


TIES = {"NWS": "VDD", "D2": "VG", "D4": "G34"}
SENSORS = ("M1", "M2", "M3", "M4")


@dataclass(frozen=True)
class Variant:
    """One ideal-sink run of the sensor pairs: a temperature, a supply, a sensor dose or mobility, and k on S3, S4."""
    temp: float
    vdd: float = 3.3
    delvto: float = 0.0
    mulu0: float = None
    k_scale: float = 1.0


def sensor_groups(groups, k_scale=1.0, suffix=""):
    """M1 to M4 as the ideal-sink runs take them: NWS, D2 and D4 on their ties, every net and name given SUFFIX."""
    sensors = []
    for name in SENSORS:
        group = groups[name]
        if name in ("M3", "M4"):
            group = replace(group, w=group.w * k_scale)
        nets = {key: TIES.get(getattr(group, key), getattr(group, key)) for key in ("d", "g", "s", "b")}
        if suffix:
            nets = {key: f"{net}{suffix}" for key, net in nets.items()}
        sensors.append(replace(group, name=f"{group.name}{suffix}", **nets))
    return sensors


def deck(groups, current, corner, temp, vdd=3.3, k_scale=1.0, kit_name="sky130A", delvto=0.0, mulu0=None):
    """The deck of one variant run alone; its hash names the variant's cache file."""
    return batch_deck(groups, current, corner, [Variant(temp, vdd, delvto, mulu0, k_scale)], kit_name)[0]


def item_key(groups, current, corner, variant, kit_name):
    """A variant's own key: the hash of the deck that would run it alone."""
    v = variant
    return spice.digest(deck(groups, current, corner, v.temp, v.vdd, v.k_scale, kit_name, v.delvto, v.mulu0))


def batch_deck(groups, current, corner, variants, kit_name="sky130A"):
    """Every variant of one corner in one deck, a copy of the sensor pairs each, all on one swept reference.

    Both SCMs are run with M5 and M6 taken as ideal sinks of I and K*I and the mirrors as N*I and
    J*I. NWS, D2 and D4 are tied to VDD, VG and G34 as in the extraction mode, delvto (V) is added
    to every sensor's own value, and mulu0 replaces every sensor's mobility multiplier of 1. Each
    variant has its own supply and sinks, named by the suffix _vINDEX. The copies of one
    temperature share one dc analysis, so the deck runs one analysis a temperature.
    """
    n_ratio, j_ratio, k_ratio = loop_ratios(groups)
    low, high = 0.1 * current, 10.0 * current
    step = (high - low) / SWEEP_POINTS
    lines = [f"ideal-sink SCMs at {corner}, {len(variants)} variants", f".lib {kit.model_library(kit_name)} {corner}",
             f".temp {variants[0].temp}", ".option abstol=1e-15 reltol=1e-6",
             "vsupply SUPPLY 0 3.3", "vsense SUPPLY ref 0", f"iref ref 0 {current:.6g}"]
    control, mobility, held, instances = [], [], [], []
    for index, v in enumerate(variants):
        tag = f"_v{index}"
        lines += [f"vdd{tag} VDD{tag} 0 {v.vdd}", f"f5{tag} VX{tag} 0 vsense 1",
                  f"f2{tag} VG{tag} 0 vsense {n_ratio:.6g}", f"f6{tag} VR{tag} 0 vsense {k_ratio:.6g}",
                  f"f4{tag} G34{tag} 0 vsense {j_ratio:.6g}"]
        body = [line for group in sensor_groups(groups, v.k_scale, tag) for line in netlist.group_lines(group)]
        inner = [f"@m.{line.split()[0].lower()}.m{SENSOR_MODEL}" for line in body]
        instances.append(inner)
        lines += body
        if v.delvto:
            control += spice.dose_lines(inner, v.delvto, tag)
            held += spice.held_lines(inner, "delvto", tag)
        if v.mulu0 is not None:
            mobility += spice.mobility_lines(inner, v.mulu0, tag)
            held += spice.held_lines(inner, "mulu0", tag)
    lines += [".control", "set num_threads=1", "set numdgt=12", *control]
    if mobility:
        lines += ["op", *mobility]
    for number, temp in enumerate(dict.fromkeys(v.temp for v in variants)):
        vectors = [f"v({node}_v{index})" for index, v in enumerate(variants) if v.temp == temp for node in NODES]
        lines += [f"option temp={temp}", f"dc iref {low:.6g} {high:.6g} {step:.6g}",
                  f"write scm{number}.raw i(vsense) {' '.join(vectors)}"]
    lines += [*held, "quit", ".endc", ".end", ""]
    return "\n".join(lines), instances


def run_corner(groups, current, corner, variants, kit_name="sky130A"):
    """Traces of every variant of one corner, from one ngspice run."""
    text, instances = batch_deck(groups, current, corner, variants, kit_name)
    folder = spice.run(text, "scm")
    try:
        found = spice.figures((folder / "scm.out").read_text())
        temps = list(dict.fromkeys(v.temp for v in variants))
        result = []
        for index, v in enumerate(variants):
            tag = f"_v{index}"
            names = [inner.split(".")[1] for inner in instances[index]]
            if v.delvto:
                spice.check_dose(found, v.delvto, names, tag)
                spice.check_held(found, "delvto", names, tag)
            if v.mulu0 is not None:
                spice.check_mobility(found, v.mulu0, names, tag)
                spice.check_held(found, "mulu0", names, tag)
            data = spice.traces(folder / f"scm{temps.index(v.temp)}.raw",
                                ["i(vsense)"] + [f"v({node.lower()}{tag})" for node in NODES])
            result.append({"i(vsense)": data["i(vsense)"],
                           **{f"v({node.lower()})": data[f"v({node.lower()}{tag})"] for node in NODES}})
    finally:
        spice.remove(folder)
    return result


def trace_names():
    return ["i(vsense)"] + [f"v({node.lower()})" for node in NODES]


def traces(groups, current, jobs, kit_name="sky130A", cache=CACHE, progress=None):
    """Traces of every (corner, variant) job; the variants not yet known run one process a corner.

    Each corner's batch is cached in build/ under a hash of its deck. cache=None runs them all.
    """
    jobs = list(jobs)
    for corner, variant in jobs:
        kit.corner(corner)
        kit.check_temperature(variant.temp)
        kit.check_delvto(variant.delvto)
    names = trace_names()

    def pack(runs):
        return {f"{index}:{name}": run[name] for index, run in enumerate(runs) for name in names}

    def unpack(path, count):
        arrays = spice.read_arrays(path, [f"{index}:{name}" for index in range(count) for name in names])
        return [{name: arrays[f"{index}:{name}"] for name in names} for index in range(count)]

    return spice.batched(jobs, "ideal-sink crossings", cache,
                         lambda job: item_key(groups, current, *job, kit_name), lambda job: job[0],
                         lambda wanted, corner: batch_deck(groups, current, corner, [v for _, v in wanted], kit_name)[0],
                         lambda wanted, corner: run_corner(groups, current, corner, [v for _, v in wanted], kit_name),
                         pack, unpack, progress)


def locate(t, corner, temp, offset=0.0):
    """Loop current, VX - V(NWS), VSG1 and VSG3 where V(VX) - V(VR) = offset (V)."""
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


def crossings(groups, current, jobs, kit_name="sky130A", cache=CACHE, progress=None, offset=0.0):
    """The crossing of every (corner, variant) job; see crossing."""
    jobs = list(jobs)
    return [locate(t, corner, variant.temp, offset)
            for (corner, variant), t in zip(jobs, traces(groups, current, jobs, kit_name, cache, progress))]


def crossing(groups, current, corner, temp, vdd=3.3, k_scale=1.0, kit_name="sky130A", delvto=0.0, offset=0.0,
             mulu0=None, cache=CACHE):
    """Loop current, VX - V(NWS), VSG1 and VSG3 where V(VX) - V(VR) = offset (V).

    A nonzero offset stands for the Wilson pair's VSG5 - VSG6, in the sense of sbcs.solve.
    """
    variant = Variant(temp, vdd, delvto, mulu0, k_scale)
    return crossings(groups, current, [(corner, variant)], kit_name, cache, offset=offset)[0]


def find_k(groups, current, vth, corner, temp, kit_name="sky130A", low=0.7, high=1.8, tolerance_v=1e-4,
           progress=None):
    """The one factor on S3 and S4 that puts VSG1 = VTH at the crossing."""
    def error(k):
        value = crossing(groups, current, corner, temp, k_scale=k, kit_name=kit_name)["vo"] - vth
        text = f"calibration at {corner} {temp:g} C: k = {k:.5f} gives VO - VTH = {value * 1e3:+.3f} mV"
        if progress:
            progress.note(text)
        else:
            print(text, flush=True)
        return value
    e_low, e_high = error(low), error(high)
    if e_low * e_high > 0:
        raise CalibrationError(f"VO - VTH keeps one sign for k in [{low}, {high}]: "
                               f"{e_low * 1e3:.1f} and {e_high * 1e3:.1f} mV")
    return brentq(error, low, high, xtol=1e-4, maxiter=30)
