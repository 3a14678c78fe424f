"""VTH, ISH and n of one device by the gm/ID method, from an ngspice sweep."""
import math
import numbers
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np
import pandas as pd

from . import acm, kit, spice

STEP_V = 0.001
PLATEAU_SPAN_V = 0.060
PLATEAU_FLATNESS = 0.02
CACHE = Path("build/gmid")


class ExtractionError(ValueError):
    pass


@dataclass
class Parameters:
    device: str
    w: float
    l: float
    corner: str
    temp: float
    vth: float
    ish: float
    n: float
    gmid_max: float


def drain_volts(device, temp):
    """VDS of a sweep: phi_t/2 in the device's own sense."""
    sign = -1.0 if kit.device(device)["polarity"] == "p" else 1.0
    return sign * acm.thermal_voltage(temp) / 2.0


def sweep_deck(device, w, l, corner, temp, kit_name="sky130A", delvto=0.0, vsb=0.0):
    """The deck of one sweep run alone; its hash names the sweep's cache file."""
    return batch_deck([Request(device, w, l, corner, temp, delvto, vsb)], corner, kit_name)


def check_size(device, w, l):
    for name, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (math.isfinite(value) and value > 0):
            raise ExtractionError(f"{name} of {device} must be a finite number of um above 0, got {value!r}")


@dataclass(frozen=True)
class Request:
    """One gm/ID sweep: a device size at a corner and temperature, with an optional dose and body bias."""
    device: str
    w: float
    l: float
    corner: str
    temp: float
    delvto: float = 0.0
    vsb: float = 0.0


def check_request(request, kit_name):
    check_size(request.device, request.w, request.l)
    if not (math.isfinite(request.vsb) and request.vsb >= 0):
        raise ExtractionError(f"the source-to-bulk reverse bias of {request.device} must be 0 or more, "
                              f"got {request.vsb!r} V")
    kit.model_library(kit_name)
    kit.device(request.device)
    kit.corner(request.corner)
    kit.check_temperature(request.temp)
    kit.check_delvto(request.delvto)


def item_key(request, kit_name):
    """A sweep's own key: the hash of the deck that would run it alone."""
    r = request
    return spice.digest(sweep_deck(r.device, r.w, r.l, r.corner, r.temp, kit_name, r.delvto, r.vsb))


