"""Post step of the vo bench: VO against the tool's VTH, and the dead-loop guard."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gable_bias import predict  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
PREDICTIONS = Path("predictions/vth_extractor.csv")


def figures(log_text):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def judge(found, predicted):
    """vo_error_mv and the loop-current ratio; raises where the loop is dead or a figure is missing."""
    for name in ("vo_sink_v", "vo_source_v", "loop_current_na"):
        if name not in found:
            raise ValueError(f"the run printed no {name}")
    ratio = found["loop_current_na"] / predicted["i_cal_na"]
    if not ratio >= 0.5:
        raise ValueError(f"loop current {found['loop_current_na']:.3g} nA is below half the predicted "
                         f"{predicted['i_cal_na']:.3g} nA: the loop is dead or starved")
    error = max(abs(found["vo_sink_v"] - predicted["vth"]), abs(found["vo_source_v"] - predicted["vth"]))
    return error * 1e3, ratio


def main():
    corner, temp = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_TEMP"]
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    predicted = predict.lookup(predict.read(PREDICTIONS), corner, temp)
    error_mv, ratio = judge(figures(log.read_text()), predicted)
    print(f"vth_tool_v = {predicted['vth']:.6g}")
    print(f"loop_current_ratio = {ratio:.4g}")
    print(f"vo_error_mv = {error_mv:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, FileNotFoundError) as error:
        print(f"vo post: {error}", file=sys.stderr)
        sys.exit(1)
