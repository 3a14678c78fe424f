"""VO against a dose: every sensor's delvto stepped by 100 mV down to -0.4 V, each step read back."""
import cellnet
from gable_bias import predict, spice

STEPS_V = predict.TRACK_STEPS_V
LOW_VDD = predict.DOSED_VDD


def deltas(steps=STEPS_V):
    """The change of delvto at each step, from the device's own value for the first."""
    return [step - (steps[index - 1] if index else 0.0) for index, step in enumerate(steps)]


def simulate(signoff, supply, sensors):
    """VO and the loop current at each step, after every sensor's delvto is read back."""
    inner = [item.inner for item in sensors]
    control, expected = [], []
    for index, delta in enumerate(deltas()):
        control += spice.dose_lines(inner, delta, tag=f"_{index}")
        control += ["op",
                    f"let vo_{index} = v(VDD) - v(VG)",
                    f"let loop_{index} = (i(vnws) - ({cellnet.LOADS['sink']:g})) / 11",
                    f"print vo_{index} loop_{index}"]
        expected += [f"vo_{index}", f"loop_{index}", *spice.dose_figures(len(sensors), tag=f"_{index}")]
    title = f"track bench, sensor delvto stepped to {STEPS_V[-1]:g} V, VDD {supply:g} V, 1 nA sink at VG"
    text = cellnet.deck(title, signoff.header, signoff.netlist, supply, "sink", control)
    found = cellnet.run(text, signoff.folder / f"track_{cellnet.volts(supply)}", expected)
    check_steps(found, sensors)
    return [found[f"vo_{index}"] for index in range(len(STEPS_V))], \
        [found[f"loop_{index}"] for index in range(len(STEPS_V))]


def check_steps(found, sensors, steps=STEPS_V):
    """Each step reads back its change, and each sensor's delvto ends at its own value plus the step."""
    names = [f"sensor {item.name}" for item in sensors]
    for index, (step, delta) in enumerate(zip(steps, deltas(steps))):
        spice.check_dose(found, delta, names, tag=f"_{index}")
        for number, name in enumerate(names):
            own, done = found[f"delvto_own_0_{number}"], found[f"delvto_set_{index}_{number}"]
            if not abs(done - (own + step)) <= 1e-9:
                raise cellnet.BenchError(f"{name} reads back delvto {done:.12g} V at step {index}, "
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
