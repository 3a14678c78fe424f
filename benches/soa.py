"""Device safety: voltage across the 1.8 V devices and forward bias of the junctions, at an operating point and
over the clocked runs of the top cell (the soa bench)."""
import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from time import monotonic

import numpy as np

import cellnet
import clocked
from gable_bias import kit, modes, netlist, predict

THIN_VMAX = 1.8
TERMINALS = {"drain": "d", "gate": "g", "source": "s", "bulk": "b"}
TAG = re.compile(r"^\w+$")


# devices

def kind(item):
    try:
        return kit.device(item.model.lower())
    except kit.KitError:
        raise cellnet.BenchError(f"device {item.name} is a {item.model}, which the kit table does not know") from None


def is_thin(item):
    return kind(item)["vmax"] <= THIN_VMAX


def is_pfet(item):
    return kind(item)["polarity"] == "p"


def thin_devices(cell, expected):
    """The 1.8 V devices; fewer than EXPECTED (the schematic's count), or none, fails."""
    found = [item for item in cell.devices if is_thin(item)]
    if not found or len(found) < expected:
        raise cellnet.BenchError(f"the netlist has {len(found)} 1.8 V devices, the schematic {expected}")
    return found


def junctions(cell, substrate):
    """(anode net, cathode net, description) of every drain, source and n-well junction."""
    found, wells = [], []
    for item in cell.devices:
        for terminal in ("drain", "source"):
            net = getattr(item, TERMINALS[terminal])
            if is_pfet(item):
                found.append((net, item.b, f"{item.name} {terminal} {net}, p+ over n-well {item.b}"))
            else:
                found.append((item.b, net, f"{item.name} {terminal} {net}, n+ under p-well {item.b}"))
        if is_pfet(item) and item.b.lower() not in wells:
            wells.append(item.b.lower())
            found.append((substrate, item.b, f"n-well {item.b} under substrate {substrate}"))
    return found


# probes

def nets(cell, substrate):
    """Lower-case names of the nets that thin_oxide and forward read, sorted."""
    found = {substrate.lower()}
    for item in cell.devices:
        found.update(net.lower() for net in (item.d, item.s, item.b))
        if is_thin(item):
            found.add(item.g.lower())
    known = {port.lower() for port in cell.ports}
    known.update(net.lower() for item in cell.devices for net in (item.d, item.g, item.s, item.b))
    if substrate.lower() not in known:
        raise cellnet.BenchError(f"the substrate net {substrate} is neither a port nor a device net of the cell")
    return tuple(sorted(found))


def vector(tag, index):
    if not TAG.match(tag):
        raise cellnet.BenchError(f"probe tag {tag!r} is not a plain word")
    return f"soa_{tag.lower()}_{index}"


def node(net, cell, instance):
    """The deck's name for a net of the instance xdut: the outer node of a port, else xdut.NET."""
    if len(instance) != len(cell.ports):
        raise cellnet.BenchError(f"the instance gives {len(instance)} nodes for the {len(cell.ports)} ports "
                                 f"{' '.join(cell.ports)}")
    ports = [port.lower() for port in cell.ports]
    if net.lower() in ports:
        return instance[ports.index(net.lower())]
    return f"xdut.{net.lower()}"


def probe_lines(cell, instance, tag, substrate):
    """Control lines, to follow an analysis, that print soa_TAG_INDEX for every net of nets()."""
    lines = []
    for index, net in enumerate(nets(cell, substrate)):
        name = vector(tag, index)
        lines += [f"let {name} = v({node(net, cell, instance)})", f"print {name}"]
    return lines


def voltages(found, cell, instance, tag, substrate):
    """{net: volts} of one tag from the figures of a run of probe_lines; a missing or odd value fails."""
    table = {}
    for index, net in enumerate(nets(cell, substrate)):
        name = vector(tag, index)
        if name not in found:
            raise cellnet.BenchError(f"the run printed no {name}, the voltage of {node(net, cell, instance)}")
        table[net] = found[name]
    return {net: level(table, net) for net in table}


# figures

def lowered(voltages):
    return {str(net).lower(): value for net, value in voltages.items()}


