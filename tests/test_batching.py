import math
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from gable_bias import calibrate, extract, kit, noise, predict, sizing_file, spice
from gable_bias.calibrate import Variant

from decks import CASES, stub_ngspice

DESIGN = "design/vth_extractor.toml"
SIZING = "design/vth_extractor.sizing.toml"
SENSOR = "sky130_fd_pr__pfet_g5v0d10v5"
UNBATCHED = CASES / "unbatched"
VOLTS = ("vth", "vo_uicm", "vo_cal", "vth_dosed", "vo_cal_dosed", "node_v", "vgs", "vsb")
PERCENT_OF_VO = ("mob_shift_pct", "line_pct")
SLOPES = ("track_slope_least", "track_slope_greatest")
TRACK_STEP_V = 0.1
LABELS = ("corner", "temp", "group", "switch", "half", "vdd", "delvto")


def printed(value):
    """Half a unit of the sixth significant digit, the resolution of a table written with %.6g."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - 5) if value else 0.0


def allowed(column, value, vo):
    """0.01 mV on every voltage, and on the VO a percentage or slope stands for, else 0.1%."""
    if column in VOLTS:
        return 1e-5
    if column.endswith("_mv"):
        return 0.01
    if column in PERCENT_OF_VO:
        return 0.01e-3 / vo * 100
    if column in SLOPES:
        return 0.01e-3 / TRACK_STEP_V
    return 1e-3 * abs(value)


def departures(rebuilt, reference):
    """One line for each figure of REBUILT that lies past its allowance from REFERENCE."""
    assert list(rebuilt.columns) == list(reference.columns) and len(rebuilt) == len(reference)
    lines = []
    for index in range(len(reference)):
        vo = reference["vo_cal"].iloc[index] if "vo_cal" in reference else 1.0
        for column in reference.columns:
            old, new = reference[column].iloc[index], rebuilt[column].iloc[index]
            if column in LABELS:
                if old != new:
                    lines.append(f"row {index}: {column} {new!r} against {old!r}")
                continue
            room = allowed(column, old, vo) + printed(old) + printed(new)
            if not abs(new - old) <= room:
                lines.append(f"row {index}: {column} = {new:.6g} against {old:.6g}, past {room:.3g}")
    return lines


def table(path):
    return pd.read_csv(path, comment="#")


# ---- the allowance itself ----

def unbatched_row():
    return table(UNBATCHED / "vth_extractor.csv").iloc[[4]].reset_index(drop=True)


def test_allowance_is_0_01_mv_and_0_1_percent():
    assert allowed("vth", 1.1, 1.1) == 1e-5
    assert allowed("vo_cal_error_mv", 15.9, 1.1) == 0.01
    assert allowed("i_cal_na", 50.0, 1.1) == pytest.approx(0.05)
    assert allowed("line_pct", 1e-5, 1.1) * 1.1 / 100 == pytest.approx(0.01e-3)


@pytest.mark.parametrize("column", ["vo_cal_error_mv", "vth", "i_cal_na", "track_slope_least"])
@pytest.mark.parametrize("share, past", [(0.99, False), (1.01, True)], ids=["inside", "past"])
def test_allowance_just_inside_and_just_past(column, share, past):
    reference = unbatched_row()
    old = reference[column].iloc[0]
    room = allowed(column, old, reference["vo_cal"].iloc[0]) + 2 * printed(old)
    rebuilt = reference.copy()
    rebuilt.loc[0, column] = old + share * room
    assert bool(departures(rebuilt, reference)) == past


@pytest.mark.parametrize("column", ["vth", "i_cal_na", "vo_cal_error_mv", "noise_uvrms", "mob_current_pct"])
@pytest.mark.parametrize("slip", [2.0, 0.5, -1.0], ids=["twice", "half", "sign"])
def test_allowance_catches_a_factor_2_and_a_sign(column, slip):
    reference = unbatched_row()
    rebuilt = reference.copy()
    rebuilt.loc[0, column] *= slip
    assert departures(rebuilt, reference)


def test_allowance_on_a_percentage_stands_for_0_01_mv_of_vo():
    reference = unbatched_row()
    vo = reference["vo_cal"].iloc[0]
    for step_mv, past in ((0.009, False), (0.012, True)):
        rebuilt = reference.copy()
        rebuilt.loc[0, "line_pct"] += step_mv * 1e-3 / vo * 100
        assert bool(departures(rebuilt, reference)) == past


# ---- the batched tool against the tables the unbatched one wrote ----

@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    """gable-bias predict of the committed sizing, with the caches of build/ that make shares."""
    into = tmp_path_factory.mktemp("predict")
    (into / "design").mkdir()
    shutil.copy(SIZING, into / "design")
    result = subprocess.run([sys.executable, "-m", "gable_bias.cli", "predict", DESIGN, "--into", str(into)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return into / "predictions", result.stdout


@pytest.mark.parametrize("name", ["vth_extractor.csv", "vth_extractor.headroom.csv", "vth_extractor.switches.csv"])
def test_batched_predictions_equal_the_unbatched_ones(rebuilt, name, figure):
    folder, _ = rebuilt
    lines = departures(table(folder / name), table(UNBATCHED / name))
    assert not lines, "\n".join(lines[:10])


@pytest.mark.parametrize("name", ["vth_extractor.csv", "vth_extractor.headroom.csv", "vth_extractor.switches.csv"])
def test_batched_predictions_equal_the_committed_ones(rebuilt, name):
    folder, _ = rebuilt
    lines = departures(table(folder / name), table(Path("predictions") / name))
    assert not lines, "\n".join(lines[:10])


def test_predict_prints_every_step_with_its_count_and_time(rebuilt):
    _, out = rebuilt
    steps = [line for line in out.splitlines() if line.startswith("predict: ")]
    total = predict.steps(("tt", "ss", "ff", "sf", "fs"))
    assert len(steps) == total
    for number, line in enumerate(steps, 1):
        assert f", step {number} of {total}, " in line and line.endswith(" s")


# ---- one point run alone and in a batch ----

def agrees(batched, alone, room):
    return abs(batched - alone) <= room


def test_sweeps_in_a_batch_equal_the_sweep_alone(figure):
    hot = extract.Request(SENSOR, 10.0, 10.0, "ss", 100)
    dosed = extract.Request(SENSOR, 10.0, 10.0, "ss", 100, delvto=-0.4)
    batch = [extract.Request(SENSOR, 10.0, 10.0, "ss", -40), extract.Request("sky130_fd_pr__nfet_01v8", 2.0, 8.0, "ss", 27),
             hot, dosed, extract.Request("sky130_fd_pr__nfet_g5v0d10v5", 2.0, 0.5, "ss", -40, vsb=1.2)]
    found = dict(zip(batch, extract.extract_many(batch, cache=None)))
    for request in (hot, dosed):
        alone = extract.extract_many([request], cache=None)[0]
        together = found[request]
        figure(f"batched - alone VTH, ss 100 C, delvto {request.delvto:g} V", (together.vth - alone.vth) * 1e3, "mV")
        assert agrees(together.vth, alone.vth, 1e-5)
        assert agrees(together.ish, alone.ish, 1e-3 * alone.ish)

        # the criterion must catch a factor 2 and a flipped sign
        assert not agrees(2 * together.ish, alone.ish, 1e-3 * alone.ish)
        assert not agrees(-together.vth, alone.vth, 1e-5)
    assert found[dosed].vth - found[hot].vth == pytest.approx(0.4, abs=1e-3)


def test_crossings_in_a_batch_equal_the_crossing_alone(figure):
    committed = sizing_file.read(SIZING)
    wanted = Variant(100, 3.6)
    batch = [Variant(27), Variant(27, 3.0, -0.4), Variant(100, mulu0=0.9), wanted, Variant(100, delvto=-0.2)]
    jobs = [("ss", variant) for variant in batch]
    together = dict(zip(batch, calibrate.crossings(committed.groups, committed.current, jobs, cache=None)))[wanted]
    alone = calibrate.crossings(committed.groups, committed.current, [("ss", wanted)], cache=None)[0]
    figure("batched - alone VO, ss 100 C 3.6 V", (together["vo"] - alone["vo"]) * 1e3, "mV")
    for key in ("vo", "vx", "vsg34"):
        assert agrees(together[key], alone[key], 1e-5), key
        assert not agrees(-together[key], alone[key], 1e-5)
    assert agrees(together["current"], alone["current"], 1e-3 * alone["current"])
    assert not agrees(2 * together["current"], alone["current"], 1e-3 * alone["current"])


def test_flicker_runs_in_a_batch_equal_the_run_alone():
    wanted = noise.FlickerRequest("sky130_fd_pr__nfet_01v8", 2.0, 8.0, 50e-9, "ss", 100)
    batch = [noise.FlickerRequest(SENSOR, 5.0, 10.0, 100e-9, "ss", 27), wanted,
             noise.FlickerRequest("sky130_fd_pr__pfet_01v8", 10.0, 4.0, 40e-9, "ss", 100)]
    together = noise.flickers(batch, cache=None)[1]
    alone = noise.flickers([wanted], cache=None)[0]
    assert agrees(together.kf, alone.kf, 1e-3 * alone.kf)
    assert agrees(together.ef, alone.ef, 1e-3 * abs(alone.ef))
    assert not agrees(2 * together.kf, alone.kf, 1e-3 * alone.kf)


def test_a_batch_deck_runs_one_analysis_a_temperature():
    committed = sizing_file.read(SIZING)
    variants = [Variant(temp, vdd) for temp in (-40, 27, 100) for vdd in (3.0, 3.6)]
    text, _ = calibrate.batch_deck(committed.groups, committed.current, "ss", variants)
    assert text.count("\ndc iref ") == 3
    assert [line for line in text.splitlines() if line.startswith("option temp=")] == \
        ["option temp=-40", "option temp=27", "option temp=100"]


# ---- workers and interruption ----

@pytest.mark.parametrize("cores", [{0}, {0, 1, 2, 3}], ids=["one-core", "four-cores"])
def test_workers_follow_the_cpu_affinity(monkeypatch, cores):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: cores)
    assert spice.workers() == len(cores)

    # as many runs at once as there are cores, never more
    running, most, lock = [0], [0], threading.Lock()

    def job(item):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.2)
        with lock:
            running[0] -= 1
        return item * 2
    assert spice.parallel(job, range(8)) == [item * 2 for item in range(8)]
    assert most[0] == len(cores)


def test_progress_line_names_the_step_its_count_and_the_time(capsys):
    progress = spice.Progress("check", 10)
    progress.step("2 gm/ID sweeps at ss")
    progress.step("ideal-sink crossings at ss cached")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("check: 2 gm/ID sweeps at ss, step 1 of 10, ") and lines[0].endswith(" s")
    assert ", step 2 of 10, " in lines[1]


def test_ctrl_c_ends_predict_within_seconds_and_writes_nothing(tmp_path):
    stub, mark = tmp_path / "bin", tmp_path / "started"
    stub.mkdir()
    (stub / "ngspice").write_text(f"#!/bin/sh\necho $$ >> {mark}\nsleep 60\n")
    (stub / "ngspice").chmod(0o755)
    into, scratch = tmp_path / "into", tmp_path / "scratch"
    (into / "design").mkdir(parents=True)
    scratch.mkdir()
    shutil.copy(SIZING, into / "design")
    environment = dict(os.environ, PATH=f"{stub}{os.pathsep}{os.environ['PATH']}", TMPDIR=str(scratch))

    # a fresh cwd, so no cached batch stands in for the stub
    work = tmp_path / "work"
    (work / "design").mkdir(parents=True)
    shutil.copy(DESIGN, work / "design")
    # a job started in the background of a shell inherits SIGINT ignored, and python then
    # installs no handler of its own, so the child gets the default a terminal would give it
    process = subprocess.Popen([sys.executable, "-m", "gable_bias.cli", "predict", DESIGN, "--into", str(into)],
                               cwd=work, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        # interrupt once ngspice runs, as a user would, not while python still imports
        for _ in range(600):
            if mark.is_file() or process.poll() is not None:
                break
            time.sleep(0.1)
        assert mark.is_file() and process.poll() is None
        time.sleep(0.5)
        sent = time.monotonic()
        process.send_signal(signal.SIGINT)
        _, error = process.communicate(timeout=30)
        took = time.monotonic() - sent
    finally:
        process.kill()
        process.wait()
    assert took < 5
    assert process.returncode != 0
    assert error.strip().splitlines() == ["gable-bias predict: interrupted; nothing was written"]
    assert not list(scratch.iterdir())
    assert not (into / "predictions").exists()
    assert not (work / "build").exists() or not [path for path in (work / "build").rglob("*") if path.is_file()]
    started = [line for line in mark.read_text().split()]
    alive = [pid for pid in started if Path(f"/proc/{pid}").exists()]
    assert not alive


@pytest.mark.parametrize("temp, delvto", [(100.5, 0.0), (-40.5, 0.0), (27, 0.01), (27, -1.01)])
def test_batches_refuse_a_temperature_or_dose_past_the_range_before_any_run(tmp_path, monkeypatch, temp, delvto):
    stub_ngspice(tmp_path / "bin", monkeypatch, "echo ran > /dev/stderr\nexit 1\n")
    committed = sizing_file.read(SIZING)
    with pytest.raises(kit.KitError, match="outside"):
        extract.sweeps([extract.Request(SENSOR, 10.0, 10.0, "tt", temp, delvto)], cache=None)
    with pytest.raises(kit.KitError, match="outside"):
        calibrate.crossings(committed.groups, committed.current, [("tt", Variant(temp, delvto=delvto))], cache=None)
