import math
import pathlib
import re

import pytest

from conftest import command_bench

CASES = pathlib.Path(__file__).parent / "cases"

# the loops of loop_stages.spice, each broken at a gate: poles from 10 kOhm with 15.9155 nF (1 kHz)
# and 159.155 pF (100 kHz)
TWO_POLE = ("two", "xa1", "a2")
THREE_POLE = ("three", "xb1", "b3")
BELOW_UNITY = ("weak", "xc1", "c2")

# the loop of loop_loaded.spice, broken at a port with 10 kOhm behind it
LOADED = ("loaded", "xamp", "n1")


def two_pole(gain, first_hz, second_hz):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))
    return unity, margin


def three_equal_poles(gain, pole_hz):
    # the phase reaches -180 degrees at sqrt(3) times the pole, where |T| is gain/8
    ratio = math.sqrt(gain ** (2 / 3) - 1)
    return ratio * pole_hz, 180 - 3 * math.degrees(math.atan(ratio)), 20 * math.log10(8 / gain)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    return command_bench("loop", tmp_path, monkeypatch)


def run(bench, monkeypatch, capsys, netlist, loops):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(bench, "LOOPS", loops)
    status = bench.main()
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}
    return status, printed


def test_two_pole_loop(bench, monkeypatch, capsys):
    status, printed = run(bench, monkeypatch, capsys, CASES / "loop_stages.spice", [TWO_POLE])
    unity_hz, margin = two_pole(100, 1e3, 1e5)
    assert status == 0
    assert printed["two_dc_gain_db"] == pytest.approx(40, abs=0.05)
    assert printed["two_unity_mhz"] * 1e6 == pytest.approx(unity_hz, rel=0.01)
    assert printed["two_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert printed["phase_margin_min_deg"] == printed["two_phase_margin_deg"]
    assert "two_gain_margin_db" not in printed


@pytest.mark.parametrize("loops", [[TWO_POLE, THREE_POLE], [THREE_POLE, TWO_POLE]])
def test_least_margin_in_either_order(bench, monkeypatch, capsys, loops):
    status, printed = run(bench, monkeypatch, capsys, CASES / "loop_stages.spice", loops)
    unity_hz, margin, gain_margin = three_equal_poles(4, 1e3)
    assert status == 0
    assert printed["three_unity_mhz"] * 1e6 == pytest.approx(unity_hz, rel=0.01)
    assert printed["three_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert printed["three_gain_margin_db"] == pytest.approx(gain_margin, abs=0.1)
    assert printed["two_phase_margin_deg"] > margin + 20
    assert printed["phase_margin_min_deg"] == printed["three_phase_margin_deg"]


def test_break_at_a_loaded_port(bench, monkeypatch, capsys):
    # the port's own 10 kOhm halves the gain back, which the voltage ratio alone would miss (40 dB)
    status, printed = run(bench, monkeypatch, capsys, CASES / "loop_loaded.spice", [LOADED])
    unity_hz, margin = two_pole(50, 1e3, 1e5)
    assert status == 0
    assert printed["loaded_dc_gain_db"] == pytest.approx(20 * math.log10(50), abs=0.05)
    assert printed["loaded_unity_mhz"] * 1e6 == pytest.approx(unity_hz, rel=0.01)
    assert printed["loaded_phase_margin_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("netlist, loops", [
    ("missing.spice", [TWO_POLE]),
    ("loop_garbled.spice", [TWO_POLE]),
    ("loop_stages.spice", [TWO_POLE, ("absent", "xq9", "a2")]),
    ("loop_stages.spice", [TWO_POLE, ("off_net", "xa1", "b2")]),
    ("loop_stages.spice", [TWO_POLE, ("two_terminals", "xa1", "0")]),
    ("loop_stages.spice", [TWO_POLE, BELOW_UNITY]),
])
def test_failures_print_no_least_margin(bench, monkeypatch, capsys, netlist, loops):
    status, printed = run(bench, monkeypatch, capsys, CASES / netlist, loops)
    assert status != 0
    assert "phase_margin_min_deg" not in printed
