"""Headroom (vds - vdsat) of every cascode and mirror device, from the calibrated operating point.

The loop is opened at VX, VR, VG and G34, which are held at the ideal-sink crossing of the
sensor pairs, and at the VX branch, whose bottom is an ideal sink of I. Everything else is the
drawn sizing, so the run gives each device's vds and the model's own vdsat there.
"""
from dataclasses import replace
import pandas as pd

from . import calibrate, kit, netlist, predict, spice

GROUPS = ("M5", "M6", "MC5", "MC6", "MC7", "MC8", "MCN2", "MCN4", "M7", "M8", "MN2", "MN4", "MPB", "MCPB", "MBN")
SWITCHES = ("MK5", "MK6")
CONDITIONS = tuple((corner, -40, predict.DOSED_VDD, dose) for corner in ("ss", "sf") for dose in (0.0, predict.DOSE_V))
LIMIT_MV = 100.0
COLUMNS = ["group", "corner", "temp", "vdd", "delvto", "vds_mv", "vdsat_mv", "headroom_mv"]

# M7 and MC7 sit below the VX branch, whose current the ideal sink sets: their drain follows Y5
OPENED = {"MC7": {"d": "D7"}}


class HeadroomError(RuntimeError):
    pass


def inner(group):
    return f"@m.x{group.name.lower()}_1_1.m{group.model}"


def copy(group, suffix):
    """A group with its name and every net given SUFFIX, so several conditions share one deck."""
    nets = {key: f"{getattr(group, key)}{suffix}" for key in ("d", "g", "s", "b")}
    return replace(group, name=f"{group.name}{suffix}", **nets)


def condition_lines(groups, point, vdd, suffix=""):
    x = suffix
    lines = [f"vdd{x} VDD{x} 0 {vdd}", f"vss{x} VSS{x} 0 0", f"venb{x} ENB{x} 0 0",
             f"vvx{x} VX{x} 0 {vdd + point['vx']:.6g}", f"vvr{x} VR{x} 0 {vdd + point['vx']:.6g}",
             f"vd2{x} D2{x} 0 {vdd - point['vo']:.6g}", f"vd4{x} D4{x} 0 {vdd - point['vsg34']:.6g}",
             f"isink{x} Y5{x} 0 {point['current']:.6g}", f"e7{x} D7{x} 0 Y5{x} 0 1"]
    for name in GROUPS + SWITCHES:
        lines += netlist.group_lines(copy(replace(groups[name], **OPENED.get(name, {})), suffix))
    return lines


def probe_lines(groups, suffix=""):
    probes = []
    for name in GROUPS:
        key = f"{name.lower()}{suffix}"
        probe = inner(copy(groups[name], suffix))
        probes += [f"let vds_{key} = abs({probe}[vds])", f"let vdsat_{key} = abs({probe}[vdsat])",
                   f"print vds_{key} vdsat_{key}"]
    return probes


def batch_deck(groups, points, corner, conditions, kit_name="sky130A"):
    """Every condition of one corner in one deck, a copy of the opened sbcs each, one .op a temperature."""
    lines = [f"sbcs opened at its calibrated point, {corner}, {len(conditions)} conditions",
             f".lib {kit.model_library(kit_name)} {corner}", f".temp {conditions[0][1]}",
             ".option abstol=1e-15 reltol=1e-6"]
    for index, (point, (_, _, vdd, _)) in enumerate(zip(points, conditions)):
        lines += condition_lines(groups, point, vdd, f"_c{index}")
    lines += [".control", "set num_threads=1", "set numdgt=8"]
    for temp in dict.fromkeys(condition[1] for condition in conditions):
        lines += [f"option temp={temp}", "op"]
        for index, condition in enumerate(conditions):
            if condition[1] == temp:
                lines += probe_lines(groups, f"_c{index}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def rows_of(found, condition, suffix=""):
    corner, temp, vdd, delvto = condition
    rows = []
    for name in GROUPS:
        keys = (f"vds_{name.lower()}{suffix}", f"vdsat_{name.lower()}{suffix}")
        if not all(k in found for k in keys):
            raise HeadroomError(f"the opened-loop run printed no vds or vdsat for {name} at {corner}, {temp} C")
        vds, vdsat = found[keys[0]] * 1e3, found[keys[1]] * 1e3
        rows.append({"group": name, "corner": corner, "temp": temp, "vdd": vdd, "delvto": delvto,
                     "vds_mv": vds, "vdsat_mv": vdsat, "headroom_mv": vds - vdsat})
    return rows


def at_condition(groups, current, corner, temp, vdd, delvto, kit_name="sky130A"):
    """Rows of COLUMNS for one corner, temperature, supply and sensor dose."""
    return rows(groups, current, [(corner, temp, vdd, delvto)], kit_name)


def rows(groups, current, conditions, kit_name="sky130A", progress=None):
    """Rows of COLUMNS for every condition: the crossings batched, then one opened-loop run a corner."""
    conditions = list(conditions)
    jobs = [(corner, calibrate.Variant(temp, vdd, delvto)) for corner, temp, vdd, delvto in conditions]
    points = calibrate.crossings(groups, current, jobs, kit_name, progress=progress)
    corners = list(dict.fromkeys(condition[0] for condition in conditions))

    def one(corner):
        members = [index for index, condition in enumerate(conditions) if condition[0] == corner]
        text = batch_deck(groups, [points[index] for index in members], corner,
                          [conditions[index] for index in members], kit_name)
        folder = spice.run(text, "headroom")
        try:
            found = spice.figures((folder / "headroom.out").read_text())
        finally:
            spice.remove(folder)
        if progress:
            progress.step(f"opened-loop headroom at {corner}")
        return {index: rows_of(found, conditions[index], f"_c{number}") for number, index in enumerate(members)}

    found = {}
    for part in spice.parallel(one, corners):
        found.update(part)
    return [row for index in range(len(conditions)) for row in found[index]]


def table(sizing, kit_name="sky130A", conditions=CONDITIONS, progress=None):
    return pd.DataFrame(rows(sizing.groups, sizing.current, conditions, kit_name, progress), columns=COLUMNS)


def least(frame):
    """Least headroom of each group and where it falls, in GROUPS order."""
    if frame.empty or frame["headroom_mv"].isna().any():
        raise HeadroomError("the headroom table is empty or holds a NaN")
    picked = frame.loc[frame.groupby("group", sort=False)["headroom_mv"].idxmin()]
    return picked.set_index("group").reindex(list(GROUPS)).reset_index()


def write(frame, path, source):
    predict.write_table(frame, path, f"generated by gable-bias predict from {source}; vds and vdsat of each "
                        "group's top device with the loop opened at its calibrated point")
