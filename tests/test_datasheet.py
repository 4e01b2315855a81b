import pathlib
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
CORNERS = ["typical", "slow", "fast"]
ABOUT = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def limits():
    return datasheet.read_limits(CASES / "datasheet_limits.toml")


def row(name):
    return next(row for row in limits()["spec"] if row["name"] == name)


def make_run(folder, corner, verdicts, values="datasheet_values.csv", bench="ac", schematic=True):
    """A run folder as signoff sim leaves it, with the verdict of each row named."""
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "netlists" / ("lna_core.schematic.spice" if schematic else "lna_core.spice")).write_text("* core\n")
    (folder / "netlists" / "lna_bias.schematic.spice").write_text("* bias\n")
    if values:
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    lines = [f"| {row(name).get('about', name)} | limit | 0 | dB | {corner} | 0 | 0 | {status} |"
             for name, status in verdicts.items()]
    (folder / "spec" / "table.md").write_text(ABOUT + "\n".join(lines) + "\n")
    command = f"signoff sim signoff/lna.toml {bench} --corner {corner}" + " --schematic" * schematic
    return datasheet.Run(command, "signoff/lna.toml", [bench], corner, schematic, folder)


# run list

def test_run_list_known_answer():
    runs = datasheet.read_runs(CASES / "datasheet_runs.txt")
    assert [run.command for run in runs] == [
        "signoff sim signoff/lna.toml ac --corner slow",
        "signoff sim signoff/lna.toml ac noise --corner slow --schematic",
        "signoff sim tools/datasheet.toml pad --corner slow --at cpad_ff=0,50,100"]
    assert runs[1].benches == ["ac", "noise"] and runs[1].schematic and not runs[0].schematic
    assert runs[0].folder == datasheet.ROOT / "build/tests/no_runs/lna/ac/slow"
    drawn, schematic = datasheet.groups(runs, "signoff/lna.toml", "ac")
    assert (drawn, schematic) == ([runs[0]], [runs[1]])
    assert datasheet.groups(runs, "signoff/lna.toml", "noise") == [[runs[1]]]
    assert datasheet.command_text(schematic) == "`signoff sim signoff/lna.toml ac noise --corner CORNER --schematic`"


