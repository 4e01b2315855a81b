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


def schematic_values():
    return datasheet.read_values(CASES / "datasheet_schematic_values.csv", CORNERS)


def corner_table():
    lines = datasheet.corner_rows(limits(), CORNERS, ("lna", values(), ["lna_core"]),
                                  ("lna_schematic", schematic_values(), []))
    return {tuple(cell.strip(" `") for cell in line.split("|")[1:3]): [cell.strip() for cell in line.split("|")[3:-1]]
            for line in lines}


def test_corner_table_known_answer():
    table = corner_table()
    assert len(table) == 13
    assert table[("gain", "extracted, run lna")] == ["at least 12 dB", "12.50", "11.00 (missed)", "13.00"]
    assert table[("gain", "schematic, run lna_schematic")] == ["at least 12 dB", "12.60", "11.50 (missed)", "no figure"]
    assert table[("s11", "schematic, run lna_schematic")][1:3] == ["-7.80", "-6.90 (missed)"]
    assert table[("nf", "schematic, run lna_schematic")][1:3] == ["3.80", "4.60"]
    assert table[("nf_typical", "extracted, run lna")] == ["at most 4 dB, typical only", "4.50 (missed)", "–", "–"]
    assert table[("mismatch_yield", "extracted, run lna")][1:] == ["–", "20 of 40 (missed)", "–"]
    assert table[("mismatch_yield", "schematic, run lna_schematic")][1:] == ["–", "39 of 40", "–"]
    assert table[("model_gain", "model, run lna")][1:] == ["no figure"] * 3
    assert ("model_gain", "schematic, run lna_schematic") not in table
    assert table[("nf_stretch", "schematic, run lna_schematic")][:2] == ["at most 3.5 dB, typical only, stretch", "3.80 (missed)"]


@pytest.mark.parametrize("order", [1, -1])
def test_corner_cell_is_the_worst_of_its_conditions(order):
    own = [datasheet.Figure("gain", "typical", f"cload={load}", value, "dB", "schematic")
           for load, value in [("1p", 12.4), ("4p", 11.8), ("2p", 12.1)]][::order]
    line = datasheet.corner_line(row("gain"), CORNERS, own, "schematic, run lna_schematic")
    assert line.split("|")[4:7] == [" 11.80 (missed) ", " no figure ", " no figure "]
    own = [datasheet.Figure("s11", "slow", f"cload={load}", value, "dB", "schematic")
           for load, value in [("1p", -7.9), ("4p", -7.2)]][::order]
    assert datasheet.corner_line(row("s11"), CORNERS, own, "schematic").split("|")[5] == " -7.20 "


def test_schematic_run_with_an_extracted_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="--schematic"):
        datasheet.corner_rows(limits(), CORNERS, ("lna", values(), ["lna_core"]),
                              ("lna_schematic", schematic_values(), ["lna_core"]))


def schematic_run(folder, values_text):
    (folder / "spec" / "ac").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "lna_core.schematic.spice").write_text(".subckt lna_core\n.ends\n")
    if values_text is not None:
        (folder / "spec" / "values.csv").write_text(values_text)
    return folder


def test_schematic_run_reads(tmp_path):
    folder = schematic_run(tmp_path, (CASES / "datasheet_schematic_values.csv").read_text())
    benches, figures, extracted, schematic = datasheet.read_schematic_run(folder, "signoff/lna_core.toml", limits())
    assert (benches, extracted, schematic) == (["ac"], [], ["lna_core"])
    assert figures[1] == datasheet.Figure("gain", "slow", "", 11.5, "dB", "schematic")


@pytest.mark.parametrize("values_file, message", [
    (None, "values.csv is missing"),
    ("", "header None"),
    ("datasheet_schematic_values_garbled.csv", "4 fields, not 5"),
])
def test_missing_empty_or_garbled_schematic_values_fail(tmp_path, values_file, message):
    folder = schematic_run(tmp_path, (CASES / values_file).read_text() if values_file else values_file)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_schematic_run(folder, "signoff/lna_core.toml", limits())


def test_schematic_run_without_a_bench_fails(tmp_path):
    folder = schematic_run(tmp_path, (CASES / "datasheet_schematic_values.csv").read_text())
    with pytest.raises(datasheet.DatasheetError, match="no run of tran, noise, sparam, mc, iip3, supply, loop$"):
        datasheet.read_schematic_run(folder, "signoff/lna.toml", limits())


def test_corner_table_columns_follow_the_limits():
    runs = [("lna", "signoff/lna.toml", limits(), values(), report(), ["lna_core"], ["lna_bias"])]
    schematic = [("lna_schematic", "signoff/lna.toml", limits(), ["ac", "noise"], schematic_values(), [],
                  ["lna_core", "lna_bias"])]
    lines = datasheet.corners_block(runs, schematic, "commit 0000000")
    assert lines[2:4] == ["| Row | Source | Limit | typical | slow | fast |", "|---|---|---|---|---|---|"]
    assert "`signoff sim signoff/lna.toml ac noise --schematic` (run lna_schematic)" in lines[0]
    assert len(lines) == 4 + 13
