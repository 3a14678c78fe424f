"""The as-drawn check: read the sizes back from the netlist and solve the loop by the UICM."""
from . import acm, extract, kit, netlist, sbcs, sizing_file

LIMIT_MV = 25.0


def run(netlist_path, sizing_path, kit_name="sky130A", corners=kit.CORNERS, temps=kit.TEMPERATURES,
        limit_mv=LIMIT_MV, cache=extract.CACHE):
    """Rows (corner, temp, VO - VTH in mV, R12, R34) and the failures; raises on a refused sizing."""
    groups = netlist.read(netlist_path)
    k = sizing_file.read(sizing_path).k
    m1, m5 = groups["M1"], groups["M5"]
    wilson = extract.extract(m5.model, m5.w, m5.l, "tt", 27, kit_name, cache)
    rows, failures = [], []
    for corner in corners:
        for temp in temps:
            p = extract.extract(m1.model, m1.w, m1.l, corner, temp, kit_name, cache)
            phi_t = acm.thermal_voltage(temp)
            op = sbcs.require_stable(sbcs.solve(groups, p.ish, p.n, p.vth, phi_t, k, (wilson.ish, wilson.n)))
            error_mv = (op.vo - p.vth) * 1e3
            rows.append((corner, temp, error_mv, op.r12, op.r34, op.if1))
            if abs(error_mv) > limit_mv:
                failures.append(f"{corner}, {temp} C: predicted VO - VTH = {error_mv:.1f} mV "
                                f"(if1 = {op.if1:.3f}) exceeds {limit_mv:g} mV")
    return rows, failures
