"""The as-drawn check: the sizes read back from the netlist, solved by the UICM and by ideal-sink runs."""
from dataclasses import dataclass

from . import acm, calibrate, extract, kit, netlist, sbcs, sizing_file

LIMIT_MV = 25.0


@dataclass
class Row:
    corner: str
    temp: float
    vth: float
    uicm_mv: float
    ideal_sink_mv: float
    if1: float
    wilson_mv: float
    r12: float
    r34: float
    current_uicm: float
    current_ideal_sink: float

    def figures(self):
        return (("uicm", self.uicm_mv), ("ideal-sink", self.ideal_sink_mv))


def solve(groups, k, sensor, wilson):
    op = sbcs.solve(groups, sensor.ish, sensor.n, sensor.vth, acm.thermal_voltage(sensor.temp), k,
                    (wilson.ish, wilson.n))
    return sbcs.require_stable(op)


def rows(groups, k, current, points, kit_name="sky130A", cache=extract.CACHE, progress=None):
    """Rows at every (corner, temp): the sweeps and the crossings each batched by corner."""
    points = list(points)
    m1, m5 = groups["M1"], groups["M5"]
    requests = [extract.Request(group.model, group.w, group.l, corner, temp)
                for corner, temp in points for group in (m1, m5)]
    found = iter(extract.extract_many(requests, kit_name, cache, progress))
    extracted = [(next(found), next(found)) for _ in points]

    # a sizing the UICM refuses is refused before the crossings run
    solved = [solve(groups, k, sensor, wilson) for sensor, wilson in extracted]

    # the drawn M3 and M4 widths already hold k
    jobs = [(corner, calibrate.Variant(temp)) for corner, temp in points]
    crossed = calibrate.crossings(groups, current, jobs, kit_name, progress=progress)
    result = []
    for (corner, temp), (sensor, _), op, cross in zip(points, extracted, solved, crossed):
        result.append(Row(corner, temp, sensor.vth, (op.vo - sensor.vth) * 1e3, (cross["vo"] - sensor.vth) * 1e3,
                          op.if1, op.wilson * 1e3, op.r12, op.r34, op.current, cross["current"]))
    return result


def point(groups, k, current, corner, temp, kit_name="sky130A", cache=extract.CACHE):
    return rows(groups, k, current, [(corner, temp)], kit_name, cache)[0]


def judge(rows, limit_mv=LIMIT_MV):
    """One line for every figure past the limit; a figure that is not a number fails too."""
    failures = []
    for row in rows:
        for model, error_mv in row.figures():
            if not abs(error_mv) <= limit_mv:
                failures.append(f"{row.corner}, {row.temp:g} C: VO - VTH by the {model} is {error_mv:+.2f} mV, "
                                f"past {limit_mv:g} mV")
    return failures


def run(netlist_path, sizing_path, kit_name="sky130A", corners=kit.CORNERS, temps=kit.TEMPERATURES,
        limit_mv=LIMIT_MV, cache=extract.CACHE, progress=None):
    """Rows at every corner and temperature and the failures; raises on a refused sizing or a failed run."""
    groups = netlist.read(netlist_path)
    sizing = sizing_file.read(sizing_path)
    found = rows(groups, sizing.k, sizing.current, [(c, t) for c in corners for t in temps], kit_name, cache,
                 progress)
    return found, judge(found, limit_mv)


def table(rows):
    lines = ["VTH is the gm/ID-method threshold of M1 at each point. VO comes from the UICM solve with the "
             "committed k and from ideal-sink ngspice runs of the drawn sensors.",
             f"{'corner':6s} {'temp C':>6s} {'VTH V':>7s} {'vo-vth uicm mV':>14s} {'vo-vth ideal-sink mV':>20s} "
             f"{'if1 uicm':>8s} {'I uicm nA':>9s} {'I ideal-sink nA':>15s} {'wilson uicm mV':>14s} "
             f"{'R12':>6s} {'R34':>6s}"]
    for row in rows:
        lines.append(f"{row.corner:6s} {row.temp:6g} {row.vth:7.4f} {row.uicm_mv:14.2f} {row.ideal_sink_mv:20.2f} "
                     f"{row.if1:8.3f} {row.current_uicm * 1e9:9.2f} {row.current_ideal_sink * 1e9:15.2f} "
                     f"{row.wilson_mv:14.3f} {row.r12:6.3f} {row.r34:6.3f}")
    lines.append("R12 and R34 are in phi_t/ISH, and every point holds R12 > R34.")
    return lines
