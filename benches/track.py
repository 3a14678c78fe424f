"""VO against a dose: every sensor's delvto stepped by 100 mV down to -0.4 V, each step read back."""
import cellnet
from gable_bias import predict

STEPS_V = predict.TRACK_STEPS_V
LOW_VDD = predict.DOSED_VDD


def step_lines(sensors, index, step):
    lines = []
    for item in sensors:
        name = item.instance
        lines += [f"alter {item.probe('delvto')} = own_{name} + ({step:g})",
                  f"let own_{index}_{name} = own_{name}",
                  f"let set_{index}_{name} = {item.probe('delvto')}",
                  f"print own_{index}_{name} set_{index}_{name}"]
    return lines + ["op",
                    f"let vo_{index} = v(VDD) - v(VG)",
                    f"let loop_{index} = (i(vnws) - ({cellnet.LOADS['sink']:g})) / 11",
                    f"print vo_{index} loop_{index}"]


def simulate(signoff, supply, sensors):
    """VO and the loop current at each step, after every sensor's delvto is read back."""
    control = [f"let own_{item.instance} = {item.probe('delvto')}" for item in sensors]
    expected = []
    for index, step in enumerate(STEPS_V):
        control += step_lines(sensors, index, step)
        expected += [f"vo_{index}", f"loop_{index}"]
        expected += [f"{kind}_{index}_{item.instance}" for item in sensors for kind in ("own", "set")]
    title = f"track bench, sensor delvto stepped to {STEPS_V[-1]:g} V, VDD {supply:g} V, 1 nA sink at VG"
    text = cellnet.deck(title, signoff.header, signoff.netlist, supply, "sink", control)
    found = cellnet.run(text, signoff.folder / f"track_{cellnet.volts(supply)}", expected)
    check_steps(found, sensors)
    return [found[f"vo_{index}"] for index in range(len(STEPS_V))], \
        [found[f"loop_{index}"] for index in range(len(STEPS_V))]


def check_steps(found, sensors, steps=STEPS_V):
    for index, step in enumerate(steps):
        for item in sensors:
            own, done = found[f"own_{index}_{item.instance}"], found[f"set_{index}_{item.instance}"]
            if not abs(done - (own + step)) <= cellnet.DOSE_TOLERANCE_V:
                raise cellnet.BenchError(f"sensor {item.name} reads back delvto {done:.12g} V at step {index}, "
                                         f"not {own:.12g} {step:+g} V")


def farthest_from_one(values):
    """The slope that lies farthest from 1, which the row's symmetric limits judge first."""
    if not values:
        raise cellnet.BenchError("no slope to judge")
    return max(values, key=lambda value: abs(value - 1.0))


def measure(schematic=cellnet.SCHEMATIC, predictions=cellnet.PREDICTIONS):
    signoff = cellnet.environment()
    predicted = predict.lookup(predict.read(predictions), signoff.corner, signoff.temp)
    cell = cellnet.read_cell(signoff.netlist)
    sensors = cellnet.sensors(cell, cellnet.read_cell(schematic))

    measured, currents = {}, []
    for supply, tag in ((signoff.vdd, ""), (LOW_VDD, "_3v0")):
        vo, loop = simulate(signoff, supply, sensors)
        currents += loop
        slope = predict.slopes(vo)
        measured.update({f"slope{tag}": farthest_from_one(slope), f"slope{tag}_least": min(slope),
                         f"slope{tag}_greatest": max(slope)})
        measured.update({f"slope{tag}_step{index + 1}": value for index, value in enumerate(slope)})
    return {**measured, **cellnet.loop_figures(currents, float(predicted["i_cal_na"]) * 1e-9)}


if __name__ == "__main__":
    cellnet.main(measure)
