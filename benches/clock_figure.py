"""Timing diagram of the clock cell around one CLK fall and one CLK rise, POL = 1, from one run of the clock bench."""
import argparse
import sys
from html import escape
from pathlib import Path

import numpy as np

import cellnet
import clock
from gable_bias import kit, spice

OUTPUT = Path("doc/figures/clock_timing.svg")
FOLDER = Path("build/benches/clock_figure")
ROWS = ("CLK", "EN", "TI", "SNB", "NL")
PANEL_W = 460
ROW_H = 46
SWING_H = 30
LEFT = 60
TOP = 48
GAP_X = 40
TICK_US = 2.0
COLOURS = {"CLK": "#555555", "EN": "#1f5fa8", "TI": "#2e8b57", "SNB": "#b8860b", "NL": "#b22222"}
NAMES = {"en_ti": "EN to TI", "ti_sn": "TI to SN", "sn_nl": "SN to NL", "nl_sn": "NL to SN", "sn_ti": "SN to TI",
         "ti_en": "TI to EN"}


def netlist_kind(path):
    first = Path(path).read_text().split("\n", 1)[0].lower()
    return "extracted" if "extracted" in first or "extracted" in Path(path).parts else "schematic"


def window(waves, trace, start, stop):
    """Samples of one trace between START and STOP, with both ends interpolated."""
    time = waves["time"]
    inside = (time > start) & (time < stop)
    at = np.concatenate([[start], time[inside], [stop]])
    return at, np.interp(at, time, waves[trace])


def thin(points):
    """Points rounded to 0.1 px, without repeats and without the inner points of flat runs."""
    found = []
    for x, y in points:
        point = f"{x:.1f},{y:.1f}"
        if found and found[-1] == point:
            continue
        if len(found) > 1 and found[-1].split(",")[1] == found[-2].split(",")[1] == point.split(",")[1]:
            found[-1] = point
        else:
            found.append(point)
    return found


def panel(waves, supply, edge, sense, span, origin_x):
    """One panel's elements: the five traces from SPAN[0] to SPAN[1] us about the CLK edge, events and gaps."""
    moment, times = edge
    scale = PANEL_W / (span[1] - span[0])

    def x(seconds):
        return origin_x + ((seconds - moment) * 1e6 - span[0]) * scale

    title = "CLK falls at {:.0f} ms (irradiation)" if sense < 0 else "CLK rises at {:.0f} ms (extraction)"
    items = [f'<text x="{origin_x + PANEL_W / 2:.1f}" y="{TOP - 26}" class="title">'
             f'{title.format(moment * 1e3)}</text>']

    # axis and ticks
    bottom = TOP + len(ROWS) * ROW_H
    items.append(f'<line x1="{origin_x:.1f}" y1="{bottom}" x2="{origin_x + PANEL_W:.1f}" y2="{bottom}" '
                 f'class="axis"/>')
    for tick in np.arange(np.ceil(span[0] / TICK_US) * TICK_US, span[1] + 1e-9, TICK_US):
        at = origin_x + (tick - span[0]) * scale
        items += [f'<line x1="{at:.1f}" y1="{bottom}" x2="{at:.1f}" y2="{bottom + 4}" class="axis"/>',
                  f'<text x="{at:.1f}" y="{bottom + 16}" class="tick">{tick:g}</text>']
    items.append(f'<text x="{origin_x + PANEL_W / 2:.1f}" y="{bottom + 32}" class="tick">'
                 f'time from the CLK edge (us)</text>')

    # events at VDD/2
    order = clock.ORDER[clock.EDGE_NAMES[sense], 1]
    for signal, _, _ in order:
        at = x(times[signal])
        items.append(f'<line x1="{at:.1f}" y1="{TOP - 8}" x2="{at:.1f}" y2="{bottom}" class="event"/>')

    # traces
    for row, signal in enumerate(ROWS):
        base = TOP + row * ROW_H + (ROW_H + SWING_H) / 2
        at, level = window(waves, clock.SIGNALS[signal], moment + span[0] * 1e-6, moment + span[1] * 1e-6)
        points = " ".join(thin([(x(seconds), base - value / supply * SWING_H) for seconds, value in zip(at, level)]))
        items.append(f'<polyline points="{points}" fill="none" stroke="{COLOURS[signal]}" stroke-width="1.6"/>')
        if origin_x == LEFT:
            items.append(f'<text x="{LEFT - 10}" y="{base - SWING_H / 2 + 4:.1f}" class="name">{signal}</text>')
        if signal in times:
            items.append(f'<circle cx="{x(times[signal]):.1f}" cy="{base - SWING_H / 2:.1f}" r="2.6" '
                         f'fill="{COLOURS[signal]}"/>')

    # gaps and breaks, one line each below the axis
    for number, ((first, _, _), (second, _, name)) in enumerate(zip(order, order[1:])):
        start, end = x(times[first]), x(times[second])
        y = bottom + 52 + number * 16
        value = times[second] - times[first]
        text = f"{NAMES[name]} {value * 1e6:.2f} us" if name in clock.GAPS else f"{NAMES[name]} {value * 1e9:.0f} ns"
        items += [f'<line x1="{start:.1f}" y1="{y}" x2="{end:.1f}" y2="{y}" class="gap"/>',
                  f'<line x1="{start:.1f}" y1="{y - 4}" x2="{start:.1f}" y2="{y + 4}" class="gap"/>',
                  f'<line x1="{end:.1f}" y1="{y - 4}" x2="{end:.1f}" y2="{y + 4}" class="gap"/>',
                  f'<text x="{max(start, end) + 6:.1f}" y="{y + 4}" class="label">{text}</text>']
    return items


