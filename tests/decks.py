import shutil
from pathlib import Path

from gable_bias import kit, spice

CASES = Path(__file__).with_name("cases")


def run(deck, folder, setup_lines, corner="tt"):
    """Run tests/cases/DECK in FOLDER with setup.spice (the kit's .lib and any extra lines); figures by name."""
    shutil.copy(CASES / deck, folder / deck)
    lines = [f".lib {kit.model_library()} {corner}", *setup_lines]
    (folder / "setup.spice").write_text("\n".join(lines) + "\n")
    return spice.figures(spice.batch(folder, deck, "run.log"))
