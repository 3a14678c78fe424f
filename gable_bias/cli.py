"""gable-bias: extract, size, netlist, schematic, predict, check."""
import argparse
import sys
from pathlib import Path

from . import (calibrate, check, clock, design, extract, headroom, kit, modes, netlist, predict, sbcs, sizing_file,
               spice, xschem)

ERRORS = (design.DesignError, clock.ClockError, kit.KitError, extract.ExtractionError, sbcs.SizingError,
          calibrate.CalibrationError, netlist.NetlistError, sizing_file.SizingFileError,
          spice.SimulationError, headroom.HeadroomError, xschem.DrawingError, FileNotFoundError, ValueError, KeyError)


def paths(design_path, into="."):
    name, root = Path(design_path).stem, Path(into)
    return (root / "design" / f"{name}.sizing.toml", root / "cells" / "sbcs.spice",
            root / "predictions" / f"{name}.csv")


def headroom_path(design_path, into="."):
    return Path(into) / "predictions" / f"{Path(design_path).stem}.headroom.csv"


def switches_path(design_path, into="."):
    return Path(into) / "predictions" / f"{Path(design_path).stem}.switches.csv"


def clock_path(design_path, into="."):
    return Path(into) / "predictions" / f"{Path(design_path).stem}.clock.csv"


def command_extract(args):
    kit.check_temperature(args.temp, "--temp")
    kit.check_delvto(args.delvto, "--delvto")
    p = extract.extract(args.device, args.w, args.l, args.corner, args.temp, args.kit, delvto=args.delvto)
    dose = f", delvto {args.delvto:+g} V" if args.delvto else ""
    print(f"{p.device} W={p.w:g} L={p.l:g} {p.corner} {p.temp:g} C{dose}: VTH = {p.vth:.4f} V, "
          f"ISH = {p.ish * 1e9:.3f} nA, n = {p.n:.4f}")


def command_size(args):
    d = design.load(args.design)

    # the UICM sizing alone decides R12 > R34, so an unstable loop is refused before any run
    r12, r34 = sbcs.design_resistances(d)
    if not r12 > r34:
        loop = d["loop"]
        raise sbcs.SizingError(
            f"{args.design} [loop] gives R12 = {r12:.5f} <= R34 = {r34:.5f} (phi_t/I) at if1 = {loop['if1']}, "
            f"N = {loop['N']}, if3 = {loop['if3']}, J = {loop['J']}, K = {loop['K']}, and the loop is stable "
            "only with R12 > R34")

    kit.model_library(d["process"]["kit"])
    progress = spice.Progress("size", 6)
    chain = sbcs.chain_currents(d, d["process"]["kit"])
    progress.step("the start-up chain's current for 1 to 8 levels")
    first = sbcs.size(d, 1.0, currents=chain)
    m1 = first.groups["M1"]
    p = extract.extract(m1.model, m1.w, m1.l, d["process"]["corner"], d["process"]["temp"], d["process"]["kit"])
    progress.step("the UICM sizing at k = 1")
    k = calibrate.find_k(first.groups, first.current, p.vth, d["process"]["corner"], d["process"]["temp"],
                         d["process"]["kit"], progress=progress)
    progress.step(f"the kit calibration, k = {k:.4f}")
    final = sbcs.size(d, k, currents=chain)
    final.notes["vth_design"] = p.vth
    progress.step("the calibrated sizing")
    final.modes, notes = modes.size(d, final.groups, final.current, d["process"]["kit"])
    final.notes.update(notes)
    progress.step(f"SN's width, SG1's width and its gate chain of {notes['chain_levels_sg1']} levels from their "
                  "sweeps at every point")
    final.clock, clock_notes = clock.size(d, d["process"]["kit"])
    final.notes.update(clock_notes)
    progress.step(f"the clock's stage capacitors, {clock_notes['clock_gap_units']} units a gap stage and "
                  f"{clock_notes['clock_bbm_units']} a break stage")
    sizing_path = paths(args.design, args.into)[0]
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    sizing_file.write(final, sizing_path, args.design)
    print(f"k = {k:.4f} on S3, S4 puts VSG1 = VTH = {p.vth:.4f} V at the ideal-sink crossing")
    print(f"SN drops {notes['sn_drop_mv']:.3f} mV at 3.0 V at its worst point, {notes['sn_drop_worst']}")
    print(f"MSC has {final.notes['chain_levels']} levels, {chain[final.notes['chain_levels']] * 1e9:.1f} nA "
          f"against the loop's {final.notes['chain_limit_na']:.1f} nA")
    for g in [*final.groups.values(), *final.modes.values(), *final.clock.values()]:
        print(f"{g.name:5s} {g.model:30s} W={g.w:<7g} L={g.l:<7g} levels={g.levels} units={g.units}")
    print(f"wrote {sizing_path}")


def command_netlist(args):
    sizing = sizing_file.read(paths(args.design, args.into)[0])
    source = paths(args.design)[0].as_posix()
    drawn = {"sbcs": sizing.groups, "modes": sizing.modes, "clock": sizing.clock, netlist.TOP: {}}
    for cell, groups in drawn.items():
        tool = Path(args.into) / "tool" / f"{cell}.spice"
        netlist.write(sizing, tool, cell, source)
        print(f"wrote {tool}")
        drawing = Path(args.drawings) / f"{cell}.sch"
        if not drawing.is_file():
            raise xschem.DrawingError(f"no drawing at {drawing}")
        sized = xschem.set_sizes(drawing.read_text(), groups, drawing.as_posix())
        target = Path(args.into) / "xschem" / f"{cell}.sch"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(sized)
        print(f"wrote W and L into {target}")


