"""The order of EN, TI, SN's gate and NL out of the clock cell over a power-up and two periods of CLK, with modes as
its load, and the forward bias of the cell's junctions."""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import cellnet
import soa
from gable_bias import spice

CELL = "clock"
PORTS = ("VDD", "VSS", "CLK", "POL", "EN", "ENB", "TI", "TIB", "T0", "T1B", "SNB", "NL")
LOAD = "modes"
LOAD_PORTS = ("VDD", "VSS", "NWS", "VG", "D2", "G34", "D4", "VX", "VR", "EN", "ENB", "TI", "TIB", "T0", "T1B",
              "SNB", "NL")
EXTRACTED_LOAD = Path("build/extracted/modes.spice")
SCHEMATIC = Path("cells/clock.spice")
SCHEMATIC_LOAD = Path("cells/modes.spice")
ANALOG_PORTS = ("NWS", "VG", "D2", "G34", "D4", "VX", "VR")
TIE_F = 100e-15

INSTANCE = ("VDD", "0", "CLK", "POL", "EN", "ENB", "TI", "TIB", "T0", "T1B", "SNB", "NL")
SUBSTRATE = "VSS"

SUPPLIES = (3.0, 3.6)
POLARITIES = (0, 1)
RUNS = tuple((supply, pol) for supply in SUPPLIES for pol in POLARITIES)
RAMP_S = cellnet.RAMP_S
SETTLED_S = 200e-6
FALLS_S = (1e-3, 3e-3)
RISES_S = (2e-3, 4e-3)
EDGE_S = 100e-9
STOP_S = 4.1e-3
STEP_S = 20e-9
MAX_STEP_S = 2e-6
CURRENT_WINDOW_S = (1.5e-3, 3.5e-3)
CURRENT_VDD = 3.6
SN_ON_V = 0.5
SNL_ON_V = 0.5

SIGNALS = {"CLK": "v(clk)", "EN": "v(en)", "TI": "v(ti)", "SNB": "v(snb)", "NL": "v(nl)"}
SUPPLY = "v(vdd)"
CURRENT = "i(vdd)"
TRACES = ("time", *SIGNALS.values(), SUPPLY, CURRENT)
START = {"EN": 1, "TI": 0, "SNB": 0, "NL": 0}

# each CLK edge's events in order, with the gap or break that ends at each
ORDER = {("fall", 1): (("EN", -1, None), ("TI", 1, "en_ti"), ("SNB", 1, "ti_sn"), ("NL", 1, "sn_nl")),
         ("rise", 1): (("NL", -1, None), ("SNB", -1, "nl_sn"), ("TI", -1, "sn_ti"), ("EN", 1, "ti_en")),
         ("fall", 0): (("EN", -1, None), ("TI", 1, "en_ti")),
         ("rise", 0): (("TI", -1, None), ("EN", 1, "ti_en"))}
GAPS = ("en_ti", "ti_sn", "sn_ti", "ti_en")
BREAKS = ("sn_nl", "nl_sn")
EDGE_NAMES = {1: "rise", -1: "fall"}


@dataclass(frozen=True)
class Junction:
    volts: float
    time: float
    what: str


@dataclass(frozen=True)
class Transient:
    supply: float
    pol: int
    gaps: dict
    breaks: dict
    current: float
    forward: Junction = None

    @property
    def tag(self):
        return tag(self.supply, self.pol)


def tag(supply, pol):
    return f"{cellnet.volts(supply)}_pol{pol}"


def where(supply, pol):
    return f"VDD {supply:g} V, POL = {pol}"


def check_ports(path, cell, ports):
    """The subcircuit must exist with exactly these ports in this order, because the deck wires it by position."""
    found = tuple(port.upper() for port in cellnet.read_cell(path, cell).ports)
    if found != ports:
        raise cellnet.BenchError(f"{cell} in {path} has ports {' '.join(found)}, not {' '.join(ports)}")
    return Path(path)


def load_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise cellnet.BenchError(f"no {LOAD} netlist at {path}; make writes the extracted one there with "
                                 f"signoff extract signoff/vth_extractor.toml {LOAD}")
    return check_ports(path, LOAD, LOAD_PORTS)


# deck

def clock_wave():
    """CLK as a share of VDD: high from t = 0, low from each fall to the next rise, edges of EDGE_S."""
    points, level = [(0.0, 1)], 1
    for at, value in sorted([(at, 0) for at in FALLS_S] + [(at, 1) for at in RISES_S]):
        points += [(at, level), (at + EDGE_S, value)]
        level = value
    return "pwl(" + " ".join(f"{at:.9g} {value}" for at, value in points) + ")"


