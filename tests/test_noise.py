import math
import re
from pathlib import Path

import numpy as np
import pytest

import decks
from gable_bias import acm, kit, noise, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "benches" / "noise.sp"
SCHEMATIC = ROOT / "cells" / "sbcs.spice"
TOLERANCE = 0.3
PMOS = ("M1", "M2", "M3", "M4", "M5", "M6")


def agrees(measured, model):
    return abs(measured / model - 1.0) <= TOLERANCE


def bench_deck(cell, corner="tt", temp=27, vdd=3.3):
    """The noise bench as signoff puts it together: the kit, the temperature and the cell ahead of the deck's body, vdd after it."""
    title, *body = decks.bench_lines(BENCH)
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([title, f".lib {kit.model_library()} {corner}", f".temp {temp}", f".include {cell}",
                      *body, f".param vdd={vdd}", ".end", ""])


def run_bench(cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise.sp").write_text(bench_deck(cell))
    return spice.figures(spice.batch(folder, "noise.sp", "run.log"))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_bench(SCHEMATIC, tmp_path_factory.mktemp("noise"))


@pytest.fixture(scope="module")
def model(bench, drawn, committed):
    return noise.vo_noise(drawn, bench["loop_static"], "tt", 27, k=committed.k)


# hand model against the bench

def test_vo_noise_against_the_bench(bench, model, figure):
    measured = bench["vo_noise_uvrms"]
    figure("VO noise 1 Hz to 1 kHz, bench on the schematic, tt 27 C", measured, "uVrms")
    figure("VO noise, hand model at the bench's loop current", model.total_uvrms, "uVrms")
    figure("VO noise, hand model, thermal part", model.thermal_uvrms, "uVrms")
    figure("VO noise, hand model, flicker part", model.flicker_uvrms, "uVrms")
    for row in model.table.head(3).itertuples():
        figure(f"VO noise, hand model, share of {row.device}", row.share * 100, "%")
    assert agrees(measured, model.total_uvrms)
    # the criterion must catch a factor 2 either way and a reversed sign
    assert not any(agrees(measured, wrong) for wrong in (2 * model.total_uvrms, model.total_uvrms / 2,
                                                         -model.total_uvrms))


def test_parts_make_up_the_total(model):
    assert math.hypot(model.thermal_uvrms, model.flicker_uvrms) == pytest.approx(model.total_uvrms, rel=1e-12)
    assert model.table["share"].sum() == pytest.approx(1.0, rel=1e-12)
    assert list(model.table["device"]) == list(model.table.sort_values("share", ascending=False)["device"])


@pytest.fixture(scope="module")
def ac_gains(drawn, tmp_path_factory):
    """dVO/dI of each device by ac runs of the schematic, a unit current added to one device at a time."""
    folder = tmp_path_factory.mktemp("gains")
    sources = []
    for name in noise.DEVICES:
        group = drawn[name]
        # in the device's own direction: source to drain in the pmos devices
        ends = (group.s, group.d) if name in PMOS else (group.d, group.s)
        sources.append(f"iadd_{name.lower()} {ends[0]} {ends[1]} dc 0 ac {{ac_{name.lower()}}}")
    cell = folder / "sbcs.spice"
    cell.write_text(re.sub(r"^\.ends\b", "\n".join(sources).replace("\\", "\\\\") + "\n.ends", SCHEMATIC.read_text(),
                           count=1, flags=re.M))
    switches = " ".join(f"ac_{name.lower()}=0" for name in noise.DEVICES)
    return decks.run("noise_gain.sp", folder, [".temp 27", f".param {switches}", f".include {cell}"])


@pytest.mark.parametrize("name", noise.DEVICES)
def test_gain_against_an_ac_run(name, model, ac_gains, figure):
    measured = ac_gains[f"gain_{name.lower()}"]
    hand = float(model.table.set_index("device").loc[name, "gain_v_per_a"])
    figure(f"dVO/dI of {name}, ac run", measured, "V/A")
    figure(f"dVO/dI of {name}, hand model", hand, "V/A")
    assert agrees(measured, hand)
    assert not any(agrees(measured, wrong) for wrong in (2 * hand, hand / 2, -hand))


# closed forms

@pytest.mark.parametrize("i_f, i_r, expected", [
    (1e-4, 0.0, "shot"), (1e6, 0.0, "strong"), (3.0, 3.0 * (1 - 1e-9), "ohmic")])
def test_thermal_density_limits(i_f, i_r, expected):
    temp, i_s = 27, 1e-8
    phi_t = acm.thermal_voltage(temp)
    four_kt = 4 * acm.BOLTZMANN * (temp + 273.15)
    density = noise.thermal_density(i_s, i_f, i_r, temp)
    if expected == "shot":
        assert density == pytest.approx(2 * acm.CHARGE * i_s * i_f, rel=1e-3)
    elif expected == "strong":
        assert density == pytest.approx(2 / 3 * four_kt * float(acm.gms(i_s, i_f, phi_t)), rel=1e-2)
    else:
        assert density == pytest.approx(four_kt * float(acm.gms(i_s, i_f, phi_t)), rel=1e-6)


def test_flicker_band():
    assert noise.flicker_band(1.0) == pytest.approx(math.log(1e3), rel=1e-12)
    assert noise.flicker_band(0.0) == pytest.approx(999.0, rel=1e-12)
    assert noise.flicker_band(0.84) == pytest.approx((1e3 ** 0.16 - 1) / 0.16, rel=1e-12)


# the deck's density checks

def test_deck_fails_on_a_negative_density(tmp_path):
    with pytest.raises(spice.SimulationError, match="density at VO is negative"):
        run_bench(decks.CASES / "noise_negative_cell.spice", tmp_path)


def test_deck_fails_on_a_nan_density(tmp_path):
    with pytest.raises(spice.SimulationError, match="density at VO is NaN"):
        run_bench(decks.CASES / "noise_nan_cell.spice", tmp_path)


def check_lines():
    """The bench's check lines, from its first compose to the plot of the integrated noise."""
    lines = decks.bench_lines(BENCH)
    start = next(i for i, line in enumerate(lines) if line.startswith("compose"))
    stop = lines.index("setplot noise2")
    return lines[start:stop]


def run_checks(densities, folder):
    """The bench's check lines on a plot that holds only the given densities, a vector each; "nan" marks a NaN."""
    # the plot's first vector is its scale, which cannot be unlet
    lets = ["let frequency = vector(3) + 1", "let huge = 1e200", "let nan = huge * huge - huge * huge"]
    for index, values in enumerate(densities):
        # compose reads "2e-20 -1e-60" as one difference, so every value goes in parentheses
        lets.append(f"compose density_{index} values " + " ".join("(0)" if v == "nan" else f"({v:g})" for v in values))
        lets += [f"let density_{index}[{point}] = nan" for point, v in enumerate(values) if v == "nan"]
    lets += ["unlet huge", "unlet nan"]
    deck = "\n".join(["density checks of the noise bench", "r1 a 0 1", ".control", "set num_threads=1", "op",
                      "setplot new", *lets, *check_lines(), ".endc", ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "checks.sp").write_text(deck)
    return spice.figures(spice.batch(folder, "checks.sp", "run.log"))


POSITIVE = [1e-20, 2e-20, 3e-20]


def test_density_checks_pass_a_zero_density(tmp_path):
    found = run_checks([POSITIVE, [0.0, 0.0, 0.0]], tmp_path)
    assert found["least_density"] == 0 and found["nan_densities"] == 0


@pytest.mark.parametrize("densities, reason", [
    ([[-1e-60, 2e-20, 3e-20], POSITIVE], "negative"),
    ([POSITIVE, [1e-20, 2e-20, -1e-60]], "negative"),
    ([["nan", 2e-20, 3e-20], POSITIVE], "NaN"),
    ([POSITIVE, [1e-20, 2e-20, "nan"]], "NaN"),
], ids=["negative-first-vector-first-point", "negative-last-vector-last-point",
        "nan-first-vector-first-point", "nan-last-vector-last-point"])
def test_density_checks_fail(densities, reason, tmp_path):
    with pytest.raises(spice.SimulationError, match=f"density at VO is {reason}"):
        run_checks(densities, tmp_path)


# the flicker run and its cache

FOUND = {"gm": 1e-7, "flicker_low": 1e-24, "flicker_high": 1e-27}


def test_flicker_from_run():
    result = noise.flicker_from_run(FOUND, 2.0, 4.0)
    assert result.kf == pytest.approx(1e-24 / 1e-14 * 8.0, rel=1e-12)
    assert result.ef == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("name", ["gm", "flicker_low", "flicker_high"])
def test_flicker_from_run_refuses_a_value_not_above_zero(name):
    assert noise.flicker_from_run(dict(FOUND, **{name: 1e-40}), 2.0, 4.0).kf > 0
    with pytest.raises(noise.NoiseError, match="above zero"):
        noise.flicker_from_run(dict(FOUND, **{name: 0.0}), 2.0, 4.0)


@pytest.mark.parametrize("name", ["gm", "flicker_low", "flicker_high"])
def test_flicker_from_run_refuses_a_missing_figure(name):
    with pytest.raises(noise.NoiseError, match=f"printed no {name}"):
        noise.flicker_from_run({key: value for key, value in FOUND.items() if key != name}, 2.0, 4.0)


def test_flicker_from_a_garbled_log_fails():
    found = spice.figures("gm = 1.2e-07\nflicker_low = 3.1e-25,\nflicker_high 3.1e-28\n")
    with pytest.raises(noise.NoiseError, match="printed no flicker_low, flicker_high"):
        noise.flicker_from_run(found, 2.0, 4.0)


@pytest.mark.parametrize("arrays", [None, "text", {"kf": [1e-10]}, {"kf": [0.0], "ef": [0.9]},
                                    {"kf": [1e-10, 2e-10], "ef": [0.9, 0.9]}, {"kf": [float("nan")], "ef": [0.9]}],
                         ids=["empty", "garbled", "no-ef", "zero-kf", "two-for-one", "nan-kf"])
def test_a_garbled_cache_fails(arrays, tmp_path):
    path = tmp_path / "flicker.npz"
    if arrays is None:
        path.write_bytes(b"")
    elif arrays == "text":
        path.write_text("kf,ef\nabc,0.9\n")
    else:
        np.savez(path, **{name: np.array(values) for name, values in arrays.items()})
    with pytest.raises(noise.NoiseError, match="remove it"):
        noise.read_cached(path, 1)


def test_a_whole_cache_reads_back(tmp_path):
    path = tmp_path / "flicker.npz"
    np.savez(path, kf=np.array([1e-10, 2e-10]), ef=np.array([0.9, 1.1]))
    assert noise.read_cached(path, 2) == [noise.Flicker(1e-10, 0.9), noise.Flicker(2e-10, 1.1)]


def test_a_missing_ngspice_fails_the_flicker_run(tmp_path, monkeypatch):
    decks.stub_ngspice(tmp_path / "bin", monkeypatch)
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        noise.flicker("sky130_fd_pr__nfet_01v8", 3.34, 17.98, 1.5e-7, "tt", 27, cache=None)


# refusals

@pytest.mark.parametrize("current", [0.0, -1e-9, math.nan, math.inf])
def test_vo_noise_refuses_a_loop_current_not_above_zero(current, drawn):
    with pytest.raises(noise.NoiseError, match="loop current"):
        noise.vo_noise(drawn, current, "tt", 27)


def test_vo_noise_refuses_a_sizing_without_a_device(drawn):
    groups = {name: group for name, group in drawn.items() if name != "MN4"}
    with pytest.raises(noise.NoiseError, match="no group MN4"):
        noise.vo_noise(groups, 50e-9, "tt", 27)
