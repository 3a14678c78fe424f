"""The clock cell: EN, TI, SN's gate and NL in order from CLK and POL, with delay stages sized from the devices' currents."""
from dataclasses import dataclass

import numpy as np
import pandas as pd

from . import kit, spice
from .sbcs import Group, SizingError

PORTS = ("VDD", "VSS", "CLK", "POL", "EN", "ENB", "TI", "TIB", "T0", "T1B", "SNB", "NL")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SUPPLIES = (3.0, 3.3, 3.6)
GAP_US = (1.0, 20.0)
BBM_MIN_NS = 100.0
SWITCH_SHARE_PCT = 15.0
DESIGN_POINT = ("tt", 27.0, 3.3)
STEP_V = 0.01
# gate charges of one capacitor unit of each kind and of the restoring inverter, all with their gates on the node
CHARGES = {name: f"@m.x{name}.m{model}[qg]" for name, model in
           (("cn", NFET), ("cp", PFET), ("rn", NFET), ("rp", PFET))}

# curve deck branches: side, role, and s for a switch over its chain or c for the chain alone
BRANCHES = [(side, role, kind) for role in ("gap", "bbm") for side in "np" for kind in ("s", "c")]
PROBES = {branch: f"i(v{branch[2]}{branch[0]}{branch[1]})" for branch in BRANCHES}
TRACES = ["v(x)", "v(y)", *PROBES.values(), *CHARGES.values()]

# delay stages: input, output, role; a rising input discharges the stage's node through the nfet chain, and the
# output is the complement of the input, delayed
STAGES = {"DE": ("EN", "DENB", "gap"), "DT": ("TIB", "DTI", "gap"), "DS": ("SNBB", "DSNB", "gap"),
          "BN": ("NLB", "DNL", "bbm"), "BS": ("SNBB", "DSN2", "bbm")}

# each gap of the order of events (first event, second event): the stage and the edge of its node that sets it
EVENTS = {"en_ti": ("DE", "rise"), "ti_sn": ("DT", "rise"), "sn_ti": ("DS", "fall"), "ti_en": ("DT", "fall")}
BREAKS = {"sn_nl": ("BS", "rise"), "nl_sn": ("BN", "fall")}


class ClockError(SizingError):
    pass


@dataclass(frozen=True)
class Curves:
    """One point's stage currents (A) against the node voltage, and the restoring inverter's switching point.

    chains holds the currents of the always-on chains alone, without their switches.
    """
    node: np.ndarray
    currents: dict
    switch: float
    unit_charge: np.ndarray
    fixed_charge: np.ndarray
    chains: dict


def settings(design):
    table = design.get("clock")
    if not isinstance(table, dict):
        raise ClockError("the design file has no [clock] table")
    return table


def stack_lines(name, model, drain, gate, source, bulk, w, l, levels):
    nodes = [drain] + [f"{name}_{index}" for index in range(1, levels)] + [source]
    return [f"x{name}{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {model} w={w:.6g} l={l:.6g}"
            for index in range(levels)]


def branch_lines(name, side, drain, table, role, switch=True):
    """A stage's pull-down (side n) or pull-up (p) with every gate on: the switch over the chain, or the chain alone."""
    model, on, rail = (NFET, "sup", "0") if side == "n" else (PFET, "0", "sup")
    top = f"{name}j" if switch else drain
    lines = stack_lines(f"{name}l", model, top, on, rail, rail, table[f"slow_w{side}"], table["slow_l"],
                        table[f"{role}_levels_{side}"])
    if switch:
        lines.insert(0, f"x{name}s {drain} {on} {top} {rail} {model} w={table['switch_w']:.6g} "
                        f"l={table['switch_l']:.6g}")
    return lines