def junctions(cell):
    """Every drain and source junction of the cell once, as (anode net, cathode net, what)."""
    found, seen = [], set()
    for anode, cathode, what in soa.junctions(cell, SUBSTRATE):
        key = (anode.lower(), cathode.lower())
        if key[0] != key[1] and key not in seen:
            seen.add(key)
            found.append((anode, cathode, what))
    if not found:
        raise cellnet.BenchError("the clock netlist has no junction to judge")
    return found


def voltage(net, cell, instance):
    node = soa.node(net, cell, instance)
    return "0" if node == "0" else f"v({node})"


def junction_lines(cell, name, instance=INSTANCE):
    """Control lines that print each junction's greatest forward bias over the transient, and its time."""
    lines = []
    for index, (anode, cathode, _) in enumerate(junctions(cell)):
        vector = soa.vector(name, index)
        span = f"({voltage(anode, cell, instance)} - {voltage(cathode, cell, instance)})"
        lines += [f"let {vector} = vecmax{span}", f"let {vector}_at = vecmax(time * ({span} ge {vector}))",
                  f"print {vector} {vector}_at"]
    return lines


def transient_lines(supply, pol, cell):
    name = tag(supply, pol)
    return [f"alter vsupply dc={supply:g}",
            f"alter vpolshare dc={pol}",
            f"tran {STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}",
            f"write {name}.raw {' '.join(TRACES[1:])}",
            *junction_lines(cell, name),
            f"let end_{name} = time[length(time) - 1]",
            f"print end_{name}",
            "destroy all"]


def deck(signoff, load, runs, cell):
    first = runs[0][0]
    lines = [f"clock bench: CLK at 500 Hz into {CELL} with {LOAD} as its load, {signoff.corner}, {signoff.temp:g} C",
             f".include {Path(signoff.header).resolve()}",
             f".include {Path(signoff.netlist).resolve()}",
             f".include {Path(load).resolve()}",
             # with the trapezoidal method an earlier sizing of this cell rang and read 150 uA of mean supply current
             ".option method=gear",
             # at the default reltol of 1e-3 a break came out 12 % short, and a gap moved by 3 % from one CLK edge
             # to the next
             ".option reltol=1e-4",

             # both supplies ramp up from 0 with CLK high, so every transient starts with a power-up
             f"vsupply SUP 0 dc {first:g}",
             f"vramp RAMP 0 pwl(0 0 {RAMP_S:g} 1)",
             "bsupply VDDS 0 v = v(SUP) * v(RAMP)",
             "vdd VDD VDDS dc 0",
             "bload VDDL 0 v = v(SUP) * v(RAMP)",
             f"vclkshare CLKS 0 {clock_wave()}",
             "vpolshare POLS 0 dc 0",
             "bclk CLK 0 v = v(VDD) * v(CLKS)",
             "bpol POL 0 v = v(VDD) * v(POLS)",
             f"xdut {' '.join(INSTANCE)} {CELL}",
             f"xload VDDL 0 {' '.join(ANALOG_PORTS)} EN ENB TI TIB T0 T1B SNB NL {LOAD}",
             *(f"c{port.lower()} {port} 0 {TIE_F:g}" for port in ANALOG_PORTS),
             ".control",
             "set num_threads=1",
             "set numdgt=12"]
    for supply, pol in runs:
        lines += transient_lines(supply, pol, cell)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def simulate(signoff, load, runs=RUNS, folder=None):
    """All runs in one ngspice process; the traces of each by its tag, and every printed figure."""
    folder = Path(folder or signoff.folder)
    check_ports(signoff.netlist, CELL, PORTS)
    cell = cellnet.read_cell(signoff.netlist, CELL)
    found = cellnet.run(deck(signoff, load, runs, cell), folder, [f"end_{tag(*run)}" for run in runs])
    waves = {}
    for supply, pol in runs:
        cellnet.check_end(found, f"end_{tag(supply, pol)}", STOP_S)
        waves[tag(supply, pol)] = spice.traces(folder / f"{tag(supply, pol)}.raw", TRACES)
    return waves, found, cell


def forward(found, cell, name):
    """The greatest forward bias of any junction in the run NAME, clamped at 0, with its time and junction.

    With every junction reverse-biased the junction named is the one nearest to forward bias.
    """
    worst = None
    for index, (_, _, what) in enumerate(junctions(cell)):
        vector = soa.vector(name, index)
        for wanted in (vector, f"{vector}_at"):
            if wanted not in found:
                raise cellnet.BenchError(f"the run {name} printed no {wanted} ({what})")
        value = soa.level(found, vector)
        if worst is None or value > worst.volts:
            worst = Junction(value, soa.level(found, f"{vector}_at"), what)
    return Junction(max(worst.volts, 0.0), worst.time, worst.what)


# waveforms

def crossings(time, wave, level):
    """Times at which WAVE crosses LEVEL, by linear interpolation, and their directions (1 up, -1 down)."""
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = wave[index], wave[index + 1]
    at = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
    return at, np.where(above[index + 1], 1, -1)


