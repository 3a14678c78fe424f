"""The extractor in each of its three states, reached through the clock with CLK and POL held at DC: .op runs of
the whole top cell."""
from pathlib import Path

import cellnet
import soa
from gable_bias import modes, netlist, predict, spice

TOP = netlist.TOP
INSTANCE_NODES = netlist.PORTS[TOP]
INPUTS = ("CLK", "POL")
SUBSTRATE = "VSS"
LOAD_A = cellnet.LOADS["sink"]
IRRADIATION_VDD = (3.6, predict.DOSED_VDD)
BIAS_NETS = ("vx", "vr", "d2", "d4")
DUT = Path("build/benches/vth_extractor_dut.sp")

# input levels as shares of VDD
STATES = {
    "extraction": {"CLK": 1, "POL": 0},
    "ngi": {"CLK": 0, "POL": 0},
    "pgi": {"CLK": 0, "POL": 1},
}

# the clock's outputs in each settled state, as shares of VDD
CLOCK_OUTPUTS = {
    "extraction": {"EN": 1, "TI": 0, "SNB": 0, "NL": 0},
    "ngi": {"EN": 0, "TI": 1, "SNB": 0, "NL": 0},
    "pgi": {"EN": 0, "TI": 1, "SNB": 1, "NL": 1},
}
RAIL_V = 0.01
GATE_SIGN = {"ngi": -1.0, "pgi": 1.0}
POWERUP = {("ff", 100.0): 3.6, ("ss", -40.0): 3.0}
POWERUP_STOP_S = 1e-3


def sources(supply, state):
    levels = STATES[state]
    return [f"v{name.lower()} {name} 0 dc {supply * levels[name]:g}" for name in INPUTS]


def alters(supply, state):
    levels = STATES[state]
    return [f"alter vdd dc={supply:g}"] + [f"alter v{name.lower()} dc={supply * levels[name]:g}"
                                            for name in INPUTS]


def inner(net):
    return f"v(xdut.{net})"


