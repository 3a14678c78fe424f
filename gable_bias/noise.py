"""Output noise of VO from 1 Hz to 1 kHz by hand, from UICM conductances and the kit's flicker coefficients.

Each device that adds to VO carries a noise current across its channel: a thermal part from the ACM
inversion charge and a flicker part, gm^2 times the gate-referred density KF/(area f^EF). KF and EF
come from a one-device .noise run of the device's unit at the group's inversion level. The cascodes,
the VBN bias and the start-up are left out because a cascode's noise mostly returns to its own
source node. In ngspice each of them stays below 1e-4 of the total at tt, 27 C.
"""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import acm, extract, kit, sbcs, spice

LOW_HZ = 1.0
HIGH_HZ = 1e3
CACHE = Path("build/noise")
DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "MN2", "MN4")
MIRROR = ("M7", "M8", "MN2", "MN4")
FLICKER_FIGURES = ("gm", "flicker_low", "flicker_high")


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Flicker:
    kf: float
    ef: float


@dataclass(frozen=True)
class Device:
    name: str
    current: float
    i_f: float
    i_r: float
    gms: float
    gmd: float
    gm: float


@dataclass
class Result:
    total_uvrms: float
    thermal_uvrms: float
    flicker_uvrms: float
    table: pd.DataFrame


# kit flicker

def flicker_deck(device, w, l, current, corner, temp, kit_name="sky130A"):
    """The deck of one flicker run alone; its hash names the run's cache file."""
    return batch_deck([FlickerRequest(device, w, l, current, corner, temp)], corner, kit_name)


def flicker_from_run(found, w, l):
    """KF (V^2 um^2 at 1 Hz) and EF from a run's gm and drain flicker densities at 1 Hz and 1 kHz."""
    missing = [name for name in FLICKER_FIGURES if name not in found]
    if missing:
        raise NoiseError(f"the flicker run printed no {', '.join(missing)}")
    gm, low, high = (found[name] for name in FLICKER_FIGURES)
    if not (gm > 0 and low > 0 and high > 0):
        raise NoiseError(f"the flicker run gave gm = {gm:g} S and densities {low:g}, {high:g} A^2/Hz; "
                         "each must be above zero")
    return Flicker(low / gm ** 2 * w * l, math.log10(low / high) / math.log10(HIGH_HZ / LOW_HZ))


def read_cached(path, count):
    """KF and EF of COUNT runs from a batch cache file; a garbled or short file fails."""
    try:
        arrays = spice.read_arrays(path, ["kf", "ef"])
    except spice.SimulationError as error:
        raise NoiseError(str(error)) from None
    kf, ef = arrays["kf"], arrays["ef"]
    if not (kf.shape == ef.shape == (count,) and np.all(np.isfinite(kf)) and np.all(kf > 0)
            and np.all(np.isfinite(ef))):
        raise NoiseError(f"{path} holds no {count} KF and EF; remove it to run the flicker deck again")
    return [Flicker(float(k), float(e)) for k, e in zip(kf, ef)]


@dataclass(frozen=True)
class FlickerRequest:
    device: str
    w: float
    l: float
    current: float
    corner: str
    temp: float


def check_request(request):
    extract.check_size(request.device, request.w, request.l)
    if not (math.isfinite(request.current) and request.current > 0):
        raise NoiseError(f"the flicker run needs a current above zero, got {request.current!r} A")
    kit.corner(request.corner)
    kit.check_temperature(request.temp)


def item_key(request, kit_name):
    r = request
    return spice.digest(flicker_deck(r.device, r.w, r.l, r.current, r.corner, r.temp, kit_name))


