import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import clock  # noqa: E402
import clocked  # noqa: E402
import phase  # noqa: E402
import soa  # noqa: E402
import startup  # noqa: E402
import vo  # noqa: E402

GEAR = re.compile(r"(?im)^\.options?\b.*\bmethod\s*=\s*gear\b")
TRANSIENT = re.compile(r"(?im)^\s*\.?tran\s")
COVERED = ("clock", "clocked", "phase", "soa", "startup", "vo")


class Captured(Exception):
    pass


def signoff(folder, netlist=Path("cell.spice")):
    return cellnet.Signoff(netlist, Path("header.spice"), folder, "tt", 3.3, 27.0)


def captured(monkeypatch, module, name, call):
    """Deck texts that CALL hands to MODULE.NAME, which is stopped at its first call."""
    texts = []

    def stop(text, *arguments, **options):
        texts.append(text)
        raise Captured
    monkeypatch.setattr(module, name, stop)
    with pytest.raises(Captured):
        call()
    return texts


def top_netlist(folder):
    """The flattened schematic of the top cell, as signoff hands its extraction to the benches."""
    top = folder / "cells.spice"
    cellnet.write_cell(cellnet.flatten(ROOT / "cells" / "vth_extractor.spice", phase.TOP, ROOT / "cells"),
                       phase.TOP, top)
    return top


def vo_decks(tmp_path, monkeypatch):
    return captured(monkeypatch, cellnet, "run",
                    lambda: vo.simulate(signoff(tmp_path), "fresh", 3.3, "sink", [], {}, powerup=True))


def startup_decks(tmp_path, monkeypatch):
    return captured(monkeypatch, cellnet, "run", lambda: startup.simulate(signoff(tmp_path), "fresh", 3.3, []))


def phase_decks(tmp_path, monkeypatch):
    cell = cellnet.read_cell(top_netlist(tmp_path), phase.TOP)
    return [phase.powerup_deck(signoff(tmp_path), cell, 3.6, 1)]


def clock_decks(tmp_path, monkeypatch):
    return [clock.deck(signoff(tmp_path), Path("modes.spice"), clock.RUNS, cellnet.read_cell(clock.SCHEMATIC, clock.CELL))]


def clocked_decks(tmp_path, monkeypatch):
    netlist = top_netlist(tmp_path)
    lines = clocked.wiring()
    cell, _ = clocked.circuit(netlist, lines)
    return [clocked.deck("title", "header.spice", netlist, lines, clocked.nets(cell))]


def soa_decks(tmp_path, monkeypatch):
    netlist = top_netlist(tmp_path)
    for name, value in (("NETLIST", netlist), ("HEADER", tmp_path / "header.spice"), ("DIR", tmp_path),
                        ("CORNER", "tt"), ("VDD", 3.6), ("TEMP", 27)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return captured(monkeypatch, clocked, "simulate", soa.measure)


DECKS = {"clock": clock_decks, "clocked": clocked_decks, "phase": phase_decks, "soa": soa_decks,
         "startup": startup_decks, "vo": vo_decks}


@pytest.mark.parametrize("bench", COVERED)
def test_every_transient_deck_of_the_benches_uses_gear(bench, tmp_path, monkeypatch):
    texts = DECKS[bench](tmp_path, monkeypatch)
    transients = [text for text in texts if TRANSIENT.search(text)]
    assert transients, f"{bench} wrote no transient deck"
    assert all(GEAR.search(text) for text in transients)


def test_every_bench_that_writes_a_transient_is_covered():
    writers = sorted(path.stem for path in (ROOT / "benches").glob("*.py")
                     if re.search(r"[\"'](\.?tran |tran\b)", path.read_text()))
    assert set(writers) <= set(COVERED)
