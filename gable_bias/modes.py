"""The mode switches: sizing of SN, its drop in VO, and the overdrive of the transmission gates."""
import math
from dataclasses import dataclass, replace

import numpy as np

from . import acm, calibrate, extract, kit
from .sbcs import Group, SizingError, loop_ratios, snap

DROP_VDD = 3.0
MIN_W_UM = 0.42
TIES = (("STVX", "VX"), ("STVR", "VR"), ("STD2", "D2"), ("STD4", "D4"))
GATES = (("SD2", "D2", "VG"), ("SD4", "D4", "G34"))
OVERDRIVE_CONDITIONS = (("ss", -40, 3.0, -0.4), ("ff", 100, 3.6, 0.0))


def loop_share(groups):
    """The loop current that returns through NWS, in units of I: N + 1 + J + K."""
    n_ratio, j_ratio, k_ratio = loop_ratios(groups)
    return n_ratio + 1.0 + j_ratio + k_ratio


def conductance(group, table, vgs, temp):
    if not table["vgs"].min() <= vgs <= table["vgs"].max() + extract.STEP_V:
        raise SizingError(f"{group.name}: VGS = {vgs:g} V lies outside its sweep, {table['vgs'].max():g} V at most")
    current = float(np.interp(vgs, table["vgs"], table["id"]))
    return group.units * current / (acm.thermal_voltage(temp) / 2.0) / group.levels


def on_conductance(group, vgs, corner, temp, kit_name="sky130A", cache=extract.CACHE):
    """Channel conductance of a switch near VDS = 0, source on bulk, from the gm/ID sweep of one unit.

    The sweep runs at |VDS| = phi_t/2, deep in the linear region at this overdrive, so ID/VDS is the
    conductance. The UICM is not used here because it reads 1.8 times too much conductance at 2 V of
    overdrive, where the kit's mobility falls and its series resistance shows.
    """
    return conductance(group, extract.sweep(group.model, group.w, group.l, corner, temp, kit_name, cache), vgs, temp)


def nws_drop(switch, share, current, corner, temp, vdd, kit_name="sky130A", cache=extract.CACHE):
    """V(VDD) - V(NWS) with the loop's share*I through SN, gate at VSS."""
    return share * current / on_conductance(switch, vdd, corner, temp, kit_name, cache)


def nws_drops(switch, share, currents, vdd, kit_name="sky130A", cache=extract.CACHE, progress=None):
    """nws_drop at every (corner, temp) of CURRENTS, the unit's sweeps batched by corner."""
    points = list(currents)
    tables = extract.sweeps([extract.Request(switch.model, switch.w, switch.l, *where) for where in points],
                            kit_name, cache, progress)
    return {where: share * currents[where] / conductance(switch, table, vdd, where[1])
            for where, table in zip(points, tables)}


def crossings(groups, current, points, vdd, kit_name="sky130A", progress=None):
    jobs = [(corner, calibrate.Variant(temp, vdd)) for corner, temp in points]
    found = calibrate.crossings(groups, current, jobs, kit_name, progress=progress)
    return {where: cross["current"] for where, cross in zip(points, found)}


def size_nws_switch(design, groups, current, kit_name="sky130A", points=None, cache=extract.CACHE, progress=None):
    """SN as parallel fingers, wide enough for drop_mv at the loop current of every point at 3.0 V."""
    spec = design["nws_switch"]
    points = points or [(c, t) for c in kit.CORNERS for t in kit.TEMPERATURES]
    loop = crossings(groups, current, points, DROP_VDD, kit_name, progress)
    share = loop_share(groups)
    target = spec["drop_mv"] * 1e-3
    switch = Group("SN", spec["device"], "NWS", "SNB", "VDD", "VDD", spec["max_finger_um"], spec["l"])
    for _ in range(3):
        drops = nws_drops(switch, share, loop, DROP_VDD, kit_name, cache, progress)
        worst = max(drops, key=drops.get)
        if drops[worst] <= target and drops[worst] > 0.8 * target:
            break
        width = switch.w * switch.units * drops[worst] / target
        units = max(1, math.ceil(width / spec["max_finger_um"] - 1e-9))
        switch = replace(switch, w=max(MIN_W_UM, snap(width / units + 0.005)), units=units)
    drops = nws_drops(switch, share, loop, DROP_VDD, kit_name, cache, progress)
    worst = max(drops, key=drops.get)
    if not drops[worst] <= target:
        raise SizingError(f"SN of {switch.units} x {switch.w} um drops {drops[worst] * 1e3:.3f} mV at "
                          f"{worst[0]}, {worst[1]} C, {DROP_VDD} V, past {spec['drop_mv']} mV")
    return switch, drops[worst], worst


