"""Clocked runs of the top cell: power-up into extraction with CLK high, one irradiation phase and the restart."""
import hashlib
import shutil
import tempfile
from pathlib import Path

import numpy as np

import cellnet
from gable_bias import netlist, spice

TOP = netlist.TOP
DUT = Path("build/benches/vth_extractor_dut.sp")
CACHE = Path("build/clocked")

FALL_S = 1e-3
RISE_S = 2e-3
STOP_S = 3e-3
EDGE_S = 100e-9
RAMP_S = cellnet.RAMP_S
STEP_S = 100e-9
MAX_STEP_S = 5e-6
RELTOL = 3e-4
LOAD_A = cellnet.LOADS["sink"]
SUPPLIES = (3.6, 3.0)
POLARITIES = (0, 1)
RUNS = tuple((supply, pol) for supply in SUPPLIES for pol in POLARITIES)
SUPPLY_SLACK_V = 1e-3
GROUND = ("0", "gnd")
SAVE_CHUNK = 16


def tag(supply, pol):
    return f"{cellnet.volts(supply)}_pol{pol}"


def where(supply, pol):
    return f"VDD {supply:.1f} V, POL {pol}"


# wiring

def wiring():
    """Element lines of the netlisted drawing of the top cell, which leaves CLK and POL to the deck."""
    return cellnet.dut_lines(DUT, TOP)


def instances(lines):
    return [line.split() for line in lines if line.split()[0].lower().startswith("x")]


def circuit(path, lines, top_cell=TOP):
    """Every device of the deck's instances with its nets named as deck nodes, and the top cell's nets as deck nodes.

    A port takes the node it is wired to (VG); an inner net is INSTANCE.NET (xdut.nws).
    """
    devices, top = [], None
    for words in instances(lines):
        name, nodes, cell_name = words[0].lower(), words[1:-1], words[-1]
        cell = cellnet.read_cell(path, cell_name)
        if len(nodes) != len(cell.ports):
            raise cellnet.BenchError(f"{name} gives {len(nodes)} nodes to {cell_name}, which has {len(cell.ports)} ports")
        outer = {port.lower(): node.lower() for port, node in zip(cell.ports, nodes)}
        for item in cell.devices:
            for net in (item.d, item.g, item.s, item.b):
                outer.setdefault(net.lower(), f"{name}.{net.lower()}")
        devices += [cellnet.Device(f"{name}.{item.name}", outer[item.d.lower()], outer[item.g.lower()],
                                   outer[item.s.lower()], outer[item.b.lower()], item.model, item.w, item.l)
                    for item in cell.devices]
        if cell_name.lower() == top_cell.lower():
            top = outer
    if top is None:
        raise cellnet.BenchError(f"the deck has no instance of {top_cell}")
    return cellnet.Cell((), tuple(devices)), top


def nets(cell):
    """Deck nodes of every device terminal, less ground, sorted."""
    found = {net for item in cell.devices for net in (item.d, item.g, item.s, item.b)}
    return tuple(sorted(found - set(GROUND)))


# deck

def clock_wave():
    """CLK as a share of VDD: high through power-up, low from FALL_S to RISE_S, edges of EDGE_S."""
    points = [(0, 1), (FALL_S, 1), (FALL_S + EDGE_S, 0), (RISE_S, 0), (RISE_S + EDGE_S, 1)]
    return "pwl(" + " ".join(f"{at:.9g} {level}" for at, level in points) + ")"


def save_lines(nodes, probes=()):
    names = [f"v({node})" for node in nodes] + list(probes) + ["vdd#branch"]
    return ["save " + " ".join(names[start:start + SAVE_CHUNK]) for start in range(0, len(names), SAVE_CHUNK)]


def run_lines(supply, pol, max_step):
    name = tag(supply, pol)
    return [f"alter @vdd[pwl] = [ 0 0 {RAMP_S:g} {supply:g} ]",
            f"alter vpolshare dc={pol}",
            f"tran {STEP_S:g} {STOP_S:g} 0 {max_step:g}",
            f"write {name}.raw",
            f"let end_{name} = time[length(time) - 1]",
            f"print end_{name}",
            "destroy all"]


