import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import sizings
from gable_bias import check, cli, netlist, xschem

DESIGN = "design/vth_extractor.toml"
CONFIG = Path("signoff/vth_extractor.toml")
WIDE = Path("tests/faults/m1_twice_wide.patch")
SWAPPED = Path("tests/faults/scm_swapped_whole.patch")

class PatchError(RuntimeError):
    pass


def patched(folder, patch):
    """xschem's netlist of a copy of xschem/sbcs.sch in FOLDER, patched by PATCH once a dry run of it has passed."""
    (folder / "xschem").mkdir(parents=True)
    shutil.copy("xschem/sbcs.sch", folder / "xschem")
    for extra in (["--dry-run"], []):
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", *extra, "-i", str(Path(patch).resolve())],
                              cwd=folder, capture_output=True, text=True, timeout=60)
        if done.returncode:
            raise PatchError(f"{patch} does not apply: {done.stdout}{done.stderr}")
    return xschem.netlist(folder / "xschem" / "sbcs.sch", folder / "cells" / "sbcs.spice")


def faults(config=CONFIG):
    return {entry["name"]: entry for entry in tomllib.loads(Path(config).read_text()).get("fault", [])}


# the planted faults

def test_m1_twice_wide_fails_the_check_at_tt_27(tmp_path, drawn, committed, figure):
    groups = netlist.read(patched(tmp_path, WIDE))
    assert groups["M1"].w == pytest.approx(2 * drawn["M1"].w, abs=1e-9)
    assert {name: group for name, group in groups.items() if name != "M1"} == \
        {name: group for name, group in drawn.items() if name != "M1"}

    row = check.point(groups, committed.k, committed.current, "tt", 27)
    failures = check.judge([row])
    figure("m1_twice_wide, VO - VTH by the UICM, tt 27 C", row.uicm_mv, "mV")
    figure("m1_twice_wide, VO - VTH by the ideal-sink runs, tt 27 C", row.ideal_sink_mv, "mV")
    figure("m1_twice_wide, loop current of the ideal-sink runs, tt 27 C", row.current_ideal_sink * 1e9, "nA")
    assert abs(row.uicm_mv) > check.LIMIT_MV and abs(row.ideal_sink_mv) > check.LIMIT_MV
    assert len(failures) == 2
    assert all(faults()["m1_twice_wide_check"]["says"] in line for line in failures)


def test_scm_swapped_whole_is_what_swapped_whole_gives(tmp_path, drawn):
    assert netlist.read(patched(tmp_path, SWAPPED)) == sizings.swapped_whole(drawn)


def test_scm_swapped_whole_refused_by_check_naming_r12_and_r34(tmp_path, capsys):
    path = patched(tmp_path, SWAPPED)
    assert cli.main(["check", DESIGN, "--netlist", str(path)]) == 2
    error = capsys.readouterr().err
    assert re.search(r"unstable: R12 = \d+\.\d+ <= R34 = \d+\.\d+ ", error)
    assert faults()["scm_swapped_whole"]["says"] in error


@pytest.mark.parametrize("edit", [lambda text: text.replace("-C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1_1_1 W=19.17",
                                                                   "-C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1_1_1 W=19.18"),
                                  lambda text: "no diff here\n"],
                         ids=["stale-hunk", "garbage"])
def test_patch_that_does_not_apply_fails(tmp_path, edit):
    broken = tmp_path / "broken.patch"
    broken.write_text(edit(WIDE.read_text()))
    with pytest.raises(PatchError, match="does not apply"):
        patched(tmp_path / "copy", broken)
