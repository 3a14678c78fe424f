import os
import tempfile
from pathlib import Path

import pytest

from gable_bias import extract, netlist, sizing_file, xschem

ROOT = Path(__file__).resolve().parent.parent
MISSES = Path(__file__).with_name("misses.txt")
FIGURES = []

# extract's cache (build/gmid) and the committed files are named relative to the project root
os.chdir(ROOT)


def listed_misses():
    misses = {}
    for line in MISSES.read_text().splitlines():
        if line.strip():
            test_id, _, reason = line.strip().partition(" ")
            misses[test_id] = reason.strip()
    return misses


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            # strict: a listed miss that starts to pass must be taken off the list
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=True))
    # a listed id that names no test of a collected file is a typo, not a miss
    modules = {item.nodeid.split("::")[0]: item.module for item in items}
    stale = [test_id for test_id in misses if test_id.split("::")[0] in modules
             and not hasattr(modules[test_id.split("::")[0]], test_id.split("::")[1].split("[")[0])]
    if stale:
        raise pytest.UsageError(f"tests/misses.txt lists tests that do not exist: {stale}")


def pytest_terminal_summary(terminalreporter):
    xfailed = terminalreporter.stats.get("xfailed", [])
    if xfailed:
        terminalreporter.section("listed misses (tests/misses.txt)")
        for report in xfailed:
            terminalreporter.line(f"{report.nodeid}: {report.wasxfail}")
    if FIGURES:
        terminalreporter.section("measured figures")
        for line in FIGURES:
            terminalreporter.line(line)


@pytest.fixture
def figure():
    def record(name, value, unit=""):
        FIGURES.append(f"{name} = {value:.6g} {unit}".rstrip())
    return record


@pytest.fixture(scope="session", autouse=True)
def tool_runs_in_pytest_tmp(tmp_path_factory):
    # the tool's own ngspice folders (tempfile.mkdtemp) land under pytest's tmp, not /tmp
    saved = tempfile.tempdir
    tempfile.tempdir = str(tmp_path_factory.mktemp("tool"))
    yield
    tempfile.tempdir = saved


@pytest.fixture(scope="session")
def drawn():
    return netlist.read(ROOT / "cells" / "sbcs.spice")


@pytest.fixture(scope="session")
def committed():
    return sizing_file.read(ROOT / "design" / "vth_extractor.sizing.toml")


@pytest.fixture(scope="session")
def sensor_tt27(drawn):
    m1 = drawn["M1"]
    return extract.extract(m1.model, m1.w, m1.l, "tt", 27)


@pytest.fixture(scope="session")
def device_10_10():
    return extract.extract("sky130_fd_pr__pfet_g5v0d10v5", 10.0, 10.0, "tt", 27)


# bench drawings

BENCH_DRAWINGS = ("line", "noise", "sbcs_dut", "vth_extractor_dut")
BENCH_DECKS = Path("build/benches")


def netlist_benches(drawings, folder):
    """xschem's testbench deck of each drawing, into FOLDER/NAME.sp."""
    try:
        return {Path(drawing).stem: xschem.netlist(drawing, Path(folder) / f"{Path(drawing).stem}.sp", deck=True)
                for drawing in drawings}
    except xschem.DrawingError as error:
        pytest.fail(f"a bench drawing does not netlist: {error}", pytrace=False)


@pytest.fixture(scope="session")
def bench_netlist():
    return netlist_benches


@pytest.fixture(scope="session", autouse=True)
def bench_decks():
    # cellnet and phase take the dut wiring of every deck from build/benches, so the bench drawings are
    # netlisted before the first test
    return netlist_benches([Path("xschem/benches") / f"{name}.sch" for name in BENCH_DRAWINGS], BENCH_DECKS)