def deck(title, header, path, lines, nodes, probes=(), runs=RUNS, max_step=MAX_STEP_S, reltol=RELTOL):
    """Every run in one ngspice process: VDD ramps from 0 with CLK high, CLK falls at FALL_S and rises at RISE_S.

    The runs save the voltage of every node of NODES, each device probe of PROBES and the supply current.
    """
    text = [title,
            f".include {Path(header).resolve()}",
            f".include {Path(path).resolve()}",
            # with the trapezoidal method a clocked run rang in the supply current and put VO 7.4 mV off
            ".option method=gear",
            # at the default of 1e-3 the solver steps over the top of the sinks' peak at EN's rise and reads the
            # thin-oxide worst 27 to 60 mV low
            f".option reltol={reltol:g}",
            f"vdd VDD 0 pwl(0 0 {RAMP_S:g} {runs[0][0]:g})",
            f"vclkshare CLKS 0 {clock_wave()}",
            "vpolshare POLS 0 dc 0",
            "bclk CLK 0 v = v(VDD) * v(CLKS)",
            "bpol POL 0 v = v(VDD) * v(POLS)",
            *lines,
            # The load's current comes up with the supply. Sunk from t = 0 it is a solution with every supply at
            # 0 V in which the 1 nA has forward-biased the substrate junctions by 0.3 to 0.47 V before the ramp.
            f"iload VG VSS pwl(0 0 {RAMP_S:g} {LOAD_A:g})",
            ".control",
            "set num_threads=1",
            "set numdgt=12",
            *save_lines(nodes, probes)]
    for supply, pol in runs:
        text += run_lines(supply, pol, max_step)
    return "\n".join(text + [".endc", ".end"]) + "\n"


# runs, shared by every bench that asks for the same deck

def key(text):
    """Hash of the deck with each included file's text in place of its .include line."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = Path(words[1])
            if not included.is_file():
                raise cellnet.BenchError(f"the deck includes {included}, which does not exist")
            digest.update(included.read_bytes())
        else:
            digest.update(line.encode())
        digest.update(b"\n")
    return digest.hexdigest()[:24]


def simulate(text, runs=RUNS, cache=CACHE):
    """Folder holding TAG.raw of every run, and whether it came from the cache."""
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    folder = cache / key(text)
    if folder.is_dir():
        return folder, True
    scratch = Path(tempfile.mkdtemp(prefix=f"{folder.name}.", dir=cache))
    found = cellnet.run(text, scratch, [f"end_{tag(*run)}" for run in runs])
    for run in runs:
        cellnet.check_end(found, f"end_{tag(*run)}", STOP_S)

    # a folder of the key is only ever a finished run, so a bench that finished first keeps its own
    try:
        scratch.rename(folder)
    except OSError:
        shutil.rmtree(scratch, ignore_errors=True)
    return folder, False


def saved(probe):
    """ngspice writes a saved device probe @m...[id] as i(@m...[id])."""
    return f"i({probe})"


def waves(path, nodes, supply, probes=()):
    """Time and the wave of every node and probe over one run; a missing one, a short run or a wrong supply fails."""
    names = ["time", *(f"v({node})" for node in nodes if node not in GROUND), *(saved(probe) for probe in probes)]
    try:
        traces = spice.traces(path, names)
    except spice.SimulationError as error:
        raise cellnet.BenchError(str(error)) from None
    time = np.asarray(traces.pop("time"), dtype=float)
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise cellnet.BenchError(f"the time points of {path} do not rise")
    if not abs(time[-1] - STOP_S) <= 1e-9:
        raise cellnet.BenchError(f"the run in {path} stopped at {time[-1]:.6g} s, not {STOP_S:.6g} s")
    voltages = {}
    for node in nodes:
        wave = np.zeros(len(time)) if node in GROUND else np.asarray(traces[f"v({node})"], dtype=float)
        if len(wave) != len(time) or not np.all(np.isfinite(wave)):
            raise cellnet.BenchError(f"the voltage of {node} in {path} is not a finite wave of {len(time)} points")
        voltages[node] = wave
    for probe in probes:
        wave = np.asarray(traces[saved(probe)], dtype=float)
        if len(wave) != len(time) or not np.all(np.isfinite(wave)):
            raise cellnet.BenchError(f"{probe} in {path} is not a finite wave of {len(time)} points")
        voltages[probe] = wave
    if "vdd" in voltages and not abs(voltages["vdd"][-1] - supply) <= SUPPLY_SLACK_V:
        raise cellnet.BenchError(f"VDD of the run in {path} ends at {voltages['vdd'][-1]:.6g} V, not {supply:g} V")
    return time, voltages