def level(table, net):
    value = table.get(net.lower())
    if value is None:
        raise cellnet.BenchError(f"no voltage for net {net}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise cellnet.BenchError(f"the voltage of net {net} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise cellnet.BenchError(f"the voltage of net {net} is {value}, not a finite number")
    return value


def thin_oxide(voltages, cell, expected=1):
    """Largest voltage between two terminals of one 1.8 V device, as (volts, device name, terminal pair).

    EXPECTED is the schematic's count of 1.8 V devices. A netlist with fewer fails.
    """
    table = lowered(voltages)
    worst = None
    for item in thin_devices(cell, expected):
        for first, second in itertools.combinations(TERMINALS, 2):
            value = abs(level(table, getattr(item, TERMINALS[first]))
                        - level(table, getattr(item, TERMINALS[second])))
            if worst is None or value > worst[0]:
                worst = (value, item.name, (first, second))
    return worst


def forward(voltages, cell, substrate):
    """Largest forward bias of any junction, clamped at 0, as (volts, junction).

    With every junction reverse-biased the figure is 0 and the junction named is the one nearest to
    forward bias.
    """
    table = lowered(voltages)
    worst = None
    for anode, cathode, description in junctions(cell, substrate):
        value = level(table, anode) - level(table, cathode)
        if worst is None or value > worst[0]:
            worst = (value, description)
    if worst is None:
        raise cellnet.BenchError("the cell has no junction to judge")
    return max(worst[0], 0.0), worst[1]


# over a transient

def pairs(cell, substrate, expected):
    """Terminal pairs of every 1.8 V device and every junction, each pair once, as (kind, first, second, what).

    A thin pair is judged by its largest abs(V(first) - V(second)), a junction by its largest
    V(anode) - V(cathode).
    """
    found, seen = [], set()
    for item in thin_devices(cell, expected):
        for first, second in itertools.combinations(TERMINALS, 2):
            a, b = sorted((getattr(item, TERMINALS[first]).lower(), getattr(item, TERMINALS[second]).lower()))
            if a != b and ("thin", a, b) not in seen:
                seen.add(("thin", a, b))
                found.append(("thin", a, b, f"{item.name} {first} to {second}"))
    for anode, cathode, description in junctions(cell, substrate):
        key = ("forward", anode.lower(), cathode.lower())
        if anode.lower() != cathode.lower() and key not in seen:
            seen.add(key)
            found.append((*key, description))
    return found


def transient_lines(cell, instance, tag, substrate, expected):
    """Control lines, to follow a transient, that print the worst of each pair as soa_TAG_INDEX."""
    lines = []
    for index, (kind_, first, second, _) in enumerate(pairs(cell, substrate, expected)):
        a, b = node(first, cell, instance), node(second, cell, instance)
        span = f"abs(v({a}) - v({b}))" if kind_ == "thin" else f"v({a}) - v({b})"
        name = vector(tag, index)
        lines += [f"let {name} = vecmax({span})", f"print {name}"]
    return lines


def transient_worst(found, cell, tag, substrate, expected):
    """(thin_oxide_v, what) and (forward_v clamped at 0, what) from the figures of transient_lines."""
    worst = {"thin": None, "forward": None}
    for index, (kind_, _, _, what) in enumerate(pairs(cell, substrate, expected)):
        name = vector(tag, index)
        if name not in found:
            raise cellnet.BenchError(f"the run printed no {name} ({what})")
        value = level(found, name)
        if worst[kind_] is None or value > worst[kind_][0]:
            worst[kind_] = (value, what)
    if worst["thin"] is None or worst["forward"] is None:
        raise cellnet.BenchError("the cell has no 1.8 V device pair or no junction to judge")
    return worst["thin"], (max(worst["forward"][0], 0.0), worst["forward"][1])


# over the solver's own time points of a saved run

@dataclass(frozen=True)
class Peak:
    value: float
    what: str
    first: str
    second: str
    at: float

    def describe(self, difference="between"):
        pair = f"V({self.first}) - V({self.second})" if difference == "less" else f"{self.first} and {self.second}"
        return f"{self.value:.4f} V, {self.what}, {pair}, at {self.at * 1e6:.2f} us"


def wave(waves, net, what):
    if net not in waves:
        raise cellnet.BenchError(f"the run holds no wave of {net} ({what})")
    return waves[net]


def peak(time, waves, first, second, what, start=0.0, absolute=False):
    """Greatest V(first) - V(second), or its magnitude, at the time points from START on."""
    span = wave(waves, first, what) - wave(waves, second, what)
    if absolute:
        span = np.abs(span)
    after = np.flatnonzero(np.asarray(time) >= start)
    if after.size == 0:
        raise cellnet.BenchError(f"the run has no time point after {start * 1e6:g} us for {what}")
    index = after[int(np.argmax(span[after]))]
    return Peak(float(span[index]), what, first, second, float(time[index]))


def peaks(time, waves, found_pairs):
    """Greatest of each kind over a run, as {kind: Peak}; the pairs are those of pairs()."""
    worst = {}
    for kind_, first, second, what in found_pairs:
        candidate = peak(time, waves, first, second, what, absolute=kind_ == "thin")
        if kind_ not in worst or candidate.value > worst[kind_].value:
            worst[kind_] = candidate
    if "thin" not in worst or "forward" not in worst:
        raise cellnet.BenchError("the cell has no 1.8 V device pair or no junction to judge")
    return worst


def rise(time, wave, level, start):
    """First time point from START on at which WAVE has risen through LEVEL."""
    time, wave = np.asarray(time), np.asarray(wave)
    up = np.flatnonzero((time[1:] >= start) & (wave[1:] >= level) & (wave[:-1] < level)) + 1
    if up.size == 0:
        raise cellnet.BenchError(f"the wave never rises through {level:g} V after {start * 1e6:g} us")
    return float(time[up[0]])


# the soa bench

NAMED = ("vdd", "vg", "g34", "d2", "nws", "en")
PHASE_ENDS_S = (clocked.FALL_S, clocked.STOP_S)


def loop_currents(time, waves, probes, share, load=clocked.LOAD_A):
    """Loop current at the last time point of each extraction phase: the sensors' currents into NWS, less the
    load at VG, over the loop's share N + 1 + J + K."""
    total = sum(np.abs(wave(waves, probe, "a sensor's current")) for probe in probes)
    currents = []
    for end in PHASE_ENDS_S:
        inside = np.flatnonzero(np.asarray(time) <= end)
        if inside.size == 0:
            raise cellnet.BenchError(f"the run has no time point before {end * 1e6:g} us")
        currents.append(float((total[inside[-1]] - load) / share))
    return currents


def named_cases(time, waves, top, supply, pol):
    """The forward bias of SG1's drains after CLK's rise (POL = 1), and D2 over NWS from EN's rise on."""
    node = {net: top[net] for net in NAMED}
    cases = {}
    if pol:
        drains = [peak(time, waves, node[net], node["vdd"], f"SG1's drain on {net.upper()} over VDD",
                       start=clocked.RISE_S) for net in ("vg", "g34")]
        cases["sg1_drain_v"] = max(drains, key=lambda item: item.value)
    start = rise(time, wave(waves, node["en"], "EN"), supply / 2, clocked.RISE_S)
    cases["d2_nws_v"] = peak(time, waves, node["d2"], node["nws"], "D2 over NWS from EN's rise", start=start)
    return cases


def judge(folder, cell, top, found_pairs, probes, share, runs=clocked.RUNS):
    """{(supply, pol): {figure: Peak}} of every run in FOLDER, forward_v not yet clamped, and the loop current at
    the end of every extraction phase."""
    nodes = sorted(set(clocked.nets(cell)) | {top[net] for net in NAMED})
    judged, currents = {}, []
    for supply, pol in runs:
        time, waves = clocked.waves(folder / f"{clocked.tag(supply, pol)}.raw", nodes, supply, probes)
        worst = peaks(time, waves, found_pairs)
        judged[supply, pol] = {"thin_oxide_v": worst["thin"], "forward_v": worst["forward"],
                               **named_cases(time, waves, top, supply, pol)}
        currents += loop_currents(time, waves, probes, share)
    return judged, currents


def figures(judged):
    """Worst of each figure at 3.6 V (no suffix) and 3.0 V (_3v0), and each run's own (_3v6_pol0)."""
    measured, log = {}, []
    names = ("thin_oxide_v", "forward_v", "sg1_drain_v", "d2_nws_v")
    for name in names:
        for supply in clocked.SUPPLIES:
            runs = {pol: peaks_[name] for (volts, pol), peaks_ in judged.items() if volts == supply and name in peaks_}
            if not runs:
                continue
            pol = max(runs, key=lambda key: runs[key].value)
            suffix = "" if supply == 3.6 else f"_{cellnet.volts(supply)}"
            value = max(runs[pol].value, 0.0) if name == "forward_v" else runs[pol].value
            measured[f"{name}{suffix}"] = value
            log.append(f"worst {name}{suffix} ({clocked.where(supply, pol)}): "
                       f"{runs[pol].describe('between' if name == 'thin_oxide_v' else 'less')}")
    for (supply, pol), peaks_ in judged.items():
        for name in names:
            if name in peaks_:
                value = peaks_[name].value
                measured[f"{name}_{clocked.tag(supply, pol)}"] = max(value, 0.0) if name == "forward_v" else value
                log.append(f"{name}_{clocked.tag(supply, pol)}: "
                           f"{peaks_[name].describe('between' if name == 'thin_oxide_v' else 'less')}")
    return measured, log


def measure(schematic=cellnet.CELLS / f"{clocked.TOP}.spice", core=cellnet.SCHEMATIC, predictions=cellnet.PREDICTIONS,
            max_step=clocked.MAX_STEP_S, reltol=clocked.RELTOL, cache=clocked.CACHE):
    signoff = cellnet.environment()
    predicted = predict.lookup(predict.read(predictions), signoff.corner, signoff.temp)
    thin_count = sum(1 for item in cellnet.flatten(schematic, clocked.TOP).devices if is_thin(item))
    sensors = cellnet.sensors(cellnet.read_cell(signoff.netlist, clocked.TOP), cellnet.read_cell(core))
    probes = [item.probe("id") for item in sensors if cellnet.SENSOR_BULK in (item.s.lower(), item.d.lower())]
    share = modes.loop_share(netlist.read(core))
    lines = clocked.wiring()
    cell, top = clocked.circuit(signoff.netlist, lines)
    missing = [net for net in NAMED if net not in top]
    if missing:
        raise cellnet.BenchError(f"the top cell has no net {', '.join(missing)}")
    found_pairs = pairs(cell, top["vss"], thin_count)

    title = (f"soa bench: clocked runs of {clocked.TOP}, {signoff.corner}, {signoff.temp:g} C, "
             f"VDD {' and '.join(f'{supply:.1f}' for supply in clocked.SUPPLIES)} V, POL 0 and 1")
    nodes = sorted(set(clocked.nets(cell)) | {top[net] for net in NAMED})
    text = clocked.deck(title, signoff.header, signoff.netlist, lines, nodes, probes, max_step=max_step,
                        reltol=reltol)
    (signoff.folder / "clocked.sp").write_text(text)
    start = monotonic()
    folder, cached = clocked.simulate(text, cache=cache)
    took = "read from the cache" if cached else f"run in {monotonic() - start:.1f} s"
    print(f"clocked runs of {len(clocked.RUNS)} transients in {folder}, {took}")

    judged, currents = judge(folder, cell, top, found_pairs, probes, share)
    measured, log = figures(judged)
    for line in log:
        print(line)
    return {**measured, **cellnet.loop_figures(currents, float(predicted["i_cal_na"]) * 1e-9)}


def main(arguments):
    parser = argparse.ArgumentParser(description="the soa bench; signoff runs it with no arguments")
    parser.add_argument("--max-step", type=float, default=clocked.MAX_STEP_S, help="step ceiling in s")
    parser.add_argument("--reltol", type=float, default=clocked.RELTOL)
    options = parser.parse_args(arguments)
    cellnet.main(lambda: measure(max_step=options.max_step, reltol=options.reltol))


if __name__ == "__main__":
    main(sys.argv[1:])
