"""The clocked cut of sbcs and modes in tests/cases/hazards, run on a folder of cell netlists."""
from pathlib import Path

import numpy as np

from gable_bias import kit, spice

CASES = Path("tests/cases/hazards")
DECK = CASES / "cut.sp"
OLD = CASES / "c4ca55a"
CELLS = Path("cells")
EDGE_US = 0.05
SINK_GROUPS = ("m7", "m8", "mn2", "mn4")
STACKS = {"mbn": 4, "m7": 2, "m8": 2, "mn2": 2, "mn4": 2}
WINDOWS_US = {"powerup": (0, 250), "irradiation": (255, 405), "restart": (400, 500), "fall": (249, 260),
              "return": (399, 420)}


def deck(cells, corner, temp, supply, pol):
    back = 400.0 + (5.2 if pol else 0.0)
    words = {"MODELS": str(kit.model_library()), "CORNER": corner, "TEMPERATURE": f"{temp:g}",
             "SUPPLY": f"{supply:g}", "POLARITY": str(pol), "CELLS": str(Path(cells).resolve()),
             "TI_BACK_EDGE": f"{back + EDGE_US:g}u", "TI_BACK": f"{back:g}u",
             "EN_BACK_EDGE": f"{back + 5 + EDGE_US:g}u", "EN_BACK": f"{back + 5:g}u",
             "HOLD0": f"{0 if pol else supply:g}", "HOLD1": f"{0 if pol else supply:g}",
             "WELL": f"{supply if pol else 0:g}"}
    text = DECK.read_text()
    for key in sorted(words, key=len, reverse=True):
        text = text.replace(key, words[key])
    return text


def nodes():
    inner = [f"xcore.{name}_{index}" for name, count in STACKS.items() for index in range(1, count + 1)]
    drains = [f"xcore.{name}" for name in ("n2", "n4", "n7", "n8")]
    return ["vdd", "vg", "g34", "nws", "xcore.m3_1", "xcore.m4_1", *drains, *inner]


def run(cells, corner, temp, supply, pol):
    """Time (us) and the voltage of every node of nodes() over the run."""
    folder = spice.run(deck(cells, corner, temp, supply, pol), "hazards")
    try:
        names = ["time"] + [f"v({node})" for node in nodes()]
        found = spice.traces(folder / "hazards.raw", names)
    finally:
        spice.remove(folder)
    time = found.pop("time") * 1e6
    if not abs(time[-1] - 500) < 1e-6:
        raise spice.SimulationError(f"the cut stopped at {time[-1]:.6g} us, not 500 us")
    return time, {name[2:-1]: wave for name, wave in found.items()}


def extreme(time, waves, names, window, sign=1):
    """Greatest sign * voltage over the names inside the window (us), as (volts, node, us)."""
    low, high = WINDOWS_US[window]
    inside = (time >= low) & (time <= high)
    best = None
    for name in names:
        wave = sign * waves[name][inside]
        index = int(np.argmax(wave))
        if best is None or wave[index] > best[0]:
            best = (float(wave[index]), name, float(time[inside][index]))
    return (sign * best[0], best[1], best[2])


def over(waves, node, reference):
    return waves[node] - waves[reference]
