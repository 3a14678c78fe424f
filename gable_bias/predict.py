"""Predictions of M1's VTH and the loop at every corner and temperature."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from . import acm, calibrate, extract, kit, modes, noise, sbcs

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
WORKERS = 2


def point(groups, k, current, corner, temp, kit_name="sky130A", cache=extract.CACHE, switch=None):
    m1 = groups["M1"]
    p = extract.extract(m1.model, m1.w, m1.l, corner, temp, kit_name, cache)
    phi_t = acm.thermal_voltage(temp)
    op = sbcs.solve(groups, p.ish, p.n, p.vth, phi_t, k)
    gain = sbcs.vo_gain(groups, p.ish, p.n, p.vth, phi_t, k)
    cross = calibrate.crossing(groups, current, corner, temp, kit_name=kit_name)
    dosed = extract.extract(m1.model, m1.w, m1.l, corner, temp, kit_name, cache, delvto=DOSE_V)
    cross_dosed = calibrate.crossing(groups, current, corner, temp, vdd=DOSED_VDD, kit_name=kit_name, delvto=DOSE_V)
    return {"corner": corner, "temp": temp, "vth": p.vth, "ish": p.ish, "n": p.n,
            "i_uicm_na": op.current * 1e9, "if1": op.if1, "if2": op.if2, "if3": op.if3, "if4": op.if4,
            "vx_uicm_mv": op.vx * 1e3, "vo_uicm": op.vo, "r12": op.r12, "r34": op.r34, "vo_gain": gain,
            "i_cal_na": cross["current"] * 1e9, "vx_cal_mv": cross["vx"] * 1e3, "vo_cal": cross["vo"],
            "vo_cal_error_mv": (cross["vo"] - p.vth) * 1e3, "vth_dosed": dosed.vth,
            "vo_cal_dosed": cross_dosed["vo"], "vo_cal_dosed_error_mv": (cross_dosed["vo"] - dosed.vth) * 1e3,
            "i_startup_live_fa": startup_live_current(groups, corner, temp, kit_name, cache) * 1e15,
            **ideal_sink_figures(groups, current, corner, temp, cross, kit_name),
            **noise_figures(groups, k, cross["current"], corner, temp, kit_name, cache),
            **drop_figures(groups, switch, cross["current"], cross_dosed["current"], corner, temp, kit_name, cache)}


def drop_figures(groups, switch, current, current_dosed, corner, temp, kit_name="sky130A", cache=extract.CACHE):
    """SN's drop at the loop current of the vo bench's two runs: fresh at NOMINAL_VDD and dosed at DOSED_VDD."""
    if switch is None:
        return {}
    share = modes.loop_share(groups)
    return {"nws_drop_mv": modes.nws_drop(switch, share, current, corner, temp, NOMINAL_VDD, kit_name, cache) * 1e3,
            "nws_drop_dosed_mv": modes.nws_drop(switch, share, current_dosed, corner, temp, DOSED_VDD, kit_name,
                                                cache) * 1e3}


def noise_figures(groups, k, current, corner, temp, kit_name="sky130A", cache=extract.CACHE):
    """VO noise from 1 Hz to 1 kHz by the hand model, at the ideal-sink loop current."""
    result = noise.vo_noise(groups, current, corner, temp, kit_name, k=k, cache=cache)
    return {"noise_uvrms": result.total_uvrms, "noise_thermal_uvrms": result.thermal_uvrms,
            "noise_flicker_uvrms": result.flicker_uvrms}


def slopes(vo, steps=TRACK_STEPS_V):
    """dVO/d|delvto| over each step, in the order of the steps."""
    return [(vo[i + 1] - vo[i]) / (abs(steps[i + 1]) - abs(steps[i])) for i in range(len(steps) - 1)]


def ideal_sink_figures(groups, current, corner, temp, cross, kit_name="sky130A"):
    """Tracking, mobility and line figures from ideal-sink crossings, as the benches step them."""
    vo = [cross["vo"]] + [calibrate.crossing(groups, current, corner, temp, kit_name=kit_name, delvto=step)["vo"]
                          for step in TRACK_STEPS_V[1:]]
    track = slopes(vo)
    mob = calibrate.crossing(groups, current, corner, temp, kit_name=kit_name, mulu0=MOBILITY)
    line = [calibrate.crossing(groups, current, corner, temp, vdd=vdd, kit_name=kit_name)["vo"] for vdd in LINE_VDD]
    return {"track_slope_least": min(track), "track_slope_greatest": max(track),
            "mob_shift_pct": abs(mob["vo"] - cross["vo"]) / cross["vo"] * 100,
            "mob_current_pct": (mob["current"] / cross["current"] - 1) * 100,
            "line_pct": (max(line) - min(line)) / cross["vo"] * 100}


def startup_live_current(groups, corner, temp, kit_name="sky130A", cache=extract.CACHE):
    """Current of the start-up sources MS and MS2 in the live state, by the UICM.

    The sense copy holds SG at EN there, so each source sits at VSG = 0 and F(if) = -VTH/(n*phi_t).
    """
    total = 0.0
    for name in ("MS", "MS2"):
        g = groups[name]
        p = extract.extract(g.model, g.w, g.l, corner, temp, kit_name, cache)
        phi_t = acm.thermal_voltage(temp)
        level = float(acm.F_inverse(-p.vth / (p.n * phi_t)))
        total += p.ish * g.aspect * level
    return total


def table(sizing, kit_name="sky130A", corners=kit.CORNERS, temps=kit.TEMPERATURES, workers=WORKERS):
    """Every point, WORKERS at a time, each in its own ngspice folders, rows in corner and temperature order."""
    def one(where):
        row = point(sizing.groups, sizing.k, sizing.current, *where, kit_name, switch=sizing.modes["SN"])
        print(f"predicted {where[0]} {where[1]:g} C", flush=True)
        return row
    with ThreadPoolExecutor(workers) as pool:
        rows = list(pool.map(one, [(c, t) for c in corners for t in temps]))
    return pd.DataFrame(rows, columns=COLUMNS)


def write_table(frame, path, first_line):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        out.write(f"# {first_line}\n")
        frame.to_csv(out, index=False, float_format="%.6g")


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
