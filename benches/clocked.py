"""One 3 ms clocked run of the extractor, CLK and POL of the top cell driven by the deck's own sources.

CLK is high from power-up, falls at PERIOD/2 and rises at PERIOD. The run is the timing reference for the clocked
benches:

    .venv/bin/python benches/clocked.py NETLIST CORNER TEMP VDD POL FOLDER
"""
import sys
import time
from pathlib import Path

import cellnet
import phase
from gable_bias import kit

PERIOD_S = 2e-3
STOP_S = 3e-3
EDGE_S = 100e-9


def sources(supply, pol):
    ramp = f"pwl(0 0 {cellnet.RAMP_S:g} {supply:g})"
    fall, rise = PERIOD_S / 2, PERIOD_S
    clock = (f"pwl(0 0 {cellnet.RAMP_S:g} {supply:g} {fall:.9g} {supply:g} {fall + EDGE_S:.9g} 0 "
             f"{rise:.9g} 0 {rise + EDGE_S:.9g} {supply:g})")
    return [f"vdd VDD 0 {ramp}", f"vclk CLK 0 {clock}", f"vpol POL 0 {ramp if pol else 0}"]


def deck(library, corner, temp, netlist, supply, pol):
    control = [f"tran 1u {STOP_S:g} 0 1u",
               "let vo = v(VDD) - v(VG)",
               "let vo_extraction = vo[length(vo) - 1]",
               "let clocked_end = time[length(time) - 1]",
               "print vo_extraction clocked_end"]
    return phase.top_deck(f"clocked run of {phase.TOP}, POL = {pol}, VDD {supply:g} V, {corner}, {temp:g} C",
                          [f".lib {library} {corner}", f".temp {temp:g}", ".option method=gear"], netlist,
                          sources(supply, pol), control)


def main(arguments):
    netlist, corner, temp, supply, pol, folder = arguments
    text = deck(kit.model_library(), corner, float(temp), Path(netlist).resolve(), float(supply), int(pol))
    start = time.monotonic()
    found = cellnet.run(text, Path(folder), ["vo_extraction", "clocked_end"])
    cellnet.check_end(found, "clocked_end", STOP_S)
    print(f"wall_s = {time.monotonic() - start:.2f}")
    print(f"vo_extraction = {found['vo_extraction']:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 7:
        sys.exit(__doc__)
    main(sys.argv[1:])
