import re
import sys
from pathlib import Path

import pytest

from gable_bias import clock as sizing, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import clock  # noqa: E402

OLD_STAGE = CASES / "clock_stage_c4ca55a.spice"
CORNER, TEMP, SUPPLY = "ss", -40, 3.0
EDGE_S = 20e-9
RISE_S, FALL_S, STOP_S = 2e-6, 30e-6, 60e-6
LIMIT_V = 0.3


def mended_stage(folder):
    """The stage DE as the committed cells/clock.spice draws it, as a subcircuit of its input and output."""
    source = ROOT / "cells" / "clock.spice"
    lines = [line for line in source.read_text().splitlines() if re.match(r"^XDE[A-Z]{2}_\d+_\d+ ", line)]
    if not lines:
        raise AssertionError(f"{source} holds no device of the stage DE")
    a, y, _ = sizing.STAGES["DE"]
    path = folder / "stage.spice"
    path.write_text("\n".join([f".subckt stage {a} {y} VDD VSS", *lines, ".ends stage"]) + "\n")
    return path


def stage_forward(path, folder):
    """Greatest forward bias of the stage's junctions as its input rises and falls with 20 ns edges."""
    cell = cellnet.read_cell(path, "stage")
    wave = f"pwl(0 0 {RISE_S:g} 0 {RISE_S + EDGE_S:g} {SUPPLY} {FALL_S:g} {SUPPLY} {FALL_S + EDGE_S:g} 0)"
    lines = [f"stage junctions at {CORNER}, {TEMP} C, {SUPPLY} V", f".lib {kit.model_library()} {CORNER}",
             f".temp {TEMP}", f".include {path.resolve()}", f"vdd VDD 0 {SUPPLY}", f"vin IN 0 {wave}",
             "xdut IN OUT VDD 0 stage", ".option method=gear", ".control", "set num_threads=1",
             f"tran 10n {STOP_S:g} 0 20n", *clock.junction_lines(cell, "stage", ("IN", "OUT", "VDD", "0")),
             "let stage_end = time[length(time) - 1]", "print stage_end", ".endc", ".end"]
    found = cellnet.run("\n".join(lines) + "\n", folder, ["stage_end"])
    return clock.forward(found, cell, "stage")


def near_an_edge(moment):
    return any(0 <= moment - edge <= 1e-6 for edge in (RISE_S, FALL_S))


def test_the_old_stage_lifts_an_inner_node_past_its_rail_at_the_gate_edge(tmp_path, figure):
    worst = stage_forward(OLD_STAGE, tmp_path)
    figure(f"old clock stage DE, {CORNER} {TEMP} C {SUPPLY} V, worst forward bias ({worst.what})", worst.volts, "V")
    assert worst.volts > LIMIT_V
    assert near_an_edge(worst.time), f"the worst lies at {worst.time * 1e6:.3f} us, away from the input's edges"
    assert re.search(r"des[pn]_\d", worst.what, re.I), worst.what


def test_the_mended_stage_keeps_every_junction_within_the_limit(tmp_path, figure):
    worst = stage_forward(mended_stage(tmp_path), tmp_path)
    figure(f"mended clock stage DE, {CORNER} {TEMP} C {SUPPLY} V, worst forward bias ({worst.what})", worst.volts, "V")
    assert worst.volts <= LIMIT_V


def test_the_mended_stage_holds_the_sized_switch_and_chains(tmp_path):
    cell = cellnet.read_cell(mended_stage(tmp_path), "stage")
    gates = {item.name.upper(): item.g.upper() for item in cell.devices}
    a = sizing.STAGES["DE"][0]
    assert gates["XDESN_1_1"] == gates["XDESP_1_1"] == a
    assert {gate for name, gate in gates.items() if name.startswith(("XDELN", "XDELP"))} == {"VDD", "VSS"}
