"""The process kit: where its models are and which devices and corners it has."""
import math
import numbers
import os
import re
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 100)
# the thick devices are swept to the highest supply, where the switches are strongest
DEVICES = {
    "sky130_fd_pr__pfet_g5v0d10v5": {"polarity": "p", "vmax": 3.6, "avt_key": "pfet_g5v0d10v5"},
    "sky130_fd_pr__nfet_g5v0d10v5": {"polarity": "n", "vmax": 3.6, "avt_key": "nfet_g5v0d10v5"},
    "sky130_fd_pr__pfet_01v8": {"polarity": "p", "vmax": 1.8, "avt_key": "pfet_01v8"},
    "sky130_fd_pr__nfet_01v8": {"polarity": "n", "vmax": 1.8, "avt_key": "nfet_01v8"},
}
LMAX_UM = 20.0
EPSILON_OX = 3.9 * 8.854e-12
TOXE = re.compile(r"^\+?\s*toxe\s*=\s*\{?\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)")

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


def toxe_m(name, kit="sky130A"):
    """Electrical oxide thickness of a device (m), the nominal toxe of every bin in the kit's tt model file."""
    model = device(name)["avt_key"]
    path = root(kit) / "libs.ref" / "sky130_fd_pr" / "spice" / f"sky130_fd_pr__{model}__tt.pm3.spice"
    if not path.is_file():
        raise KitError(f"kit {kit!r} has no model file for {name} at {path}")
    found = set()
    for line in path.read_text(errors="replace").splitlines():
        if re.match(r"^\+?\s*toxe\s*=", line):
            match = TOXE.match(line)
            if not match:
                raise KitError(f"{path}: cannot read toxe from {line.strip()!r}")
            found.add(float(match.group(1)))
    if not found:
        raise KitError(f"{path} has no toxe")
    if len(found) != 1:
        raise KitError(f"{path} gives {len(found)} values of toxe: {sorted(found)}")
    value = found.pop()
    if not 1e-9 <= value <= 1e-7:
        raise KitError(f"{path}: toxe = {value:g} m is no oxide thickness")
    return value


def cox(name, kit="sky130A"):
    """Gate oxide capacitance per area (F/m2)."""
    return EPSILON_OX / toxe_m(name, kit)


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
