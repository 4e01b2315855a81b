import os
import pathlib
import re
import subprocess

import pytest

import kit_rule_cases as cases

SCRIPT = pathlib.Path(__file__).parents[1] / "layout" / "kit_rules.py"
PYTHON = os.environ.get("PYTHON_EXE", "python3")
METAL_LEVELS = ["Metal2", "Metal3", "Metal4", "Metal5"]
FIGURE = re.compile(r"(-?\d+\.\d+) um")
PLACE = re.compile(r"at \((-?\d+\.\d+), (-?\d+\.\d+)\)")


def run(path, *extra):
    done = subprocess.run([PYTHON, str(SCRIPT), str(path), *extra], capture_output=True, text=True)
    rules = {}
    for line in done.stdout.splitlines():
        if line.startswith("verdict:"):
            continue
        rule, status, text = line.split(None, 2)
        rules[rule] = (status, text)
    return done, rules


def check(tmp_path, boxes, **write):
    path = cases.write(tmp_path / "case.gds", boxes, **write)
    return run(path)


def figure(text):
    return float(FIGURE.search(text).group(1))


def place(text):
    found = PLACE.search(text)
    return float(found.group(1)), float(found.group(2))


def spacing_rule(layer, suffix):
    return ("M1" if layer == "Metal1" else "M" + layer[-1]) + suffix


# LU.b
@pytest.mark.parametrize("reach, status, code", [(19.95, "pass", 0), (20.05, "FAIL", 1)])
def test_latchup_line(tmp_path, reach, status, code):
    done, rules = check(tmp_path, cases.latchup_line(reach))
    assert done.returncode == code, done.stdout + done.stderr
    assert rules["LU.b"][0] == status
    assert figure(rules["LU.b"][1]) == pytest.approx(reach, abs=0.003)
    assert place(rules["LU.b"][1])[0] == pytest.approx(1 + reach, abs=0.01)


# 45 degrees, and about 30 degrees, which lies between the corners of a coarse circle
@pytest.mark.parametrize("across, up, status", [
    (14.1, 14.1, "pass"), (14.2, 14.2, "FAIL"), (17.3, 10.0, "pass"), (17.4, 10.1, "FAIL")])
def test_latchup_is_euclidean(tmp_path, across, up, status):
    done, rules = check(tmp_path, cases.latchup_diagonal(across, up))
    assert rules["LU.b"][0] == status
    assert figure(rules["LU.b"][1]) == pytest.approx((across ** 2 + up ** 2) ** 0.5, abs=0.003)


@pytest.mark.parametrize("half, status", [(19.9, "pass"), (20.1, "FAIL")])
def test_latchup_inside_tie_ring(tmp_path, half, status):
    done, rules = check(tmp_path, cases.latchup_ring(half))
    assert rules["LU.b"][0] == status
    assert figure(rules["LU.b"][1]) == pytest.approx(half, abs=0.003)


def test_tie_on_nsd_is_no_tie(tmp_path):
    # the only tie left is the base one, about 424 um away
    done, rules = check(tmp_path, cases.latchup_line(5, implant=cases.NSD))
    assert done.returncode == 1
    assert rules["LU.b"][0] == "FAIL"
    assert figure(rules["LU.b"][1]) > 400


def test_nwell_over_nplus_exempts_it(tmp_path):
    done, rules = check(tmp_path, cases.latchup_line(20.05, well=True))
    assert done.returncode == 0, done.stdout
    assert figure(rules["LU.b"][1]) == pytest.approx(2.0, abs=0.003)


def test_tie_in_nwell_is_no_tie(tmp_path):
    boxes = cases.latchup_line(5) + [(cases.NWELL, (-1, -1, 1.5, 2))]
    done, rules = check(tmp_path, boxes)
    assert rules["LU.b"][0] == "FAIL"
    assert figure(rules["LU.b"][1]) > 400


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("right, up", [(12, 18), (18, 12), (25, 30), (30, 25)])
def test_latchup_worst_of_two(tmp_path, right, up, reverse):
    done, rules = check(tmp_path, cases.latchup_pair(right, up, reverse))
    text = rules["LU.b"][1]
    assert figure(text) == pytest.approx(max(right, up), abs=0.003)
    x, y = place(text)
    assert (x > y) == (right > up)
    assert rules["LU.b"][0] == ("pass" if max(right, up) <= 20 else "FAIL")


# Metal1 and Metal2 to Metal5, lines wider than 0.3 um and 0.39 um over a run above 1 um
@pytest.mark.parametrize("layer, width, space, status", [
    ("Metal1", 0.32, 0.23, "pass"), ("Metal1", 0.32, 0.21, "FAIL")]
    + [(layer, 0.40, 0.25, "pass") for layer in METAL_LEVELS]
    + [(layer, 0.40, 0.23, "FAIL") for layer in METAL_LEVELS])
