"""How long VO takes after power-up to stay within 2 mV of its .op value."""
import numpy as np

import cellnet
from gable_bias import predict, spice

SUPPLIES = (3.0, 3.3, 3.6)
STATES = ("fresh", "dosed")
STOP_S = 3.01e-3
BAND_V = 2e-3
WAVE = "vo_wave.txt"


def settle_ms(time, vo, final, start=cellnet.RAMP_S, band=BAND_V):
    """Time after the ramp from which abs(VO - final) <= band holds to the end; the whole span if never."""
    time, vo = np.asarray(time, dtype=float), np.asarray(vo, dtype=float)
    outside = np.flatnonzero(~(np.abs(vo - final) <= band))
    if outside.size == 0:
        settled = time[0]
    elif outside[-1] == len(time) - 1:
        settled = time[-1]
    else:
        settled = time[outside[-1] + 1]
    return max(settled - start, 0.0) * 1e3


def read_wave(path):
    if not path.is_file():
        raise cellnet.BenchError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 2:
        raise cellnet.BenchError(f"{path} does not hold time and VO columns")
    return data[:, 0], data[:, 1]


def simulate(signoff, state, supply, sensors):
    control, expected = [], cellnet.op_figures("static")
    if state == "dosed":
        control += spice.dose_lines([item.inner for item in sensors], cellnet.DOSE_V)
        expected += spice.dose_figures(len(sensors))
    control += cellnet.op_lines("static", "sink")
    control += [f"tran 1u {STOP_S:g} 0 1u",
                "let vo_wave = v(VDD) - v(VG)",
                "let powerup_end = time[length(time) - 1]",
                "print powerup_end",
                f"wrdata {WAVE} vo_wave"]
    expected += ["powerup_end"]
    title = f"startup bench, {state} sensors, VDD {supply:g} V, 1 nA sink at VG"
    folder = signoff.folder / f"{state}_{cellnet.volts(supply)}"
    text = cellnet.deck(title, signoff.header, signoff.netlist, supply, "sink", control)
    found = cellnet.run(text, folder, expected)
    if state == "dosed":
        spice.check_dose(found, cellnet.DOSE_V, [f"sensor {item.name}" for item in sensors])
    cellnet.check_end(found, "powerup_end", STOP_S)
    time, vo = read_wave(folder / WAVE)
    return settle_ms(time, vo, found["vo_static"]), found["loop_static"]


def measure(schematic=cellnet.SCHEMATIC, predictions=cellnet.PREDICTIONS):
    signoff = cellnet.environment()
    predicted = predict.lookup(predict.read(predictions), signoff.corner, signoff.temp)
    cell = cellnet.read_cell(signoff.netlist)
    sensors = cellnet.sensors(cell, cellnet.read_cell(schematic))

    cases, currents = {}, []
    for supply in SUPPLIES:
        for state in STATES:
            settle, current = simulate(signoff, state, supply, sensors)
            cases[f"settle_{cellnet.volts(supply)}_{state}_ms"] = settle
            currents.append(current)
    return {"settle_ms": cellnet.worst(cases)[1], **cases,
            **cellnet.loop_figures(currents, float(predicted["i_cal_na"]) * 1e-9)}


if __name__ == "__main__":
    cellnet.main(measure)