def test_garbled_or_missing_run_list_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is not `signoff sim"):
        datasheet.read_runs(CASES / "datasheet_runs_garbled.txt")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_runs(tmp_path / "commands.txt")
    runs = datasheet.read_runs(CASES / "datasheet_runs.txt")
    with pytest.raises(datasheet.DatasheetError, match="no run of signoff/lna.toml sparam"):
        datasheet.groups(runs, "signoff/lna.toml", "sparam")
    with pytest.raises(datasheet.DatasheetError, match="0 runs like .* at typical"):
        datasheet.at(datasheet.groups(runs, "signoff/lna.toml", "ac")[0], "typical")
    with pytest.raises(datasheet.DatasheetError, match="build/tests/no_runs/lna/ac/slow is missing"):
        datasheet.at(datasheet.groups(runs, "signoff/lna.toml", "ac")[0], "slow")


def test_source_from_the_netlists(tmp_path):
    schematic = make_run(tmp_path / "a", "slow", {})
    extracted = make_run(tmp_path / "b", "slow", {}, schematic=False)
    assert datasheet.source([schematic]) == "schematic"
    assert datasheet.source([extracted]) == "extracted"
    shutil.rmtree(extracted.folder / "netlists")
    with pytest.raises(datasheet.DatasheetError, match="holds no netlists"):
        datasheet.source([extracted])


# rows

def test_figure_known_answer(tmp_path):
    run = make_run(tmp_path, "slow", {"gain": "missed on the schematic", "s11": "met on the schematic",
                                      "nf": "missed on the schematic", "mismatch_yield": "met on the schematic"})
    assert datasheet.figure(row("gain"), run) == "11.00 (missed)"
    assert datasheet.figure(row("s11"), run) == "-7.40"
    assert datasheet.figure(row("nf"), run) == "5.50 (missed)"
    assert datasheet.figure(row("mismatch_yield"), run) == "20 of 40"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_several_figures_at_a_corner(tmp_path, order):
    lines = [("gain", "slow cload=1p", "12.4"), ("gain", "slow cload=4p", "11.8"), ("s11", "slow cload=1p", "-7.9"),
             ("s11", "slow cload=4p", "-7.2")][::order]
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" +
                                         "".join(f"{name},{where},{value},dB,schematic\n" for name, where, value in lines))
    run = make_run(tmp_path / "run", "slow", {"gain": "missed", "s11": "met"}, values=None)
    shutil.copy(tmp_path / "values.csv", run.folder / "spec" / "values.csv")
    assert datasheet.figure(row("gain"), run) == "11.80 (missed)"
    assert datasheet.figure(row("s11"), run) == "-7.20"


def test_missing_or_garbled_figures_fail(tmp_path):
    run = make_run(tmp_path / "a", "slow", {"gain": "met"}, values="datasheet_values_garbled.csv")
    with pytest.raises(datasheet.DatasheetError, match="does not read"):
        datasheet.figure(row("gain"), run)
    run = make_run(tmp_path / "b", "slow", {"gain": "met"}, values=None)
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.figure(row("gain"), run)
    run = make_run(tmp_path / "c", "slow", {"s11": "met"})
    with pytest.raises(datasheet.DatasheetError, match="no verdict on gain"):
        datasheet.figure(row("gain"), run)
    run = make_run(tmp_path / "d", "slow_cold", {"gain": "met"})
    with pytest.raises(datasheet.DatasheetError, match="no figure of gain at slow_cold"):
        datasheet.figure(row("gain"), run)


def test_limit_text():
    assert datasheet.limit_text(row("gain")) == "at least 12 dB"
    assert datasheet.limit_text(row("nf_typical")) == "at most 4 dB, typical only"
    assert datasheet.limit_text(row("mismatch_yield")) == "at least 0.95 (38 of 40), slow only"
    assert datasheet.limit_text(row("nf_stretch")) == "at most 3.5 dB (stretch), typical only"


def test_corner_table_known_answer(tmp_path):
    own = dict(limits(), spec=[row("gain"), row("nf_typical")])
    verdicts = {"gain": "met", "nf_typical": "missed"}
    runs = [make_run(tmp_path / f"{bench}{flag}" / corner, corner, verdicts, bench=bench, schematic=flag)
            for bench in ("ac", "noise") for flag in (False, True) for corner in CORNERS]
    lines = datasheet.corners_block(runs, {"signoff/lna.toml": own})
    cells = [[cell.strip() for cell in line.split("|")[1:-1]] for line in lines[2:]]
    assert cells[0] == ["Row", "Limit", "Source", *CORNERS, "Run"]
    assert cells[2] == ["`gain`", "at least 12 dB", "extracted", "12.50", "11.00", "13.00",
                        "`signoff sim signoff/lna.toml ac --corner CORNER`"]
    assert cells[3][2] == "schematic" and cells[3][-1].endswith("--corner CORNER --schematic`")
    assert cells[4][3:6] == ["4.50 (missed)", "–", "–"]
    assert len(cells) == 6


# printed figures

def test_printed_known_answer(tmp_path):
    run = make_run(tmp_path, "typical", {})
    log = run.folder / "spec" / "ac" / "typical" / "run.log"
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_ac.log", log)
    assert datasheet.printed(run, *datasheet.logs(run, "ac"), ["bias_rfin", "bias_rfout", "supply_gain_max_db"]) == \
        [0.24071844406, 0.503, 3.723678]
    with pytest.raises(datasheet.DatasheetError, match="does not print bias_vbp"):
        datasheet.printed(run, log, ["bias_vbp"])
    shutil.copy(CASES / "datasheet_ac_garbled.log", log)
    with pytest.raises(datasheet.DatasheetError, match="does not print bias_rfout"):
        datasheet.printed(run, log, ["bias_rfin", "bias_rfout"])
    with pytest.raises(datasheet.DatasheetError, match="holds 0 run.log"):
        datasheet.logs(run, "supply")


