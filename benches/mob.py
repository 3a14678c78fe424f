"""VO when the sensors' mobility multiplier mulu0 goes from 1 to 0.9."""
import cellnet
from gable_bias import predict, spice

MOBILITY = predict.MOBILITY
CURRENT_SHIFT_PCT = (5.0, 15.0)


def simulate(signoff, sensors):
    control = (cellnet.op_lines("fresh", "sink") + spice.mobility_lines([item.inner for item in sensors], MOBILITY)
               + cellnet.op_lines("slow", "sink"))
    expected = cellnet.op_figures("fresh") + cellnet.op_figures("slow")
    expected += [f"mulu0_{kind}_{index}" for index in range(len(sensors)) for kind in ("own", "set")]
    title = f"mob bench, sensor mulu0 {MOBILITY:g}, VDD {signoff.vdd:g} V, 1 nA sink at VG"
    text = cellnet.deck(title, signoff.header, signoff.netlist, signoff.vdd, "sink", control)
    found = cellnet.run(text, signoff.folder / "mob", expected)
    spice.check_mobility(found, MOBILITY, [f"sensor {item.name}" for item in sensors])
    return found


def check_current_shift(shift_pct, window=CURRENT_SHIFT_PCT):
    """ISH follows mobility, so the loop current must fall by 5 to 15%; a step that reached no sensor leaves it."""
    if not window[0] <= shift_pct <= window[1]:
        raise cellnet.BenchError(f"the loop current moved by {shift_pct:.4g}%, outside {window[0]:g} to "
                                 f"{window[1]:g}%: the mobility step did not act on the sensors")
    return shift_pct


def measure(schematic=cellnet.SCHEMATIC, predictions=cellnet.PREDICTIONS):
    signoff = cellnet.environment()
    predicted = predict.lookup(predict.read(predictions), signoff.corner, signoff.temp)
    cell = cellnet.read_cell(signoff.netlist)
    sensors = cellnet.sensors(cell, cellnet.read_cell(schematic))

    found = simulate(signoff, sensors)
    fresh, slow = found["vo_fresh"], found["vo_slow"]
    current_pct = (1.0 - found["loop_slow"] / found["loop_fresh"]) * 100
    check_current_shift(current_pct)
    return {"vo_shift_pct": abs(slow - fresh) / fresh * 100, "vo_shift_mv": (slow - fresh) * 1e3,
            "loop_shift_pct": current_pct,
            **cellnet.loop_figures([found["loop_fresh"], found["loop_slow"]], float(predicted["i_cal_na"]) * 1e-9)}


if __name__ == "__main__":
    cellnet.main(measure)
