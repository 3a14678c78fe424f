import re
import shutil
import subprocess
from pathlib import Path

from gable_bias import kit

CASES = Path(__file__).with_name("cases")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(deck, folder, setup_lines, corner="tt"):
    """Run tests/cases/DECK in FOLDER with setup.spice (the kit's .lib and any extra lines); figures by name."""
    shutil.copy(CASES / deck, folder / deck)
    lines = [f".lib {kit.model_library()} {corner}", *setup_lines]
    (folder / "setup.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    assert result.returncode == 0 and not errors, errors[:3] or log[-2000:]
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