def batch_deck(requests, corner, kit_name="sky130A"):
    """Every sweep of one corner in one deck, each on its own gate source and in its own analysis.

    A device swept alone converges as it would in a deck of its own, because the idle ones sit at
    a fixed bias, so a batched table equals the one-device run.
    """
    library = kit.model_library(kit_name)
    lines = [f"gm/ID sweeps of {len(requests)} devices at {corner}", f".lib {library} {corner}",
             f".temp {requests[0].temp}", ".option abstol=1e-16 gmin=1e-15 reltol=1e-5"]
    dosed = [index for index, r in enumerate(requests) if r.delvto]
    for index, r in enumerate(requests):
        sign = -1.0 if kit.device(r.device)["polarity"] == "p" else 1.0
        vds = drain_volts(r.device, r.temp)
        bulk = -sign * r.vsb if r.vsb else 0
        lines += [f"vs{index} s{index} 0 0", f"vb{index} b{index} 0 {bulk:.6g}", f"vd{index} d{index} 0 {vds:.6g}",
                  f"vg{index} g{index} 0 0",
                  f"xm{index} d{index} g{index} s{index} b{index} {r.device} w={r.w:.6g} l={r.l:.6g}"]
    lines += [".control", "set num_threads=1"]
    for index in dosed:
        lines += spice.dose_lines([f"@m.xm{index}.m{requests[index].device}"], requests[index].delvto,
                                  tag=f"_r{index}")
    for temp in dict.fromkeys(r.temp for r in requests):
        lines.append(f"option temp={temp}")
        for index, r in enumerate(requests):
            if r.temp != temp:
                continue
            info = kit.device(r.device)
            sign = -1.0 if info["polarity"] == "p" else 1.0
            vectors = f"v(g{index}) i(vs{index})" + (f" i(vd{index})" if r.vsb else "")
            lines += [f"dc vg{index} 0 {sign * info['vmax']:.4g} {sign * STEP_V:.4g}",
                      f"write sweep{index}.raw {vectors}"]
    for index in dosed:
        lines += spice.held_lines([f"@m.xm{index}.m{requests[index].device}"], "delvto", f"_r{index}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_corner(requests, corner, kit_name):
    """Tables of |VGS| and |ID| for requests of one corner, from one ngspice run."""
    folder = spice.run(batch_deck(requests, corner, kit_name), "sweep")
    try:
        found = spice.figures((folder / "sweep.out").read_text())
        tables = []
        for index, r in enumerate(requests):
            if r.delvto:
                spice.check_dose(found, r.delvto, [r.device], tag=f"_r{index}")
                spice.check_held(found, "delvto", [r.device], tag=f"_r{index}")
            names = [f"v(g{index})", f"i(vs{index})"] + ([f"i(vd{index})"] if r.vsb else [])
            data = spice.traces(folder / f"sweep{index}.raw", names)

            # under a body bias both junctions leak into the bulk: half the difference of the two ends is the channel
            channel = (data[f"i(vs{index})"] - data[f"i(vd{index})"]) / 2.0 if r.vsb else data[f"i(vs{index})"]
            tables.append(pd.DataFrame({"vgs": np.abs(data[f"v(g{index})"]), "id": np.abs(channel)}))
    finally:
        spice.remove(folder)
    return tables


def sweeps(requests, kit_name="sky130A", cache=CACHE, progress=None):
    """|VGS| and |ID| at the source of every request.

    The sweeps not yet known run in one ngspice process a corner, the corners side by side, and
    each corner's batch is cached in build/ under a hash of its deck. cache=None runs them all.
    vsb (V) reverse-biases the bulk against the source: below it for an nfet, above it for a pfet.
    """
    requests = list(requests)
    for request in requests:
        check_request(request, kit_name)
    return spice.batched(requests, "gm/ID sweeps", cache, lambda r: item_key(r, kit_name), lambda r: r.corner,
                         lambda wanted, corner: batch_deck(wanted, corner, kit_name),
                         lambda wanted, corner: run_corner(wanted, corner, kit_name), pack, unpack, progress)


def pack(tables):
    return {f"{kind}{index}": table[kind].to_numpy() for index, table in enumerate(tables) for kind in ("vgs", "id")}


def unpack(path, count):
    arrays = spice.read_arrays(path, [f"{kind}{index}" for index in range(count) for kind in ("vgs", "id")])
    return [pd.DataFrame({"vgs": arrays[f"vgs{index}"], "id": arrays[f"id{index}"]}) for index in range(count)]


def sweep(device, w, l, corner, temp, kit_name="sky130A", cache=CACHE, delvto=0.0, vsb=0.0):
    """|VGS| and |ID| at the source of one device; see sweeps."""
    return sweeps([Request(device, w, l, corner, temp, delvto, vsb)], kit_name, cache)[0]


def gm_over_id(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vgs) < 3 or np.any(current <= 0) or np.any(~np.isfinite(current)):
        raise ExtractionError("sweep has too few points or a non-positive current")
    steps = np.diff(vgs)
    if np.any(steps <= 0) or steps.max() > STEP_V * 1.001:
        raise ExtractionError(f"sweep steps must rise by at most {STEP_V * 1e3:g} mV")
    return np.gradient(np.log(current), vgs)


def plateau(vgs, ratio):
    """Mean gm/ID of the highest window of 60 mV flat within 2%, and the window's last index.

    The window must reach the sweep's greatest gm/ID, so a slow strong-inversion
    tail is never taken for the weak-inversion plateau.
    """
    step = float(np.median(np.diff(vgs)))
    span = int(round(PLATEAU_SPAN_V / step)) + 1
    if len(ratio) < span:
        raise ExtractionError("sweep is shorter than the plateau window")
    windows = np.lib.stride_tricks.sliding_window_view(ratio, span)
    low, high = windows.min(axis=1), windows.max(axis=1)
    flat = (low > 0) & (high <= low * (1.0 + PLATEAU_FLATNESS))
    if not flat.any():
        spread = high / np.where(low > 0, low, np.nan)
        best = f"best spread {np.nanmin(spread) - 1:.1%}" if np.isfinite(spread).any() else "no window above zero"
        raise ExtractionError(f"no weak-inversion plateau flat within {PLATEAU_FLATNESS:.0%} over "
                              f"{PLATEAU_SPAN_V * 1e3:.0f} mV ({best})")
    means = np.where(flat, windows.mean(axis=1), -np.inf)
    best = int(np.argmax(means))
    if high[best] < ratio.max() * (1.0 - PLATEAU_FLATNESS):
        raise ExtractionError(
            f"no weak-inversion plateau: the highest flat window ({means[best]:.3g} /V) lies more than "
            f"{PLATEAU_FLATNESS:.0%} below the sweep's greatest gm/ID ({ratio.max():.3g} /V)")
    return float(means[best]), best + span - 1


def parameters_from_sweep(vgs, current, w, l, temp):
    """VTH, ISH and n from |VGS| and |ID| of a linear-region sweep at |VDS| = phi_t/2."""
    k_gm, k_id = acm.extraction_constants()
    ratio = gm_over_id(vgs, current)
    gmid_max, end = plateau(vgs, ratio)
    target = k_gm * gmid_max
    after = np.nonzero(ratio[end:] <= target)[0]
    if len(after) == 0:
        raise ExtractionError("gm/ID never falls to k_gm of its plateau: sweep too short")
    j = end + int(after[0])
    fraction = (ratio[j - 1] - target) / (ratio[j - 1] - ratio[j])
    vth = vgs[j - 1] + fraction * (vgs[j] - vgs[j - 1])
    id_vth = float(np.exp(np.interp(vth, vgs[j - 1:j + 1], np.log(current[j - 1:j + 1]))))
    ish = id_vth / (k_id * w / l)
    n = 1.0 / (acm.thermal_voltage(temp) * gmid_max)
    return float(vth), float(ish), float(n), float(gmid_max)


def parameters(request, table):
    vth, ish, n, gmid_max = parameters_from_sweep(table["vgs"].to_numpy(), table["id"].to_numpy(), request.w,
                                                  request.l, request.temp)
    return Parameters(request.device, request.w, request.l, request.corner, request.temp, vth, ish, n, gmid_max)


def extract_many(requests, kit_name="sky130A", cache=CACHE, progress=None):
    """Parameters of every request, the sweeps batched by corner."""
    requests = list(requests)
    return [parameters(r, t) for r, t in zip(requests, sweeps(requests, kit_name, cache, progress))]


def extract(device, w, l, corner, temp, kit_name="sky130A", cache=CACHE, delvto=0.0, vsb=0.0):
    check_size(device, w, l)
    return extract_many([Request(device, w, l, corner, temp, delvto, vsb)], kit_name, cache)[0]


def as_dict(parameters):
    return asdict(parameters)
