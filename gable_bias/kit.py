"""The process kit: where its models are and which devices and corners it has."""
import math
import numbers
import os
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 100)
DEVICES = {
    "sky130_fd_pr__pfet_g5v0d10v5": {"polarity": "p", "vmax": 3.3, "avt_key": "pfet_g5v0d10v5"},
    "sky130_fd_pr__nfet_g5v0d10v5": {"polarity": "n", "vmax": 3.3, "avt_key": "nfet_g5v0d10v5"},
    "sky130_fd_pr__pfet_01v8": {"polarity": "p", "vmax": 1.8, "avt_key": "pfet_01v8"},
    "sky130_fd_pr__nfet_01v8": {"polarity": "n", "vmax": 1.8, "avt_key": "nfet_01v8"},
}
LMAX_UM = 20.0

# The kit characterises its cell libraries at -40, 25 and 100 C and nowhere else (the
# operating_conditions temperatures of libs.ref/sky130_fd_sc_hd/lib and libs.ref/sky130_fd_io/lib).
# The model files state no range of their own, so runs are held to the characterised span.
TEMPERATURE_RANGE_C = (-40.0, 100.0)

# a dose moves the pfet sensor's threshold away from zero, so delvto is never positive
DELVTO_RANGE_V = (-1.0, 0.0)


class KitError(ValueError):
    pass


def root(kit="sky130A"):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"no process kit named {kit!r} under {pdk_root}")
    return path


def model_library(kit="sky130A"):
    path = root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"kit {kit!r} has no model library at {path}")
    return path


def device(name):
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; known: {', '.join(DEVICES)}")
    return DEVICES[name]


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return name


def avt_mv_um(name, kit="sky130A"):
    """Pelgrom VTH coefficient of a device, read from the kit's mismatch parameters."""
    key = "sw_mm_vth0_sky130_fd_pr__" + device(name)["avt_key"]
    path = root(kit) / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    for line in path.read_text().splitlines():
        words = line.replace("+", " ").split()
        if len(words) >= 3 and words[0] == key and words[1] == "=":
            return float(words[2]) * 1e3
    raise KitError(f"{path} has no {key}")


def check_range(value, field, span, unit, reason):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise KitError(f"{field} must be a finite number of {unit}, got {value!r}")
    low, high = span
    if not low <= value <= high:
        raise KitError(f"{field} = {value} {unit} is outside {low:g} to {high:g} {unit}, {reason}")
    return value


def check_temperature(temp, field="temp"):
    return check_range(temp, field, TEMPERATURE_RANGE_C, "degrees C", "the span the kit is characterised over")


def check_delvto(delvto, field="delvto"):
    return check_range(delvto, field, DELVTO_RANGE_V, "V", "the threshold shifts a dose can give the sensor")
