import sys
import tomllib
from pathlib import Path

import pandas as pd
import pytest

import test_batching

from gable_bias import acm, kit, predict, sbcs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cellnet  # noqa: E402
import vo  # noqa: E402

PREDICTIONS = ROOT / "predictions" / "vth_extractor.csv"


def two_rows(first, second):
    frame = predict.read(PREDICTIONS)
    rows = frame[(frame["corner"] == "tt") & frame["temp"].isin([first, second])]
    return rows.set_index("temp").loc[[first, second]].reset_index()[frame.columns]


# ---- predict.read and predict.lookup ----

@pytest.mark.parametrize("first, second", [(27, 100), (100, 27)], ids=["27-first", "100-first"])
def test_lookup_takes_the_row_of_its_temperature_in_either_order(first, second):
    frame = two_rows(first, second)
    assert frame["vth"].nunique() == 2
    for temp in (27, 100):
        expected = frame[frame["temp"] == temp]["vth"].iloc[0]
        assert predict.lookup(frame, "tt", temp)["vth"] == expected


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_lookup_takes_the_row_of_its_corner_in_either_order(corner):
    frame = predict.read(PREDICTIONS)
    pair = frame[(frame["temp"] == 27) & frame["corner"].isin(["ss", "ff"])]
    for order in (pair, pair.iloc[::-1]):
        assert predict.lookup(order, corner, 27)["vth"] == pair[pair["corner"] == corner]["vth"].iloc[0]
    assert pair[pair["corner"] == "ss"]["vth"].iloc[0] != pair[pair["corner"] == "ff"]["vth"].iloc[0]


@pytest.mark.parametrize("corner, temp", [("nokit", 27), ("tt", 26), ("tt", 28)])
def test_lookup_of_a_missing_point_fails(corner, temp):
    with pytest.raises(KeyError, match="0 rows"):
        predict.lookup(predict.read(PREDICTIONS), corner, temp)


def test_lookup_of_a_doubled_point_fails():
    frame = two_rows(27, 27)
    with pytest.raises(KeyError, match="2 rows"):
        predict.lookup(frame, "tt", 27)


@pytest.mark.parametrize("value", ["nan", "", "inf", "abc"], ids=["nan", "empty", "inf", "text"])
@pytest.mark.parametrize("column", ["vth", "i_cal_na", "vth_dosed"])
def test_lookup_refuses_a_figure_that_is_not_a_number(tmp_path, column, value):
    frame = predict.read(PREDICTIONS)
    frame[column] = frame[column].astype(object)
    frame.loc[(frame["corner"] == "tt") & (frame["temp"] == 27), column] = value
    path = tmp_path / "predictions.csv"
    frame.to_csv(path, index=False)
    read = predict.read(path)
    with pytest.raises(ValueError, match=f"{column} = "):
        predict.lookup(read, "tt", 27)
    other = frame[(frame["corner"] == "ss") & (frame["temp"] == 27)][column].iloc[0]
    assert float(predict.lookup(read, "ss", 27)[column]) == float(other)


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no predictions"):
        predict.read(tmp_path / "absent.csv")


def test_read_of_a_file_short_of_a_column_fails(tmp_path):
    path = tmp_path / "short.csv"
    predict.read(PREDICTIONS).drop(columns=["vth_dosed"]).to_csv(path, index=False)
    with pytest.raises(ValueError, match="vth_dosed"):
        predict.read(path)


@pytest.mark.parametrize("text", ["", "corner,temp\n\"tt,27\n"], ids=["empty", "garbled"])
def test_read_of_an_empty_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        predict.read(path)


# ---- the vo bench: dead-loop guard on both loads, loop current without the load ----