@pytest.mark.parametrize("order", [1, -1])
def test_ports_known_answer(tmp_path, order):
    runs = []
    for corner, rfin in zip(CORNERS, [0.24, 0.31, 0.19][::order]):
        run = make_run(tmp_path / corner, corner, {})
        log = run.folder / "spec" / "ac" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"bias_rfin = {rfin}\nbias_rfout = 0.5\nbias_iref = -0.61\n")
        runs.append(run._replace(schematic=False))
    lines = datasheet.ports_block(runs, limits())
    assert lines[4] == f"| rfin | in | {'0.24' if order == 1 else '0.19'} | 0.19 to 0.31 | RF input, driven through a DC block |"
    assert lines[6].startswith("| iref | in | -0.61 | -0.61 to -0.61 |")
    assert lines[7] == "| vdd | supply | 1.2 | 1.08 to 1.32 |  |"


def test_pad_needs_every_capacitance(tmp_path):
    run = make_run(tmp_path, "slow", {}, bench="pad")
    run = run._replace(config="tools/datasheet.toml", schematic=False)
    for added in (0, 50, 100):
        folder = run.folder / "spec" / "pad" / f"slow_cpad_ff_{added}.0"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f".param cpad_ff=0\n.param cpad_ff={added}.0\n")
        (folder / "run.log").write_text(f"s11_max_db = {-8 + added / 100}\nnf_max_db = {3.7 + added / 1000}\n")
    lines = datasheet.pad_block([run], ["slow"])
    assert lines[4] == "| slow | -8.00 | -7.50 | -7.00 | 3.70 | 3.75 | 3.80 |"
    shutil.rmtree(run.folder / "spec" / "pad" / "slow_cpad_ff_50.0")
    with pytest.raises(datasheet.DatasheetError, match="no pad run with 50 fF"):
        datasheet.pad_block([run], ["slow"])


# plots and documents

def test_columns_known_answer_and_garbled():
    frequency, gain, s11 = datasheet.read_columns(CASES / "datasheet_curves.dat", ["gain_db", "s11_db"])
    assert frequency == (5e9, 5.5e9, 6e9) and s11[1] == -8.6
    with pytest.raises(datasheet.DatasheetError, match="do not fit its header"):
        datasheet.read_columns(CASES / "datasheet_curves_garbled.dat", ["gain_db", "s11_db"])
    with pytest.raises(datasheet.DatasheetError, match="is not frequency nf_db"):
        datasheet.read_columns(CASES / "datasheet_curves.dat", ["nf_db"])


def test_compression_known_answer():
    curves = datasheet.read_compression(CASES / "datasheet_compression.csv")
    assert sorted(curves) == ["model, slow", "model, typical", "transistors, slow", "transistors, typical"]
    assert curves["model, typical"] == [(-30, 12.4), (-20, 12.3), (-10, 11.6), (0, 9.6)]


def test_compression_missing_and_garbled_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make model-records"):
        datasheet.read_compression(tmp_path / "compression.csv")
    with pytest.raises(datasheet.DatasheetError, match=":3 does not read"):
        datasheet.read_compression(CASES / "datasheet_compression_garbled.csv")


def test_blocks_are_replaced_and_prose_kept():
    text = "Prose.\n\n<!-- generated by tools/datasheet.py: pad -->\nold\n<!-- end -->\n\nMore prose.\n"
    new = datasheet.replace_blocks(text, {"pad": ["new"]}, "case")
    assert new == "Prose.\n\n<!-- generated by tools/datasheet.py: pad -->\nnew\n\n<!-- end -->\n\nMore prose.\n"
    with pytest.raises(datasheet.DatasheetError, match="no <!-- end -->"):
        datasheet.replace_blocks(text.replace("<!-- end -->", ""), {"pad": ["new"]}, "case")
    with pytest.raises(datasheet.DatasheetError, match="no generator"):
        datasheet.replace_blocks(text, {}, "case")


def test_generator_without_runs_fails(tmp_path):
    result = subprocess.run([sys.executable, str(CASES.parent.parent / "tools" / "datasheet.py"),
                             "--runs", str(tmp_path / "commands.txt")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "commands.txt is missing" in result.stderr