def curve_deck(table, corner, temps, kit_name):
    """Every stage branch with its gates on and its drain on the swept node x, and the restoring inverter on x."""
    lines = [f"clock stage currents at {corner}", f".lib {kit.model_library(kit_name)} {corner}",
             "vsup sup 0 3.3", "vx x 0 0"]
    for side, role, kind in BRANCHES:
        name = f"{kind}{side}{role}"
        lines.append(f"v{name} x d{name} 0" if side == "n" else f"v{name} d{name} x 0")
        lines += branch_lines(name, side, f"d{name}", table, role, switch=kind == "s")
    lines += [f"xrn y x 0 0 {NFET} w={table['restore_w']:.6g} l={table['restore_l']:.6g}",
              f"xrp y x sup sup {PFET} w={table['restore_w']:.6g} l={table['restore_l']:.6g}",
              f"xcn 0 x 0 0 {NFET} w={table['cap_w']:.6g} l={table['cap_l']:.6g}",
              f"xcp sup x sup sup {PFET} w={table['cap_w']:.6g} l={table['cap_l']:.6g}",
              ".control", "set num_threads=1", f"save {' '.join(TRACES)}"]
    for temp in temps:
        lines.append(f"option temp={temp}")
        for vdd in SUPPLIES:
            tag = f"t{temps.index(temp)}_v{SUPPLIES.index(vdd)}"
            lines += [f"alter vsup dc={vdd}", f"dc vx 0 {vdd} {STEP_V}", f"write curve_{tag}.raw {' '.join(TRACES)}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_curves(table, corner, temps, kit_name):
    folder = spice.run(curve_deck(table, corner, temps, kit_name), "curves")
    found = {}
    try:
        for temp in temps:
            for vdd in SUPPLIES:
                tag = f"t{temps.index(temp)}_v{SUPPLIES.index(vdd)}"
                found[(temp, vdd)] = spice.traces(folder / f"curve_{tag}.raw", TRACES)
    finally:
        spice.remove(folder)
    return found


def curves(table, points, kit_name, progress=None):
    """Curves of every (corner, temp) point at each supply, one ngspice process a corner."""
    corners = list(dict.fromkeys(corner for corner, _ in points))
    temps = {corner: [temp for c, temp in points if c == corner] for corner in corners}

    def one(corner):
        found = run_curves(table, corner, temps[corner], kit_name)
        if progress:
            progress.step(f"clock stage curves at {corner}")
        return found

    runs = dict(zip(corners, spice.parallel(one, corners)))
    found = {}
    for corner, temp in points:
        for vdd in SUPPLIES:
            data = runs[corner][(temp, vdd)]
            node, out = data["v(x)"], data["v(y)"]
            above = np.nonzero(out < vdd / 2)[0]
            if not len(above) or above[0] == 0:
                raise ClockError(f"the restoring inverter does not switch at {corner} {temp:g} C {vdd:g} V")
            k = above[0]
            switch = float(np.interp(vdd / 2, [out[k], out[k - 1]], [node[k], node[k - 1]]))
            currents, chains = {}, {}
            for side, role, kind in BRANCHES:
                (currents if kind == "s" else chains)[f"{side}_{role}"] = np.abs(data[PROBES[side, role, kind]])

            # the pmos gates' charge falls as the node rises, so it is taken with the opposite sign
            unit = data[CHARGES["cn"]] - data[CHARGES["cp"]]
            fixed = data[CHARGES["rn"]] - data[CHARGES["rp"]]
            found[(corner, temp, vdd)] = Curves(node, currents, switch, unit, fixed, chains)
    return found


def stage_delays(point, table, role, units, vdd, chains=False):
    """Fall and rise times (s) of a stage's node between its rail and the restoring inverter's switching point.

    The charge that the node's gates take over the stage's current, along the swing: t = integral of dQ / I.
    CHAINS takes the chains' own currents, as if the switches were not there.
    """
    node = point.node
    charge = units * point.unit_charge + point.fixed_charge
    if np.any(np.diff(charge) <= 0):
        raise ClockError(f"the {role} stage's gate charge does not rise with its node at {vdd:g} V")
    currents = point.chains if chains else point.currents
    down, up = currents[f"n_{role}"], currents[f"p_{role}"]
    falling, rising = node >= point.switch, node <= point.switch
    if min(down[falling].min(), up[rising].min()) <= 0:
        raise ClockError(f"a {role} stage carries no current somewhere on its swing at {vdd:g} V")
    fall = np.trapezoid(1.0 / down[falling], charge[falling])
    rise = np.trapezoid(1.0 / up[rising], charge[rising])
    return float(fall), float(rise)


def cap_units(point, table, role, target_s, vdd):
    """Capacitor units that put the mean of the stage's two edges nearest TARGET_S."""
    mean = [sum(stage_delays(point, table, role, units, vdd)) / 2 for units in range(1, 65)]
    best = min(range(len(mean)), key=lambda index: abs(mean[index] - target_s))
    if best == len(mean) - 1:
        raise ClockError(f"[clock] {role}: 64 capacitor units give {mean[-1] * 1e6:.3g} us, short of "
                         f"{target_s * 1e6:.3g} us; lengthen the stage's stack")
    return best + 1


def switch_share(point, table, units, vdd):
    """Largest share (%) by which the switches lengthen an edge of a stage, over both roles and edges."""
    shares = []
    for role in ("gap", "bbm"):
        with_switch = stage_delays(point, table, role, units[role], vdd)
        alone = stage_delays(point, table, role, units[role], vdd, chains=True)
        shares += [100 * (first / second - 1) for first, second in zip(with_switch, alone)]
    return max(shares)


def check_switch(share, table):
    """The switch only has to pass its chain's current, so a share past the bound means it is too long or narrow."""
    if share > SWITCH_SHARE_PCT:
        raise ClockError(f"[clock] a {table['switch_w']:g}/{table['switch_l']:g} um switch lengthens a stage's edge "
                         f"by {share:.3g} %, past {SWITCH_SHARE_PCT:g} %; widen or shorten it")
    return share


def size(design, kit_name, progress=None):
    """The clock cell's device groups, with the stage capacitors sized at the design point."""
    table = settings(design)
    corner, temp, vdd = DESIGN_POINT
    point = curves(table, [(corner, temp)], kit_name, progress)[(corner, temp, vdd)]
    units = {"gap": cap_units(point, table, "gap", table["gap_us"] * 1e-6, vdd),
             "bbm": cap_units(point, table, "bbm", table["bbm_ns"] * 1e-9, vdd)}

    share = check_switch(switch_share(point, table, units, vdd), table)
    return groups(table, units), {"clock_gap_units": units["gap"], "clock_bbm_units": units["bbm"],
                                  "clock_switch_share_pct": share}


def groups(table, units):
    found = {}

    def device(name, model, d, g, s, w, l, levels=1, count=1):
        bulk = "VSS" if model == NFET else "VDD"
        found[name] = Group(name, model, d, g, s, bulk, w, l, levels, count)

    def inverter(name, a, y, wn=table["logic_wn"], wp=table["logic_wp"], l=table["logic_l"]):
        device(f"{name}P", PFET, y, a, "VDD", wp, l)
        device(f"{name}N", NFET, y, a, "VSS", wn, l)

    def nand(name, inputs, y):
        for index, a in enumerate(inputs, 1):
            device(f"{name}P{index}", PFET, y, a, "VDD", table["logic_wp"], table["logic_l"])
        nodes = [y] + [f"{name}{index}" for index in range(1, len(inputs))] + ["VSS"]
        for index, a in enumerate(inputs):
            device(f"{name}N{index + 1}", NFET, nodes[index], a, nodes[index + 1], table["logic_wn"],
                   table["logic_l"])

    def stage(name, a, y, role):
        # Only the short switch at the node is ever turned off. The long chains keep their gates on the far
        # rail, because a long channel cut off by a fast edge leaves its charge on inner nodes of a few fF.
        node = f"{name}X"
        device(f"{name}SP", PFET, node, a, f"{name}UP", table["switch_w"], table["switch_l"])
        device(f"{name}LP", PFET, f"{name}UP", "VSS", "VDD", table["slow_wp"], table["slow_l"],
               table[f"{role}_levels_p"])
        device(f"{name}SN", NFET, node, a, f"{name}DN", table["switch_w"], table["switch_l"])
        device(f"{name}LN", NFET, f"{name}DN", "VDD", "VSS", table["slow_wn"], table["slow_l"],
               table[f"{role}_levels_n"])
        device(f"{name}CN", NFET, "VSS", node, "VSS", table["cap_w"], table["cap_l"], 1, units[role])
        device(f"{name}CP", PFET, "VDD", node, "VDD", table["cap_w"], table["cap_l"], 1, units[role])

        # the weak restoring inverter drives only a buffer, which holds the output against the logic's
        # inner nodes moving under its gates
        inverter(f"{name}R", node, f"{name}Y", table["restore_w"], table["restore_w"], table["restore_l"])
        inverter(f"{name}B", f"{name}Y", y)

    wn, wp, l, short = table["logic_wn"], table["logic_wp"], table["logic_l"], table["short_l"]

    # input buffers
    inverter("IC", "CLK", "R")
    inverter("ICB", "R", "CK")

    # delay stages
    for name, (a, y, role) in STAGES.items():
        stage(name, a, y, role)
    inverter("IDT", "DTI", "DTIB")

    # In each nmos stack below, the input that turns off last sits at the output and the one that turns off
    # first nearer VSS, so that no device turns off beside an inner node left floating at VSS. The complex
    # gates, whose inner nodes float through extraction, are short to trap little charge at power-up.

    # EN: low at once when CLK falls, high a gap after TI has fallen
    nand("GE", ["DTIB", "CK"], "ENB")
    inverter("IE", "ENB", "EN")

    # TI: high a gap after EN falls, and held while SN's delayed gate is high
    device("GTN1", NFET, "GT1", "R", "VSS", wn, short)
    device("GTN2", NFET, "GT1", "DSNB", "VSS", wn, short)
    device("GTN3", NFET, "TIB", "DENB", "GT1", wn, short)
    device("GTP1", PFET, "GT2", "R", "VDD", wp, short)
    device("GTP2", PFET, "TIB", "DSNB", "GT2", wp, short)
    device("GTP3", PFET, "TIB", "DENB", "VDD", wp, short)
    # TI's track lies beside NWS's in modes, and NWS's return at CLK's rise lifted TI 0.39 V over VDD through a
    # logic-size driver, so TI's driver is four times as strong
    inverter("IT", "TIB", "TI", 4 * wn, 4 * wp)

    # SN's gate: high (SN open) a gap after TI rises with POL high, held until NL has been low a while
    device("GSN1", NFET, "GS1", "R", "GS2", wn, short)
    device("GSN2", NFET, "GS1", "DNL", "GS2", wn, short)
    device("GSN3", NFET, "SNBB", "DTI", "GS1", wn, short)
    device("GSN4", NFET, "GS2", "POL", "VSS", wn, short)
    device("GSP1", PFET, "GS3", "R", "VDD", wp, short)
    device("GSP2", PFET, "SNBB", "DNL", "GS3", wp, short)
    device("GSP3", PFET, "SNBB", "DTI", "VDD", wp, short)
    device("GSP4", PFET, "SNBB", "POL", "VDD", wp, short)
    inverter("IS", "SNBB", "SNB")

    # NL: high after SN has been open a while, low at once when CLK rises. R must sit at the output for
    # POL = 0, so DSN2 turns off under a floating GN1; POL's device is large, and its channel keeps GN1.
    for index, a in enumerate(("R", "POL", "DSN2"), 1):
        device(f"GNP{index}", PFET, "NLB", a, "VDD", wp, short)
    device("GNN1", NFET, "NLB", "R", "GN1", wn, short)
    device("GNN2", NFET, "GN1", "POL", "GN2", table["keep_wn"], table["keep_l"])
    device("GNN3", NFET, "GN2", "DSN2", "VSS", wn, short)
    inverter("IN", "NLB", "NL")

    # While the supply ramps through the span where no gate switches, every node sits near a fixed share of
    # VDD, and NL's share held SNL half on beside a half-on SN. One capacitor unit holds NL near VSS then.
    device("INC", NFET, "VSS", "NL", "VSS", table["cap_w"], table["cap_l"])

    # the gate holds of each polarity; TIB's pfet is short, so its edge leaves little charge on T0
    for index, a in enumerate(("TIB", "POL"), 1):
        device(f"G0N{index}", NFET, "T0", a, "VSS", wn, l)
    device("G0P1", PFET, "T0", "TIB", "G01", wp, short)
    device("G0P2", PFET, "G01", "POL", "VDD", wp, l)
    nand("G1", ["TI", "POL"], "T1B")
    return found


def delays(point, table, groups_found, vdd):
    """Every gap and break of the order of events (s) at one point."""
    units = {"gap": groups_found["DECN"].units, "bbm": groups_found["BSCN"].units}
    edges = {}
    for name, (stage, edge) in {**EVENTS, **BREAKS}.items():
        role = STAGES[stage][2]
        fall, rise = stage_delays(point, table, role, units[role], vdd)
        edges[name] = fall if edge == "fall" else rise
    return edges


def table(design, groups_found, kit_name, progress=None):
    """The predicted gaps and breaks at every corner, temperature and supply."""
    settings_table = settings(design)
    points = [(corner, float(temp)) for corner in kit.CORNERS for temp in kit.TEMPERATURES]
    found = curves(settings_table, points, kit_name, progress)
    rows = []
    for corner, temp in points:
        for vdd in SUPPLIES:
            edges = delays(found[(corner, temp, vdd)], settings_table, groups_found, vdd)
            gaps = [edges[name] for name in EVENTS]
            breaks = [edges[name] for name in BREAKS]
            rows.append({"corner": corner, "temp": temp, "vdd": vdd,
                         **{f"{name}_us": edges[name] * 1e6 for name in EVENTS},
                         **{f"{name}_ns": edges[name] * 1e9 for name in BREAKS},
                         "gap_min_us": min(gaps) * 1e6, "gap_max_us": max(gaps) * 1e6,
                         "bbm_ns": min(breaks) * 1e9})
    return pd.DataFrame(rows)


def judge(frame):
    """Points whose predicted gaps or break leave the specification's bounds."""
    failures = []
    for row in frame.itertuples():
        where = f"{row.corner} {row.temp:g} C {row.vdd:g} V"
        if row.gap_min_us < GAP_US[0]:
            failures.append(f"{where}: a gap of {row.gap_min_us:.3g} us, under {GAP_US[0]:g} us")
        if row.gap_max_us > GAP_US[1]:
            failures.append(f"{where}: a gap of {row.gap_max_us:.3g} us, past {GAP_US[1]:g} us")
        if row.bbm_ns < BBM_MIN_NS:
            failures.append(f"{where}: a break before make of {row.bbm_ns:.3g} ns, under {BBM_MIN_NS:g} ns")
    return failures


def worst(frame):
    """Least gap, greatest gap and least break with their points."""
    least = frame.loc[frame["gap_min_us"].idxmin()]
    most = frame.loc[frame["gap_max_us"].idxmax()]
    brief = frame.loc[frame["bbm_ns"].idxmin()]
    return {"gap_min_us": (least["gap_min_us"], least["corner"], least["temp"], least["vdd"]),
            "gap_max_us": (most["gap_max_us"], most["corner"], most["temp"], most["vdd"]),
            "bbm_ns": (brief["bbm_ns"], brief["corner"], brief["temp"], brief["vdd"])}


def write(frame, path, source):
    with open(path, "w") as handle:
        handle.write(f"# generated by gable-bias predict from {source}; edit the design file, not this\n")
        frame.to_csv(handle, index=False, float_format="%.6g")

