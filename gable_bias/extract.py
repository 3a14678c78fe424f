"""VTH, ISH and n of one device by the gm/ID method, from an ngspice sweep."""
import hashlib
import math
import numbers
import os
import threading
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np
import pandas as pd

from . import acm, kit, spice

STEP_V = 0.001
PLATEAU_SPAN_V = 0.060
PLATEAU_FLATNESS = 0.02
CACHE = Path("build/gmid")
TRACES = ("v(g)", "i(vs)")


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


def sweep_deck(device, w, l, corner, temp, kit_name="sky130A", delvto=0.0, vsb=0.0):
    info = kit.device(device)
    kit.corner(corner)
    library = kit.model_library(kit_name)
    sign = -1.0 if info["polarity"] == "p" else 1.0
    vds = sign * acm.thermal_voltage(temp) / 2.0
    vmax = sign * info["vmax"]
    bulk = -sign * vsb if vsb else 0
    dose = "".join(line + "\n" for line in spice.dose_lines([f"@m.xm.m{device}"], delvto)) if delvto else ""
    traces = " ".join(TRACES + (("i(vd)",) if vsb else ()))
    return f"""gm/ID sweep of {device} W={w} L={l} at {corner}, {temp} C
.lib {library} {corner}
.temp {temp}
.option abstol=1e-16 gmin=1e-15 reltol=1e-5
vs s 0 0
vb b 0 {bulk:.6g}
vd d 0 {vds:.6g}
vg g 0 0
xm d g s b {device} w={w:.6g} l={l:.6g}
.control
set num_threads=1
{dose}dc vg 0 {vmax:.4g} {sign * STEP_V:.4g}
write sweep.raw {traces}
quit
.endc
.end
"""


def check_size(device, w, l):
    for name, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (math.isfinite(value) and value > 0):
            raise ExtractionError(f"{name} of {device} must be a finite number of um above 0, got {value!r}")


def sweep(device, w, l, corner, temp, kit_name="sky130A", cache=CACHE, delvto=0.0, vsb=0.0):
    """|VGS| and |ID| at the source; cached in build/ under a hash of the whole deck.

    vsb (V) reverse-biases the bulk against the source: below it for an nfet, above it for a pfet.
    """
    check_size(device, w, l)
    if not (math.isfinite(vsb) and vsb >= 0):
        raise ExtractionError(f"the source-to-bulk reverse bias of {device} must be 0 or more, got {vsb!r} V")
    kit.model_library(kit_name)
    kit.device(device)
    kit.corner(corner)
    deck = sweep_deck(device, w, l, corner, temp, kit_name, delvto, vsb)
    digest = hashlib.sha256(deck.encode()).hexdigest()[:16]
    key = f"{kit_name}_{device}_w{w:.6g}_l{l:.6g}_{corner}_{temp:g}_{digest}.csv"
    path = Path(cache) / key if cache else None
    if path and path.is_file():
        return pd.read_csv(path)
    folder = spice.run(deck, "sweep")
    try:
        if delvto:
            spice.check_dose(spice.figures((folder / "sweep.out").read_text()), delvto, [device])
        data = spice.traces(folder / "sweep.raw", list(TRACES + (("i(vd)",) if vsb else ())))
    finally:
        spice.remove(folder)
    # under a body bias both junctions leak into the bulk: half the difference of the two ends is the channel
    channel = (data["i(vs)"] - data["i(vd)"]) / 2.0 if vsb else data["i(vs)"]
    table = pd.DataFrame({"vgs": np.abs(data["v(g)"]), "id": np.abs(channel)})
    if path:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + f".{os.getpid()}.{threading.get_ident()}.part")
        table.to_csv(partial, index=False)
        os.replace(partial, path)
    return table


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
        raise ExtractionError(
            f"no weak-inversion plateau flat within {PLATEAU_FLATNESS:.0%} over "
            f"{PLATEAU_SPAN_V * 1e3:.0f} mV (best spread {np.min(high / np.where(low > 0, low, np.nan)) - 1:.1%})")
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


def extract(device, w, l, corner, temp, kit_name="sky130A", cache=CACHE, delvto=0.0, vsb=0.0):
    check_size(device, w, l)
    table = sweep(device, w, l, corner, temp, kit_name, cache, delvto, vsb)
    vth, ish, n, gmid_max = parameters_from_sweep(table["vgs"].to_numpy(), table["id"].to_numpy(), w, l, temp)
    return Parameters(device, w, l, corner, temp, vth, ish, n, gmid_max)


def as_dict(parameters):
    return asdict(parameters)
