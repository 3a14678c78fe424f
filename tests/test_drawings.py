import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from gable_bias import cli, netlist, sizing_file, xschem

SIZING = "design/vth_extractor.sizing.toml"
CELLS = ("sbcs", "modes", "clock", netlist.TOP)
CASES = Path("tests/cases")


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.read(SIZING)


@pytest.fixture(scope="module")
def tool_netlists(tmp_path_factory, sizing):
    folder = tmp_path_factory.mktemp("tool")
    for cell in CELLS:
        netlist.write(sizing, folder / f"{cell}.spice", cell, SIZING)
    return folder


def drawn_netlist(drawing, folder):
    return xschem.netlist(drawing, Path(folder) / f"{Path(drawing).stem}.spice")


def sized(cell, sizing):
    return {"sbcs": sizing.groups, "modes": sizing.modes, "clock": sizing.clock, netlist.TOP: {}}[cell]


# xschem's netlist against the tool's

@pytest.mark.parametrize("cell", CELLS)
def test_drawing_netlists_to_the_tools_own_netlist(tmp_path, tool_netlists, cell):
    path = drawn_netlist(f"xschem/{cell}.sch", tmp_path)
    assert netlist.differences(path, tool_netlists / f"{cell}.spice", cell) == []


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cell_netlist_is_the_drawings(tmp_path, cell):
    path = drawn_netlist(f"xschem/{cell}.sch", tmp_path)
    assert path.read_text() == Path(f"cells/{cell}.spice").read_text()


@pytest.mark.parametrize("case, expected", [
    ("one_width", ["XM5_1_4 W 24.62 against 23.62"]),
    ("two_nets_swapped", ["XM7_1_1 nets Y6 N7 M7_1 VSS against N7 Y6 M7_1 VSS"]),
])
def test_planted_drawing_differs_from_the_tools_netlist(tmp_path, tool_netlists, case, expected):
    path = drawn_netlist(CASES / "drawings" / case / "sbcs.sch", tmp_path)
    assert netlist.differences(path, tool_netlists / "sbcs.spice", "sbcs") == expected


def test_drawing_with_a_gate_on_a_net_of_its_own_is_refused_by_xschem(tmp_path):
    with pytest.raises(xschem.DrawingError, match="exit 10.*Y7"):
        drawn_netlist(CASES / "drawings" / "open_gate" / "sbcs.sch", tmp_path)


def test_differences_in_both_orders(tmp_path, tool_netlists):
    text = (tool_netlists / "sbcs.spice").read_text()
    lines = text.splitlines()
    dropped = "\n".join(line for line in lines if not line.startswith("XMQY6_1_1")) + "\n"
    (tmp_path / "short.spice").write_text(dropped)
    full, short = tool_netlists / "sbcs.spice", tmp_path / "short.spice"
    assert netlist.differences(full, short, "sbcs") == [f"XMQY6_1_1 only in {full}"]
    assert netlist.differences(short, full, "sbcs") == [f"XMQY6_1_1 only in {full}"]


def test_differences_of_ports_and_model(tmp_path, tool_netlists):
    text = (tool_netlists / "sbcs.spice").read_text()
    text = text.replace("VX VR EN ENB\n", "VX VR ENB EN\n", 1)
    text = text.replace("XMSL_1_1 SG VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5",
                        "XMSL_1_1 SG VSS VSS VSS sky130_fd_pr__nfet_01v8")
    (tmp_path / "other.spice").write_text(text)
    assert netlist.differences(tool_netlists / "sbcs.spice", tmp_path / "other.spice", "sbcs") == [
        "ports VDD VSS NWS VG D2 G34 D4 VX VR EN ENB against VDD VSS NWS VG D2 G34 D4 VX VR ENB EN",
        "XMSL_1_1 model sky130_fd_pr__nfet_g5v0d10v5 against sky130_fd_pr__nfet_01v8"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "has no subcircuit sbcs"),
    (".subckt sbcs VDD\nXM1 a b c d sky130_fd_pr__pfet_01v8 W=1\n.ends\n", "not a device"),
    (".subckt sbcs VDD\nXM1 a b c d sky130_fd_pr__pfet_01v8 W=x L=1\n.ends\n", "not a number"),
    (".subckt sbcs VDD\nXM1 a b c sky130_fd_pr__pfet_01v8 W=1 L=1\n.ends\n", "four nets"),
    (".subckt sbcs VDD\nR1 a b 1k\n.ends\n", "not a device"),
], ids=["no-subcircuit", "no-length", "garbled-width", "three-nets", "resistor"])
def test_garbled_netlist_fails_the_comparison(tmp_path, tool_netlists, text, message):
    (tmp_path / "bad.spice").write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.differences(tmp_path / "bad.spice", tool_netlists / "sbcs.spice", "sbcs")


