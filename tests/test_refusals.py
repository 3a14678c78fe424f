import re
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

import decks
import sizings
from gable_bias import acm, cli, design, extract, kit, netlist, sbcs, spice
from gable_bias.sbcs import SENSOR, Sizing

CASES = "tests/cases"
DESIGN = "design/vth_extractor.toml"
# a real device, of another kit on this machine
FOREIGN_DEVICE = "sg13_lv_pmos"


def falling_sweep(top=2.0):
    """Square law only: gm/ID = 2/(VGS - 0.2) keeps falling, by more than 2% in 60 mV below VGS = 3.2 V."""
    vgs = np.round(np.arange(0.3, top + 5e-4, 0.001), 6)
    return vgs, 1e-6 * (vgs - 0.2) ** 2


def swapped_netlist(tmp_path, drawn, swap):
    path = tmp_path / "sbcs.spice"
    netlist.write(Sizing("swapped", swap(drawn), 40e-9), path)
    return path


def test_scm_sizes_swapped_alone_have_no_operating_point():
    groups = sizings.swapped_sizes(sizings.design_point(32e-9))
    with pytest.raises(sbcs.SizingError, match="no nonzero operating point"):
        sbcs.solve(groups, 32e-9, 1.3, 1.0, acm.thermal_voltage(27))


def test_committed_netlist_sizes_swapped_alone_refused(drawn, committed, sensor_tt27):
    p = sensor_tt27
    with pytest.raises(sbcs.SizingError, match=r"no nonzero operating point: VX - VR keeps one sign"):
        sbcs.solve(sizings.swapped_sizes(drawn), p.ish, p.n, p.vth, acm.thermal_voltage(27), committed.k)


def test_unknown_device_refused():
    with pytest.raises(kit.KitError, match=f"unknown device '{FOREIGN_DEVICE}'"):
        kit.device(FOREIGN_DEVICE)
    with pytest.raises(kit.KitError, match="unknown device"):
        extract.extract(FOREIGN_DEVICE, 10, 10, "tt", 27)


def test_unknown_corner_refused():
    with pytest.raises(kit.KitError, match="unknown corner 'typical'"):
        extract.extract(SENSOR, 10, 10, "typical", 27, cache=None)


def test_made_up_kit_refused_by_root():
    with pytest.raises(kit.KitError, match="no process kit named 'nokit'"):
        kit.root("nokit")


def test_made_up_kit_refused_by_extract_uncached():
    with pytest.raises(kit.KitError, match="nokit"):
        extract.extract(SENSOR, 10, 10, "tt", 27, kit_name="nokit", cache=None)


def test_made_up_kit_refused_by_extract_after_a_cached_sweep(device_10_10):
    with pytest.raises(kit.KitError, match="nokit"):
        extract.extract(SENSOR, 10, 10, "tt", 27, kit_name="nokit")


# device sizes and failed sweeps

def no_run(*args, **kwargs):
    raise AssertionError("ngspice was started")


@pytest.mark.parametrize("option, value", [("--w", "0"), ("--w", "-1"), ("--l", "0"), ("--l", "-0.5"),
                                           ("--w", "nan"), ("--l", "inf")])
def test_cli_refuses_a_size_not_above_zero_before_any_run(option, value, monkeypatch, capsys):
    monkeypatch.setattr(spice, "batch", no_run)
    sizes = {"--w": "10", "--l": "10", option: value}
    before = decks.tool_folders()
    assert cli.main(["extract", "--device", SENSOR, "--w", sizes["--w"], "--l", sizes["--l"]]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"gable-bias extract: {option[2:].upper()} of {SENSOR} must be a finite number of um "
                            f"above 0, got {float(value)}")
    assert error.count("\n") == 1
    assert decks.tool_folders() == before


@pytest.mark.parametrize("w, l, refused", [(1e-3, 1e-3, False), (0.0, 1e-3, True), (1e-3, 0.0, True),
                                           (True, 10.0, True), ("10", 10.0, True)])
def test_size_check_sits_at_zero(w, l, refused):
    if refused:
        with pytest.raises(extract.ExtractionError, match="must be a finite number of um above 0"):
            extract.check_size(SENSOR, w, l)
    else:
        extract.check_size(SENSOR, w, l)