def top_deck(title, setup, netlist, sources, control):
    """A deck of the top cell with the 1 nA sink at VG: SETUP lines, the netlist, the supply and input SOURCES,
    and the wiring of the netlisted drawing xschem/benches/vth_extractor_dut.sch."""
    lines = [title, *setup, f".include {netlist}", *sources, *cellnet.dut_lines(DUT, TOP),
             f"iload VG VSS dc {LOAD_A:g}",
             ".control", "set num_threads=1", "set numdgt=12", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_name(net, tag):
    return f"clock_{net.lower()}_{tag}"


def state_lines(tag, supply, state, cell, loop_devices, share):
    outputs = CLOCK_OUTPUTS[state]
    lines = alters(supply, state) + ["op",
                                     f"let idd_{tag} = -i(vdd)",
                                     f"let vo_{tag} = v(VDD) - v(VG)",
                                     f"let nws_{tag} = v(VDD) - {inner('nws')}",
                                     f"let g12_{tag} = v(VG) - {inner('nws')}",
                                     f"let g34_{tag} = {inner('g34')} - {inner('nws')}"]
    lines += [f"let {net}_{tag} = {inner(net)} - {inner('nws')}" for net in BIAS_NETS]
    currents = " + ".join(f"abs({item.probe('id')})" for item in loop_devices)
    lines += [f"let loop_{tag} = ({currents} - ({LOAD_A:g})) / {share:g}",
              f"print idd_{tag} vo_{tag} nws_{tag} g12_{tag} g34_{tag} loop_{tag} "
              + " ".join(f"{net}_{tag}" for net in BIAS_NETS)]
    lines += [f"let {clock_name(net, tag)} = {inner(net)}" for net in outputs]
    lines.append("print " + " ".join(clock_name(net, tag) for net in outputs))
    return lines + soa.probe_lines(cell, INSTANCE_NODES, tag, SUBSTRATE)


def state_figures(tag, state):
    return ([f"{name}_{tag}" for name in ("idd", "vo", "nws", "g12", "g34", "loop", *BIAS_NETS)]
            + [clock_name(net, tag) for net in CLOCK_OUTPUTS[state]])


def deck(signoff, cell, sensors, share):
    """One run: extraction at the corner's supply, both irradiation states at 3.6 and 3.0 V, then dosed extraction."""
    loop = [item for item in sensors if "nws" in (item.s.lower(), item.d.lower())]
    control, expected, runs = [], [], []
    for tag, supply, state in (("fresh", signoff.vdd, "extraction"),
                               *((f"{state}_{cellnet.volts(supply)}", supply, state)
                                 for supply in IRRADIATION_VDD for state in ("ngi", "pgi"))):
        control += state_lines(tag, supply, state, cell, loop, share)
        expected += state_figures(tag, state)
        runs.append((tag, supply, state))
    control += spice.dose_lines([item.inner for item in sensors], cellnet.DOSE_V)
    expected += spice.dose_figures(len(sensors))
    control += state_lines("dosed", predict.DOSED_VDD, "extraction", cell, loop, share)
    expected += state_figures("dosed", "extraction")
    runs.append(("dosed", predict.DOSED_VDD, "extraction"))
    text = top_deck(f"phase bench: extraction, NGI and PGI irradiation of {TOP}, CLK and POL at DC",
                    [f".include {signoff.header}"], signoff.netlist,
                    [f"vdd VDD 0 dc {signoff.vdd:g}", *sources(signoff.vdd, "extraction")], control)
    return text, expected, runs


def powerup_deck(signoff, cell, supply, thin_count):
    """VDD and CLK ramp from 0 in RAMP_S together into extraction, POL held low."""
    ramp = f"pwl(0 0 {cellnet.RAMP_S * 1e6:g}u {supply:g})"
    levels = STATES["extraction"]
    inputs = [f"v{name.lower()} {name} 0 " + (ramp if levels[name] else "0") for name in INPUTS]
    control = [f"tran 0.1u {POWERUP_STOP_S:g} 0 1u uic",
               "let powerup_end = time[length(time) - 1]",
               "print powerup_end",
               *soa.transient_lines(cell, INSTANCE_NODES, "powerup", SUBSTRATE, thin_count)]
    return top_deck(f"phase bench: power-up of {TOP} into the extraction state, VDD {supply:g} V",
                    [f".include {signoff.header}", ".option method=gear"], signoff.netlist,
                    [f"vdd VDD 0 {ramp}", *inputs], control)


def powerup(signoff, cell, thin_count):
    """thin_oxide_v and forward_v over a power-up, at the two points where it is run; none elsewhere."""
    supply = POWERUP.get((signoff.corner, signoff.temp))
    if supply is None:
        return {}
    found = cellnet.run(powerup_deck(signoff, cell, supply, thin_count), signoff.folder / "powerup", ["powerup_end"])
    cellnet.check_end(found, "powerup_end", POWERUP_STOP_S)
    thin, forward = soa.transient_worst(found, cell, "powerup", SUBSTRATE, thin_count)
    return {"powerup_vdd": supply, "powerup_thin_oxide_v": thin[0], "powerup_forward_v": forward[0]}


def bias_error_mv(found, tag, state, supply):
    """Worst departure of the irradiation bias: gates at -VDD (NGI) or +VDD (PGI) from NWS, the rest on NWS."""
    gate = GATE_SIGN[state] * supply
    errors = [abs(found[f"g12_{tag}"] - gate), abs(found[f"g34_{tag}"] - gate)]
    errors += [abs(found[f"{net}_{tag}"]) for net in BIAS_NETS]
    return max(errors) * 1e3


def clock_departure(found, tag, state, supply):
    """Greatest distance in V of the clock's outputs from the rails of STATE; an output off its rail fails."""
    worst = 0.0
    for net, level in CLOCK_OUTPUTS[state].items():
        value = soa.level(found, clock_name(net, tag))
        departure = abs(value - level * supply)
        if departure > RAIL_V:
            inputs = ", ".join(f"{name} = {STATES[state][name]}" for name in INPUTS)
            raise cellnet.BenchError(f"the clock's {net} sits at {value:.3f} V in the {tag} run, not within "
                                     f"{RAIL_V:g} V of {'VDD' if level else 'VSS'}: {inputs} did not settle the "
                                     f"clock in the {state} state")
        worst = max(worst, departure)
    return worst


def judge(found, runs, cell, thin_count, vth):
    measured, states = {}, {}
    clock_v = {tag: clock_departure(found, tag, state, supply) for tag, supply, state in runs}
    for tag, supply, state in runs:
        volts = soa.voltages(found, cell, INSTANCE_NODES, tag, SUBSTRATE)
        thin = soa.thin_oxide(volts, cell, thin_count)
        forward = soa.forward(volts, cell, SUBSTRATE)
        states[tag] = {"idd_ua": found[f"idd_{tag}"] * 1e6, "thin_oxide_v": thin[0], "forward_v": forward[0]}
        if state != "extraction":
            states[tag]["bias_error_mv"] = bias_error_mv(found, tag, state, supply)
    for tag, values in states.items():
        measured.update({f"{name}_{tag}": value for name, value in values.items()})
    for name in ("idd_ua", "thin_oxide_v", "forward_v", "bias_error_mv"):
        measured[name] = cellnet.worst({tag: values[name] for tag, values in states.items() if name in values})[1]
    measured["vo_fresh_mv"] = abs(found["vo_fresh"] - vth["fresh"]) * 1e3
    measured["vo_dosed_mv"] = abs(found["vo_dosed"] - vth["dosed"]) * 1e3
    measured["vo_error_mv"] = max(measured["vo_fresh_mv"], measured["vo_dosed_mv"])
    measured["nws_drop_mv"] = found["nws_fresh"] * 1e3
    measured["nws_drop_dosed_mv"] = found["nws_dosed"] * 1e3
    measured["vx_vr_mv"] = abs(found["vx_fresh"] - found["vr_fresh"]) * 1e3
    measured["clock_rail_mv"] = max(clock_v.values()) * 1e3
    return measured


def measure(schematic=cellnet.SCHEMATIC, predictions=cellnet.PREDICTIONS, top=cellnet.CELLS / f"{TOP}.spice"):
    signoff = cellnet.environment()
    predicted = predict.lookup(predict.read(predictions), signoff.corner, signoff.temp)
    vth = {"fresh": float(predicted["vth"]), "dosed": float(predicted["vth_dosed"])}
    cell = cellnet.read_cell(signoff.netlist, TOP)
    reference = cellnet.read_cell(schematic)
    sensors = cellnet.sensors(cell, reference)
    thin_count = sum(1 for item in cellnet.flatten(top, TOP).devices if soa.is_thin(item))
    share = modes.loop_share(netlist.read(schematic))

    text, expected, runs = deck(signoff, cell, sensors, share)
    found = cellnet.run(text, signoff.folder / "states", expected)
    spice.check_dose(found, cellnet.DOSE_V, [f"sensor {item.name}" for item in sensors])
    measured = judge(found, runs, cell, thin_count, vth)
    measured["nws_drop_predicted_mv"] = float(predicted["nws_drop_mv"])
    current = float(predicted["i_cal_na"]) * 1e-9
    measured.update(powerup(signoff, cell, thin_count))
    return {**measured, **cellnet.loop_figures([found["loop_fresh"], found["loop_dosed"]], current)}


if __name__ == "__main__":
    cellnet.main(measure)