def test_missing_netlist_fails_the_comparison(tmp_path, tool_netlists):
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.differences(tmp_path / "none.spice", tool_netlists / "sbcs.spice", "sbcs")


# the W/L pass

SIZE_VALUE = re.compile(r'(?<![\w@])(W|L)=[^\s"]+')


def test_size_pass_changes_only_w_and_l(sizing):
    drawing = Path("xschem/sbcs.sch").read_text()
    other = {name: replace(group, w=group.w + 1, l=group.l * 2) for name, group in sizing.groups.items()}
    moved = xschem.set_sizes(drawing, other, "sbcs.sch")
    assert moved != drawing
    assert SIZE_VALUE.sub(r"\1=_", moved) == SIZE_VALUE.sub(r"\1=_", drawing)
    for name, (item, _) in xschem.devices(moved).items():
        group = other[name.split("_")[0]]
        values = xschem.settings(item)
        assert (float(values["W"]), float(values["L"])) == pytest.approx((group.w, group.l), abs=1e-6)
    assert xschem.set_sizes(moved, sizing.groups, "sbcs.sch") == drawing


@pytest.mark.parametrize("cell", CELLS)
def test_committed_drawings_hold_the_sizing(sizing, cell):
    text = Path(f"xschem/{cell}.sch").read_text()
    assert xschem.set_sizes(text, sized(cell, sizing), cell) == text


def test_netlist_command_writes_the_drawings_and_the_tools_netlists(tmp_path):
    (tmp_path / "design").mkdir()
    shutil.copy(SIZING, tmp_path / "design")
    assert cli.main(["netlist", "design/vth_extractor.toml", "--into", str(tmp_path)]) == 0
    for cell in CELLS:
        assert (tmp_path / "xschem" / f"{cell}.sch").read_text() == Path(f"xschem/{cell}.sch").read_text()
        assert netlist.differences(tmp_path / "tool" / f"{cell}.spice", f"cells/{cell}.spice", cell) == []


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"C \{sky130_fd_pr/nfet_01v8.sym\} \S+ \S+ 0 0 \{name=MN4_3_8 [^\n]*\n", "", text),
     "missing MN4_3_8, extra none"),
    (lambda text: text.replace("{name=MQY6_1_1 ", "{name=MQY7_1_1 "), "missing MQY6_1_1, extra MQY7_1_1"),
    (lambda text: text.replace("name=M1_1_1 W=19.17 L=15.33 nf=1", "name=M1_1_1 W=19.17 L=15.33 nf=2"),
     "M1_1_1 has nf=2; draw units as instances"),
    (lambda text: text.replace("name=M1_1_1 W=19.17 L=15.33 nf=1 mult=1 model=pfet_g5v0d10v5",
                               "name=M1_1_1 W=19.17 L=15.33 nf=1 mult=1 model=pfet_01v8"),
     "M1_1_1 is drawn as sky130_fd_pr__pfet_01v8"),
    (lambda text: text.replace("name=M1_1_1 W=19.17 L=15.33", "name=M1_1_1 W=19.17"), "needs one W and one L"),
    (lambda text: text.replace("name=M2_1_1 ", "name=M1_1_1 "), "two devices are named M1_1_1"),
    (lambda text: text[:text.rindex("}")], "never closed"),
    (lambda text: text + "Q 1 2 3\n", "cannot read 'Q'"),
], ids=["device-missing", "device-renamed", "fingers", "model", "no-length", "two-names", "cut-short", "unknown"])
def test_size_pass_refuses_a_drawing_that_is_not_the_sizing(sizing, edit, message):
    text = edit(Path("xschem/sbcs.sch").read_text())
    with pytest.raises(xschem.DrawingError, match=re.escape(message)):
        xschem.set_sizes(text, sizing.groups, "sbcs.sch")


