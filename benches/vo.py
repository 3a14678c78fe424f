"""VO held to the tool's VTH at the .op and 1 ms after power-up, with fresh and dosed sensors."""
from pathlib import Path

import cellnet
from gable_bias import headroom, predict, spice

PREDICTIONS = cellnet.PREDICTIONS
HEADROOM_GROUPS = headroom.GROUPS
DOSED_VDD = predict.DOSED_VDD
HEADROOM_VDD = predict.DOSED_VDD
STOP_S = 1.01e-3


def headroom_lines(stacks):
    lines = []
    for items in stacks.values():
        for item in items:
            lines += [f"let vds_{item.instance} = {item.probe('vds')}",
                      f"let vdsat_{item.instance} = {item.probe('vdsat')}",
                      f"print vds_{item.instance} vdsat_{item.instance}"]
    return lines


def headroom_mv(found, stacks):
    """Least abs(vds) - abs(vdsat) of each group's top level, in mV."""
    return {name: min(abs(found[f"vds_{item.instance}"]) - abs(found[f"vdsat_{item.instance}"])
                      for item in items) * 1e3
            for name, items in stacks.items()}


def headroom_figures(stacks):
    return [f"{kind}_{item.instance}" for items in stacks.values() for item in items
            for kind in ("vds", "vdsat")]


def powerup_lines():
    return [f"tran 1u {STOP_S:g} 0 1u",
            "let vo_wave = v(VDD) - v(VG)",
            "let vo_powerup = vo_wave[length(vo_wave) - 1]",
            "let powerup_end = time[length(time) - 1]",
            "print vo_powerup powerup_end"]


def simulate(signoff, state, supply, load, sensors, stacks, powerup):
    name = f"{state}_{cellnet.volts(supply)}_{load}"
    control, expected = [], cellnet.op_figures("static")
    if state == "dosed":
        control += spice.dose_lines([item.inner for item in sensors], cellnet.DOSE_V)
        expected += spice.dose_figures(len(sensors))
    control += cellnet.op_lines("static", load)
    if stacks:
        control += headroom_lines(stacks)
        expected += headroom_figures(stacks)
    if powerup:
        control += powerup_lines()
        expected += ["vo_powerup", "powerup_end"]
    title = f"vo bench, {state} sensors, VDD {supply:g} V, 1 nA {load} at VG"
    text = cellnet.deck(title, signoff.header, signoff.netlist, supply, load, control)
    found = cellnet.run(text, signoff.folder / name, expected)
    if state == "dosed":
        spice.check_dose(found, cellnet.DOSE_V, [f"sensor {item.name}" for item in sensors])
    if powerup:
        cellnet.check_end(found, "powerup_end", STOP_S)
    return found


def errors_mv(vo, vth):
    """Worst abs(VO - VTH) in mV over all runs and for each part; vo maps (state, kind, load) to VO."""
    parts = {}
    for (state, kind, load), value in vo.items():
        part = "dosed" if state == "dosed" else kind
        parts.setdefault(part, {})[f"{kind}_{load}"] = abs(value - vth[state]) * 1e3
    worst = {part: cellnet.worst(values)[1] for part, values in parts.items()}
    return cellnet.worst(worst)[1], worst


def measure(schematic=cellnet.SCHEMATIC, predictions=PREDICTIONS, groups=HEADROOM_GROUPS):
    signoff = cellnet.environment()
    predicted = predict.lookup(predict.read(predictions), signoff.corner, signoff.temp)
    vth = {"fresh": float(predicted["vth"]), "dosed": float(predicted["vth_dosed"])}
    current = float(predicted["i_cal_na"]) * 1e-9

    cell = cellnet.read_cell(signoff.netlist)
    reference = cellnet.read_cell(schematic)
    sensors = cellnet.sensors(cell, reference)
    stacks = cellnet.top_devices(cell, reference, groups)

    vo, offsets, currents, headroom = {}, [], [], {}
    for state, supply in (("fresh", signoff.vdd), ("dosed", DOSED_VDD)):
        for load in ("sink", "source"):
            probed = stacks if supply == HEADROOM_VDD and load == "sink" else {}
            found = simulate(signoff, state, supply, load, sensors, probed, powerup=True)
            currents.append(found["loop_static"])
            vo[state, "static", load] = found["vo_static"]
            vo[state, "powerup", load] = found["vo_powerup"]
            offsets.append(abs(found["vx_vr_static"]) * 1e3)
            if probed:
                headroom[state] = headroom_mv(found, stacks)

    # fresh headroom at 3.0 V when signoff runs the bench at another supply
    if "fresh" not in headroom:
        found = simulate(signoff, "fresh", HEADROOM_VDD, "sink", sensors, stacks, powerup=False)
        currents.append(found["loop_static"])
        headroom["fresh"] = headroom_mv(found, stacks)

    error, parts = errors_mv(vo, vth)
    measured = {"vo_error_mv": error,
                "vo_static_mv": parts["static"],
                "vo_powerup_mv": parts["powerup"],
                "vo_dosed_mv": parts["dosed"],
                "vx_vr_mv": max(offsets),
                **cellnet.loop_figures(currents, current)}
    if stacks:
        least = {name: min(headroom[state][name] for state in headroom) for name in stacks}
        measured["headroom_mv"] = min(least.values())
        measured.update({f"hr_{name.lower()}_mv": value for name, value in least.items()})
    return measured


if __name__ == "__main__":
    cellnet.main(measure)