def spans(time, wave, level):
    """Intervals in which WAVE is above LEVEL."""
    at, direction = crossings(time, wave, level)
    found, start = [], time[0] if wave[0] > level else None
    for moment, sense in zip(at, direction):
        if sense > 0:
            start = moment
        else:
            found.append((start, moment))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


def first_overlap(first, second):
    """The earliest instant inside an interval of both lists, or None."""
    starts = [max(a[0], b[0]) for a in first for b in second if max(a[0], b[0]) < min(a[1], b[1])]
    return min(starts) if starts else None


def check_traces(waves, name):
    missing = [trace for trace in TRACES if trace not in waves or len(waves[trace]) < 2]
    if missing:
        raise cellnet.BenchError(f"the run {name} wrote no {', '.join(missing)}")
    lengths = {len(waves[trace]) for trace in TRACES}
    if len(lengths) != 1:
        raise cellnet.BenchError(f"the traces of the run {name} differ in length")


def check_overlaps(waves, supply, pol):
    time = waves["time"]
    both = first_overlap(spans(time, waves[SIGNALS["EN"]], supply / 2), spans(time, waves[SIGNALS["TI"]], supply / 2))
    if both is not None:
        raise cellnet.BenchError(f"EN and TI are both above VDD/2 at {both * 1e3:.6f} ms ({where(supply, pol)})")
    sn_on = spans(time, waves[SUPPLY] - waves[SIGNALS["SNB"]], SN_ON_V)
    snl_on = spans(time, waves[SIGNALS["NL"]], SNL_ON_V)
    both = first_overlap(sn_on, snl_on)
    if both is not None:
        raise cellnet.BenchError(f"SN and SNL are both on at {both * 1e3:.6f} ms ({where(supply, pol)}): "
                                 f"VDD - V(SNB) > {SN_ON_V:g} V and V(NL) > {SNL_ON_V:g} V")


def settled_crossings(waves, signal, supply):
    """Crossings of VDD/2 once the power-up has settled; CLK and EN rise with VDD before that."""
    at, direction = crossings(waves["time"], waves[SIGNALS[signal]], supply / 2)
    kept = at >= SETTLED_S
    return at[kept], direction[kept]


def clock_edges(waves, supply):
    """Times of the CLK edges, which must be a fall and a rise at each nominal instant."""
    at, direction = settled_crossings(waves, "CLK", supply)
    expected = sorted([(at, -1) for at in FALLS_S] + [(at, 1) for at in RISES_S])
    if len(at) != len(expected) or any(sense != want or abs(moment - nominal) > 2 * EDGE_S
                                       for moment, sense, (nominal, want) in zip(at, direction, expected)):
        raise cellnet.BenchError(f"CLK crosses VDD/2 {len(at)} times, not once at each of "
                                 f"{', '.join(f'{nominal * 1e3:g} ms' for nominal, _ in expected)}")
    return list(zip(at, direction))


def edge_events(waves, supply, pol):
    """Each CLK edge's time and direction with the times of the events that follow it, by signal."""
    time = waves["time"]
    edges = clock_edges(waves, supply)
    crossed = {signal: settled_crossings(waves, signal, supply) for signal in START}
    for signal, start in START.items():
        if (np.interp(SETTLED_S, time, waves[SIGNALS[signal]]) > supply / 2) != bool(start):
            raise cellnet.BenchError(f"{signal} is {'low' if start else 'high'} after the power-up "
                                     f"({where(supply, pol)})")

    # a window opens as its CLK edge starts, because an output that follows CLK at once crosses VDD/2 before CLK does
    bounds = [edge - EDGE_S for edge, _ in edges] + [time[-1]]
    for signal, (at, _) in crossed.items():
        if len(at) and at[0] < bounds[0]:
            raise cellnet.BenchError(f"{signal} crosses VDD/2 at {at[0] * 1e3:.6f} ms, before the first CLK edge "
                                     f"({where(supply, pol)})")
    found = []
    for number, (moment, sense) in enumerate(edges):
        wanted = {signal: direction for signal, direction, _ in ORDER[EDGE_NAMES[sense], pol]}
        label = f"the CLK {EDGE_NAMES[sense]} at {moment * 1e3:.3f} ms"
        times = {}
        for signal, (at, direction) in crossed.items():
            inside = (at >= bounds[number]) & (at < bounds[number + 1])
            at, direction = at[inside], direction[inside]
            if signal not in wanted:
                if len(at):
                    raise cellnet.BenchError(f"{signal} crosses VDD/2 at {at[0] * 1e3:.6f} ms after {label}, "
                                             f"where it must hold ({where(supply, pol)})")
                continue
            if not len(at):
                raise cellnet.BenchError(f"no {signal} {EDGE_NAMES[wanted[signal]]} after {label} "
                                         f"({where(supply, pol)})")
            if len(at) > 1 or direction[0] != wanted[signal]:
                raise cellnet.BenchError(f"{signal} crosses VDD/2 {len(at)} times after {label}, first as a "
                                         f"{EDGE_NAMES[direction[0]]}; one {EDGE_NAMES[wanted[signal]]} is "
                                         f"expected ({where(supply, pol)})")
            times[signal] = float(at[0])
        found.append((moment, sense, times))
    return found


