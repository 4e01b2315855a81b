import json
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
CORNERS = ["typical", "slow", "fast"]


def limits():
    return datasheet.read_limits(CASES / "datasheet_limits.toml")


def row(name):
    return next(row for row in limits()["spec"] if row["name"] == name)


def values():
    return datasheet.read_values(CASES / "datasheet_values.csv", CORNERS)


def report():
    return json.loads((CASES / "datasheet_report.json").read_text())


def test_values_known_answer():
    figures = values()
    assert len(figures) == 12
    assert figures[1] == datasheet.Figure("gain", "slow", "", 11.0, "dB", "schematic")
    yield_figure = figures[10]
    assert (yield_figure.corner, yield_figure.value) == ("slow", 0.5)
    assert yield_figure.conditions == "nf_limit_db=5.3 s11_limit_db=-7, mean of 40 samples"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_least(order):
    own = [figure for figure in values() if figure.row == "gain"][::order]
    assert datasheet.worst(row("gain"), own)[1:4] == ("slow", "", 11.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_greatest(order):
    own = [figure for figure in values() if figure.row == "s11"][::order]
    assert datasheet.worst(row("s11"), own).value == -7.4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_two_sided_row_is_nearest_its_bound(order):
    bound = {"name": "window", "min": 0.0, "max": 1.0}
    own = [datasheet.Figure("window", corner, "", value, "", "") for corner, value in
           [("typical", 0.5), ("slow", 0.9), ("fast", 0.2)]][::order]
    assert datasheet.worst(bound, own).corner == "slow"


def test_bounds_at_a_corner():
    assert datasheet.bounds_at(limits(), "noise.nf_max_db", "typical") == {"max": 4.0}
    assert datasheet.bounds_at(limits(), "noise.nf_max_db", "slow") == {"max": 5.0}
    assert datasheet.marked(4.5, {"max": 4.0}) == "4.50 (missed)"
    assert datasheet.marked(-7.62, {"max": -7}) == "-7.62"


def test_electrical_rows():
    lines = datasheet.electrical_rows("lna", limits(), values(), report(), ["lna_core"])
    by_row = {line.split("|")[1].strip(" `"): [cell.strip() for cell in line.split("|")[2:-1]] for line in lines}
    assert by_row["gain"][1:5] == ["at least 12", "12.50", "11.00 at slow", "missed at slow"]
    assert by_row["s11"][2:5] == ["-7.60", "-7.40 at slow", "met"]
    assert by_row["nf"][2:4] == ["4.50", "5.50 at slow"]
    assert by_row["nf_typical"][1:5] == ["at most 4, typical only", "4.50", "4.50 at typical", "missed"]
    assert by_row["mismatch_yield"][1:4] == ["at least 0.95 (38 of 40), slow only", "not run (slow only)", "20 of 40 at slow"]
    assert by_row["model_gain"][2:6] == ["not run", "not run", "not run (there is no [[bench]] named model yet)", "model, run lna"]
    assert by_row["nf_stretch"][4] == "missed (stretch)"
    assert by_row["gain"][5] == "extracted, run lna"


def test_electrical_rows_against_another_worst_fail():
    wrong = report()
    wrong["figures"]["spec.s11"] = -7.6
    with pytest.raises(datasheet.DatasheetError, match="worst of row s11"):
        datasheet.electrical_rows("lna", limits(), values(), wrong, ["lna_core"])


def test_electrical_rows_against_another_verdict_fail():
    wrong = report()
    wrong["checks"]["spec"]["items"][1]["status"] = "fail"
    with pytest.raises(datasheet.DatasheetError, match="row s11 is met"):
        datasheet.electrical_rows("lna", limits(), values(), wrong, ["lna_core"])


def test_missing_values_fail():
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(CASES / "datasheet_no_such_values.csv", CORNERS)


def test_garbled_values_fail():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv", CORNERS)


def test_unknown_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        datasheet.read_values(CASES / "datasheet_values.csv", ["typical", "fast"])


def test_compression_known_answer():
    curves = datasheet.read_compression(CASES / "datasheet_compression.csv")
    assert sorted(curves) == [("model", "slow"), ("model", "typical"), ("transistors", "slow"), ("transistors", "typical")]
    assert [point[0] for point in curves[("model", "typical")]] == [-30, -20, -10, 0]
    assert curves[("model", "typical")][2] == (-10, 1.6, 11.6)


def test_compression_missing_and_garbled_fail():
    with pytest.raises(datasheet.DatasheetError, match="make model-records"):
        datasheet.read_compression(CASES / "datasheet_no_such_compression.csv")
    with pytest.raises(datasheet.DatasheetError, match="not numbers"):
        datasheet.read_compression(CASES / "datasheet_compression_garbled.csv")


def test_blocks_are_replaced_and_prose_kept():
    text = "Prose.\n\n<!-- generated by tools/datasheet.py: power -->\nold\n<!-- end -->\n\nMore prose.\n"
    new = datasheet.replace_blocks(text, {"power": ["new"]}, "case")
    assert new == "Prose.\n\n<!-- generated by tools/datasheet.py: power -->\nnew\n\n<!-- end -->\n\nMore prose.\n"
    with pytest.raises(datasheet.DatasheetError, match="no <!-- end -->"):
        datasheet.replace_blocks(text.replace("<!-- end -->", ""), {"power": ["new"]}, "case")
    with pytest.raises(datasheet.DatasheetError, match="no generator"):
        datasheet.replace_blocks(text, {}, "case")


def test_generator_without_runs_fails(tmp_path):
    result = subprocess.run([sys.executable, str(CASES.parent.parent / "tools" / "datasheet.py"), "--runs", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "tree.txt is missing" in result.stderr


def test_a_missed_figure_is_not_rounded_onto_its_bound():
    assert datasheet.shown(11.999185781, {"min": 12}) == "11.999"
    assert datasheet.shown(-6.9996, {"max": -7}) == "-6.9996"
    assert datasheet.shown(-7.0004, {"max": -7}) == "-7.00"
    assert datasheet.shown(-7.0004, {"min": -7}) == "-7.0004"
    assert datasheet.marked(4.0004, {"max": 4.0}) == "4.0004 (missed)"
