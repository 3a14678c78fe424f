"""Reads and checks a design file (design/NAME.toml)."""
import math
import tomllib
from pathlib import Path

from . import kit

REQUIRED = {
    "process": ("kit", "corner", "temp"),
    "loop": ("current_na", "if1", "N", "if3", "J", "K"),
    "sensor": ("device", "sigma_vth_mv"),
    "wilson": ("device", "if", "sigma_vth_mv", "max_finger_um"),
    "mirror": ("device", "if", "sigma_vth_mv"),
    "cascode_p": ("device", "w", "l"),
    "cascode_n": ("device", "w", "l"),
    "bias": ("device", "w", "l", "levels"),
    "startup": ("device", "w", "l", "switch_w", "switch_l", "reset_w", "reset_l", "hold_device", "hold_w", "hold_l",
                "bleed_w", "bleed_l"),
    "cut": ("device", "w", "l"),
    "park": ("p_device", "n_device", "w", "l"),
    "caps": ("device", "bias_device", "swing_v", "cascode_ratio"),
    "nws_switch": ("device", "l", "drop_mv", "max_finger_um"),
    "nws_pull": ("device", "w", "l"),
    "transmission": ("n_device", "p_device", "w", "l", "min_overdrive_mv"),
    "tie": ("n_device", "p_device", "w", "l"),
    "hold": ("n_device", "p_device", "w", "l", "max_finger_um", "chain_w", "chain_l", "chain_margin"),
    "clock": ("gap_us", "bbm_ns", "logic_wn", "logic_wp", "logic_l", "short_l", "keep_wn", "keep_l",
              "slow_wn", "slow_wp", "slow_l", "switch_w", "switch_l", "gap_levels_n", "gap_levels_p", "bbm_levels_n",
              "bbm_levels_p", "cap_w", "cap_l", "restore_w", "restore_l"),
}
POSITIVE = ("current_na", "if1", "if3", "sigma_vth_mv", "if", "max_finger_um", "w", "l", "switch_w", "switch_l",
            "swing_v", "cascode_ratio", "chain_w", "chain_l", "chain_margin", "reset_w", "reset_l",
            "hold_w", "hold_l", "bleed_w", "bleed_l", "drop_mv", "min_overdrive_mv", "gap_us", "bbm_ns", "logic_wn",
            "logic_wp", "logic_l", "short_l", "keep_wn", "keep_l", "slow_wn", "slow_wp", "slow_l", "cap_w", "cap_l",
            "restore_w", "restore_l")
WHOLE = ("N", "J", "K", "levels", "gap_levels_n", "gap_levels_p", "bbm_levels_n", "bbm_levels_p")
SWITCHES = ("cut", "park", "nws_switch", "nws_pull", "transmission", "tie", "hold")
THICK = "g5v0d10v5"
DEVICES = ("device", "hold_device", "p_device", "n_device")


class DesignError(ValueError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_value(where, key, value):
    """Type and range of one field; WHERE names the file and table."""
    if key in WHOLE and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
        raise DesignError(f"{where} {key} must be a whole number of at least 1, got {value!r}")
    if key in POSITIVE and not (is_number(value) and value > 0):
        raise DesignError(f"{where} {key} must be a finite number above 0, got {value!r}")
    if key == "temp" and not is_number(value):
        raise DesignError(f"{where} {key} must be a temperature in degrees C, got {value!r}")
    if key == "temp":
        try:
            kit.check_temperature(value, f"{where} {key}")
        except kit.KitError as error:
            raise DesignError(str(error)) from None
    if key in DEVICES + ("corner", "kit") and not isinstance(value, str):
        raise DesignError(f"{where} {key} must be a name in quotes, got {value!r}")
    try:
        if key in DEVICES:
            kit.device(value)
        if key == "corner":
            kit.corner(value)
    except kit.KitError as error:
        raise DesignError(f"{where} {key} = {value!r}: {error}") from None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path} is not a readable TOML file: {error}") from None
    for table, keys in REQUIRED.items():
        if not isinstance(data.get(table), dict):
            raise DesignError(f"{path} has no [{table}] table")
        for key in keys:
            if key not in data[table]:
                raise DesignError(f"{path} [{table}] has no {key}")
        unknown = sorted(set(data[table]) - set(keys))
        if unknown:
            raise DesignError(f"{path} [{table}] has unknown keys {', '.join(unknown)}; known: {', '.join(keys)}")
        for key, value in data[table].items():
            check_value(f"{path} [{table}]", key, value)
    for table in SWITCHES:
        for key, value in data[table].items():
            if key not in DEVICES:
                continue
            if not value.endswith(THICK):
                raise DesignError(f"{path} [{table}] {key} = {value!r}: a switch swings the whole supply and must "
                                  f"be a {THICK} device")
            polarity = {"p_device": "p", "n_device": "n"}.get(key)
            if polarity and kit.device(value)["polarity"] != polarity:
                raise DesignError(f"{path} [{table}] {key} = {value!r} is not an {polarity}fet")
    caps = data["caps"]["device"]
    if not caps.endswith(THICK) or kit.device(caps)["polarity"] != "n":
        raise DesignError(f"{path} [caps] device = {caps!r}: the capacitors hold nodes up to VDD with their "
                          f"channels on VSS, so they must be nfet {THICK} devices")
    bias = data["caps"]["bias_device"]
    if not bias.endswith(THICK) or kit.device(bias)["polarity"] != "p":
        raise DesignError(f"{path} [caps] bias_device = {bias!r}: the capacitors of PB and PS sit in VDD's well "
                          f"with their gates near VDD, so they must be pfet {THICK} devices")
    loop = data["loop"]
    if loop["if3"] <= loop["if1"]:
        raise DesignError(f"{path} [loop] if3 = {loop['if3']} must exceed if1 = {loop['if1']} for R12 > R34")
    data["name"] = path.stem
    return data
