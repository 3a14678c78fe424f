"""Runs ngspice decks in their own folders and reads what they write."""
import contextlib
import hashlib
import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException

# hang guard only: a run past it is killed and fails
BOUND_S = 900
ERROR_MARKS = ("no convergence", "could not find a valid modelname", "unknown subckt", "unknown model")
TAIL_LINES = 5
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf(?:inity)?))\s*$", re.I)


class SimulationError(RuntimeError):
    pass


# every ngspice process still running, so an interrupt can end them all at once
RUNNING = set()
LOCK = threading.Lock()
STOPPED = threading.Event()


def workers():
    """One worker for each core this process may run on (its CPU affinity)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def stop():
    """End every running ngspice and refuse new ones; an interrupted command calls it."""
    STOPPED.set()
    with LOCK:
        for process in list(RUNNING):
            end(process)


def parallel(function, items, count=None):
    """function(item) for every item, count threads at a time, results in the order of items.

    Ctrl-C ends the running ngspice processes and drops the queued items before it is raised
    again, so the pool does not wait for runs nobody will read. Any other failure drops the
    queued items and lets the running ones finish.
    """
    items = list(items)
    count = min(count or workers(), len(items)) or 1
    if count == 1:
        return [function(item) for item in items]
    pool = ThreadPoolExecutor(count)
    try:
        futures = [pool.submit(function, item) for item in items]
        return [future.result() for future in futures]
    except KeyboardInterrupt:
        stop()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


class Progress:
    """One line a finished step: the command, the step, its count and the time since the start."""

    def __init__(self, command, total):
        self.command, self.total, self.done = command, total, 0
        self.start = time.monotonic()
        self.lock = threading.Lock()

    def step(self, text):
        with self.lock:
            self.done += 1
            print(f"{self.command}: {text}, step {self.done} of {self.total}, "
                  f"{time.monotonic() - self.start:.0f} s", flush=True)

    def note(self, text):
        with self.lock:
            print(f"{self.command}: {text}, {time.monotonic() - self.start:.0f} s", flush=True)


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
    with LOCK:
        if STOPPED.is_set():
            raise SimulationError(f"interrupted before ngspice started on {where}")
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True, errors="replace",
                                       start_new_session=True)
        except OSError as error:
            raise SimulationError(f"cannot start ngspice on {where}: {error}") from None
        RUNNING.add(process)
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
    finally:
        with LOCK:
            RUNNING.discard(process)
    if STOPPED.is_set():
        raise SimulationError(f"interrupted while ngspice ran on {where}")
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
    except BaseException:
        if not keep:
            remove(folder)
        raise
    return folder


def traces(raw_path, names):
    """Read named traces of the first plot of a binary raw file as numpy arrays."""
    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise SimulationError(f"no raw file at {raw_path}")
    try:
        raw = RawRead(str(raw_path), verbose=False)
        return {name: raw.get_trace(name).get_wave(0) for name in names}
    except (SpiceReadException, IndexError, KeyError, ValueError, RuntimeError, EOFError) as error:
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


def mobility_lines(instances, mulu0, tag=""):
    """Control lines that set each inner device's mulu0 and print its own and its new value.

    An instance reads mulu0 = 0 until the first analysis sets the model's default up, so these
    lines must follow an analysis.
    """
    lines = []
    for index, inner in enumerate(instances):
        probe = f"{inner}[mulu0]"
        own, done = f"mulu0_own{tag}_{index}", f"mulu0_set{tag}_{index}"
        lines += [f"let {own} = {probe}", f"alter {probe} = {mulu0:.6g}", f"let {done} = {probe}",
                  f"print {own} {done}"]
    return lines


def check_mobility(values, mulu0, names, tag=""):
    """Every device, in the order of mobility_lines, must start at mulu0 = 1 and read back the new value."""
    for index, name in enumerate(names):
        own, done = values.get(f"mulu0_own{tag}_{index}"), values.get(f"mulu0_set{tag}_{index}")
        if own is None or done is None:
            raise SimulationError(f"the run printed no mulu0 read-back for {name}")
        if abs(own - 1.0) > 1e-9 or abs(done - mulu0) > 1e-9:
            raise SimulationError(f"{name} reads back mulu0 {own:.12g} then {done:.12g}, not 1 then {mulu0:g}")


def held_lines(instances, parameter, tag):
    """Control lines that print each device's parameter again, after the analyses."""
    lines = []
    for index, inner in enumerate(instances):
        lines += [f"let {parameter}_held{tag}_{index} = {inner}[{parameter}]", f"print {parameter}_held{tag}_{index}"]
    return lines


def check_held(values, parameter, names, tag=""):
    """A stepped parameter must still read its set value once every analysis of a batch has run."""
    for index, name in enumerate(names):
        done, held = values.get(f"{parameter}_set{tag}_{index}"), values.get(f"{parameter}_held{tag}_{index}")
        if done is None or held is None:
            raise SimulationError(f"the run printed no {parameter} read-back after its analyses for {name}")
        if abs(held - done) > 1e-9:
            raise SimulationError(f"{name} reads {parameter} {held:.12g} after its analyses, set to {done:.12g}")


# caches
# A result depends on the batch it ran in at the level of the solver's tolerance, so the disk
# cache holds whole batches under a hash of their deck, and a command that builds the same
# batches reads back the same figures. Within one process a result is reused by its item.
MEMO = {}


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def remembered(cache, key):
    return MEMO.get((str(cache), key)) if cache else None


def remember(cache, key, value):
    if cache:
        MEMO[(str(cache), key)] = value


def batch_path(cache, kind, text):
    return Path(cache) / f"{kind}_{digest(text)}.npz" if cache else None


def write_arrays(path, arrays):
    """Arrays by name into PATH, under a temporary name first, so no half-written file is left."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".{os.getpid()}.{threading.get_ident()}.part.npz")
    try:
        np.savez(partial, **arrays)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def read_arrays(path, names):
    """The named arrays of a batch cache file; a missing or garbled file fails."""
    try:
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError) as error:
        raise SimulationError(f"{path} is not a readable batch cache ({error}); remove it to run again") from None
    missing = sorted(set(names) - set(arrays))
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing[:3])}; remove it to run again")
    return arrays


def batched(items, kind, cache, key, corner, deck, run, pack, unpack, progress=None):
    """The result of every item: reused within the process, else one batch a corner, read from the
    disk cache when the same deck ran before and run otherwise, the corners side by side.

    key(item) names an item, corner(item) its batch, deck(items, corner) the batch's deck text,
    run(items, corner) its results, and pack(results) and unpack(path, count) its cache file.
    """
    keys = {item: key(item) for item in items}
    found, missing = {}, {}
    for item in items:
        missing.setdefault(corner(item), [])
        known = remembered(cache, keys[item])
        if known is not None:
            found[item] = known
        elif item not in missing[corner(item)]:
            missing[corner(item)].append(item)

    def one(place):
        wanted = missing[place]
        if not wanted:
            text = f"{kind} at {place} known"
            results = []
        else:
            path = batch_path(cache, re.sub(r"\W+", "_", kind), deck(wanted, place))
            if path and path.is_file():
                results = unpack(path, len(wanted))
                text = f"{len(wanted)} {kind} at {place} from the cache"
            else:
                results = run(wanted, place)
                if path:
                    write_arrays(path, pack(results))
                text = f"{len(wanted)} {kind} at {place}"
        if progress:
            progress.step(text)
        return dict(zip(wanted, results))

    for part in parallel(one, list(missing)):
        for item, result in part.items():
            remember(cache, keys[item], result)
            found[item] = result
    return [found[item] for item in items]
