"""The mode switches: sizing of SN, its drop in VO, and the overdrive of the transmission gates."""
import math
from dataclasses import dataclass, replace

import numpy as np

from . import acm, calibrate, extract, kit
from .sbcs import SENSORS, Group, SizingError, inner_nodes, inversion_charge, loop_ratios, snap

DROP_VDD = 3.0
HOLD_VDD = 3.6
JUNCTION_V = 0.3
HOLD_GATES = (("VG", "G12", ("M1", "M2")), ("G34", "G34", ("M3", "M4")))
CHAIN_LEVELS = tuple(range(1, 9))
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


def oxide_capacitance(groups, kit_name="sky130A"):
    """Gate oxide capacitance (F) of the groups, every level and unit."""
    return sum(kit.cox(group.model, kit_name) * group.gate_area * 1e-12 for group in groups)


def hold_conductance(gate_capacitance, all_capacitance, vdd, sn_conductance):
    """The least on-conductance of a gate hold that carries the oxide current of its sensors at the fastest
    NWS edge with JUNCTION_V across it, SN taken as a resistor into the whole sensor oxide."""
    slew = vdd * sn_conductance / all_capacitance
    return gate_capacitance * slew / JUNCTION_V


def conductances(groups, points, vgs, kit_name="sky130A", cache=extract.CACHE, progress=None):
    """On-conductance of every group at every (corner, temp) point, the unit sweeps batched by corner."""
    wanted = [(group, where) for group in groups for where in points]
    tables = extract.sweeps([extract.Request(group.model, group.w, group.l, *where) for group, where in wanted],
                            kit_name, cache, progress)
    found = {}
    for (group, where), table in zip(wanted, tables):
        found.setdefault(group.name, {})[where] = conductance(group, table, vgs, where[1])
    return found


def size_hold(design, name, node, target, where, kit_name="sky130A", cache=extract.CACHE,
              progress=None):
    """SG1 of one gate as parallel fingers, whose on-conductance at WHERE and VSG = HOLD_VDD reaches TARGET (S)."""
    hold = design["hold"]
    finger = hold["max_finger_um"]
    group = Group(name, hold["p_device"], node, "SG1G", "VDD", "VDD", min(finger, hold["w"]), hold["l"])
    for _ in range(4):
        found = conductances([group], [where], HOLD_VDD, kit_name, cache, progress)[name][where]
        if found >= target and found <= 1.1 * target:
            break
        width = group.w * group.units * target / found
        units = max(1, math.ceil(width / finger - 1e-9))
        group = replace(group, w=max(MIN_W_UM, snap(width / units + 0.005)), units=units)
    found = conductances([group], [where], HOLD_VDD, kit_name, cache, progress)[name][where]
    if not found >= target:
        raise SizingError(f"{name} of {group.units} x {group.w} um conducts {found * 1e6:.4g} uS at {where[0]}, "
                          f"{where[1]:g} C, {HOLD_VDD} V, short of {target * 1e6:.4g} uS")
    return group, found


def gate_chain_levels(unit_conductance, gate_capacitance, charge, tie_conductance, margin):
    """The fewest levels of the gate chain whose resistance into SG1's gates gives a time constant of at least
    MARGIN times the ties' own, charge / (tie_conductance * JUNCTION_V). unit_conductance is one level of
    the nfet and pfet chains together."""
    values = (unit_conductance, gate_capacitance, charge, tie_conductance, margin)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise SizingError(f"the gate chain cannot be sized from {values!r}")
    needed = margin * charge / (tie_conductance * JUNCTION_V)
    for count in CHAIN_LEVELS:
        if count / unit_conductance * gate_capacitance >= needed:
            return count, needed
    longest = CHAIN_LEVELS[-1]
    raise SizingError(f"a gate chain of {longest} levels gives {longest / unit_conductance * gate_capacitance * 1e9:.4g}"
                      f" ns, short of {needed * 1e9:.4g} ns")


def sensor_charge(groups, names, current, corner, temp, kit_name="sky130A", cache=extract.CACHE):
    """Inversion charge (C) of the named sensors, every level, at their levels at loop current I, by the UICM."""
    n_ratio, j_ratio, k_ratio = loop_ratios(groups)
    shares = {"M1": n_ratio + 1.0, "M2": n_ratio, "M3": j_ratio + k_ratio, "M4": j_ratio}
    total = 0.0
    for name in names:
        group = groups[name]
        p = extract.extract(group.model, group.w, group.l, corner, temp, kit_name, cache)
        level = shares[name] * current / (p.ish * group.aspect)
        total += group.levels * inversion_charge(group, kit.cox(group.model, kit_name), p.n,
                                                 acm.thermal_voltage(temp), level)
    return total


