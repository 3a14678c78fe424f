import sys
from pathlib import Path

import pytest

import decks
from gable_bias import kit, predict, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import loop_post  # noqa: E402
import mob  # noqa: E402
import track  # noqa: E402

CELL = ROOT / "cells" / "sbcs.spice"
SENSORS = [cellnet.Device(name, "d", "vg", "s", "nws", cellnet.SENSOR_MODEL, 10.0, 10.0) for name in ("X1", "X2")]


def agrees(measured, predicted, rel):
    return abs(measured - predicted) <= rel * abs(predicted)


def bench_environment(monkeypatch, folder, corner="tt", temp=27):
    header = folder / "header.spice"
    header.write_text(f".lib {kit.model_library()} {corner}\n.temp {temp}\n.param vdd=3.3\n")
    settings = {"NETLIST": CELL, "HEADER": header, "DIR": folder / "runs", "CORNER": corner, "PROCESS": corner,
                "VDD": "3.3", "TEMP": str(temp), "SEED": "1"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return header


@pytest.fixture(scope="module")
def predicted():
    return predict.lookup(predict.read(ROOT / "predictions" / "vth_extractor.csv"), "tt", 27)


# ---- track: read-back and the slope it judges ----

def track_found(offset=0.0, drift=0.0):
    """Read-backs of every step as the bench prints them; drift moves a value between two steps."""
    found, value = {}, [0.05] * len(SENSORS)
    for index, delta in enumerate(track.deltas()):
        for number in range(len(SENSORS)):
            if index == 2 and number == 0:
                value[number] += drift
            found[f"delvto_own_{index}_{number}"] = value[number]
            value[number] += delta
            found[f"delvto_set_{index}_{number}"] = value[number]
    found[f"delvto_set_{len(track.STEPS_V) - 1}_0"] += offset
    return found


def test_track_steps_add_up_to_the_dose():
    assert sum(track.deltas()) == pytest.approx(track.STEPS_V[-1], abs=1e-12)
    assert track.deltas()[0] == 0.0
    assert all(delta == pytest.approx(-0.1, abs=1e-12) for delta in track.deltas()[1:])


@pytest.mark.parametrize("offset, refused", [(0.0, False), (0.9e-9, False), (1.1e-9, True), (0.1, True)])
def test_track_read_back_of_every_step(offset, refused):
    if refused:
        with pytest.raises(spice.SimulationError, match=f"sensor {SENSORS[0].name} reads back delvto"):
            track.check_steps(track_found(offset), SENSORS)
    else:
        track.check_steps(track_found(offset), SENSORS)


def test_track_refuses_a_delvto_moved_between_steps():
    with pytest.raises(cellnet.BenchError, match=f"sensor {SENSORS[0].name} reads back delvto .* at step 2"):
        track.check_steps(track_found(drift=0.01), SENSORS)


@pytest.mark.parametrize("values, worst", [((0.96, 1.02), 0.96), ((1.02, 0.96), 0.96), ((1.04, 0.99), 1.04),
                                           ((0.99, 1.04), 1.04)])
def test_track_judges_the_slope_farthest_from_one_in_either_order(values, worst):
    assert track.farthest_from_one(list(values)) == worst


def test_track_without_a_slope_fails():
    with pytest.raises(cellnet.BenchError):
        track.farthest_from_one([])


def test_slopes_of_100_mv_steps_by_hand():
    vo = [1.0, 1.1, 1.2 + 0.002, 1.3, 1.4]
    assert predict.slopes(vo) == pytest.approx([1.0, 1.02, 0.98, 1.0])


# ---- mob: read-back and the loop current window ----

@pytest.mark.parametrize("own, done, refused", [(1.0, 0.9, False), (0.0, 0.9, True), (1.0, 1.0, True),
                                                (1.0, 0.9 + 2e-9, True), (None, 0.9, True)])
def test_mob_read_back(own, done, refused):
    found = {f"mulu0_{kind}_{index}": value for index in range(len(SENSORS))
             for kind, value in (("own", 1.0), ("set", 0.9))}
    found["mulu0_own_1"], found["mulu0_set_1"] = own, done
    if own is None:
        del found["mulu0_own_1"]
    names = [f"sensor {item.name}" for item in SENSORS]
    if refused:
        with pytest.raises(spice.SimulationError, match="sensor X2"):
            spice.check_mobility(found, mob.MOBILITY, names)
    else:
        spice.check_mobility(found, mob.MOBILITY, names)


def test_mob_deck_sets_every_sensor_after_the_first_op():
    lines = cellnet.op_lines("fresh", "sink") + spice.mobility_lines([item.inner for item in SENSORS], 0.9)
    assert lines.index("op") < lines.index("alter @m.xdut.x1.msky130_fd_pr__pfet_g5v0d10v5[mulu0] = 0.9")
    assert sum(line.startswith("alter ") for line in lines) == len(SENSORS)


@pytest.mark.parametrize("shift_pct, refused", [(4.9, True), (5.1, False), (14.9, False), (15.1, True),
                                                (0.0, True), (-10.0, True)])
def test_mob_loop_current_must_move_5_to_15_percent(shift_pct, refused):
    if refused:
        with pytest.raises(cellnet.BenchError, match="did not act on the sensors"):
            mob.check_current_shift(shift_pct)
    else:
        assert mob.check_current_shift(shift_pct) == shift_pct


# ---- the post step of plain decks ----

def test_loop_post_takes_every_loop_figure_but_its_own():
    text = "loop_static = 5e-08\nloop_high = 4e-08\nloop_current_ratio = 9\nvo_3v3 = 1.07\n"
    assert sorted(loop_post.currents(text)) == [4e-08, 5e-08]


@pytest.mark.parametrize("text", ["vo_3v3 = 1.07\n", "", "loop_static = nan\n"], ids=["no-loop", "empty", "nan"])
def test_loop_post_without_a_loop_current_fails(text):
    with pytest.raises((cellnet.BenchError, spice.SimulationError)):
        loop_post.currents(text)


def test_loop_post_without_its_settings_or_log_fails(monkeypatch, tmp_path):
    for name in loop_post.SETTINGS:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(cellnet.BenchError, match="signoff set no"):
        loop_post.measure()
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(cellnet.BenchError, match="no deck log"):
        loop_post.measure()


def test_loop_post_ratio_against_the_prediction(monkeypatch, tmp_path, predicted):
    (tmp_path / "run.log").write_text(f"loop_static = {0.49 * predicted['i_cal_na'] * 1e-9:.9g}\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    assert loop_post.measure()["loop_current_ratio"] == pytest.approx(0.49)


# ---- each prediction against its bench, tt, 27 C, on the schematic ----

@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    with pytest.MonkeyPatch.context() as patch:
        header = bench_environment(patch, folder)
        measured = {"track": track.measure(), "mob": mob.measure()}
    deck = decks.bench_lines(ROOT / "build" / "benches" / "line.sp")
    text = "\n".join([deck[0], f".include {header}", f".include {CELL}", *deck[1:]]) + "\n"
    (folder / "line").mkdir()
    (folder / "line" / "line.sp").write_text(text)
    measured["line"] = spice.figures(spice.batch(folder / "line", "line.sp", "run.log"))
    return measured


def test_tracking_slope_against_the_prediction(benches, predicted, figure):
    measured = benches["track"]
    for kind in ("least", "greatest"):
        figure(f"track slope {kind}, bench on the schematic, tt 27 C", measured[f"slope_{kind}"])
        figure(f"track slope {kind}, ideal-sink prediction", predicted[f"track_slope_{kind}"])
        assert measured[f"slope_{kind}"] == pytest.approx(predicted[f"track_slope_{kind}"], abs=0.01)
    assert measured["slope_3v0_least"] >= 0.97 and measured["slope_3v0_greatest"] <= 1.03


def test_mobility_loop_current_against_the_prediction(benches, predicted, figure):
    measured = -benches["mob"]["loop_shift_pct"]
    figure("mob loop current shift, bench on the schematic", measured, "%")
    figure("mob loop current shift, ideal-sink prediction", predicted["mob_current_pct"], "%")
    assert agrees(measured, predicted["mob_current_pct"], 0.10)
    assert not any(agrees(measured, wrong, 0.10) for wrong in [-predicted["mob_current_pct"],
                                                               2 * predicted["mob_current_pct"],
                                                               predicted["mob_current_pct"] / 2])


def test_mobility_shift_against_the_prediction(benches, predicted, figure):
    measured = benches["mob"]["vo_shift_pct"]
    figure("mob vo_shift_pct, bench on the schematic", measured, "%")
    figure("mob vo_shift_pct, ideal-sink prediction", predicted["mob_shift_pct"], "%")
    assert agrees(measured, predicted["mob_shift_pct"], 0.40)


def test_line_against_the_prediction(benches, predicted, figure):
    measured = benches["line"]["vo_line_pct"]
    figure("vo_line_pct, line deck on the schematic", measured, "%")
    figure("line_pct, ideal-sink prediction", predicted["line_pct"], "%")
    assert benches["line"]["loop_static"] > 0
    assert agrees(measured, predicted["line_pct"], 0.40)
