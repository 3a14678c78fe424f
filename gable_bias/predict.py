"""Predictions of M1's VTH and the loop at every corner and temperature."""
import os
from pathlib import Path

import numpy as np
import pandas as pd

from . import acm, calibrate, extract, kit, modes, noise, sbcs
from .calibrate import Variant

COLUMNS = ["corner", "temp", "vth", "ish", "n", "i_uicm_na", "if1", "if2", "if3", "if4", "vx_uicm_mv",
           "vo_uicm", "r12", "r34", "vo_gain", "i_cal_na", "vx_cal_mv", "vo_cal", "vo_cal_error_mv",
           "vth_dosed", "vo_cal_dosed", "vo_cal_dosed_error_mv", "i_startup_live_fa",
           "track_slope_least", "track_slope_greatest", "mob_shift_pct", "mob_current_pct", "line_pct",
           "noise_uvrms", "noise_thermal_uvrms", "noise_flicker_uvrms", "nws_drop_mv", "nws_drop_dosed_mv"]
DOSE_V = -0.4
NOMINAL_VDD = 3.3
DOSED_VDD = 3.0
TRACK_STEPS_V = (0.0, -0.1, -0.2, -0.3, -0.4)
MOBILITY = 0.9
LINE_VDD = (3.0, 3.6)


def variants(temp):
    """The ideal-sink runs of one point, by the figure they serve."""
    found = {"fresh": Variant(temp, NOMINAL_VDD), "dosed": Variant(temp, DOSED_VDD, DOSE_V),
             "mob": Variant(temp, NOMINAL_VDD, mulu0=MOBILITY)}
    found.update({("track", step): Variant(temp, NOMINAL_VDD, step) for step in TRACK_STEPS_V[1:]})
    found.update({("line", vdd): Variant(temp, vdd) for vdd in LINE_VDD})
    return found


def startup_groups(groups):
    return [groups[name] for name in ("MS", "MS2")]


def rows(groups, k, current, points, kit_name="sky130A", cache=extract.CACHE, switch=None, progress=None):
    """The row of every (corner, temp) point: the crossings, sweeps and flicker runs each batched by corner."""
    points = list(points)
    jobs = [(corner, variant) for corner, temp in points for variant in variants(temp).values()]
    crossed = iter(calibrate.crossings(groups, current, jobs, kit_name, progress=progress))
    cross = [dict(zip(variants(temp), crossed)) for _, temp in points]

    m1 = groups["M1"]
    wanted = []
    for corner, temp in points:
        wanted += [extract.Request(m1.model, m1.w, m1.l, corner, temp),
                   extract.Request(m1.model, m1.w, m1.l, corner, temp, DOSE_V)]
        wanted += [extract.Request(g.model, g.w, g.l, corner, temp) for g in startup_groups(groups)]
        wanted += [extract.Request(groups[name].model, groups[name].w, groups[name].l, corner, temp)
                   for name in noise.DEVICES]
        if switch is not None:
            wanted.append(extract.Request(switch.model, switch.w, switch.l, corner, temp))
    tables = dict(zip(wanted, extract.sweeps(wanted, kit_name, cache, progress)))

    def swept(request):
        return extract.parameters(request, tables[request])

    noisy = noise.vo_noise_many(groups, [(c["fresh"]["current"], *where) for c, where in zip(cross, points)],
                                kit_name, k, cache, progress=progress)
    found = []
    for (corner, temp), c, vo_noise in zip(points, cross, noisy):
        p = swept(extract.Request(m1.model, m1.w, m1.l, corner, temp))
        dosed = swept(extract.Request(m1.model, m1.w, m1.l, corner, temp, DOSE_V))
        phi_t = acm.thermal_voltage(temp)
        op = sbcs.solve(groups, p.ish, p.n, p.vth, phi_t, k)
        gain = sbcs.vo_gain(groups, p.ish, p.n, p.vth, phi_t, k)
        starts = [swept(extract.Request(g.model, g.w, g.l, corner, temp)) for g in startup_groups(groups)]
        row = {"corner": corner, "temp": temp, "vth": p.vth, "ish": p.ish, "n": p.n,
               "i_uicm_na": op.current * 1e9, "if1": op.if1, "if2": op.if2, "if3": op.if3, "if4": op.if4,
               "vx_uicm_mv": op.vx * 1e3, "vo_uicm": op.vo, "r12": op.r12, "r34": op.r34, "vo_gain": gain,
               "i_cal_na": c["fresh"]["current"] * 1e9, "vx_cal_mv": c["fresh"]["vx"] * 1e3, "vo_cal": c["fresh"]["vo"],
               "vo_cal_error_mv": (c["fresh"]["vo"] - p.vth) * 1e3, "vth_dosed": dosed.vth,
               "vo_cal_dosed": c["dosed"]["vo"], "vo_cal_dosed_error_mv": (c["dosed"]["vo"] - dosed.vth) * 1e3,
               "i_startup_live_fa": live_current(startup_groups(groups), starts) * 1e15,
               **ideal_sink_figures(c),
               "noise_uvrms": vo_noise.total_uvrms, "noise_thermal_uvrms": vo_noise.thermal_uvrms,
               "noise_flicker_uvrms": vo_noise.flicker_uvrms}
        if switch is not None:
            unit = tables[extract.Request(switch.model, switch.w, switch.l, corner, temp)]
            conductance = {vdd: modes.conductance(switch, unit, vdd, temp) for vdd in (NOMINAL_VDD, DOSED_VDD)}
            share = modes.loop_share(groups)
            row["nws_drop_mv"] = share * c["fresh"]["current"] / conductance[NOMINAL_VDD] * 1e3
            row["nws_drop_dosed_mv"] = share * c["dosed"]["current"] / conductance[DOSED_VDD] * 1e3
        found.append(row)
    return found