@pytest.mark.parametrize("script, message", [
    ('echo "stub ngspice gave up"\nexit 1\n', "exited with status 1"),
    ("exit 0\n", "no raw file"),
    ("echo garbage > sweep0.raw\n", "cannot read v\\(g0\\), i\\(vs0\\)"),
], ids=["ngspice-fails", "no-raw-file", "garbled-raw-file"])
def test_failed_sweep_leaves_no_folder(script, message, tmp_path, monkeypatch):
    decks.stub_ngspice(tmp_path / "bin", monkeypatch, script)
    before = decks.tool_folders()
    with pytest.raises(spice.SimulationError, match=message):
        extract.sweep(SENSOR, 10, 10, "tt", 27, cache=None)
    assert decks.tool_folders() == before


def test_cli_failed_sweep_exits_nonzero_and_leaves_no_folder(tmp_path, monkeypatch, capsys):
    decks.stub_ngspice(tmp_path / "bin", monkeypatch, 'echo "stub ngspice gave up"\nexit 1\n')
    before = decks.tool_folders()
    assert cli.main(["extract", "--device", SENSOR, "--w", "10", "--l", "10", "--temp", "26.5"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("gable-bias extract: ngspice exited with status 1 ")
    assert error.count("\n") == 1
    assert decks.tool_folders() == before


def test_garbled_design_file_refused():
    with pytest.raises(design.DesignError, match="not a readable TOML file"):
        design.load(f"{CASES}/garbled_design.toml")


def test_missing_design_file_refused(tmp_path):
    with pytest.raises(design.DesignError, match="no design file"):
        design.load(tmp_path / "absent.toml")


def test_design_file_with_boolean_ratio_refused(tmp_path):
    path = tmp_path / "boolean.toml"
    path.write_text(open(DESIGN).read().replace("N = 1", "N = true"))
    with pytest.raises(design.DesignError, match="N must be a whole number"):
        design.load(path)


# design file fields

def edited_design(tmp_path, old, new):
    """design/vth_extractor.toml with exactly one OLD replaced by NEW, in TMP_PATH."""
    text = Path(DESIGN).read_text()
    assert text.count(old) == 1
    path = tmp_path / "vth_extractor.toml"
    path.write_text(text.replace(old, new))
    return path


BAD_FIELDS = {
    "cascode-n-w-0": ("w = 2\nl = 2", "w = 0\nl = 2", "[cascode_n] w must be a finite number above 0, got 0"),
    "bias-levels-0": ("levels = 5", "levels = 0", "[bias] levels must be a whole number of at least 1, got 0"),
    "hold-l-negative": ("hold_l = 10", "hold_l = -1", "[startup] hold_l must be a finite number above 0, got -1"),
    "temp-text": ("temp = 27", 'temp = "abc"', "[process] temp must be a temperature in degrees C, got 'abc'"),
    "temp-boolean": ("temp = 27", "temp = true", "[process] temp must be a temperature in degrees C, got True"),
    "corner-typical": ('corner = "tt"', 'corner = "typical"',
                       "[process] corner = 'typical': unknown corner 'typical'"),
    "levels-fraction": ("levels = 5", "levels = 1.5", "[bias] levels must be a whole number of at least 1, got 1.5"),
    "levels-boolean": ("levels = 5", "levels = true", "[bias] levels must be a whole number of at least 1, got True"),
    "device-number": ('device = "sky130_fd_pr__nfet_01v8"', "device = 7",
                      "[mirror] device must be a name in quotes, got 7"),
    "device-of-another-kit": ('hold_device = "sky130_fd_pr__nfet_g5v0d10v5"', f'hold_device = "{FOREIGN_DEVICE}"',
                              f"[startup] hold_device = '{FOREIGN_DEVICE}': unknown device"),
    "kit-number": ('kit = "sky130A"', "kit = 130", "[process] kit must be a name in quotes, got 130"),
    "if-infinite": ("if = 4", "if = inf", "[mirror] if must be a finite number above 0, got inf"),
    "sigma-zero": ("sigma_vth_mv = 0.7", "sigma_vth_mv = 0.0",
                   "[sensor] sigma_vth_mv must be a finite number above 0, got 0.0"),
}


@pytest.mark.parametrize("case", BAD_FIELDS)
def test_design_field_refused(case, tmp_path):
    old, new, message = BAD_FIELDS[case]
    path = edited_design(tmp_path, old, new)
    with pytest.raises(design.DesignError, match=f"^{re.escape(f'{path} {message}')}"):
        design.load(path)


@pytest.mark.parametrize("old, new", [("levels = 5", "levels = 1"), ("w = 2\nl = 2", "w = 0.001\nl = 2"),
                                      ("temp = 27", "temp = -40")],
                         ids=["one-level", "small-cascode", "cold"])
def test_design_field_just_inside_its_range_loads(old, new, tmp_path):
    design.load(edited_design(tmp_path, old, new))


def views(tmp_path):
    """A folder with the committed sizing, so every command finds what it reads."""
    into = tmp_path / "views"
    (into / "design").mkdir(parents=True)
    shutil.copy("design/vth_extractor.sizing.toml", into / "design")
    return into


@pytest.mark.parametrize("command", ["size", "netlist", "predict", "check"])
def test_cli_refuses_a_design_field_before_any_work(command, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "batch", no_run)
    path = edited_design(tmp_path, "w = 2\nl = 2", "w = 0\nl = 2")
    into = views(tmp_path)
    assert cli.main([command, str(path), "--into", str(into)]) == 2
    error = capsys.readouterr().err
    assert error == f"gable-bias {command}: {path} {BAD_FIELDS['cascode-n-w-0'][2]}\n"
    assert sorted(item.name for item in into.rglob("*")) == ["design", "vth_extractor.sizing.toml"]


def test_cli_netlist_refuses_a_garbled_design_file(tmp_path, capsys):
    path = tmp_path / "vth_extractor.toml"
    shutil.copy(f"{CASES}/garbled_design.toml", path)
    into = views(tmp_path)
    assert cli.main(["netlist", str(path), "--into", str(into)]) != 0
    assert capsys.readouterr().err.startswith(f"gable-bias netlist: {path} is not a readable TOML file")
    assert not (into / "cells").exists()


def test_sweep_without_plateau_refused():
    vgs, current = falling_sweep()
    with pytest.raises(extract.ExtractionError, match="no weak-inversion plateau flat within 2% over 60 mV"):
        extract.parameters_from_sweep(vgs, current, 10, 10, 27)


def test_square_law_sweep_to_3v3_refused_naming_the_plateau():
    # above VGS - 0.2 = 3 V, 2/(VGS - 0.2) moves less than 2% in 60 mV, yet it is no weak-inversion plateau
    vgs, current = falling_sweep(top=3.3)
    with pytest.raises(extract.ExtractionError, match="no weak-inversion plateau"):
        extract.parameters_from_sweep(vgs, current, 10, 10, 27)


def test_garbled_netlist_refused():
    with pytest.raises(netlist.NetlistError, match="cannot read instance line"):
        netlist.read(f"{CASES}/garbled_netlist.spice")


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.read(tmp_path / "absent.spice")


def test_netlist_with_a_unit_on_another_net_refused(tmp_path):
    text = open("cells/sbcs.spice").read().replace("XMN4_1_8 N4 Y6", "XMN4_1_8 N2 Y6")
    (tmp_path / "rewired.spice").write_text(text)
    with pytest.raises(netlist.NetlistError, match="MN4"):
        netlist.read(tmp_path / "rewired.spice")


@pytest.mark.parametrize("args", [
    ["extract", "--device", FOREIGN_DEVICE, "--w", "10", "--l", "10"],
    ["size", f"{CASES}/garbled_design.toml"],
    ["size", f"{CASES}/absent.toml"],
    ["check", DESIGN, "--netlist", f"{CASES}/garbled_netlist.spice"],
    ["check", DESIGN, "--netlist", f"{CASES}/absent.spice"],
], ids=["unknown-device", "garbled-design", "missing-design", "garbled-netlist", "missing-netlist"])
def test_cli_refuses_with_nonzero_status(args, capsys):
    assert cli.main(args) != 0
    assert capsys.readouterr().err.startswith(f"gable-bias {args[0]}: ")


def test_cli_refuses_made_up_kit(device_10_10):
    assert cli.main(["extract", "--device", SENSOR, "--w", "10", "--l", "10", "--kit", "nokit"]) != 0


@pytest.mark.parametrize("swap, message", [(sizings.swapped_sizes, "no nonzero operating point"),
                                           (sizings.swapped_whole, "unstable: R12 = ")],
                         ids=["sizes-alone", "whole"])
def test_cli_check_refuses_swapped_scms(tmp_path, drawn, swap, message, capsys):
    assert cli.main(["check", DESIGN, "--netlist", str(swapped_netlist(tmp_path, drawn, swap))]) != 0
    assert message in capsys.readouterr().err


def test_cli_refuses_sweep_without_plateau(monkeypatch, capsys):
    vgs, current = falling_sweep()
    monkeypatch.setattr(extract, "sweeps", lambda requests, *args, **kwargs:
                        [pd.DataFrame({"vgs": vgs, "id": current}) for _ in requests])
    assert cli.main(["extract", "--device", SENSOR, "--w", "10", "--l", "10"]) != 0
    assert "no weak-inversion plateau" in capsys.readouterr().err


def test_extract_help_gives_units_and_defaults(monkeypatch, capsys):
    monkeypatch.setenv("COLUMNS", "200")
    with pytest.raises(SystemExit) as stop:
        cli.main(["extract", "--help"])
    assert stop.value.code == 0
    lines = {line.split()[0]: line for line in capsys.readouterr().out.splitlines() if line.startswith("  --")}
    assert "in um" in lines["--w"] and "in um" in lines["--l"]
    assert "(default tt)" in lines["--corner"]
    assert "degrees C (default 27 C)" in lines["--temp"]
    assert "(default sky130A)" in lines["--kit"]
    assert "in V (default 0," in lines["--delvto"]


# refusals before any ngspice run

def loud_ngspice(tmp_path, monkeypatch):
    """An ngspice first on PATH that leaves a mark and fails, so any start shows."""
    mark = tmp_path / "ngspice_started"
    decks.stub_ngspice(tmp_path / "bin", monkeypatch, f'touch "{mark}"\necho "stub ngspice was started"\nexit 1\n')
    return mark


def refused_before_any_run(argv, tmp_path, monkeypatch, capsys):
    """cli.main(ARGV) with a loud ngspice: exit status 2, no ngspice start, no run folder; the one error line."""
    mark = loud_ngspice(tmp_path, monkeypatch)
    before = decks.tool_folders()
    assert cli.main(argv) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert not mark.exists()
    assert decks.tool_folders() == before
    return error


def reached(monkeypatch, module, name):
    """Replace MODULE.NAME by a stop that fails with a known message, to show the checks before it passed."""
    def stop(*args, **kwargs):
        raise sbcs.SizingError(f"reached {name}")
    monkeypatch.setattr(module, name, stop)
    return f"reached {name}"


LOOP = "if1 = 3.0\nN = 1\nif3 = 70.0\nJ = 8"


def loop_design(tmp_path, if1, n_ratio, if3, j_ratio):
    return edited_design(tmp_path, LOOP, f"if1 = {if1}\nN = {n_ratio}\nif3 = {if3}\nJ = {j_ratio}")


def test_design_resistances_do_not_depend_on_ish():
    d = design.load(DESIGN)
    unit = sbcs.design_resistances(d, 1.0)
    sensor = sbcs.design_resistances(d, 32e-9)
    assert sensor == pytest.approx(unit, rel=1e-9)
    assert unit[0] > unit[1]


@pytest.mark.parametrize("if1, r12, r34", [(3.0, "0.60355", "0.60623"), (1.8, "0.56623", "0.56632")],
                         ids=["trial", "just-past"])
def test_cli_size_refuses_r12_below_r34_before_any_run(if1, r12, r34, tmp_path, monkeypatch, capsys):
    path = loop_design(tmp_path, if1, 1, 5.0, 1)
    into = tmp_path / "out"
    error = refused_before_any_run(["size", str(path), "--into", str(into)], tmp_path, monkeypatch, capsys)
    assert error.startswith(f"gable-bias size: {path} [loop] gives R12 = {r12} <= R34 = {r34} (phi_t/I) at "
                            f"if1 = {if1}, N = 1, if3 = 5.0, J = 1, K = 1")
    assert not into.exists()


def test_cli_size_passes_r12_just_above_r34(tmp_path, monkeypatch, capsys):
    path = loop_design(tmp_path, 1.77, 1, 5.0, 1)
    r12, r34 = sbcs.design_resistances(design.load(path))
    assert r34 < r12 < r34 * 1.001
    stop = reached(monkeypatch, sbcs, "size")
    assert cli.main(["size", str(path), "--into", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().err == f"gable-bias size: {stop}\n"


TEMPERATURE_RANGE = "is outside -40 to 100 degrees C, the span the kit is characterised over"


@pytest.mark.parametrize("temp", [-40, 100, -40.0, 100.0, 27])
def test_temperature_inside_the_kit_range_passes(temp):
    assert kit.check_temperature(temp) == temp


@pytest.mark.parametrize("temp", [-40.1, 100.1, 500])
def test_temperature_past_the_kit_range_refused(temp):
    with pytest.raises(kit.KitError, match=f"^temp = {temp} degrees C {TEMPERATURE_RANGE}$"):
        kit.check_temperature(temp)


@pytest.mark.parametrize("temp", ["27", True, None, float("nan"), float("inf")])
def test_temperature_not_a_number_refused(temp):
    with pytest.raises(kit.KitError, match=re.escape(f"temp must be a finite number of degrees C, got {temp!r}")):
        kit.check_temperature(temp)


@pytest.mark.parametrize("temp", ["-40.1", "100.1"])
def test_design_temperature_past_the_kit_range_refused(temp, tmp_path):
    path = edited_design(tmp_path, "temp = 27", f"temp = {temp}")
    with pytest.raises(design.DesignError, match=f"^{re.escape(f'{path} [process] temp = {temp} degrees C')} "
                                                 f"{TEMPERATURE_RANGE}$"):
        design.load(path)


def test_design_temperature_at_the_hot_end_loads(tmp_path):
    assert design.load(edited_design(tmp_path, "temp = 27", "temp = 100"))["process"]["temp"] == 100


@pytest.mark.parametrize("temp", ["-40.1", "100.1", "500"])
def test_cli_size_refuses_a_design_temperature_before_any_run(temp, tmp_path, monkeypatch, capsys):
    path = edited_design(tmp_path, "temp = 27", f"temp = {temp}")
    error = refused_before_any_run(["size", str(path), "--into", str(tmp_path / "out")], tmp_path, monkeypatch,
                                   capsys)
    assert error == f"gable-bias size: {path} [process] temp = {temp} degrees C {TEMPERATURE_RANGE}\n"


def extract_args(*options):
    return ["extract", "--device", SENSOR, "--w", "10", "--l", "10", *options]


@pytest.mark.parametrize("temp", ["-40.1", "100.1", "500"])
def test_cli_extract_refuses_a_temperature_before_any_run(temp, tmp_path, monkeypatch, capsys):
    error = refused_before_any_run(extract_args(f"--temp={temp}"), tmp_path, monkeypatch, capsys)
    assert error == f"gable-bias extract: --temp = {float(temp)} degrees C {TEMPERATURE_RANGE}\n"


def test_cli_extract_refuses_a_temperature_not_a_number(tmp_path, monkeypatch, capsys):
    error = refused_before_any_run(extract_args("--temp", "nan"), tmp_path, monkeypatch, capsys)
    assert error == "gable-bias extract: --temp must be a finite number of degrees C, got nan\n"


@pytest.mark.parametrize("temp", ["-40", "100"])
def test_cli_extract_passes_a_temperature_at_the_ends(temp, monkeypatch, capsys):
    stop = reached(monkeypatch, extract, "extract")
    assert cli.main(extract_args(f"--temp={temp}")) == 2
    assert capsys.readouterr().err == f"gable-bias extract: {stop}\n"


DELVTO_RANGE = "is outside -1 to 0 V, the threshold shifts a dose can give the sensor"


@pytest.mark.parametrize("delvto", [0, -1, 0.0, -1.0, -0.4])
def test_delvto_inside_its_range_passes(delvto):
    assert kit.check_delvto(delvto) == delvto


@pytest.mark.parametrize("delvto", [0.001, -1.001, 5])
def test_delvto_past_its_range_refused(delvto):
    with pytest.raises(kit.KitError, match=f"^delvto = {delvto} V {DELVTO_RANGE}$"):
        kit.check_delvto(delvto)


@pytest.mark.parametrize("delvto", ["-0.4", False, None, float("nan")])
def test_delvto_not_a_number_refused(delvto):
    with pytest.raises(kit.KitError, match=re.escape(f"delvto must be a finite number of V, got {delvto!r}")):
        kit.check_delvto(delvto)


@pytest.mark.parametrize("delvto", ["0.001", "-1.001", "5"])
def test_cli_extract_refuses_a_delvto_before_any_run(delvto, tmp_path, monkeypatch, capsys):
    error = refused_before_any_run(extract_args(f"--delvto={delvto}"), tmp_path, monkeypatch, capsys)
    assert error == f"gable-bias extract: --delvto = {float(delvto)} V {DELVTO_RANGE}\n"


@pytest.mark.parametrize("delvto", ["0", "-1"])
def test_cli_extract_passes_a_delvto_at_the_ends(delvto, monkeypatch, capsys):
    stop = reached(monkeypatch, extract, "extract")
    assert cli.main(extract_args(f"--delvto={delvto}")) == 2
    assert capsys.readouterr().err == f"gable-bias extract: {stop}\n"