def events(waves, supply, pol):
    """Every gap and break after each CLK edge, in s; an event before the one it should follow gives a negative gap."""
    found = {name: [] for name in (*GAPS, *BREAKS)}
    for _, sense, times in edge_events(waves, supply, pol):
        order = ORDER[EDGE_NAMES[sense], pol]
        for (previous, _, _), (signal, _, name) in zip(order, order[1:]):
            found[name].append(times[signal] - times[previous])
    return found


def mean_current(time, current, window=CURRENT_WINDOW_S):
    """Mean supply current over WINDOW; ngspice's i(vdd) runs into the source, so it is negated."""
    start, stop = window
    if time[0] > start or time[-1] < stop:
        raise cellnet.BenchError(f"the run spans {time[0] * 1e3:g} to {time[-1] * 1e3:g} ms, not the current's window "
                                 f"{start * 1e3:g} to {stop * 1e3:g} ms")
    inside = (time > start) & (time < stop)
    at = np.concatenate([[start], time[inside], [stop]])
    supply = -np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(supply, at) / (stop - start))


def judge(waves, supply, pol, junction=None):
    check_traces(waves, tag(supply, pol))
    check_overlaps(waves, supply, pol)
    found = events(waves, supply, pol)
    return Transient(supply, pol, {gap: found[gap] for gap in GAPS if found[gap]},
                     {gap: found[gap] for gap in BREAKS if found[gap]},
                     mean_current(waves["time"], waves[CURRENT]), junction)


# figures

def summary(transients):
    """Least and greatest gap, least break and the supply current at CURRENT_VDD, with each run's own."""
    if not transients:
        raise cellnet.BenchError("no transient to judge")
    measured, gaps, breaks, currents = {}, [], [], []
    for item in transients:
        own = [value for values in item.gaps.values() for value in values]
        if not own:
            raise cellnet.BenchError(f"the run {item.tag} measured no gap")
        gaps += own
        measured[f"gap_min_us_{item.tag}"] = min(own) * 1e6
        measured[f"gap_max_us_{item.tag}"] = max(own) * 1e6
        for gap, values in item.gaps.items():
            measured[f"{gap}_us_{item.tag}"] = min(values) * 1e6
        if item.pol:
            own = [value for values in item.breaks.values() for value in values]
            if not own:
                raise cellnet.BenchError(f"the run {item.tag} measured no break before make")
            breaks += own
            measured[f"bbm_ns_{item.tag}"] = min(own) * 1e9
            for gap, values in item.breaks.items():
                measured[f"{gap}_ns_{item.tag}"] = min(values) * 1e9
        measured[f"clock_idd_na_{item.tag}"] = item.current * 1e9
        if item.forward is None:
            raise cellnet.BenchError(f"the run {item.tag} judged no junction")
        measured[f"forward_v_{item.tag}"] = item.forward.volts
        if abs(item.supply - CURRENT_VDD) < 1e-9:
            currents.append(item.current)
    if not breaks:
        raise cellnet.BenchError("no run with POL = 1, so no break before make")
    if not currents:
        raise cellnet.BenchError(f"no run at {CURRENT_VDD:g} V, so no supply current")
    return {"gap_min_us": min(gaps) * 1e6, "gap_max_us": max(gaps) * 1e6, "bbm_ns": min(breaks) * 1e9,
            "clock_idd_na": max(currents) * 1e9, "forward_v": worst_run(transients).forward.volts, **measured}


def worst_run(transients):
    """The transient whose junction is forward-biased furthest."""
    return max(transients, key=lambda item: item.forward.volts)


def measure(load=EXTRACTED_LOAD, runs=RUNS):
    signoff = cellnet.environment()
    load = load_netlist(load)
    waves, found, cell = simulate(signoff, load, runs)
    transients = [judge(waves[tag(supply, pol)], supply, pol, forward(found, cell, tag(supply, pol)))
                  for supply, pol in runs]
    measured = summary(transients)
    worst = worst_run(transients)
    print(f"clock: forward_v {worst.forward.volts:.4g} V at {worst.forward.time * 1e6:.2f} us "
          f"({where(worst.supply, worst.pol)}): {worst.forward.what}", file=sys.stderr)
    return measured


if __name__ == "__main__":
    cellnet.main(measure)
