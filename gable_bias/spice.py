"""Runs ngspice decks in their own folders and reads what they write."""
import shutil
import subprocess
import tempfile
from pathlib import Path

from spicelib import RawRead


class SimulationError(RuntimeError):
    pass


def run(deck, name="deck", keep=None):
    """Run a deck with ngspice -b in a fresh folder; return the folder.

    The deck must quit on its own; any 'error' line in the log fails the run.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="gable-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "no convergence" in line.lower()
           or "could not find a valid modelname" in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder}: {bad[:3] or log[-400:]}")
    return folder


def traces(raw_path, names):
    """Read named traces of the first plot of a binary raw file as numpy arrays."""
    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise SimulationError(f"no raw file at {raw_path}")
    raw = RawRead(str(raw_path), verbose=False)
    out = {}
    for name in names:
        out[name] = raw.get_trace(name).get_wave(0)
    return out


def remove(folder):
    """Drop a finished run's folder; a failed run's folder stays for its log."""
    shutil.rmtree(folder, ignore_errors=True)
