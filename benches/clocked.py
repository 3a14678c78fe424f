"""One 3 ms clocked run of the extractor, the control inputs driven by the deck's own sources in the clock's order.

The clock cell is not yet placed in the top cell, so PWL sources stand for its outputs. The run is the timing
reference for the clocked benches:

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
GAP_S = 5e-6
BREAK_S = 200e-9
EDGE_S = 50e-9


def edges(pol):
    """Switching times of EN, TI, SNB and NL: CLK falls at PERIOD/2, rises at PERIOD."""
    fall, rise = PERIOD_S / 2, PERIOD_S
    back = rise + (BREAK_S + GAP_S if pol else 0)
    times = {"EN": [(fall, 0), (back + 2 * GAP_S, 1)],
             "TI": [(fall + GAP_S, 1), (back + GAP_S, 0)]}
    if pol:
        times["SNB"] = [(fall + 2 * GAP_S, 1), (rise + BREAK_S, 0)]
        times["NL"] = [(fall + 2 * GAP_S + BREAK_S, 1), (rise, 0)]
    else:
        times["SNB"], times["NL"] = [], []
    return times


def wave(start, steps, supply, invert=False):
    level = (1 - start) if invert else start
    points = ["0 0", f"{cellnet.RAMP_S:g} {level * supply:g}"]
    for at, value in steps:
        value = (1 - value) if invert else value
        points += [f"{at:.9g} {level * supply:g}", f"{at + EDGE_S:.9g} {value * supply:g}"]
        level = value
    return f"pwl({' '.join(points)})"


def sources(supply, pol):
    times = edges(pol)
    ramp = f"pwl(0 0 {cellnet.RAMP_S:g} {supply:g})"
    both = times["TI"] if pol else []
    return [f"vdd VDD 0 {ramp}",
            f"ven EN 0 {wave(1, times['EN'], supply)}",
            f"venb ENB 0 {wave(1, times['EN'], supply, invert=True)}",
            f"vti TI 0 {wave(0, times['TI'], supply)}",
            f"vtib TIB 0 {wave(0, times['TI'], supply, invert=True)}",
            f"vt0 T0 0 {wave(0, [] if pol else times['TI'], supply)}",
            f"vt1b T1B 0 {wave(0, both, supply, invert=True)}",
            f"vsnb SNB 0 {wave(0, times['SNB'], supply)}",
            f"vnl NL 0 {wave(0, times['NL'], supply)}"]


def deck(library, corner, temp, netlist, supply, pol):
    control = [f"tran 1u {STOP_S:g} 0 1u",
               "let vo = v(VDD) - v(VG)",
               "let vo_extraction = vo[length(vo) - 1]",
               "let clocked_end = time[length(time) - 1]",
               "print vo_extraction clocked_end"]
    return phase.top_deck(f"clocked run of {phase.TOP}, POL = {pol}, VDD {supply:g} V, {corner}, {temp:g} C",
                          [f".lib {library} {corner}", f".temp {temp:g}"], netlist, sources(supply, pol), control)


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