def draw(waves, supply, origin):
    """The whole drawing as SVG text; ORIGIN names the run in the first line."""
    edges = clock.edge_events(waves, supply, 1)
    fall = next(edge for edge in edges if edge[1] < 0)
    rise = next(edge for edge in edges if edge[1] > 0)
    latest = max(at - moment for moment, _, times in (fall, rise) for at in times.values())
    span = (-2.0, float(np.ceil(latest * 1e6 / TICK_US + 1) * TICK_US))
    width = LEFT + 2 * PANEL_W + GAP_X + 20
    height = TOP + len(ROWS) * ROW_H + 52 + 3 * 16 + 36
    items = [*panel(waves, supply, (fall[0], fall[2]), -1, span, LEFT),
             *panel(waves, supply, (rise[0], rise[2]), 1, span, LEFT + PANEL_W + GAP_X)]
    caption = escape(origin)
    lines = [f"<!-- drawn by benches/clock_figure.py from one clock bench run: {origin} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'viewBox="0 0 {width} {height}" version="1.1">',
             "<style>",
             "text { font-family: sans-serif; fill: #222222; }",
             ".title { font-size: 13px; font-weight: bold; text-anchor: middle; }",
             ".name { font-size: 12px; text-anchor: end; }",
             ".tick { font-size: 10px; text-anchor: middle; }",
             ".label { font-size: 10px; }",
             ".caption { font-size: 10px; fill: #555555; }",
             ".axis { stroke: #222222; stroke-width: 1; }",
             ".event { stroke: #999999; stroke-width: 0.7; stroke-dasharray: 3 3; }",
             ".gap { stroke: #222222; stroke-width: 1; }",
             "</style>",
             f'<rect width="{width}" height="{height}" fill="#ffffff"/>',
             *items,
             f'<text x="{LEFT}" y="{height - 8}" class="caption">{caption}. Each dot marks a crossing of '
             f'VDD/2.</text>',
             "</svg>"]
    return "\n".join(lines) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=clock.SCHEMATIC)
    parser.add_argument("--load", type=Path, default=clock.SCHEMATIC_LOAD)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    options.folder.mkdir(parents=True, exist_ok=True)
    header = options.folder / "header.spice"
    header.write_text(f".lib {kit.model_library()} {kit.corner(options.corner)}\n.temp {options.temp:g}\n")
    signoff = cellnet.Signoff(options.netlist, header, options.folder, options.corner, options.vdd, options.temp)
    load = clock.load_netlist(options.load)
    waves = clock.simulate(signoff, load, [(options.vdd, 1)])[0][clock.tag(options.vdd, 1)]
    clock.judge(waves, options.vdd, 1)
    origin = (f"{options.corner}, {options.temp:g} C, VDD {options.vdd:g} V, POL = 1, "
              f"clock {netlist_kind(options.netlist)} ({options.netlist.as_posix()}), "
              f"modes {netlist_kind(load)} ({load.as_posix()})")
    options.out.write_text(draw(waves, options.vdd, origin))
    print(f"wrote {options.out}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (cellnet.BenchError, spice.SimulationError, kit.KitError, OSError) as error:
        sys.exit(f"clock_figure: {error}")