def point(groups, k, current, corner, temp, kit_name="sky130A", cache=extract.CACHE, switch=None):
    return rows(groups, k, current, [(corner, temp)], kit_name, cache, switch)[0]


def slopes(vo, steps=TRACK_STEPS_V):
    """dVO/d|delvto| over each step, in the order of the steps."""
    return [(vo[i + 1] - vo[i]) / (abs(steps[i + 1]) - abs(steps[i])) for i in range(len(steps) - 1)]


def ideal_sink_figures(cross):
    """Tracking, mobility and line figures from a point's ideal-sink crossings, as the benches step them."""
    vo = [cross["fresh"]["vo"]] + [cross["track", step]["vo"] for step in TRACK_STEPS_V[1:]]
    track = slopes(vo)
    mob, fresh = cross["mob"], cross["fresh"]
    line = [cross["line", vdd]["vo"] for vdd in LINE_VDD]
    return {"track_slope_least": min(track), "track_slope_greatest": max(track),
            "mob_shift_pct": abs(mob["vo"] - fresh["vo"]) / fresh["vo"] * 100,
            "mob_current_pct": (mob["current"] / fresh["current"] - 1) * 100,
            "line_pct": (max(line) - min(line)) / fresh["vo"] * 100}


def live_current(groups, parameters):
    """Current of the start-up switches MS and MS2 in the live state, by the UICM.

    The sense copy holds SG at EN there, so each switch sits at VSG = 0 and F(if) = -VTH/(n*phi_t). The
    always-on chains MSC and MSV below them drop almost nothing at this current, so the switches
    alone set it.
    """
    total = 0.0
    for g, p in zip(groups, parameters):
        level = float(acm.F_inverse(-p.vth / (p.n * acm.thermal_voltage(p.temp))))
        total += p.ish * g.aspect * level
    return total


def steps(corners, headroom_corners=2, overdrive_corners=2):
    """Lines that predict prints: crossings, sweeps and flicker runs a corner, headroom and overdrive, then the
    clock's stage curves a corner."""
    return 4 * len(corners) + 2 * headroom_corners + 2 * overdrive_corners


def table(sizing, kit_name="sky130A", corners=kit.CORNERS, temps=kit.TEMPERATURES, progress=None):
    """Every point, rows in corner and temperature order."""
    points = [(c, t) for c in corners for t in temps]
    return pd.DataFrame(rows(sizing.groups, sizing.k, sizing.current, points, kit_name,
                             switch=sizing.modes.get("SN"), progress=progress), columns=COLUMNS)


def write_table(frame, path, first_line):
    """Write under a temporary name and rename, so an interrupted run leaves no half-written table."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".{os.getpid()}.part")
    try:
        with partial.open("w") as out:
            out.write(f"# {first_line}\n")
            frame.to_csv(out, index=False, float_format="%.6g")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def write(frame, path, source):
    write_table(frame, path, f"generated by gable-bias predict from {source}; VTH by the gm/ID method, "
                "vo_uicm by the UICM solve, vo_cal by ideal-sink ngspice runs")


def write_overdrive(rows, path, source):
    frame = pd.DataFrame([{"switch": r.switch, "half": f"{r.polarity}fet", "corner": r.corner, "temp": r.temp,
                           "vdd": r.vdd, "delvto": r.delvto, "node_v": r.node_v, "vgs": r.vgs, "vsb": r.vsb,
                           "vth": r.vth, "overdrive_mv": r.overdrive * 1e3} for r in rows])
    write_table(frame, path, f"generated by gable-bias predict from {source}; each closed half of SD2 and SD4 "
                "at its node's ideal-sink voltage, VTH by the gm/ID method at the half's own source-to-bulk bias")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no predictions at {path}")
    try:
        frame = pd.read_csv(path, comment="#")
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} is not a predictions table: {error}") from None
    missing = set(COLUMNS) - set(frame.columns)
    if missing:
        raise ValueError(f"{path} lacks columns {sorted(missing)}")
    return frame


def lookup(frame, corner, temp):
    """The one row of a corner and temperature, every figure in it a finite number."""
    try:
        temps = pd.to_numeric(frame["temp"], errors="raise").astype(float)
    except (ValueError, TypeError):
        raise ValueError("predictions hold a temperature that is not a number") from None
    rows = frame[(frame["corner"] == corner) & (temps == float(temp))]
    if len(rows) != 1:
        raise KeyError(f"predictions hold {len(rows)} rows for {corner}, {temp} C")
    row = rows.iloc[0]
    for name in frame.columns:
        if name == "corner":
            continue
        value = pd.to_numeric(row[name], errors="coerce")
        if pd.isna(value) or not np.isfinite(value):
            raise ValueError(f"predictions for {corner}, {temp} C hold {name} = {row[name]!r}, not a number")
    return row
