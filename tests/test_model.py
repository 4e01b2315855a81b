import math
import os
import pathlib
import re
import sys

import pytest

from conftest import command_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    return command_bench("model", tmp_path, monkeypatch)


def run(bench, monkeypatch, capsys, netlist):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    status = bench.main()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}
    return status, figures


def dbm_of_pin(amplitude, h_in=0.5):
    return 10 * math.log10((amplitude / h_in) ** 2 / 400 / 1e-3)


# fundamental of v(t) = A cos(wt + phi), integrated over 11 periods at 5.5 GHz
@pytest.mark.parametrize("amplitude, phase_deg", [(0.1, 40.0), (0.25, -120.0)])
def test_fundamental_of_a_sampled_tone(bench, amplitude, phase_deg):
    omega, count = 2 * math.pi * 5.5e9, 20000
    seconds = 11 / 5.5e9
    step = seconds / count
    phase = math.radians(phase_deg)
    sin_sum = cos_sum = 0.0
    for index in range(count):
        time = (index + 0.5) * step
        value = amplitude * math.cos(omega * time + phase)
        sin_sum += value * math.sin(omega * time) * step
        cos_sum += value * math.cos(omega * time) * step
    phasor = bench.fundamental(sin_sum, cos_sum, seconds)
    assert abs(phasor) == pytest.approx(amplitude, rel=1e-6)
    assert math.degrees(math.atan2(phasor.imag, phasor.real)) == pytest.approx(phase_deg, abs=1e-4)


def test_gain_error_in_either_order(bench):
    assert bench.gain_error_db(11.99, 11.95) == pytest.approx(0.04)
    assert bench.gain_error_db(11.95, 11.99) == pytest.approx(0.04)
    assert bench.gain_error_db(12.5, 13.0) == pytest.approx(0.5)


def test_available_power(bench):
    # 20 mV peak EMF is -30 dBm into a matched 50-ohm load
    assert bench.available_dbm(0.02) == pytest.approx(-30, abs=1e-9)
    assert bench.emf_amplitude(-30) == pytest.approx(0.02, rel=1e-12)


def test_compression_amplitude(bench):
    # 4 - 100 A^2 = 4 x 10^(-1/20)
    assert bench.compression_amplitude(4.0, 100.0, 1.0) == pytest.approx(math.sqrt(0.04 * (1 - 10 ** -0.05)))
    with pytest.raises(bench.Failed, match="does not compress"):
        bench.compression_amplitude(4.0, -100.0, 1.0)


def test_printed_figures(bench):
    log = (CASES / "model_printed.log").read_text()
    figures = bench.printed(log, ["a1_real", "a1_imag", "rfin_sin_sum", "nf_db"], "case")
    assert figures == {"a1_real": -1.57813, "a1_imag": 3.90527, "rfin_sin_sum": 9.64207e-11, "nf_db": 4.638459}


@pytest.mark.parametrize("case, said", [("model_printed_missing.log", "no figure a1_imag"),
                                        ("model_printed_garbled.log", "a1_imag is not a number")])
def test_printed_figures_missing_or_garbled(bench, case, said):
    with pytest.raises(bench.Failed, match=said):
        bench.printed((CASES / case).read_text(), ["a1_real", "a1_imag", "nf_db"], "case")


def test_printed_twice_fails(bench):
    with pytest.raises(bench.Failed, match="printed 2 times"):
        bench.printed("nf_db = 4.1\nnf_db = 4.1\n", ["nf_db"], "case")


def test_cubic_amplifier(bench, monkeypatch, capsys):
    status, figures = run(bench, monkeypatch, capsys, "model_cubic.spice")
    assert status == 0
    assert figures["a1_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert abs(figures["a1_phase_deg"]) == pytest.approx(180, abs=0.1)
    assert figures["h_in_db"] == pytest.approx(-6.021, abs=0.01)
    assert figures["nf_db"] == pytest.approx(3.086, abs=0.02)
    assert figures["a3"] == pytest.approx(0.75 * 62, rel=0.01)
    assert figures["model_p1db_dbm"] == pytest.approx(dbm_of_pin(math.sqrt(3 * (1 - 10 ** -0.05) / 46.5)), abs=0.05)
    assert figures["validation_dbm"] == pytest.approx(dbm_of_pin(math.sqrt(3 * (1 - 10 ** -0.025) / 46.5)), abs=0.05)
    assert figures["transistor_gain_db"] == pytest.approx(20 * math.log10(3) - 0.5, abs=0.03)
    assert figures["gain_error_db"] < 0.02


def test_coarse_steps_in_the_window_fail(bench, monkeypatch, capsys, tmp_path):
    # trapezoidal steps at the default tolerance let the pacing tone through at about 10 ps
    header = tmp_path / "coarse.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    status, figures = run(bench, monkeypatch, capsys, "model_cubic.spice")
    assert status != 0
    assert "gain_error_db" not in figures


@pytest.mark.parametrize("netlist", ["model_garbled.spice", "model_expanding.spice", "no_such_netlist.spice"])
def test_failures_print_no_gain_error(bench, monkeypatch, capsys, netlist):
    status, figures = run(bench, monkeypatch, capsys, netlist)
    assert status != 0
    assert "gain_error_db" not in figures


def test_validation_on_a_fitted_level_fails(bench, monkeypatch, capsys):
    monkeypatch.setattr(bench, "FIT_LEVELS_DBM", [-24, -14.3, -10])
    status, figures = run(bench, monkeypatch, capsys, "model_cubic.spice")
    assert status != 0
    assert "gain_error_db" not in figures


def test_failed_testbench_fails_the_bench(bench, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(bench, "MODEL", tmp_path / "no_model.sv")
    status, figures = run(bench, monkeypatch, capsys, "model_cubic.spice")
    assert status != 0
    assert "gain_error_db" not in figures


@pytest.mark.parametrize("exit_code", [0, 1])
def test_stray_bytes_in_the_log_fail_cleanly(bench, monkeypatch, capsys, tmp_path, exit_code):
    # ngspice has echoed stray bytes (0xbc 0x7f) for a garbled line; a stand-in ngspice prints them
    # with no figures; the bench must return a failure and print no gain error, where it had
    # raised a decoding error
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f"#!/bin/sh\nprintf 'What is this?\\n\\274\\177\\n'\nexit {exit_code}\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}:{os.environ['PATH']}")
    status, figures = run(bench, monkeypatch, capsys, "model_cubic.spice")
    assert status != 0
    assert "gain_error_db" not in figures
