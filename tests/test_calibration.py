import math

from gable_bias import calibrate, design, extract, kit, predict, sbcs

DESIGN = "design/vth_extractor.toml"


def crossing_error_mv(groups, current):
    m1 = groups["M1"]
    vth = extract.extract(m1.model, m1.w, m1.l, "tt", 27).vth
    return (calibrate.crossing(groups, current, "tt", 27)["vo"] - vth) * 1e3


def test_uicm_sizing_alone_leaves_vo_below_vth(figure):
    uicm = sbcs.size(design.load(DESIGN), k=1.0)
    error_mv = crossing_error_mv(uicm.groups, uicm.current)
    figure("R16: UICM-only (k = 1) crossing VO - VTH, tt 27 C", error_mv, "mV")
    assert -80.0 < error_mv < -10.0


def test_committed_k_puts_the_crossing_at_vth(committed, figure):
    error_mv = crossing_error_mv(committed.groups, committed.current)
    figure(f"committed k = {committed.k:g}: crossing VO - VTH, tt 27 C", error_mv, "mV")
    assert abs(error_mv) < 2.0


def test_committed_sizing_is_the_design_sized_with_its_k(committed):
    again = sbcs.size(design.load(DESIGN), k=committed.k)
    assert again.groups == committed.groups


def test_committed_netlist_is_the_committed_sizing(drawn, committed):
    assert drawn == committed.groups


def test_predictions_carry_uicm_and_calibrated_vo_at_15_points():
    frame = predict.read("predictions/vth_extractor.csv")
    points = {(c, float(t)) for c, t in zip(frame["corner"], frame["temp"])}
    assert len(frame) == 15 and points == {(c, float(t)) for c in kit.CORNERS for t in kit.TEMPERATURES}
    for column in ("vth", "vo_uicm", "vo_cal"):
        assert frame[column].map(math.isfinite).all() and frame[column].between(0.5, 2.0).all()