def size(design, groups, current, kit_name="sky130A", points=None, cache=extract.CACHE, progress=None):
    """Every group of the cell modes; SN is sized, the rest come from the design file."""
    switch, drop, worst = size_nws_switch(design, groups, current, kit_name, points, cache, progress)
    cells = {"SN": switch}
    pull = design["nws_pull"]
    cells["SNL"] = Group("SNL", pull["device"], "NWS", "NL", "VSS", "VSS", pull["w"], pull["l"])
    gate = design["transmission"]
    for name, drain, node in GATES:
        cells[f"{name}N"] = Group(f"{name}N", gate["n_device"], drain, "EN", node, "VSS", gate["w"], gate["l"])
        cells[f"{name}P"] = Group(f"{name}P", gate["p_device"], drain, "ENB", node, "VDD", gate["w"], gate["l"])
    tie = design["tie"]
    for name, node in TIES:
        cells[f"{name}N"] = Group(f"{name}N", tie["n_device"], node, "TI", "NWS", "VSS", tie["w"], tie["l"])
        cells[f"{name}P"] = Group(f"{name}P", tie["p_device"], node, "TIB", "NWS", "VDD", tie["w"], tie["l"])
    hold = design["hold"]
    for node, suffix in (("VG", "G12"), ("G34", "G34")):
        cells[f"SG0{suffix}"] = Group(f"SG0{suffix}", hold["n_device"], node, "T0", "VSS", "VSS", hold["w"], hold["l"])
        cells[f"SG1{suffix}"] = Group(f"SG1{suffix}", hold["p_device"], node, "T1B", "VDD", "VDD", hold["w"], hold["l"])
    return cells, {"sn_drop_mv": drop * 1e3, "sn_drop_worst": f"{worst[0]} {worst[1]:g} C"}


# transmission gate overdrive

@dataclass
class Half:
    corner: str
    temp: float
    vdd: float
    delvto: float
    switch: str
    polarity: str
    node_v: float
    vgs: float
    vsb: float
    vth: float

    @property
    def overdrive(self):
        return self.vgs - self.vth


def overdrive_rows(cells, conditions, kit_name="sky130A", cache=extract.CACHE, progress=None):
    """Halves at every (condition, node voltages), their body-biased sweeps batched by corner."""
    halves, requests = [], []
    for (corner, temp, vdd, delvto), node_v in conditions:
        for name, _, node in GATES:
            volts = node_v[node]
            for polarity, vgs, vsb in (("n", vdd - volts, volts), ("p", volts, vdd - volts)):
                group = cells[f"{name}{polarity.upper()}"]
                halves.append(Half(corner, temp, vdd, delvto, name, polarity, volts, vgs, vsb, math.nan))
                requests.append(extract.Request(group.model, group.w, group.l, corner, temp, vsb=vsb))
    found = extract.extract_many(requests, kit_name, cache, progress)
    return [replace(half, vth=p.vth) for half, p in zip(halves, found)]


def overdrive_table(cells, groups, current, kit_name="sky130A", conditions=OVERDRIVE_CONDITIONS,
                    cache=extract.CACHE, progress=None):
    jobs = [(corner, calibrate.Variant(temp, vdd, delvto)) for corner, temp, vdd, delvto in conditions]
    found = calibrate.crossings(groups, current, jobs, kit_name, progress=progress)
    nodes = [(condition, {"VG": condition[2] - cross["vo"], "G34": condition[2] - cross["vsg34"]})
             for condition, cross in zip(conditions, found)]
    return overdrive_rows(cells, nodes, kit_name, cache, progress)


def judge_overdrive(rows, least_mv):
    """One line for every gate and condition whose better half lies below least_mv of overdrive."""
    best = {}
    for row in rows:
        key = (row.switch, row.corner, row.temp, row.vdd, row.delvto)
        if not math.isfinite(row.overdrive):
            raise SizingError(f"{row.switch} {row.polarity}fet at {row.corner}, {row.temp:g} C has overdrive "
                              f"{row.overdrive!r}")
        if key not in best or row.overdrive > best[key].overdrive:
            best[key] = row
    if not best:
        raise SizingError("no transmission gate half to judge")
    return [f"{row.switch} at {row.corner}, {row.temp:g} C, {row.vdd:g} V, delvto {row.delvto:g} V: the better "
            f"half ({row.polarity}fet) has {row.overdrive * 1e3:.1f} mV of overdrive at {row.node_v:.3f} V, "
            f"below {least_mv:g} mV"
            for row in best.values() if not row.overdrive * 1e3 >= least_mv]