def test_netlist_command_refuses_a_missing_drawing(tmp_path):
    (tmp_path / "design").mkdir()
    shutil.copy(SIZING, tmp_path / "design")
    assert cli.main(["netlist", "design/vth_extractor.toml", "--into", str(tmp_path),
                     "--drawings", str(tmp_path / "none")]) == 2


# xschem in batch mode

def test_netlist_of_a_drawing_with_a_missing_symbol_fails(tmp_path):
    text = Path("xschem/vth_extractor.sch").read_text().replace("{modes.sym}", "{nokit_modes.sym}")
    (tmp_path / "vth_extractor.sch").write_text(text)
    with pytest.raises(xschem.DrawingError, match="Symbol not found: nokit_modes.sym"):
        xschem.netlist(tmp_path / "vth_extractor.sch", tmp_path / "out.spice")


def test_netlist_of_a_drawing_with_a_dangling_pin_fails(tmp_path):
    text = Path("xschem/modes.sch").read_text()
    text = re.sub(r"C \{lab_pin.sym\} \S+ \S+ 0 \d \{name=l_SN_1_1_g [^\n]*\n", "", text)
    (tmp_path / "modes.sch").write_text(text)
    with pytest.raises(xschem.DrawingError, match="exit 10.*open net: SNB"):
        xschem.netlist(tmp_path / "modes.sch", tmp_path / "out.spice")


def test_netlist_of_a_drawing_with_an_unlabelled_net_fails(tmp_path):
    with pytest.raises(xschem.DrawingError, match=r"nets without a label \(net1\)"):
        xschem.netlist(CASES / "drawings" / "unlabelled_net" / "modes.sch", tmp_path / "out.spice")


def test_netlist_without_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(xschem.DrawingError, match="xschem is not on PATH"):
        xschem.netlist("xschem/modes.sch", tmp_path / "out.spice")


@pytest.mark.parametrize("drawing, rc, message", [("xschem/nokit.sch", xschem.RC, "no drawing"),
                                                  ("xschem/modes.sch", "xschem/none.rc", "no xschem start-up file")])
def test_netlist_and_svg_refuse_missing_files(tmp_path, drawing, rc, message):
    with pytest.raises(xschem.DrawingError, match=message):
        xschem.netlist(drawing, tmp_path / "out.spice", rc=rc)
    with pytest.raises(xschem.DrawingError, match=message):
        xschem.svg(drawing, tmp_path / "out.svg", rc=rc)


def test_committed_figures_are_what_xschem_draws(tmp_path):
    for cell in CELLS:
        path = xschem.svg(f"xschem/{cell}.sch", tmp_path / f"{cell}.svg")
        assert path.read_text() == Path(f"doc/figures/{cell}.svg").read_text()
        assert path.read_text().splitlines()[0].startswith("<!-- generated by xschem from xschem/")


@pytest.mark.parametrize("picture, message", [("<svg><g></svg>", "not well-formed"),
                                              ("<html></html>", "root element html"),
                                              (None, "wrote no SVG")],
                         ids=["broken", "not-svg", "none"])
def test_svg_that_xschem_botches_fails(tmp_path, monkeypatch, picture, message):
    def botched(arguments, folder, what, tcl):
        if picture is not None:
            target = re.search(r"print svg (\S+)", " ".join(arguments)).group(1)
            Path(target).write_text(picture)

    monkeypatch.setattr(xschem, "run_xschem", botched)
    with pytest.raises(xschem.DrawingError, match=message):
        xschem.svg("xschem/modes.sch", tmp_path / "modes.svg")
    assert not (tmp_path / "modes.svg").exists()
