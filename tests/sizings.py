from dataclasses import replace

from gable_bias import scm
from gable_bias.sbcs import SENSOR, Group

MIRROR = "sky130_fd_pr__nfet_01v8"
WILSON = "sky130_fd_pr__pfet_01v8"


def group(name, aspect, model=SENSOR, units=1):
    return Group(name, model, "D", "G", "S", "B", w=aspect * 10.0, l=10.0, units=units)


def design_point(ish, current=None, n=1, j=8, k=1, if3=70.0):
    """The UICM sizes at I = ISH: S1 = S2 = 1 for N = 1, S3 and S4 at if3 and the same VX."""
    current = ish if current is None else current
    alpha12 = 1.0 + (n + 1.0) / n
    if2 = 3.0 / alpha12
    s2 = n * current / (ish * if2)
    vx = scm.vx_over_phit(if2, alpha12)
    s3, s4 = scm.sizes(current, ish, if3, vx, j, k)
    return {"M1": group("M1", s2), "M2": group("M2", s2), "M3": group("M3", s3), "M4": group("M4", s4),
            "M5": group("M5", 1.0, WILSON), "M6": group("M6", 1.0, WILSON, k),
            "M7": group("M7", 1.0, MIRROR), "M8": group("M8", 1.0, MIRROR, k),
            "MN2": group("MN2", 1.0, MIRROR, n), "MN4": group("MN4", 1.0, MIRROR, j)}


def swapped_sizes(groups):
    """SCM12 and SCM34 sizes traded, sink ratios N and J left where they were."""
    out = dict(groups)
    for a, b in (("M1", "M3"), ("M2", "M4")):
        out[a] = replace(groups[a], w=groups[b].w, l=groups[b].l, levels=groups[b].levels, units=groups[b].units)
        out[b] = replace(groups[b], w=groups[a].w, l=groups[a].l, levels=groups[a].levels, units=groups[a].units)
    return out


def swapped_whole(groups):
    """SCM12 and SCM34 traded whole: sizes together with the MN2 and MN4 unit counts."""
    out = swapped_sizes(groups)
    out["MN2"] = replace(groups["MN2"], units=groups["MN4"].units)
    out["MN4"] = replace(groups["MN4"], units=groups["MN2"].units)
    return out