def size_gate_holds(design, groups, cells, current, kit_name="sky130A", points=None, cache=extract.CACHE,
                    progress=None):
    """SG1 of each gate wide enough for the fastest NWS edge, and the always-on chain that slows its gates."""
    points = points or [(c, t) for c in kit.CORNERS for t in kit.TEMPERATURES]
    hold = design["hold"]
    corner, temp = design["process"]["corner"], design["process"]["temp"]
    sn = conductances([cells["SN"]], points, HOLD_VDD, kit_name, cache, progress)["SN"]
    fastest = max(sn, key=sn.get)
    all_oxide = oxide_capacitance([groups[name] for name in SENSORS], kit_name)
    found, notes = {}, {}
    for node, suffix, sensors in HOLD_GATES:
        oxide = oxide_capacitance([groups[name] for name in sensors], kit_name)
        target = hold_conductance(oxide, all_oxide, HOLD_VDD, sn[fastest])
        name = f"SG1{suffix}"
        found[name], reached = size_hold(design, name, node, target, fastest, kit_name, cache, progress)
        notes[f"{name.lower()}_target_us"] = target * 1e6
        notes[f"{name.lower()}_conductance_us"] = reached * 1e6

    # the gate chain: the ties' time constant from the larger gate's charge into the ties on its sensors' nodes
    ties = {node: cells[f"{name}P"] for name, node in TIES}
    ties.update({node: groups[f"MT{node.replace('_', '')}P"] for name in SENSORS for node in inner_nodes(groups[name])})
    tie_table = conductances(list({tie.name: tie for tie in ties.values()}.values()), points, DROP_VDD, kit_name,
                             cache, progress)
    worst_charge = None
    for node, suffix, sensors in HOLD_GATES:
        charge = sensor_charge(groups, sensors, current, corner, temp, kit_name, cache)
        nodes = {group_node for name in sensors for group_node in
                 (groups[name].d, groups[name].s, *inner_nodes(groups[name])) if group_node in ties}
        conductance_sum = sum(min(tie_table[ties[n].name].values()) for n in nodes)
        if worst_charge is None or charge / conductance_sum > worst_charge[0] / worst_charge[1]:
            worst_charge = (charge, conductance_sum, suffix)
    charge, tie_conductance, gate = worst_charge
    units = {polarity: Group(f"SG1C{polarity.upper()}", hold[f"{polarity}_device"], "SG1G",
                             "VDD" if polarity == "n" else "VSS", "T1B", "VSS" if polarity == "n" else "VDD",
                             hold["chain_w"], hold["chain_l"]) for polarity in ("n", "p")}
    chain_table = conductances(list(units.values()), points, HOLD_VDD, kit_name, cache, progress)
    unit_conductance = max(chain_table["SG1CN"][where] + chain_table["SG1CP"][where] for where in points)
    gate_capacitance = oxide_capacitance(found.values(), kit_name)
    count, needed = gate_chain_levels(unit_conductance, gate_capacitance, charge, tie_conductance,
                                      hold["chain_margin"])
    for unit in units.values():
        found[unit.name] = replace(unit, levels=count)
    notes.update(sg1_fastest=f"{fastest[0]} {fastest[1]:g} C", sn_conductance_us=sn[fastest] * 1e6,
                 sg1_rule=f"G_SG1 >= C_ox(sensors on the gate) VDD G_SN / (C_ox(all four) {JUNCTION_V:g} V) at "
                          f"{HOLD_VDD:g} V at SN's fastest point; SN taken as a resistor without the well's own "
                          f"capacitance, so the slew is an upper bound",
                 chain_gate=gate, chain_charge_pc=charge * 1e12, chain_tie_us=tie_conductance * 1e6,
                 chain_unit_us=unit_conductance * 1e6, chain_gate_ff=gate_capacitance * 1e15,
                 chain_needed_ns=needed * 1e9, chain_levels_sg1=count,
                 chain_rule_sg1=f"fewest levels with R_chain C_SG1 >= {hold['chain_margin']:g} Q_ch / (G_ties "
                                f"{JUNCTION_V:g} V), R_chain at the chains' least resistance at {HOLD_VDD:g} V, G_ties "
                                f"the pfet ties' least conductance at {DROP_VDD:g} V")
    return found, notes


def size(design, groups, current, kit_name="sky130A", points=None, cache=extract.CACHE, progress=None):
    """Every group of the cell modes; SN, SG1 and SG1's gate chain are sized, the rest come from the design file."""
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
    holds, notes = size_gate_holds(design, groups, cells, current, kit_name, points, cache, progress)
    cells.update(holds)
    return cells, {"sn_drop_mv": drop * 1e3, "sn_drop_worst": f"{worst[0]} {worst[1]:g} C", **notes}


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
