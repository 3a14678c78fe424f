import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import pytest

from gable_bias import xschem

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import phase  # noqa: E402

DECKS = ROOT / "tests" / "cases" / "decks"
SWAPPED = Path("tests/cases/line_swapped.sch")
TITLES = {"line": "line bench: VO of sbcs over VDD 3.0 to 3.6 V and back, 1 nA sink at VG",
          "noise": "sbcs output noise of VO = V(VDD) - V(VG) from 1 Hz to 1 kHz, extraction mode"}
SBCS_WIRING = ["vss VSS 0 0", "vnws VDD NWS 0", "xdut VDD VSS NWS VG VG G34 G34 VX VR VDD VSS sbcs"]
TOP_WIRING = ["vss VSS 0 0", "xdut VDD VSS CLK POL VG vth_extractor"]


@dataclass(frozen=True)
class Deck:
    title: str
    cards: tuple
    control: tuple


def read_deck(text):
    """A deck as ngspice takes it, less what the comparison ignores.

    Comments, blank lines and the .subckt copies that signoff drops are left out, and every card outside
    the control block is keyed by its first word in lower case and sorted, so order and case do not count.
    """
    lines = cellnet.logical_lines(text)
    cards, control, inside, in_control = [], [], False, False
    for _, line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if in_control:
            if keyword == ".endc":
                in_control = False
            else:
                control.append(" ".join(words))
        elif keyword == ".control":
            in_control = True
        elif keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
        elif not inside:
            cards.append(" ".join([keyword, *words[1:]]))
    return Deck(lines[0][1].strip(), tuple(sorted(cards)), tuple(control))


def differences(committed, netlisted):
    """What tells the two decks apart, as (part, committed, netlisted)."""
    old, new = read_deck(committed), read_deck(netlisted)
    found = []
    if old.title != new.title:
        found.append(("title", old.title, new.title))
    found += [("card", card, None) for card in sorted((Counter(old.cards) - Counter(new.cards)).elements())]
    found += [("card", None, card) for card in sorted((Counter(new.cards) - Counter(old.cards)).elements())]
    if old.control != new.control:
        found.append(("control", old.control, new.control))
    return found


def expected(name, drawing):
    """The one difference that a drawing cannot remove: the title line.

    ngspice takes the first line of a deck as its title, and gable-bias schematic writes its own header
    there. The committed title is kept as the drawing's title text instead.
    """
    return [("title", TITLES[name], xschem.header(drawing))]


def drawn_texts(path):
    return [tokens[0][0][1:-1] for tag, tokens in xschem.blocks(Path(path).read_text(), str(path)) if tag == "T"]


# netlisted testbenches against the committed decks

@pytest.mark.parametrize("name", ["line", "noise"])
def test_netlisted_deck_matches_committed(name, bench_decks):
    committed = (DECKS / f"{name}.sp").read_text()
    netlisted = bench_decks[name].read_text()
    assert differences(committed, netlisted) == expected(name, Path("xschem/benches") / f"{name}.sch")


@pytest.mark.parametrize("name", ["line", "noise"])
def test_drawing_keeps_committed_title(name):
    assert (DECKS / f"{name}.sp").read_text().splitlines()[0] == TITLES[name]
    assert TITLES[name] in drawn_texts(ROOT / "xschem" / "benches" / f"{name}.sch")


def test_netlisted_deck_holds_sbcs_copy_that_is_ignored(bench_decks):
    text = bench_decks["line"].read_text()
    assert ".subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB" in text
    assert not any(card.startswith(".subckt") or card.startswith("xm") for card in read_deck(text).cards)


def test_swapped_nets_fail_the_comparison(bench_netlist, tmp_path):
    netlisted = bench_netlist([SWAPPED], tmp_path)["line_swapped"].read_text()
    found = differences((DECKS / "line.sp").read_text(), netlisted)
    assert found != expected("line", SWAPPED)
    assert found[1:] == [("card", "xdut VDD VSS NWS VG VG G34 G34 VX VR VDD VSS sbcs", None),
                         ("card", None, "xdut VDD VSS NWS G34 VG VG G34 VX VR VDD VSS sbcs")]


