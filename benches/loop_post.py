"""Post step of a plain deck: the loop current of its .op runs against the tool's prediction."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellnet  # noqa: E402
from gable_bias import predict, spice  # noqa: E402

SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
PREFIX = "loop_"


def currents(log_text):
    """Every loop_<tag> figure (A) that the deck printed, the post step's own figures left out."""
    found = spice.figures(log_text)
    values = [value for name, value in found.items()
              if name.startswith(PREFIX) and name not in ("loop_current_na", "loop_current_ratio")]
    if not values:
        raise cellnet.BenchError("the deck printed no loop_<tag> current")
    return values


def measure(predictions=cellnet.PREDICTIONS):
    missing = [name for name in SETTINGS if not os.environ.get(name)]
    if missing:
        raise cellnet.BenchError(f"signoff set no {', '.join(missing)}")
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.is_file():
        raise cellnet.BenchError(f"no deck log at {log}")
    predicted = predict.lookup(predict.read(predictions), os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_TEMP"])
    return cellnet.loop_figures(currents(log.read_text()), float(predicted["i_cal_na"]) * 1e-9)


if __name__ == "__main__":
    cellnet.main(measure)
