"""xschem drawings: W and L set from the sizing, and the netlists and SVG views that xschem writes of them."""
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

RC = Path("xschem/xschemrc")
BOUND_S = 300
KIT_DEVICE = re.compile(r"^sky130_fd_pr/([np]fet_\w+)\.sym$")
SIZE = re.compile(r'(?<![\w@])(W|L)=("(?:[^"\\]|\\.)*"|[^\s"]+)')
SETTING = re.compile(r'(?<![\w@])(\w+)=("(?:[^"\\]|\\.)*"|[^\s"]+)')
PATHS = re.compile(r"^\*\* s[cy][hm]_path: ")
AUTONET = re.compile(r"(?<!\S)net\d+(?!\S)")
# objects whose first brace block is a field of its own (text, symbol), so the properties are the second
TWO_BLOCKS = {"T", "C"}
TAGS = set("vGKVSEFLBAPTNC")


class DrawingError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    symbol: str
    name: str
    props: str
    start: int


def blocks(text, source):
    """Objects of an xschem file as (tag, [(token, start, end)]), braces matched past escapes."""
    objects, index, size = [], 0, len(text)
    current = None
    while index < size:
        char = text[index]
        if char.isspace():
            index += 1
            continue
        if char == "{":
            depth, end = 0, index
            while end < size:
                if text[end] == "\\":
                    end += 2
                    continue
                depth += {"{": 1, "}": -1}.get(text[end], 0)
                if depth == 0:
                    break
                end += 1
            if depth:
                raise DrawingError(f"{source}: a brace opened at offset {index} is never closed")
            token = (text[index:end + 1], index, end + 1)
            index = end + 1
        else:
            end = index
            while end < size and not text[end].isspace() and text[end] != "{":
                end += 1
            token = (text[index:end], index, end)
            index = end
        if current is None:
            if token[0] not in TAGS:
                raise DrawingError(f"{source}: cannot read {token[0][:40]!r} at offset {token[1]}")
            current = (token[0], [])
            continue
        current[1].append(token)
        braces = sum(1 for item in current[1] if item[0].startswith("{"))
        if braces == (2 if current[0] in TWO_BLOCKS else 1):
            objects.append(current)
            current = None
    if current is not None:
        raise DrawingError(f"{source}: the last object ({current[0]}) is cut short")
    return objects


def instances(text, source="drawing"):
    found = []
    for tag, tokens in blocks(text, source):
        if tag != "C":
            continue
        if len(tokens) != 6:
            raise DrawingError(f"{source}: instance at offset {tokens[0][1]} has {len(tokens)} fields, not 6")
        symbol, props = tokens[0][0][1:-1], tokens[-1]
        names = [value for key, value in SETTING.findall(props[0][1:-1]) if key == "name"]
        if len(names) != 1:
            raise DrawingError(f"{source}: instance of {symbol} has {len(names)} names")
        found.append(Instance(symbol, names[0], props[0][1:-1], props[1] + 1))
    return found


def settings(instance):
    return {key: value.strip('"') for key, value in SETTING.findall(instance.props)}


def devices(text, source="drawing"):
    """The kit transistors of a drawing by name, each as (instance, model)."""
    found = {}
    for item in instances(text, source):
        match = KIT_DEVICE.match(item.symbol)
        if not match:
            continue
        values = settings(item)
        model = "sky130_fd_pr__" + values.get("model", match.group(1))
        for key in ("nf", "mult"):
            if values.get(key, "1") != "1":
                raise DrawingError(f"{source}: {item.name} has {key}={values[key]}; draw units as instances")
        if item.name in found:
            raise DrawingError(f"{source}: two devices are named {item.name}")
        found[item.name] = (item, model)
    return found


def expected(groups):
    names = {}
    for group in groups.values():
        for level in range(1, group.levels + 1):
            for unit in range(1, group.units + 1):
                names[f"{group.name}_{level}_{unit}"] = group
    return names


def set_sizes(text, groups, source="drawing"):
    """The drawing with W and L of every device from its group, and nothing else changed."""
    drawn = devices(text, source)
    wanted = expected(groups)
    missing = sorted(set(wanted) - set(drawn))
    extra = sorted(set(drawn) - set(wanted))
    if missing or extra:
        raise DrawingError(f"{source} does not hold the sizing's devices; redraw it in xschem "
                           f"(missing {', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'})")
    edits = []
    for name, (item, model) in drawn.items():
        group = wanted[name]
        if model != group.model:
            raise DrawingError(f"{source}: {name} is drawn as {model}, the sizing has {group.model}")
        values = {"W": f"{group.w:.6g}", "L": f"{group.l:.6g}"}
        found = list(SIZE.finditer(item.props))
        if sorted(match.group(1) for match in found) != ["L", "W"]:
            raise DrawingError(f"{source}: {name} needs one W and one L property")
        edits += [(item.start + match.start(2), item.start + match.end(2), values[match.group(1)])
                  for match in found]
    for start, end, value in sorted(edits, reverse=True):
        text = text[:start] + value + text[end:]
    return text


