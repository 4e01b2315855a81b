import math
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import fit_a3  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def points_of(a1, a3, levels=(0.002, 0.005, 0.01, 0.015)):
    return [(amplitude, amplitude * (a1 - a3 * amplitude ** 2)) for amplitude in levels]


def test_known_answer():
    a1, a3 = fit_a3.fit(points_of(5.0, 2000.0))
    assert a1 == pytest.approx(5.0, rel=1e-9)
    assert a3 == pytest.approx(2000.0, rel=1e-9)


def test_expansion_gives_negative_a3():
    a1, a3 = fit_a3.fit(points_of(5.0, -2000.0))
    assert a1 == pytest.approx(5.0, rel=1e-9)
    assert a3 == pytest.approx(-2000.0, rel=1e-9)


def test_file_round_trip():
    with open(CASES / "compression_known.txt") as handle:
        a1, a3 = fit_a3.fit(fit_a3.read_points(handle))
    assert a1 == pytest.approx(5.0, rel=1e-6)
    assert a3 == pytest.approx(2000.0, rel=1e-6)


def test_repeated_level_fails():
    with open(CASES / "compression_repeated.txt") as handle:
        points = fit_a3.read_points(handle)
    with pytest.raises(fit_a3.FitError, match="repeats"):
        fit_a3.fit(points)


def test_missing_level_fails():
    points = points_of(5.0, 2000.0)
    points[2] = (points[2][0], math.nan)
    with pytest.raises(fit_a3.FitError):
        fit_a3.fit(points)


def test_falling_output_fails():
    points = points_of(5.0, 2000.0)
    points[1], points[2] = (points[1][0], points[2][1]), (points[2][0], points[1][1])
    with pytest.raises(fit_a3.FitError, match="falls"):
        fit_a3.fit(points)


def test_unsorted_input_fails():
    points = points_of(5.0, 2000.0)
    points[0], points[1] = points[1], points[0]
    with pytest.raises(fit_a3.FitError, match="must rise"):
        fit_a3.fit(points)


def test_too_few_levels_fail():
    with pytest.raises(fit_a3.FitError, match="at least 3"):
        fit_a3.fit(points_of(5.0, 2000.0)[:2])


def test_garbled_file_fails():
    result = subprocess.run([sys.executable, str(CASES.parent.parent / "model" / "fit_a3.py"), str(CASES / "compression_garbled.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_absent_file_fails():
    result = subprocess.run([sys.executable, str(CASES.parent.parent / "model" / "fit_a3.py"), str(CASES / "no_such_file.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1