def bench_environment(monkeypatch, tmp_path, netlist, corner="tt", temp=27):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit.model_library()} {corner}\n.temp {temp}\n")
    settings = {"NETLIST": netlist, "HEADER": header, "DIR": tmp_path / "runs", "CORNER": corner,
                "PROCESS": corner, "VDD": "3.3", "TEMP": str(temp), "SEED": "1"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


@pytest.mark.parametrize("dead_load", ["sink", "source"])
def test_vo_bench_reports_the_starved_loop_of_either_load(monkeypatch, tmp_path, dead_load):
    bench_environment(monkeypatch, tmp_path, ROOT / "cells" / "sbcs.spice")
    predicted = predict.lookup(predict.read(PREDICTIONS), "tt", 27)

    def fake(signoff, state, supply, load, sensors, stacks, powerup):
        share = 0.49 if (load == dead_load and state == "dosed") else 0.93
        vth = predicted["vth_dosed" if state == "dosed" else "vth"]
        found = {"vo_static": vth, "vo_powerup": vth, "vx_vr_static": 0.0,
                 "loop_static": share * predicted["i_cal_na"] * 1e-9}
        found.update({f"{kind}_{item.instance}": 1.0 if kind == "vds" else 0.5
                      for items in stacks.values() for item in items for kind in ("vds", "vdsat")})
        return found

    monkeypatch.setattr(vo, "simulate", fake)
    measured = vo.measure()
    assert measured["loop_current_ratio"] == pytest.approx(0.49)
    assert measured["vo_error_mv"] == pytest.approx(0.0)


# benches of a cell without the loop
LOOPLESS = {"clock"}


def test_every_bench_has_a_loop_row_at_half_the_prediction():
    config = tomllib.loads((ROOT / "signoff" / "vth_extractor.toml").read_text())
    rows = {row["figure"]: row for row in config["spec"]}
    assert LOOPLESS <= {bench["name"] for bench in config["bench"]}
    for bench in config["bench"]:
        if bench["name"] in LOOPLESS:
            assert bench.get("cell") not in ("sbcs", "vth_extractor"), bench["name"]
            continue
        row = rows.get(f"{bench['name']}.loop_current_ratio")
        assert row is not None, bench["name"]
        assert row["min"] == 0.5 and "max" not in row and not row.get("stretch", False)


M5_UNITS = [f"@m.xdut.xm5_1_{unit}.msky130_fd_pr__pfet_01v8[id]" for unit in range(1, 10)]


@pytest.fixture(scope="module")
def loaded_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loads")
    header = folder / "header.spice"
    header.write_text(f".lib {kit.model_library()} tt\n.temp 27\n")
    found = {}
    for load in ("sink", "source"):
        control = cellnet.op_lines("static", load) + [
            "let nws_over_11 = i(vnws) / 11", f"let m5_current = abs({' + '.join(M5_UNITS)})",
            "print nws_over_11 m5_current"]
        text = cellnet.deck(f"loop current, 1 nA {load}", header, ROOT / "cells" / "sbcs.spice", 3.3, load,
                            control)
        found[load] = cellnet.run(text, folder / load, ["loop_static", "nws_over_11", "m5_current"])
    return found


@pytest.mark.parametrize("load", ["sink", "source"])
def test_loop_current_leaves_the_load_out(loaded_runs, load, figure):
    found = loaded_runs[load]
    figure(f"loop current / M5 current - 1, 1 nA {load}", (found["loop_static"] / found["m5_current"] - 1) * 100, "%")
    figure(f"NWS current / 11 / M5 current - 1, 1 nA {load}", (found["nws_over_11"] / found["m5_current"] - 1) * 100, "%")
    assert found["nws_over_11"] - found["loop_static"] == pytest.approx(cellnet.LOADS[load] / 11, rel=1e-6)
    # the load is 0.18% of 11*I at 50 nA: a wrong sign would put the figure 0.36% off M5's current
    assert found["loop_static"] == pytest.approx(found["m5_current"], rel=0.0015)


# ---- hand values of the UICM columns (the file holds six significant figures) ----

@pytest.fixture(scope="module")
def table():
    return predict.read(PREDICTIONS)


def test_uicm_levels_follow_eq_9_with_the_drawn_sizes(table, drawn, committed):
    n_ratio, j_ratio, k_ratio = sbcs.loop_ratios(drawn)
    s1, s2 = drawn["M1"].aspect, drawn["M2"].aspect
    s3, s4 = drawn["M3"].aspect / committed.k, drawn["M4"].aspect / committed.k
    alpha12 = 1 + (s2 / s1) * (n_ratio + 1) / n_ratio
    alpha34 = 1 + (s4 / s3) * (j_ratio + k_ratio) / j_ratio
    for _, row in table.iterrows():
        assert row["if1"] == pytest.approx(alpha12 * row["if2"], rel=1e-4)
        assert row["if3"] == pytest.approx(alpha34 * row["if4"], rel=1e-4)
        assert row["if2"] == pytest.approx(n_ratio * row["i_uicm_na"] * 1e-9 / (row["ish"] * s2), rel=1e-4)


def test_vo_columns_against_the_hand_formula(table):
    for _, row in table.iterrows():
        phi_t = acm.thermal_voltage(row["temp"])
        assert row["vo_uicm"] == pytest.approx(row["vth"] + row["n"] * phi_t * float(acm.F(row["if1"])), abs=1e-5)
        assert row["vo_cal_error_mv"] == pytest.approx((row["vo_cal"] - row["vth"]) * 1e3, abs=0.015)
        assert row["vo_cal_dosed_error_mv"] == pytest.approx((row["vo_cal_dosed"] - row["vth_dosed"]) * 1e3, abs=0.015)
        assert row["vth_dosed"] - row["vth"] == pytest.approx(-predict.DOSE_V, abs=0.02)


def test_predict_point_reproduces_the_committed_row(table, committed):
    # one point batched alone lands within the solver's tolerance of the table's batch of three
    rebuilt = predict.point(committed.groups, committed.k, committed.current, "tt", 27, switch=committed.modes["SN"])
    row = table[(table["corner"] == "tt") & (table["temp"] == 27)].reset_index(drop=True)
    lines = test_batching.departures(pd.DataFrame([rebuilt], columns=predict.COLUMNS), row)
    assert not lines, "\n".join(lines)