def command_schematic(args):
    for drawing in args.drawings:
        name = Path(drawing).stem
        if args.svg:
            print(f"wrote {xschem.svg(drawing, Path(args.into) / f'{name}.svg')}")
        else:
            suffix = ".sp" if args.deck else ".spice"
            print(f"wrote {xschem.netlist(drawing, Path(args.into) / f'{name}{suffix}', deck=args.deck)}")


def command_predict(args):
    sizing_path, _, predictions_path = paths(args.design, args.into)
    sizing = sizing_file.read(sizing_path)
    d = design.load(args.design)
    kit_name = d["process"]["kit"]
    progress = spice.Progress("predict", predict.steps(kit.CORNERS, len({c[0] for c in headroom.CONDITIONS}),
                                                       len({c[0] for c in modes.OVERDRIVE_CONDITIONS})))
    frame = predict.table(sizing, kit_name, progress=progress)
    predict.write(frame, predictions_path, paths(args.design)[0].as_posix())
    print(frame[["corner", "temp", "vth", "i_cal_na", "vo_cal", "vo_cal_error_mv", "vth_dosed",
                 "vo_cal_dosed_error_mv", "i_startup_live_fa", "noise_uvrms"]].to_string(index=False))
    print(f"wrote {predictions_path}")
    rows = headroom.table(sizing, kit_name, progress=progress)
    headroom.write(rows, headroom_path(args.design, args.into), paths(args.design)[0].as_posix())
    print("least headroom of each device (vds - vdsat):")
    print(headroom.least(rows)[["group", "corner", "delvto", "vds_mv", "vdsat_mv", "headroom_mv"]]
          .to_string(index=False, float_format="%.1f"))
    print(f"wrote {headroom_path(args.design, args.into)}")
    least = d["transmission"]["min_overdrive_mv"]
    gates = modes.overdrive_table(sizing.modes, sizing.groups, sizing.current, kit_name, progress=progress)
    predict.write_overdrive(gates, switches_path(args.design, args.into), paths(args.design)[0].as_posix())
    print(f"wrote {switches_path(args.design, args.into)}")
    failures = modes.judge_overdrive(gates, least)
    timing = clock.table(d, sizing.clock, kit_name, progress=progress)
    clock.write(timing, clock_path(args.design, args.into), paths(args.design)[0].as_posix())
    print("clock gaps and break before make, worst of every corner, temperature and supply:")
    for name, (value, corner, temp, vdd) in clock.worst(timing).items():
        print(f"  {name} = {value:.4g} at {corner} {temp:g} C {vdd:g} V")
    print(f"wrote {clock_path(args.design, args.into)}")
    failures += clock.judge(timing)
    for line in failures:
        print("FAIL", line)
    if failures:
        raise SystemExit(1)


def command_check(args):
    sizing_path, netlist_path, _ = paths(args.design, args.into)
    progress = spice.Progress("check", 2 * len(kit.CORNERS))
    rows, failures = check.run(args.netlist or netlist_path, sizing_path, design.load(args.design)["process"]["kit"],
                               progress=progress)
    for line in check.table(rows):
        print(line)
    for line in failures:
        print("FAIL", line)
    if failures:
        raise SystemExit(1)
    print("check passed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gable-bias")
    sub = parser.add_subparsers(dest="command", required=True)
    e = sub.add_parser("extract", help="VTH, ISH and n of one device by the gm/ID method")
    e.add_argument("--device", required=True, help=f"device model, one of {', '.join(kit.DEVICES)}")
    e.add_argument("--w", type=float, required=True, help="gate width W in um")
    e.add_argument("--l", type=float, required=True, help="gate length L in um")
    e.add_argument("--corner", default="tt",
                   help=f"process corner, one of {', '.join(kit.CORNERS)} (default %(default)s)")
    e.add_argument("--temp", type=float, default=27.0, help="temperature in degrees C (default %(default)g C)")
    e.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (default %(default)s)")
    e.add_argument("--delvto", type=float, default=0.0,
                   help="added to the device's own delvto, in V (default %(default)g, -0.4 for a dosed sensor)")
    e.set_defaults(run=command_extract)
    for name, run, text in (("size", command_size, "size every transistor, with the kit calibration"),
                            ("netlist", command_netlist, "write W and L into the xschem drawings, and the tool's own "
                             "netlists"),
                            ("predict", command_predict, "write the predictions at every corner and temperature"),
                            ("check", command_check, "solve the as-drawn sizes by the UICM and by ideal-sink runs at every "
                             "corner and temperature, and refuse what fails")):
        p = sub.add_parser(name, help=text)
        p.add_argument("design", help="design/NAME.toml")
        p.add_argument("--into", default=".", help="folder that holds design/, cells/ and predictions/ (default .)")
        if name == "check":
            p.add_argument("--netlist", help="netlist to read back (default cells/sbcs.spice)")
        if name == "netlist":
            p.add_argument("--drawings", default="xschem", help="folder of the xschem drawings (default %(default)s)")
        p.set_defaults(run=run)
    s = sub.add_parser("schematic", help="netlist xschem drawings in batch mode, or draw them as SVG")
    s.add_argument("drawings", nargs="+", help="xschem/NAME.sch")
    s.add_argument("--into", required=True, help="folder for NAME.spice, NAME.sp or NAME.svg")
    s.add_argument("--deck", action="store_true", help="a testbench: a plain deck NAME.sp with no top .subckt")
    s.add_argument("--svg", action="store_true", help="an SVG view NAME.svg in place of a netlist")
    s.set_defaults(run=command_schematic)
    args = parser.parse_args(argv)
    try:
        if args.command not in ("extract", "schematic"):
            design.load(args.design)
        args.run(args)
    except ERRORS as error:
        print(f"gable-bias {args.command}: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        spice.stop()
        print(f"gable-bias {args.command}: interrupted; nothing was written", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
