"""Sizing and operating point of the self-biased current source (SBCS).

Loop current I flows in M5 (the Wilson diode on the VX side); M6 carries K*I,
the sinks N*I (VG) and J*I (G34). Mirror units each carry I.
"""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import acm, extract, kit, scm, spice

GRID_UM = 0.01
SENSOR = "sky130_fd_pr__pfet_g5v0d10v5"
PARKED_HIGH = ("GW", "S5", "S6", "P6", "PB", "PS", "Y5")
PARKED_LOW = ("Y6",)
SINKS = ("M7", "M8", "MN2", "MN4")
SENSORS = ("M1", "M2", "M3", "M4")
CHAIN_LEVELS = tuple(range(1, 9))
CHAIN_POINT = ("tt", 27.0, 3.3)


class SizingError(ValueError):
    pass


@dataclass
class Group:
    """A device group: m series levels of p parallel units of W/L, nets d, g, s, b."""
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    levels: int = 1
    units: int = 1

    @property
    def aspect(self):
        return self.units * self.w / (self.levels * self.l)

    @property
    def gate_area(self):
        return self.units * self.levels * self.w * self.l


@dataclass
class Sizing:
    name: str
    groups: dict
    current: float
    k: float = 1.0
    notes: dict = field(default_factory=dict)
    modes: dict = field(default_factory=dict)
    clock: dict = field(default_factory=dict)


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def split(name, model, nets, aspect, area, parallel=1, max_finger=None):
    """A group of the given aspect ratio and gate area, in series levels below the model bins' length."""
    w = math.sqrt(area * aspect)
    l = math.sqrt(area / aspect)
    levels = max(1, math.ceil(l / kit.LMAX_UM - 1e-9))
    fingers = max(1, math.ceil(w / max_finger - 1e-9)) if max_finger else 1
    return Group(name, model, *nets, w=snap(w / fingers), l=snap(l / levels),
                 levels=levels, units=parallel * fingers)


def pelgrom_area(device, sigma_mv, kit_name):
    return (kit.avt_mv_um(device, kit_name) / sigma_mv) ** 2


def inner_nodes(group):
    return [f"{group.name}_{level}" for level in range(1, group.levels)]


def inversion_charge(group, cox, n, phi_t, level):
    """Channel charge (C) of one series level of a group at inversion level LEVEL, by the UICM."""
    return group.units * group.w * group.l * 1e-12 * cox * n * phi_t * (math.sqrt(1.0 + level) - 1.0)


def square_side(capacitance, cox):
    """Side (um) of a square MOS capacitor of the given capacitance."""
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise SizingError(f"a capacitor of {capacitance!r} F cannot be drawn")
    return snap(math.sqrt(capacitance / cox) * 1e6)