def test_comparison_ignores_order_case_comments_and_copies():
    committed = (DECKS / "line.sp").read_text()
    lines = committed.splitlines()
    cards = lines[1:6]
    rewritten = [lines[0], "* a comment", "", cards[3].replace("xdut", "XDUT", 1), *reversed(cards[:3]), cards[4],
                 ".subckt sbcs a b", "xm1 a b a a sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1", ".ends", *lines[6:]]
    assert differences(committed, "\n".join(rewritten) + "\n") == []


def test_comparison_sees_a_changed_control_line():
    committed = (DECKS / "noise.sp").read_text()
    changed = committed.replace("dec 20 1 1k 1", "dec 10 1 1k 1")
    assert [part for part, *_ in differences(committed, changed)] == ["control"]


# dut wiring of the command benches

def test_sbcs_wiring_is_the_old_lines(bench_decks):
    assert cellnet.dut_lines(cellnet.DUT, "sbcs") == SBCS_WIRING


def test_top_wiring_is_the_old_lines(bench_decks):
    assert cellnet.dut_lines(phase.DUT, phase.TOP) == TOP_WIRING
    assert TOP_WIRING[1] == f"xdut {' '.join(phase.INSTANCE_NODES)} {phase.TOP}"


def test_deck_carries_the_wiring(bench_decks):
    text = cellnet.deck("title", "header.spice", "cell.spice", 3.3, "sink", ["op"])
    assert text.splitlines()[5:8] == SBCS_WIRING


def test_missing_wiring_fails(tmp_path, monkeypatch):
    with pytest.raises(cellnet.BenchError, match="no netlisted bench drawing at .*sbcs_dut.sp"):
        cellnet.dut_lines(tmp_path / "sbcs_dut.sp", "sbcs")
    monkeypatch.setattr(cellnet, "DUT", tmp_path / "sbcs_dut.sp")
    with pytest.raises(cellnet.BenchError, match="no netlisted bench drawing"):
        cellnet.deck("title", "header.spice", "cell.spice", 3.3, "sink", ["op"])
    monkeypatch.setattr(phase, "DUT", tmp_path / "vth_extractor_dut.sp")
    with pytest.raises(cellnet.BenchError, match="no netlisted bench drawing"):
        phase.top_deck("title", [], "cell.spice", [], ["op"])


def test_wiring_without_xdut_fails(tmp_path):
    path = tmp_path / "sbcs_dut.sp"
    path.write_text("* generated\nvss VSS 0 0\nvnws VDD NWS 0\n.end\n")
    with pytest.raises(cellnet.BenchError, match="holds no xdut line of sbcs"):
        cellnet.dut_lines(path, "sbcs")


def test_xdut_inside_a_copy_does_not_count(tmp_path):
    path = tmp_path / "sbcs_dut.sp"
    path.write_text("* generated\nvss VSS 0 0\n.subckt wrap a\nxdut a a a a a a a a a a a sbcs\n.ends\n.end\n")
    with pytest.raises(cellnet.BenchError, match="holds no xdut line of sbcs"):
        cellnet.dut_lines(path, "sbcs")


def test_xdut_of_another_cell_fails(bench_decks):
    with pytest.raises(cellnet.BenchError, match="holds no xdut line of vth_extractor"):
        cellnet.dut_lines(cellnet.DUT, phase.TOP)


def test_wiring_with_a_control_card_fails(tmp_path):
    path = tmp_path / "sbcs_dut.sp"
    path.write_text("* generated\n.param vdd=3.3\nxdut VDD VSS NWS VG VG G34 G34 VX VR VDD VSS sbcs\n.end\n")
    with pytest.raises(cellnet.BenchError, match="is not an element line"):
        cellnet.dut_lines(path, "sbcs")