def header(drawing):
    return f"* generated by xschem from {drawing} (gable-bias schematic); draw in xschem, not here"


def run_xschem(arguments, folder, what, tcl):
    """xschem in batch mode, with its own home and scratch folder: runs side by side share /tmp and fail at random."""
    if not shutil.which("xschem"):
        raise DrawingError("xschem is not on PATH")
    environment = dict(os.environ, HOME=str(folder))
    log = Path(folder) / "xschem.log"
    try:
        done = subprocess.run(["xschem", "-x", "-q", "-l", str(log), "--tcl",
                               f"set XSCHEM_TMP_DIR {{{folder}}}; {tcl}", *arguments],
                              cwd=folder, env=environment, capture_output=True, text=True, timeout=BOUND_S)
    except subprocess.TimeoutExpired:
        raise DrawingError(f"xschem did not finish {what} within {BOUND_S} s") from None
    said = done.stdout + done.stderr + (log.read_text(errors="replace") if log.is_file() else "")
    trouble = [line for line in said.splitlines() if re.search(r"error|warning|not found|missing|unable", line, re.I)]
    if done.returncode or trouble:
        raise DrawingError(f"xschem failed on {what} (exit {done.returncode}): "
                           f"{'; '.join(trouble[:3]) or said.strip()[-300:]}")


def netlist(drawing, output, deck=False, rc=RC):
    """xschem's SPICE netlist of DRAWING: the LVS form with a top .subckt, or a testbench deck."""
    drawing, output = Path(drawing), Path(output)
    if not drawing.is_file():
        raise DrawingError(f"no drawing at {drawing}")
    if not Path(rc).is_file():
        raise DrawingError(f"no xschem start-up file at {rc}")
    settings_tcl = "set lvs_netlist 0" if deck else "set lvs_netlist 1"
    with tempfile.TemporaryDirectory() as folder:
        run_xschem(["-n", "-s", "--rcfile", str(Path(rc).resolve()), "-o", folder, "-N", "netlist.spice",
                    str(drawing.resolve())], folder, f"netlisting {drawing}", settings_tcl)
        written = Path(folder) / "netlist.spice"
        if not written.is_file():
            raise DrawingError(f"xschem wrote no netlist of {drawing}")
        lines = written.read_text().splitlines()
    text = "\n".join(line for line in lines if not PATHS.match(line)) + "\n"
    if "IS MISSING" in text:
        raise DrawingError(f"{drawing}: a symbol is missing: "
                           f"{[line for line in lines if 'IS MISSING' in line][0].strip()}")
    if deck:
        if not re.search(r"^\.end\s*$", text, re.M):
            raise DrawingError(f"the netlist of {drawing} has no .end line")
    else:
        cell = drawing.stem
        if not re.search(rf"^\.subckt {re.escape(cell)}\b", text, re.M):
            raise DrawingError(f"the netlist of {drawing} has no .subckt {cell}")
        unnamed = sorted(set(AUTONET.findall(text)))
        if unnamed:
            raise DrawingError(f"{drawing}: nets without a label ({', '.join(unnamed[:5])}); label every net")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(header(drawing) + "\n" + text)
    return output


def svg(drawing, output, rc=RC, width=2400, height=1600):
    """xschem's SVG view of DRAWING on a white background, with a first line that names its maker."""
    drawing, output = Path(drawing), Path(output)
    if not drawing.is_file():
        raise DrawingError(f"no drawing at {drawing}")
    if not Path(rc).is_file():
        raise DrawingError(f"no xschem start-up file at {rc}")
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder) / "view.svg"
        run_xschem(["--rcfile", str(Path(rc).resolve()),
                    "--command", f"xschem zoom_full; xschem print svg {picture} {width} {height}; "
                                 f"xschem exit closewindow force",
                    str(drawing.resolve())], folder, f"drawing {drawing} as SVG", "set dark_colorscheme 0")
        if not picture.is_file():
            raise DrawingError(f"xschem wrote no SVG of {drawing}")
        text = picture.read_text()
    text = f"<!-- generated by xschem from {drawing} (make figures) -->\n" + text
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise DrawingError(f"the SVG of {drawing} is not well-formed XML: {error}") from None
    if not root.tag.endswith("svg"):
        raise DrawingError(f"the SVG of {drawing} has the root element {root.tag}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output