def chain_deck(design, kit_name, point=CHAIN_POINT):
    """MS on (SG at VSS) into a chain of 1 to 8 always-on levels, each chain's drain held at VSS."""
    start = design["startup"]
    corner, temp, vdd = point
    device = start["device"]
    lines = [f"start-up chains at {corner} {temp:g} C {vdd:g} V", f".lib {kit.model_library(kit_name)} {corner}",
             f".temp {temp:g}", f"ven en 0 {vdd:g}"]
    for count in CHAIN_LEVELS:
        nodes = [f"s{count}"] + [f"c{count}_{level}" for level in range(1, count)] + [f"y{count}"]
        lines += [f"vy{count} y{count} 0 0",
                  f"xs{count} s{count} 0 en en {device} w={start['switch_w']:.6g} l={start['switch_l']:.6g}"]
        lines += [f"xc{count}_{level} {nodes[level + 1]} 0 {nodes[level]} en {device} w={start['w']:.6g} "
                  f"l={start['l']:.6g}" for level in range(count)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let chain{count} = abs(i(vy{count}))" for count in CHAIN_LEVELS]
    lines += [f"print {' '.join(f'chain{count}' for count in CHAIN_LEVELS)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def chain_currents(design, kit_name):
    """Current (A) of the switched start-up chain into Y6 for each number of levels."""
    folder = spice.run(chain_deck(design, kit_name), "chain")
    try:
        found = spice.figures((folder / "chain.out").read_text())
    finally:
        spice.remove(folder)
    missing = [count for count in CHAIN_LEVELS if f"chain{count}" not in found]
    if missing:
        raise SizingError(f"the start-up chain run printed no current for {missing[0]} levels")
    return {count: found[f"chain{count}"] for count in CHAIN_LEVELS}


def chain_levels(currents, limit):
    """The fewest levels whose current is at most LIMIT (A), the loop's whole current through NWS."""
    for count in sorted(currents):
        value = currents[count]
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"the start-up chain of {count} levels carries {value!r} A")
        if value <= limit:
            return count
    longest = max(currents)
    raise SizingError(f"the start-up chain of {longest} levels still carries {currents[longest] * 1e9:.4g} nA, "
                      f"past the loop's {limit * 1e9:.4g} nA")


def sensor_aspects(design, current, ish):
    """UICM sizes (S1, S2, S3, S4) and the design-point levels."""
    loop = design["loop"]
    n_ratio, j_ratio, k_ratio = loop["N"], loop["J"], loop["K"]
    # S1 = S2, so alpha12 is fixed by N alone
    alpha12 = 1.0 + (n_ratio + 1.0) / n_ratio
    if2 = loop["if1"] / alpha12
    s2 = n_ratio * current / (ish * if2)
    s1 = s2
    vx = scm.vx_over_phit(if2, alpha12)
    s3, s4 = scm.sizes(current, ish, loop["if3"], vx, j_ratio, k_ratio)
    return (s1, s2, s3, s4), {"alpha12": alpha12, "if2": if2, "vx_phit": vx,
                              "alpha34": scm.alpha(s3, s4, j_ratio, k_ratio)}


def design_resistances(design, ish=1.0):
    """R12 and R34 of the UICM sizing, before the kit calibration, in units of phi_t/I at the loop current I.

    Every aspect ratio goes as I/ISH, so in these units the two depend on the inversion levels and
    ratios alone. Any ISH gives the same figures and no extraction is needed.
    """
    loop = design["loop"]
    current = loop["current_na"] * 1e-9
    (s1, s2, s3, s4), _ = sensor_aspects(design, current, ish)
    r12 = scm.resistance(current, ish, s1, s2, loop["N"], 1.0)
    r34 = scm.resistance(current, ish, s3, s4, loop["J"], loop["K"])
    return float(r12 * current / ish), float(r34 * current / ish)


def size(design, k=1.0, cache=extract.CACHE, currents=None):
    """Every group of the SBCS from the design file; k scales S3 and S4 (the kit calibration).

    CURRENTS gives the start-up chain's current by its number of levels, from chain_currents unless given.
    """
    kit_name = design["process"]["kit"]
    corner = design["process"]["corner"]
    temp = design["process"]["temp"]
    loop = design["loop"]
    current = loop["current_na"] * 1e-9
    sensor = design["sensor"]
    if sensor["device"] != SENSOR:
        kit.device(sensor["device"])
        raise SizingError(f"the sensors must be {SENSOR}, got {sensor['device']}")
    area = pelgrom_area(sensor["device"], sensor["sigma_vth_mv"], kit_name)

    # the first guesses of every ISH in one run
    wilson, mirror = design["wilson"], design["mirror"]
    extract.extract_many([extract.Request(sensor["device"], 10.0, 10.0, corner, temp),
                          extract.Request(wilson["device"], 10.0, 4.0, corner, temp),
                          extract.Request(mirror["device"], 2.0, 8.0, corner, temp)], kit_name, cache)

    # the sensor's ISH depends on its size: extract at the size it gets
    ish = extract.extract(sensor["device"], 10.0, 10.0, corner, temp, kit_name, cache).ish
    for _ in range(2):
        aspects, levels = sensor_aspects(design, current, ish)
        m1 = split("M1", sensor["device"], ("VX", "VG", "NWS", "NWS"), aspects[0], area)
        ish = extract.extract(sensor["device"], m1.w, m1.l, corner, temp, kit_name, cache).ish
    aspects, levels = sensor_aspects(design, current, ish)
    s1, s2, s3, s4 = aspects
    groups = {}
    groups["M1"] = split("M1", SENSOR, ("VX", "VG", "NWS", "NWS"), s1, area)
    groups["M2"] = split("M2", SENSOR, ("D2", "VG", "VX", "NWS"), s2, area)
    m3 = split("M3", SENSOR, ("VR", "G34", "NWS", "NWS"), s3, area)
    m4 = split("M4", SENSOR, ("D4", "G34", "VR", "NWS"), s4, area)
    m3.w, m4.w = snap(m3.w * k), snap(m4.w * k)
    groups["M3"], groups["M4"] = m3, m4

    # wilson pair in weak inversion, M5 diode on the VX side
    w_area = pelgrom_area(wilson["device"], wilson["sigma_vth_mv"], kit_name)
    ish_w = extract.extract(wilson["device"], 10.0, 4.0, corner, temp, kit_name, cache).ish
    for _ in range(2):
        g5 = split("M5", wilson["device"], ("GW", "GW", "VX", "VDD"), current / (ish_w * wilson["if"]),
                   w_area, 1, wilson["max_finger_um"])
        ish_w = extract.extract(wilson["device"], g5.w, g5.l, corner, temp, kit_name, cache).ish
    s5 = current / (ish_w * wilson["if"])
    groups["M5"] = split("M5", wilson["device"], ("GW", "GW", "S5", "VDD"), s5, w_area, 1, wilson["max_finger_um"])
    groups["M6"] = split("M6", wilson["device"], ("P6", "GW", "S6", "VDD"), s5, w_area,
                         loop["K"], wilson["max_finger_um"])

    # loop cut: equal switches carry I and K*I, so their drops cancel in VX - VR
    cut = design["cut"]
    groups["MK5"] = Group("MK5", cut["device"], "S5", "ENB", "VX", "VDD", cut["w"], cut["l"])
    groups["MK6"] = Group("MK6", cut["device"], "S6", "ENB", "VR", "VDD", cut["w"], cut["l"], units=loop["K"])

    # pmos cascodes, diode-connected on the VX side
    cp, cn = design["cascode_p"], design["cascode_n"]
    groups["MC5"] = Group("MC5", cp["device"], "Y5", "Y5", "GW", "VDD", cp["w"], cp["l"])
    groups["MC6"] = Group("MC6", cp["device"], "Y6", "Y5", "P6", "VDD", cp["w"], cp["l"], units=loop["K"])

    # nmos cascodes on the wide-swing bias VBN
    groups["MC7"] = Group("MC7", cn["device"], "Y5", "VBN", "N7", "VSS", cn["w"], cn["l"])
    groups["MC8"] = Group("MC8", cn["device"], "Y6", "VBN", "N8", "VSS", cn["w"], cn["l"], units=loop["K"])
    groups["MCN2"] = Group("MCN2", cn["device"], "D2", "VBN", "N2", "VSS", cn["w"], cn["l"], units=loop["N"])
    groups["MCN4"] = Group("MCN4", cn["device"], "D4", "VBN", "N4", "VSS", cn["w"], cn["l"], units=loop["J"])

    # nmos mirror
    # The gates sit on the cascode drain Y6, not on M8's drain, so every bottom device has the same vds.
    m_area = pelgrom_area(mirror["device"], mirror["sigma_vth_mv"], kit_name)
    ish_m = extract.extract(mirror["device"], 2.0, 8.0, corner, temp, kit_name, cache).ish
    s7 = current / (ish_m * mirror["if"])
    for name, nets, units in (("M7", ("N7", "Y6", "VSS", "VSS"), 1), ("M8", ("N8", "Y6", "VSS", "VSS"), loop["K"]),
                              ("MN2", ("N2", "Y6", "VSS", "VSS"), loop["N"]),
                              ("MN4", ("N4", "Y6", "VSS", "VSS"), loop["J"])):
        groups[name] = split(name, mirror["device"], nets, s7, m_area, units)

    # wide-swing bias: one finger of M5 copied from VDD into a long diode
    finger = groups["M5"]
    bias = design["bias"]
    groups["MPB"] = Group("MPB", finger.model, "PB", "GW", "VDD", "VDD", finger.w, finger.l)
    groups["MCPB"] = Group("MCPB", cp["device"], "VBN", "Y5", "PB", "VDD", cp["w"], cp["l"])
    groups["MBN"] = Group("MBN", bias["device"], "VBN", "VBN", "VSS", "VSS", bias["w"], bias["l"],
                          levels=bias["levels"])

    # start-up sources, reset and sense copy
    # MS and MS2 feed Y6 and VBN from EN while SG is low. A copy of M5 lifts SG to VDD once the loop runs.
    # Only the short switches turn off, so the long levels never trap channel charge when SG rises.
    start = design["startup"]
    share = loop["N"] + 1 + loop["J"] + loop["K"]
    chain = chain_currents(design, kit_name) if currents is None else currents
    levels_y6 = chain_levels(chain, share * current)
    for name, drain in (("MS", "SY6"), ("MS2", "SVBN")):
        groups[name] = Group(name, start["device"], drain, "SG", "EN", "VDD", start["switch_w"], start["switch_l"])
    groups["MSC"] = Group("MSC", start["device"], "Y6", "VSS", "SY6", "VDD", start["w"], start["l"],
                          levels=levels_y6)

    # MS2 takes the same chain as MS, so VBN's start-up current is bounded by the loop's current too.
    # A diode in its place turned off as SG rose and lifted SVBN 0.29 V over VDD.
    groups["MSV"] = Group("MSV", start["device"], "VBN", "VSS", "SVBN", "VDD", start["w"], start["l"],
                          levels=levels_y6)
    groups["MSR"] = Group("MSR", start["device"], "EN", "EN", "SG", "VDD", start["reset_w"], start["reset_l"])
    groups["MPS"] = Group("MPS", finger.model, "PS", "GW", "VDD", "VDD", finger.w, finger.l)
    groups["MCPS"] = Group("MCPS", cp["device"], "SG", "Y5", "PS", "VDD", cp["w"], cp["l"])
    groups["MCS"] = Group("MCS", start["hold_device"], "VSS", "SG", "VSS", "VSS", start["hold_w"], start["hold_l"])

    # The off bleeder MSL leaks more than the sense path does in the dead loop, so with EN high
    # the zero-current state is no DC solution. In the live loop it takes pA from the sense copy's nA.
    groups["MSL"] = Group("MSL", start["hold_device"], "SG", "VSS", "VSS", "VSS", start["bleed_w"], start["bleed_l"])

    # parks: EN low holds every node of a 1.8 V device near a rail
    # Y6 parks on N8, so M8 is a diode that lets every sink turn off at its own pace and its inner
    # nodes drain. VBN has no park: MBN discharges it slowly enough for its own inner nodes to follow.
    park = design["park"]
    for node in PARKED_HIGH:
        groups[f"MQ{node}"] = Group(f"MQ{node}", park["p_device"], node, "EN", "VDD", "VDD", park["w"], park["l"])
    for node in PARKED_LOW:
        groups[f"MQ{node}"] = Group(f"MQ{node}", park["n_device"], node, "ENB", "N8", "VSS", park["w"], park["l"])

    # ties of the sensors' inner series nodes to NWS while EN is low
    tie = design["tie"]
    for sensor in SENSORS:
        for node in inner_nodes(groups[sensor]):
            name = "MT" + node.replace("_", "")
            groups[f"{name}N"] = Group(f"{name}N", tie["n_device"], node, "ENB", "NWS", "VSS", tie["w"], tie["l"])
            groups[f"{name}P"] = Group(f"{name}P", tie["p_device"], node, "EN", "NWS", "VDD", tie["w"], tie["l"])

    # capacitors on the sink stacks, each for one level's channel charge over the swing
    caps = design["caps"]
    cap_cox = kit.cox(caps["device"], kit_name)
    sink = groups["M7"]
    mirror_n = extract.extract(sink.model, sink.w, sink.l, corner, temp, kit_name, cache).n
    phi_t = acm.thermal_voltage(temp)
    sink_cox = kit.cox(sink.model, kit_name)
    sides = {}
    for name in SINKS:
        group = groups[name]
        charge = inversion_charge(group, sink_cox, mirror_n, phi_t, mirror["if"])
        sides[name] = square_side(charge / caps["swing_v"], cap_cox)
        for node in [group.d] + inner_nodes(group):
            cap = "MCAP" + node.replace("_", "")
            groups[cap] = Group(cap, caps["device"], "VSS", node, "VSS", "VSS", sides[name], sides[name])

    # PB and PS float until the loop starts, so VBN's rise couples them over VDD through the cascodes.
    # Their capacitors go to VDD: to VSS they held PB and PS down while VDD ramped on, 2.1 V under VDD.
    cascode_gate = cp["w"] * cp["l"] * 1e-12 * kit.cox(cp["device"], kit_name)
    bias_side = square_side(caps["cascode_ratio"] * cascode_gate, kit.cox(caps["bias_device"], kit_name))
    for node in ("PB", "PS"):
        groups[f"MCAP{node}"] = Group(f"MCAP{node}", caps["bias_device"], "VDD", node, "VDD", "VDD",
                                      bias_side, bias_side)

    notes = dict(levels, ish_sensor=ish, ish_wilson=ish_w, ish_mirror=ish_m,
                 s1=s1, s2=s2, s3_uicm=s3, s4_uicm=s4)
    notes.update({f"chain_{count}_na": value * 1e9 for count, value in chain.items()})
    notes.update(chain_levels=levels_y6, chain_limit_na=share * current * 1e9,
                 chain_rule=f"fewest levels of MSC whose current with MS on and Y6 at VSS, at "
                            f"{CHAIN_POINT[0]} {CHAIN_POINT[1]:g} C {CHAIN_POINT[2]:g} V, is at most (N + 1 + J + K) I",
                 mirror_n=mirror_n,
                 cap_rule=f"sink capacitor C = units W L Cox n phi_t (sqrt(1 + if) - 1) / {caps['swing_v']:g} V "
                          f"for one level of its group; PB and PS {caps['cascode_ratio']:g} times the gate of MCPB, to VDD",
                 **{f"cap_{name.lower()}_um": side for name, side in sides.items()}, cap_bias_um=bias_side)
    return Sizing(design["name"], groups, current, k, notes)


# ---- operating point of an as-drawn sizing, by the UICM ----

@dataclass
class OperatingPoint:
    current: float
    if1: float
    if2: float
    if3: float
    if4: float
    vx: float
    vo: float
    r12: float
    r34: float
    wilson: float = 0.0


def loop_ratios(groups):
    """N, J, K as drawn: sink and M8 units over the M7 reference, by aspect ratio."""
    ref = groups["M7"].aspect
    return groups["MN2"].aspect / ref, groups["MN4"].aspect / ref, groups["M8"].aspect / ref


def wilson_offset(groups, current, ish, n, phi_t):
    """V(VX) - V(VR) that the Wilson pair sets at loop current I: VSG5 - VSG6 = n5*phi_t*(F(if5) - F(if6)).

    M5 carries I and M6 K*I under one gate GW and one bulk, and (ish, n) are M5's. The sources
    move apart by n5*phi_t, not phi_t, per unit of F in the kit's pfet_01v8: with M6 at 2*K*S5
    and 40 nA at tt, 27 C ngspice gives 22.7 mV against 22.6 mV here and 18.2 mV without n5.
    """
    k_ratio = loop_ratios(groups)[2]
    if5 = current / (ish * groups["M5"].aspect)
    if6 = k_ratio * current / (ish * groups["M6"].aspect)
    return n * phi_t * float(acm.F(if5) - acm.F(if6))


def solve(groups, ish, n, vth, phi_t, k=1.0, wilson=None, offset=0.0):
    """The nonzero operating point of the loop, where V(VX) - V(VR) of the two SCMs equals the Wilson offset.

    M5 (source VX) and M6 (source VR) share the gate GW, so the loop settles where
    V(VX) - V(VR) = VSG5 - VSG6. wilson = (ish, n) of M5 adds that offset as the pair's
    sizes give it (zero when S6 = K*S5), and offset (V) adds more in the same sense: a
    positive offset holds VX above VR. S3 and S4 are divided by k, the kit calibration,
    to give their UICM equivalents.
    """
    n_ratio, j_ratio, k_ratio = loop_ratios(groups)
    s1, s2 = groups["M1"].aspect, groups["M2"].aspect
    s3, s4 = groups["M3"].aspect / k, groups["M4"].aspect / k

    def pair(i):
        return wilson_offset(groups, i, *wilson, phi_t) if wilson else 0.0

    def difference(log_i):
        i = math.exp(log_i)
        l12 = scm.levels(i, ish, s1, s2, n_ratio, 1.0)
        l34 = scm.levels(i, ish, s3, s4, j_ratio, k_ratio)
        return phi_t * (l12.vx - l34.vx) - offset - pair(i)

    grid = np.linspace(math.log(ish * 1e-4), math.log(ish * 1e4), 400)
    values = np.array([difference(x) for x in grid])
    changes = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if len(changes) == 0:
        raise SizingError(
            f"no nonzero operating point: VX - VR keeps one sign from {values[0] * 1e3:.2f} mV to "
            f"{values[-1] * 1e3:.2f} mV over I = 1e-4 to 1e4 ISH (S1={s1:.3g}, S2={s2:.3g}, "
            f"S3={s3:.3g}, S4={s4:.3g}, N={n_ratio:.3g}, J={j_ratio:.3g})")
    j = changes[0]
    current = math.exp(brentq(difference, grid[j], grid[j + 1], xtol=1e-12))
    l12 = scm.levels(current, ish, s1, s2, n_ratio, 1.0)
    l34 = scm.levels(current, ish, s3, s4, j_ratio, k_ratio)
    r12 = scm.resistance(current, ish, s1, s2, n_ratio, 1.0)
    r34 = scm.resistance(current, ish, s3, s4, j_ratio, k_ratio)
    return OperatingPoint(current, l12.if_odd, l12.if_even, l34.if_odd, l34.if_even,
                          phi_t * l12.vx, float(acm.vo(vth, n, phi_t, l12.if_odd)), r12, r34,
                          pair(current))


def require_stable(point):
    """Refuse a sizing that breaks the Wilson follower's condition R12 > R34."""
    if not point.r12 > point.r34:
        raise SizingError(f"unstable: R12 = {point.r12:.3f} <= R34 = {point.r34:.3f} (phi_t/ISH); "
                          "SCM12 must sit at lower inversion than SCM34")
    return point


def vo_gain(groups, ish, n, vth, phi_t, k=1.0, wilson=None, step=1e-4):
    """dVO/d(VX - VR) at the operating point: how much an offset V(VX) - V(VR) moves VO."""
    up = solve(groups, ish, n, vth, phi_t, k, wilson, step).vo
    down = solve(groups, ish, n, vth, phi_t, k, wilson, -step).vo
    return (up - down) / (2 * step)