def test_wide_line_space(tmp_path, layer, width, space, status):
    done, rules = check(tmp_path, cases.wide_line(layer, width, 2, space))
    rule = spacing_rule(layer, ".e")
    assert done.returncode == (0 if status == "pass" else 1), done.stdout
    assert rules[rule][0] == status
    assert figure(rules[rule][1]) == pytest.approx(space, abs=0.001)

    # nothing is wide on the other layers
    for other in ["Metal1"] + METAL_LEVELS:
        if other != layer:
            assert rules[spacing_rule(other, ".e")][0] == "n/a"


@pytest.mark.parametrize("layer, width, status", [
    ("Metal1", 0.30, "n/a"), ("Metal1", 0.31, "FAIL"),
    ("Metal3", 0.38, "n/a"), ("Metal3", 0.40, "FAIL")])
def test_width_limit(tmp_path, layer, width, status):
    done, rules = check(tmp_path, cases.wide_line(layer, width, 2, 0.2))
    assert rules[spacing_rule(layer, ".e")][0] == status


@pytest.mark.parametrize("layer, run, status", [
    ("Metal1", 1.0, "pass"), ("Metal1", 1.02, "FAIL"),
    ("Metal4", 1.0, "pass"), ("Metal4", 1.02, "FAIL")])
def test_run_limit(tmp_path, layer, run, status):
    done, rules = check(tmp_path, cases.wide_line(layer, 0.6, run, 0.2))
    assert rules[spacing_rule(layer, ".e")][0] == status
    if status == "FAIL":
        assert figure(rules[spacing_rule(layer, ".e")][1]) == pytest.approx(0.2, abs=0.001)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("above, below", [(0.30, 0.25), (0.25, 0.30), (0.15, 0.20), (0.20, 0.15)])
def test_least_of_two_spaces(tmp_path, above, below, reverse):
    done, rules = check(tmp_path, cases.wide_line("Metal1", 0.4, 3, above, below, reverse))
    text = rules["M1.e"][1]
    assert figure(text) == pytest.approx(min(above, below), abs=0.001)
    assert (place(text)[1] > 0) == (above < below)
    assert rules["M1.e"][0] == ("pass" if min(above, below) >= 0.22 else "FAIL")


# lines wider than 10 um over a run above 10 um
@pytest.mark.parametrize("layer", ["Metal1"] + METAL_LEVELS)
@pytest.mark.parametrize("space, status", [(0.61, "pass"), (0.59, "FAIL")])
def test_plate_space(tmp_path, layer, space, status):
    done, rules = check(tmp_path, cases.wide_line(layer, 10.2, 10.5, space))
    rule = spacing_rule(layer, ".f")
    assert rules[rule][0] == status
    assert figure(rules[rule][1]) == pytest.approx(space, abs=0.001)
    assert rules[spacing_rule(layer, ".e")][0] == "pass"


@pytest.mark.parametrize("width, run", [(9.9, 12), (10.2, 9.9)])
def test_plate_limits(tmp_path, width, run):
    done, rules = check(tmp_path, cases.wide_line("Metal2", width, run, 0.3))
    assert rules["M2.f"][0] in ("pass", "n/a")
    assert rules["M2.e"][0] == "pass"
    assert done.returncode == 0


# TopMetal2, lines wider than 5 um over a run above 50 um
@pytest.mark.parametrize("space, run, status", [(5.1, 51, "pass"), (4.9, 51, "FAIL"), (4.9, 49.9, "pass")])
def test_top_metal(tmp_path, space, run, status):
    done, rules = check(tmp_path, cases.top_metal(space, run))
    assert rules["TM2.bR"][0] == status
    if run > 50:
        assert figure(rules["TM2.bR"][1]) == pytest.approx(space, abs=0.001)


def test_top_metal_not_checked_in_ind(tmp_path):
    done, rules = check(tmp_path, cases.top_metal(4.9, 51, ind=True))
    assert rules["TM2.bR"][0] == "pass"
    assert done.returncode == 0


def test_top_metal1_is_not_top_metal2(tmp_path):
    done, rules = check(tmp_path, cases.top_metal(4.9, 51, layer="TopMetal1"))
    assert rules["TM2.bR"][0] == "n/a"
    assert done.returncode == 0


# inputs the script must refuse
def test_named_cell(tmp_path):
    path = cases.write(tmp_path / "named.gds", cases.latchup_line(20.05), cell="core")
    assert run(path, "core")[0].returncode == 1
    done, _ = run(path, "other")
    assert done.returncode == 2 and "no cell other" in done.stderr


def test_missing_file(tmp_path):
    done, _ = run(tmp_path / "absent.gds")
    assert done.returncode == 2 and "no such file" in done.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    done, _ = run(path)
    assert done.returncode == 2 and done.stderr


def test_truncated_file(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(cases.gds(cases.latchup_line(5))[:100])
    done, _ = run(path)
    assert done.returncode == 2 and done.stderr


@pytest.mark.parametrize("metal, nplus, message", [(True, False, "no N+Activ"), (False, True, "no metal")])
def test_empty_layout(tmp_path, metal, nplus, message):
    done, _ = check(tmp_path, cases.base(metal=metal, nplus=nplus))
    assert done.returncode == 2 and message in done.stderr
