"""Rewrites the planted sbcs drawings of tests/cases/drawings from xschem/sbcs.sch, one planted change each:

    .venv/bin/python tests/plant_drawings.py

Each plant is a deliberate test bug that tests/test_drawings.py must catch.
"""
from pathlib import Path

SOURCE = Path("xschem/sbcs.sch")
CASES = Path("tests/cases/drawings")
PLANTS = {
    "one_width": [("{name=M5_1_4 W=23.62 L=2.58", "{name=M5_1_4 W=24.62 L=2.58")],
    "two_nets_swapped": [("{name=l_M7_1_1_g sig_type=std_logic lab=Y6}", "{name=l_M7_1_1_g sig_type=std_logic lab=N7}"),
                         ("{name=l_M7_1_1_d sig_type=std_logic lab=N7}", "{name=l_M7_1_1_d sig_type=std_logic lab=Y6}")],
    "open_gate": [("{name=l_MC5_1_1_g sig_type=std_logic lab=Y5}", "{name=l_MC5_1_1_g sig_type=std_logic lab=Y7}")],
}


def main():
    source = SOURCE.read_text()
    for case, changes in PLANTS.items():
        text = source
        for old, new in changes:
            if text.count(old) != 1:
                raise SystemExit(f"{SOURCE} holds {text.count(old)} copies of {old!r}, not one")
            text = text.replace(old, new)
        (CASES / case / "sbcs.sch").write_text(text)


if __name__ == "__main__":
    main()
