"""Runs ngspice decks in their own folders and reads what they write."""
import contextlib
import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
from pathlib import Path

from spicelib import RawRead, SpiceReadException

# hang guard only: a run past it is killed and fails
BOUND_S = 900
ERROR_MARKS = ("no convergence", "could not find a valid modelname", "unknown subckt", "unknown model")
TAIL_LINES = 5
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf(?:inity)?))\s*$", re.I)


class SimulationError(RuntimeError):
    pass


def tail(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    return " | ".join(lines[-TAIL_LINES:]) or "(empty)"


def error_lines(log):
    bad = []
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith(("error", "fatal")) or any(mark in text for mark in ERROR_MARKS):
            bad.append(line.strip())
    return bad


def end(process):
    with contextlib.suppress(ProcessLookupError):
        os.killpg(process.pid, signal.SIGKILL)


def batch(folder, deck_name, log_name, bound=BOUND_S):
    """Run ngspice -b on FOLDER/DECK_NAME, keep stdout and stderr in FOLDER/LOG_NAME and return them."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    where = folder / deck_name

    # own process group, so a time-out also ends whatever ngspice started
    try:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, errors="replace", start_new_session=True)
    except OSError as error:
        raise SimulationError(f"cannot start ngspice on {where}: {error}") from None
    try:
        stdout, stderr = process.communicate(timeout=bound)
    except subprocess.TimeoutExpired:
        end(process)
        stdout, stderr = process.communicate()
        (folder / log_name).write_text(stdout + stderr)
        raise SimulationError(f"ngspice ran past {bound:g} s on {where} and was killed; "
                              f"log ends: {tail(stdout + stderr)}") from None
    except BaseException:
        # a terminal's Ctrl-C does not reach the group, so end it here
        end(process)
        raise
    log = stdout + stderr
    (folder / log_name).write_text(log)

    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with status {process.returncode} on {where}; log ends: {tail(log)}")
    bad = error_lines(log)
    if bad:
        raise SimulationError(f"ngspice reported errors on {where}: {' | '.join(bad[:3])}")
    return log


def figures(log):
    """Values of the 'name = value' lines of a log by lower-case name; NaN or inf fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SimulationError(f"the run printed {match.group(1)} = {match.group(2)}, not a finite number")
            found[match.group(1).lower()] = value
    return found


def run(deck, name="deck", keep=None, bound=BOUND_S):
    """Run a deck with ngspice -b in a fresh folder (or KEEP) and return the folder.

    The deck must quit on its own. A failed run removes its fresh folder and puts the
    end of its log in the error message.
    """
    folder = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="gable-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        batch(folder, f"{name}.sp", f"{name}.out", bound)
    except SimulationError as error:
        if keep:
            raise
        remove(folder)
        raise SimulationError(f"{error} (run folder removed)") from None
    return folder


def traces(raw_path, names):
    """Read named traces of the first plot of a binary raw file as numpy arrays."""
    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise SimulationError(f"no raw file at {raw_path}")
    try:
        raw = RawRead(str(raw_path), verbose=False)
        return {name: raw.get_trace(name).get_wave(0) for name in names}
    except (SpiceReadException, IndexError, ValueError, RuntimeError) as error:
        reason = " ".join(str(error).split())
        raise SimulationError(f"cannot read {', '.join(names)} from {raw_path}: {reason}") from None


def remove(folder):
    shutil.rmtree(folder, ignore_errors=True)


def dose_lines(instances, delvto, tag=""):
    """Control lines that add delvto to each inner device's present value and print both for the read-back."""
    lines = ["set numdgt=12"]
    for index, inner in enumerate(instances):
        probe = f"{inner}[delvto]"
        own, done = f"delvto_own{tag}_{index}", f"delvto_set{tag}_{index}"
        lines += [f"let {own} = {probe}", f"alter {probe} = {own} + ({delvto:.6g})",
                  f"let {done} = {probe}", f"print {own} {done}"]
    return lines


def dose_figures(count, tag=""):
    return [f"delvto_{kind}{tag}_{index}" for index in range(count) for kind in ("own", "set")]


def check_dose(values, delvto, names, tag=""):
    """Every device, in the order of dose_lines, must read back its value before the step plus delvto."""
    for index, name in enumerate(names):
        own, done = values.get(f"delvto_own{tag}_{index}"), values.get(f"delvto_set{tag}_{index}")
        if own is None or done is None:
            raise SimulationError(f"the run printed no delvto read-back for {name}")
        if abs(done - own - delvto) > 1e-9:
            raise SimulationError(f"{name} reads back delvto {done:.12g} V, expected {own:.12g} + ({delvto:g}) V")


def mobility_lines(instances, mulu0):
    """Control lines that set each inner device's mulu0 and print its own and its new value.

    An instance reads mulu0 = 0 until the first analysis sets the model's default up, so these
    lines must follow an analysis.
    """
    lines = []
    for index, inner in enumerate(instances):
        probe = f"{inner}[mulu0]"
        lines += [f"let mulu0_own_{index} = {probe}", f"alter {probe} = {mulu0:.6g}",
                  f"let mulu0_set_{index} = {probe}", f"print mulu0_own_{index} mulu0_set_{index}"]
    return lines


def check_mobility(values, mulu0, names):
    """Every device, in the order of mobility_lines, must start at mulu0 = 1 and read back the new value."""
    for index, name in enumerate(names):
        own, done = values.get(f"mulu0_own_{index}"), values.get(f"mulu0_set_{index}")
        if own is None or done is None:
            raise SimulationError(f"the run printed no mulu0 read-back for {name}")
        if abs(own - 1.0) > 1e-9 or abs(done - mulu0) > 1e-9:
            raise SimulationError(f"{name} reads back mulu0 {own:.12g} then {done:.12g}, not 1 then {mulu0:g}")
