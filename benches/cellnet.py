"""The sbcs netlist as signoff hands it to a command bench, and the ngspice runs made on it."""
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from gable_bias import predict, spice

SCHEMATIC = Path("cells/sbcs.spice")
PREDICTIONS = Path("predictions/vth_extractor.csv")
SENSOR_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
SENSOR_GROUPS = ("M1", "M2", "M3", "M4")
SENSOR_GATES = ("vg", "g34")
SENSOR_BULK = "nws"
DOSE_V = predict.DOSE_V
RAMP_S = 10e-6
DUT = Path("build/benches/sbcs_dut.sp")
CELLS = Path("cells")
LOADS = {"sink": 1e-9, "source": -1e-9}
ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_TEMP")

SCHEMATIC_NAME = re.compile(r"^X([A-Z0-9]+)_(\d+)_(\d+)$", re.I)
SIZE = re.compile(r"^([a-z]+)=(\S+)$", re.I)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float

    @property
    def instance(self):
        return self.name.lower()

    @property
    def inner(self):
        return f"@m.xdut.{self.instance}.m{self.model.lower()}"

    def probe(self, parameter):
        return f"{self.inner}[{parameter}]"


@dataclass(frozen=True)
class Cell:
    ports: tuple
    devices: tuple


@dataclass(frozen=True)
class Signoff:
    netlist: Path
    header: Path
    folder: Path
    corner: str
    vdd: float
    temp: float


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"signoff set no {', '.join(missing)}")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return Signoff(Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], vdd, temp)


def volts(value):
    """3.0 V as 3v0, for run folders and figure names."""
    return f"{value:.1f}".replace(".", "v")


# netlist reading

def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines


def device(words, where):
    sizes, nodes = {}, []
    for word in words[1:]:
        match = SIZE.match(word)
        if match:
            sizes[match.group(1).lower()] = match.group(2)
        elif sizes:
            raise BenchError(f"{where}: {word!r} follows the parameters")
        else:
            nodes.append(word)
    if len(nodes) != 5 or "w" not in sizes or "l" not in sizes:
        raise BenchError(f"{where}: not a device line 'X d g s b model w= l=': {' '.join(words)!r}")
    try:
        w, l = float(sizes["w"]), float(sizes["l"])
    except ValueError:
        raise BenchError(f"{where}: W or L is not a number: {' '.join(words)!r}") from None
    return Device(words[0], *nodes, w, l)


def read_cell(path, cell="sbcs"):
    """Ports and transistors of one subcircuit; parasitic capacitors are left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist at {path}")
    ports, devices, inside = None, [], False
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if len(words) > 1 and words[1].lower() == cell.lower():
                ports, inside = tuple(words[2:]), True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("c"):
            continue
        if not keyword.startswith("x"):
            raise BenchError(f"{where}: cannot read {line.strip()!r}")
        devices.append(device(words, where))
    if ports is None:
        raise BenchError(f"{path} has no subcircuit {cell}")
    if not devices:
        raise BenchError(f"subcircuit {cell} in {path} has no devices")
    return Cell(ports, tuple(devices))


def flatten(path, cell, library=CELLS):
    """A hierarchical schematic as one flat subcircuit, inner nets named PART_NET as Magic's extraction names them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist at {path}")
    ports, lines, inside = None, [], False
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if ports is None:
        raise BenchError(f"{path} has no subcircuit {cell}")
    devices = []
    for words in lines:
        part, nodes, name = words[0], words[1:-1], words[-1]
        inner = read_cell(Path(library) / f"{name}.spice", name)
        if len(nodes) != len(inner.ports):
            raise BenchError(f"{path}: {part} gives {len(nodes)} nodes to {name}, which has {len(inner.ports)} ports")
        outer = dict(zip((port.lower() for port in inner.ports), nodes))

        def net(node):
            return outer.get(node.lower(), f"{part}_{node}".lower())
        devices += [Device(f"{part}_{item.name}".lower(), net(item.d), net(item.g), net(item.s), net(item.b),
                           item.model, item.w, item.l) for item in inner.devices]
    return Cell(tuple(ports), tuple(devices))


def write_cell(cell, name, path):
    lines = [f".subckt {name} {' '.join(cell.ports)}"]
    lines += [f"{item.name} {item.d} {item.g} {item.s} {item.b} {item.model} w={item.w:.6g} l={item.l:.6g}"
              for item in cell.devices]
    Path(path).write_text("\n".join(lines + [f".ends {name}"]) + "\n")


# schematic groups

def schematic_groups(schematic):
    """Devices of every group by level, from the names XNAME_LEVEL_UNIT of the schematic."""
    groups = {}
    for item in schematic.devices:
        match = SCHEMATIC_NAME.match(item.name)
        if not match:
            raise BenchError(f"schematic device {item.name} is not named XNAME_LEVEL_UNIT")
        name, level = match.group(1).upper(), int(match.group(2))
        groups.setdefault(name, {}).setdefault(level, []).append(item)
    return groups


def top_level(name, levels):
    """The level whose drain is the group's own drain, not one of its inner nets NAME_k."""
    inner = re.compile(rf"^{re.escape(name)}_\d+$", re.I)
    tops = [level for level, items in levels.items() if not inner.match(items[0].d)]
    if len(tops) != 1:
        raise BenchError(f"group {name} has {len(tops)} levels on its drain net, not one")
    return levels[tops[0]]