def batch_deck(requests, corner, kit_name="sky130A"):
    """Every flicker run of one corner in one deck: a diode a request, one .noise analysis each.

    Each diode-connected device is fed by a current source, so its input-referred noise is the
    drain current's.

    The j-th .noise makes the plots noise(2j-1), the densities, and noise(2j), the integrals.
    """
    lines = [f"flicker noise of {len(requests)} devices at {corner}", f".lib {kit.model_library(kit_name)} {corner}",
             f".temp {requests[0].temp}"]
    for index, r in enumerate(requests):
        feed = (f"ib{index} 0 d{index} dc {r.current:.6g} ac 1" if kit.device(r.device)["polarity"] == "n"
                else f"ib{index} d{index} 0 dc {r.current:.6g} ac 1")
        lines += [f"vs{index} s{index} 0 0", feed,
                  f"xm{index} d{index} d{index} s{index} s{index} {r.device} w={r.w:.6g} l={r.l:.6g}"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "set sqrnoise"]
    analyses = 0
    for temp in dict.fromkeys(r.temp for r in requests):
        members = [index for index, r in enumerate(requests) if r.temp == temp]
        lines += [f"option temp={temp}", "op"]
        for index in members:
            lines += [f"let gm_{index} = @m.xm{index}.m{requests[index].device}[gm]", f"print gm_{index}"]
        for index in members:
            analyses += 1
            inner = f"m.xm{index}.m{requests[index].device}"
            lines += [f"noise v(d{index}) ib{index} dec 1 {LOW_HZ:g} {HIGH_HZ:g} 1",
                      f"setplot noise{2 * analyses - 1}",
                      "let gain = onoise_spectrum / inoise_spectrum",
                      f"let flicker = onoise.{inner}.1overf / gain",
                      f"let flicker_low_{index} = flicker[0]",
                      f"let flicker_high_{index} = flicker[length(flicker) - 1]",
                      f"print flicker_low_{index} flicker_high_{index}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_corner(requests, corner, kit_name="sky130A"):
    folder = spice.run(batch_deck(requests, corner, kit_name), "flicker")
    try:
        found = spice.figures((folder / "flicker.out").read_text())
    finally:
        spice.remove(folder)
    results = []
    for index, r in enumerate(requests):
        own = {name: found[f"{name}_{index}"] for name in FLICKER_FIGURES if f"{name}_{index}" in found}
        results.append(flicker_from_run(own, r.w, r.l))
    return results


def flickers(requests, kit_name="sky130A", cache=CACHE, progress=None):
    """KF and EF of every request; the runs not yet known go one process a corner.

    Each corner's batch is cached in build/ under a hash of its deck, like the gm/ID sweeps.
    cache=None runs them all.
    """
    requests = list(requests)
    for request in requests:
        check_request(request)
    return spice.batched(requests, "flicker runs", cache, lambda r: item_key(r, kit_name), lambda r: r.corner,
                         lambda wanted, corner: batch_deck(wanted, corner, kit_name),
                         lambda wanted, corner: run_corner(wanted, corner, kit_name),
                         lambda results: {"kf": np.array([r.kf for r in results]),
                                          "ef": np.array([r.ef for r in results])},
                         read_cached, progress)


def flicker(device, w, l, current, corner, temp, kit_name="sky130A", cache=CACHE):
    """KF and EF of one device; see flickers."""
    return flickers([FlickerRequest(device, w, l, current, corner, temp)], kit_name, cache)[0]


def flicker_band(ef, low=LOW_HZ, high=HIGH_HZ):
    """Integral of f^-EF from low to high."""
    if abs(ef - 1.0) < 1e-9:
        return math.log(high / low)
    return (high ** (1.0 - ef) - low ** (1.0 - ef)) / (1.0 - ef)


# operating point

def currents(groups, current):
    n_ratio, j_ratio, k_ratio = sbcs.loop_ratios(groups)
    return {"M1": (n_ratio + 1.0) * current, "M2": n_ratio * current, "M3": (j_ratio + k_ratio) * current,
            "M4": j_ratio * current, "M5": current, "M6": k_ratio * current, "M7": current,
            "M8": k_ratio * current, "MN2": n_ratio * current, "MN4": j_ratio * current}


def specific_current(group, parameters, k=1.0):
    """ISH times the group's aspect, with S3 and S4 divided by the kit calibration k as sbcs.solve does."""
    return parameters.ish * group.aspect / (k if group.name in ("M3", "M4") else 1.0)


def devices(groups, current, parameters, phi_t, k=1.0):
    """UICM levels and conductances of every device at loop current I.

    M1 and M3 sit below their pair's diode, so each one's reverse level is its diode's forward
    level. Every other device is saturated.
    """
    flows = currents(groups, current)
    found = {}
    for name in ("M2", "M4", "M5", "M6", *MIRROR, "M1", "M3"):
        group, p = groups[name], parameters[name]
        i_s = specific_current(group, p, k)
        i_r = found["M2" if name == "M1" else "M4"].i_f if name in ("M1", "M3") else 0.0
        i_f = flows[name] / i_s + i_r
        gms = float(acm.gms(i_s, i_f, phi_t))
        gmd = float(acm.gms(i_s, i_r, phi_t)) if i_r else 0.0
        found[name] = Device(name, flows[name], i_f, i_r, gms, gmd, (gms - gmd) / p.n)
    return found


def thermal_density(i_s, i_f, i_r, temp):
    """Channel thermal noise (A^2/Hz) from the ACM inversion charge, 4kT mu Q_I / L^2.

    With q = sqrt(1 + i) - 1 at source and drain it is 4kT (4 IS/phi_t) [q^3/3 + q^2/2] / [q^2 + 2q],
    both brackets taken from the drain to the source: 2qI in weak and (2/3) 4kT gms in strong inversion.
    """
    phi_t = acm.thermal_voltage(temp)
    q_s, q_d = math.sqrt(1.0 + i_f) - 1.0, math.sqrt(1.0 + i_r) - 1.0
    charge = (q_s ** 3 / 3 + q_s ** 2 / 2) - (q_d ** 3 / 3 + q_d ** 2 / 2)
    flow = (q_s ** 2 + 2 * q_s) - (q_d ** 2 + 2 * q_d)
    return 4.0 * acm.BOLTZMANN * (temp + 273.15) * 4.0 * i_s / phi_t * charge / flow


# gains

def gains(found):
    """dVO/di (V/A) of a noise current i added to each device's own current.

    Small-signal voltages are taken from VDD (NWS), and each current flows in its device's own
    direction (source to drain in the pmos devices). Nodes g, x, r, t, w, y are VG, VX, VR, G34,
    GW and Y6, gm is (gms - gmd)/n, and VO = -g:
        M1  -gmd1 x - gm1 g      M2  gms2 x - gm2 g      M5  gms5 x - gm5 w
        M3  -gmd3 r - gm3 t      M4  gms4 r - gm4 t      M6  gms6 r - gm6 w
        M7, M8, MN2, MN4  gm y
    KCL at VX, VG, VR and G34 gives i1 = i2 + i5, i2 = iN2, i3 = i4 + i6, i4 = iN4, and the
    cascodes pass i5 = i7 and i6 = i8.
    """
    g, x, r, t, w, y = range(6)
    d = found
    terms = {"M1": {x: -d["M1"].gmd, g: -d["M1"].gm}, "M2": {x: d["M2"].gms, g: -d["M2"].gm},
             "M3": {r: -d["M3"].gmd, t: -d["M3"].gm}, "M4": {r: d["M4"].gms, t: -d["M4"].gm},
             "M5": {x: d["M5"].gms, w: -d["M5"].gm}, "M6": {r: d["M6"].gms, w: -d["M6"].gm},
             **{name: {y: d[name].gm} for name in MIRROR}}
    balances = (("M1", ("M2", "M5")), ("M2", ("MN2",)), ("M3", ("M4", "M6")), ("M4", ("MN4",)),
                ("M5", ("M7",)), ("M6", ("M8",)))
    matrix = np.zeros((6, 6))
    sources = np.zeros((6, len(DEVICES)))
    for row, (into, out) in enumerate(balances):
        for name, sign in ((into, 1.0), *((name, -1.0) for name in out)):
            for node, value in terms[name].items():
                matrix[row, node] += sign * value
            sources[row, DEVICES.index(name)] -= sign
    voltages = np.linalg.solve(matrix, sources)
    return dict(zip(DEVICES, -voltages[g]))


# total

def vo_noise(groups, current, corner, temp, kit_name="sky130A", k=1.0, cache=extract.CACHE, noise_cache=CACHE):
    """VO noise from 1 Hz to 1 kHz at loop current I (A): total, thermal and flicker parts in uVrms.

    k is the sizing's kit calibration. The table holds each device's gain, its thermal and flicker
    parts at VO (V^2) and its share of the total.
    """
    return vo_noise_many(groups, [(current, corner, temp)], kit_name, k, cache, noise_cache)[0]


def vo_noise_many(groups, points, kit_name="sky130A", k=1.0, cache=extract.CACHE, noise_cache=CACHE, progress=None):
    """vo_noise at every (current, corner, temp) point, the sweeps and flicker runs batched by corner."""
    missing = [name for name in DEVICES if name not in groups]
    if missing:
        raise NoiseError(f"the sizing has no group {', '.join(missing)}")
    for current, _, _ in points:
        if not (math.isfinite(current) and current > 0):
            raise NoiseError(f"the loop current must be above zero, got {current!r} A")
    sweeps = [extract.Request(groups[name].model, groups[name].w, groups[name].l, corner, temp)
              for _, corner, temp in points for name in DEVICES]
    found = iter(extract.extract_many(sweeps, kit_name, cache))
    parameters = [{name: next(found) for name in DEVICES} for _ in points]

    states, requests = [], []
    for (current, corner, temp), own in zip(points, parameters):
        state = devices(groups, current, own, acm.thermal_voltage(temp), k)
        states.append(state)

        # a lone unit at the group's current density
        requests += [FlickerRequest(groups[name].model, groups[name].w, groups[name].l,
                                    state[name].current * groups[name].levels / groups[name].units, corner, temp)
                     for name in DEVICES]
    kits = iter(flickers(requests, kit_name, noise_cache, progress))
    return [total(groups, own, state, {name: next(kits) for name in DEVICES}, temp, k)
            for (_, _, temp), own, state in zip(points, parameters, states)]


def total(groups, parameters, found, kit_flickers, temp, k=1.0):
    gain = gains(found)
    rows = []
    for name in DEVICES:
        group, item, kit_flicker = groups[name], found[name], kit_flickers[name]
        area = group.units * group.levels * group.w * group.l
        thermal = thermal_density(specific_current(group, parameters[name], k), item.i_f, item.i_r, temp)
        thermal *= HIGH_HZ - LOW_HZ
        flick = item.gm ** 2 * kit_flicker.kf / area * flicker_band(kit_flicker.ef)
        rows.append({"device": name, "i_f": item.i_f, "i_r": item.i_r, "gm_s": item.gm,
                     "gain_v_per_a": gain[name], "kf_v2um2": kit_flicker.kf, "ef": kit_flicker.ef,
                     "thermal_v2": gain[name] ** 2 * thermal, "flicker_v2": gain[name] ** 2 * flick})
    table = pd.DataFrame(rows)
    table["share"] = (table["thermal_v2"] + table["flicker_v2"]) / (table["thermal_v2"] + table["flicker_v2"]).sum()
    table = table.sort_values("share", ascending=False, ignore_index=True)
    thermal, flick = table["thermal_v2"].sum(), table["flicker_v2"].sum()
    return Result(math.sqrt(thermal + flick) * 1e6, math.sqrt(thermal) * 1e6, math.sqrt(flick) * 1e6, table)
