import inspect
import sys
import time
from pathlib import Path

import pytest

import decks
from gable_bias import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cellnet  # noqa: E402

DIVIDER = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
BOUND_S = 2
# the hang outlasts the bound many times over, so only a killed process group returns in time
STUBS = {
    "exits-1": 'echo "stub ngspice gave up"\nexit 1\n',
    "error-line": 'echo "Error: no such vector"\nexit 0\n',
    "hangs": "echo started\nsleep 30\n",
}
MESSAGES = {
    "exits-1": r"exited with status 1 .*log ends: stub ngspice gave up",
    "error-line": r"reported errors .*: Error: no such vector",
    "hangs": r"ran past 2 s .* and was killed; log ends: started",
    "absent": r"ngspice is not on PATH",
}


def use_stub(tmp_path, monkeypatch, case, script=None):
    decks.stub_ngspice(tmp_path / "bin", monkeypatch, None if case == "absent" else script or STUBS[case])


# failures of spice.run and of the bench runner

@pytest.mark.parametrize("case", MESSAGES)
def test_spice_run_fails_and_removes_its_folder(case, tmp_path, monkeypatch):
    use_stub(tmp_path, monkeypatch, case)
    before = decks.tool_folders()
    start = time.monotonic()
    with pytest.raises(spice.SimulationError, match=MESSAGES[case]):
        spice.run(DIVIDER, "divider", bound=BOUND_S)
    assert time.monotonic() - start < BOUND_S + 5
    assert decks.tool_folders() == before


@pytest.mark.parametrize("case", MESSAGES)
def test_bench_run_fails(case, tmp_path, monkeypatch):
    use_stub(tmp_path, monkeypatch, case)
    start = time.monotonic()
    with pytest.raises(cellnet.BenchError, match=MESSAGES[case]):
        cellnet.run(DIVIDER, tmp_path / "run", ["half"], bound=BOUND_S)
    assert time.monotonic() - start < BOUND_S + 5
    assert (tmp_path / "run" / "run.log").is_file() == (case != "absent")


def test_test_deck_run_fails(tmp_path, monkeypatch):
    use_stub(tmp_path, monkeypatch, "error-line")
    with pytest.raises(spice.SimulationError, match=MESSAGES["error-line"]):
        decks.run("diode_sign.sp", tmp_path, [])


def test_failed_run_in_a_given_folder_keeps_it(tmp_path, monkeypatch):
    use_stub(tmp_path, monkeypatch, "exits-1")
    with pytest.raises(spice.SimulationError, match=MESSAGES["exits-1"]):
        spice.run(DIVIDER, "divider", keep=tmp_path / "kept")
    assert "stub ngspice gave up" in (tmp_path / "kept" / "divider.out").read_text()


def test_runs_are_bounded_by_default():
    assert spice.BOUND_S == 900
    for runner in (spice.batch, spice.run, cellnet.run):
        assert inspect.signature(runner).parameters["bound"].default == spice.BOUND_S


# error lines of the log

@pytest.mark.parametrize("line", [
    "Error: no such vector",
    "error on line 3",
    "Fatal: cannot allocate the matrix",
    "doAnalyses: no convergence in op",
    "Warning: could not find a valid modelname",
    "Unknown subckt: xdut vdd vss sbcs",
    "Unknown model type nfet_bad",
])
@pytest.mark.parametrize("stream", ["stdout", "stderr"])
def test_error_line_fails_the_run(line, stream, tmp_path, monkeypatch):
    redirect = " >&2" if stream == "stderr" else ""
    use_stub(tmp_path, monkeypatch, "error-line", f'echo "half = 0.5"\necho "{line}"{redirect}\nexit 0\n')
    with pytest.raises(spice.SimulationError, match="reported errors"):
        spice.batch(tmp_path, "deck.sp", "run.log", BOUND_S)


def test_log_without_an_error_line_passes(tmp_path, monkeypatch):
    script = ('echo "Note: No compatibility mode selected!"\n'
              'echo "Warning: vd: no DC value, transient time 0 value used"\n'
              'echo "half = 5.000000e-01"\n')
    use_stub(tmp_path, monkeypatch, "clean", script)
    assert spice.figures(spice.batch(tmp_path, "deck.sp", "run.log", BOUND_S)) == {"half": 0.5}


# figures

def test_figures_by_lower_case_name():
    log = "Circuit: divider\nhalf = 5.000000e-01\n  Vo_Static = -1.2e+00  \nloop_static = .25\nvo = 1.2 V\n"
    assert spice.figures(log) == {"half": 0.5, "vo_static": -1.2, "loop_static": 0.25}


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf", "-inf", "Infinity", "1e999"])
def test_figure_that_is_not_finite_is_refused(value):
    with pytest.raises(spice.SimulationError, match=f"printed half = {value}, not a finite number"):
        spice.figures(f"quarter = 0.25\nhalf = {value}\n")


def test_bench_run_refuses_a_figure_that_is_not_finite(tmp_path, monkeypatch):
    use_stub(tmp_path, monkeypatch, "nan", 'echo "half = nan"\n')
    with pytest.raises(cellnet.BenchError, match="half = nan, not a finite number"):
        cellnet.run(DIVIDER, tmp_path / "run", ["half"], bound=BOUND_S)
