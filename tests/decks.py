import os
import shutil
import tempfile
from pathlib import Path

from gable_bias import kit, spice

CASES = Path(__file__).with_name("cases")


def run(deck, folder, setup_lines, corner="tt"):
    """Run tests/cases/DECK in FOLDER with setup.spice (the kit's .lib and any extra lines); figures by name."""
    shutil.copy(CASES / deck, folder / deck)
    lines = [f".lib {kit.model_library()} {corner}", *setup_lines]
    (folder / "setup.spice").write_text("\n".join(lines) + "\n")
    return spice.figures(spice.batch(folder, deck, "run.log"))


def stub_ngspice(folder, monkeypatch, script=None):
    """Put a shell script named ngspice first on PATH, or with no script leave no ngspice on PATH."""
    folder.mkdir()
    if script is None:
        monkeypatch.setenv("PATH", str(folder))
        return
    stub = folder / "ngspice"
    stub.write_text("#!/bin/sh\n" + script)
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def tool_folders():
    """Names under the folder where spice.run makes its fresh run folders."""
    return set(os.listdir(tempfile.gettempdir()))


def bench_lines(path):
    """A netlisted testbench deck without the cells' .subckt copies, which signoff drops before a run."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            lines.append(line)
    return lines