def sensor_count(schematic):
    groups = schematic_groups(schematic)
    missing = [name for name in SENSOR_GROUPS if name not in groups]
    if missing:
        raise BenchError(f"the schematic has no group {', '.join(missing)}")
    return sum(len(items) for name in SENSOR_GROUPS for items in groups[name].values())


def sensors(cell, schematic):
    found = [item for item in cell.devices
             if item.model.lower() == SENSOR_MODEL and item.b.lower() == SENSOR_BULK
             and item.g.lower() in SENSOR_GATES]
    expected = sensor_count(schematic)
    if not found:
        raise BenchError(f"no sensor ({SENSOR_MODEL} on bulk NWS with gate VG or G34) in the netlist")
    if len(found) != expected:
        raise BenchError(f"{len(found)} sensors in the netlist, the schematic's M1 to M4 have {expected}")
    return found


# extracted to schematic

def same_size(first, second):
    return abs(first - second) <= 0.01 * abs(second)


def matches(item, reference):
    return (item.model.lower() == reference.model.lower()
            and same_size(item.w, reference.w) and same_size(item.l, reference.l)
            and item.g.lower() == reference.g.lower() and item.b.lower() == reference.b.lower()
            and sorted((item.d.lower(), item.s.lower())) == sorted((reference.d.lower(), reference.s.lower())))


def top_devices(cell, schematic, names):
    """Netlist devices that stand for the top level of each named group."""
    groups = schematic_groups(schematic)
    found = {}
    for name in names:
        if name not in groups:
            raise BenchError(f"the schematic has no group {name}")
        references = top_level(name, groups[name])
        items = [item for item in cell.devices if any(matches(item, ref) for ref in references)]
        if len(items) != len(references):
            raise BenchError(f"{len(items)} netlist devices match the {len(references)} of group {name}'s "
                             f"top level ({references[0].d} {references[0].g} {references[0].s})")
        found[name] = items
    return found


# decks

def dut_lines(path, cell):
    """Element lines of a netlisted bench drawing that lie outside its .subckt copies: the cell and its own sources."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlisted bench drawing at {path}; run gable-bias schematic "
                         f"xschem/benches/{path.stem}.sch --deck --into {path.parent}")
    lines, inside, control = [], False, False
    for number, line in logical_lines(path.read_text())[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
        elif control or inside or keyword == ".end":
            continue
        elif keyword.startswith("."):
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not an element line; "
                             f"the drawing must hold only the wiring of {cell}")
        else:
            lines.append(" ".join(words))
    if not any(line.split()[0].lower() == "xdut" and line.split()[-1].lower() == cell.lower() for line in lines):
        raise BenchError(f"{path} holds no xdut line of {cell}")
    return lines


def deck(title, header, netlist, supply, load, control):
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             ".option method=gear",
             f"vdd VDD 0 dc {supply:g} pwl(0 0 {RAMP_S * 1e6:g}u {supply:g})",
             *dut_lines(DUT, "sbcs"),
             f"iload VG VSS dc {LOADS[load]:g}",
             ".control",
             "set num_threads=1",
             "set numdgt=12",
             *control,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def op_lines(tag, load):
    """VO, VX - VR and the loop current I: the NWS current, less the load at VG, over N + 1 + J + K = 11."""
    return ["op",
            f"let vo_{tag} = v(VDD) - v(VG)",
            f"let vx_vr_{tag} = v(VX) - v(VR)",
            f"let loop_{tag} = (i(vnws) - ({LOADS[load]:g})) / 11",
            f"print vo_{tag} vx_vr_{tag} loop_{tag}"]


def op_figures(tag):
    return [f"vo_{tag}", f"vx_vr_{tag}", f"loop_{tag}"]


# runs

def run(deck_text, folder, expected, bound=spice.BOUND_S):
    """Run one deck with ngspice -b in its own folder and return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    try:
        found = spice.figures(spice.batch(folder, "deck.sp", "run.log", bound))
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in expected if name.lower() not in found]
    if missing:
        raise BenchError(f"the run in {folder} printed no {', '.join(missing[:5])}")
    return found


def check_end(found, name, stop):
    if not abs(found[name] - stop) <= 1e-9:
        raise BenchError(f"the transient stopped at {found[name]:.6g} s, not {stop:.6g} s")


# judging

def loop_figures(currents, predicted):
    """Least loop current of a bench's .op runs and its share of the tool's prediction.

    A dead or starved loop is judged by the project's row on loop_current_ratio (min 0.5 of the
    prediction), so the bench still prints every figure of such a loop.
    """
    if not currents:
        raise BenchError("no .op run gave a loop current")
    if not (math.isfinite(predicted) and predicted > 0):
        raise BenchError(f"the predicted loop current {predicted!r} is not a positive number")
    least = min(currents)
    return {"loop_current_na": least * 1e9, "loop_current_ratio": least / predicted}


def worst(values):
    """Name and value of the greatest entry."""
    if not values:
        raise BenchError("nothing to judge")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def report(measured):
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure())
    except (BenchError, spice.SimulationError, KeyError, ValueError, OSError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
