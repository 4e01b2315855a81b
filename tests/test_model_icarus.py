import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "lna_model.sv"

KNOWN = {"A1_MAG": 4.0, "A1_PHASE_DEG": 30.0, "A3": 100.0, "NF_DB": 3.0, "H_IN": 0.5, "SAMPLE_RATE_HZ": 1e9, "LEVEL": 0.05}


def simulate(folder, testbench, parameters, model=MODEL):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus (iverilog, vvp) is not on PATH")
    binary = folder / "tb.vvp"
    overrides = [f"-P{testbench}.{key}={value!r}" for key, value in parameters.items()]
    built = subprocess.run(["iverilog", "-g2012", "-s", testbench, "-o", str(binary), *overrides, str(model),
                            str(ROOT / "model" / f"{testbench}.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


def noise_variance(nf_db, h_in, sample_rate):
    # 4 k T0 R_s (F - 1) at the EMF, |h_in|^2 to the pin, times f_s for each of I and Q
    return 4 * 1.380649e-23 * 290 * 50 * (10 ** (nf_db / 10) - 1) * h_in ** 2 * sample_rate


@pytest.mark.parametrize("phase_deg", [30.0, -30.0])
def test_known_model(tmp_path, phase_deg):
    parameters = KNOWN | {"A1_PHASE_DEG": phase_deg}
    status, figures, log = simulate(tmp_path, "tb_lna_model", parameters)
    assert status == 0, log
    assert figures["small_gain_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
    assert figures["small_phase_deg"] == pytest.approx(phase_deg, abs=0.2)
    # 4 - 100 x 0.05^2 = 3.75
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(3.75), abs=0.005)
    assert figures["model_phase_deg"] == pytest.approx(phase_deg, abs=0.05)
    assert figures["noise_expected_v2"] == pytest.approx(16 * noise_variance(3.0, 0.5, 1e9), rel=1e-5)
    assert figures["noise_i_ratio"] == pytest.approx(1, abs=0.03)
    assert figures["noise_q_ratio"] == pytest.approx(1, abs=0.03)


def test_noise_scales_with_sample_rate(tmp_path):
    status, figures, log = simulate(tmp_path, "tb_lna_model", KNOWN | {"SAMPLE_RATE_HZ": 4e9})
    assert status == 0, log
    assert figures["noise_expected_v2"] == pytest.approx(16 * noise_variance(3.0, 0.5, 4e9), rel=1e-5)


def test_two_tones(tmp_path):
    status, figures, log = simulate(tmp_path, "tb_lna_two_tone", KNOWN | {"LEVEL": 0.01})
    assert status == 0, log
    # 3 A^3 off each tone and A^3 in each product
    assert figures["tone_upper_out"] == pytest.approx((4 - 3 * 100 * 1e-4) * 0.01, rel=1e-3)
    assert figures["tone_lower_out"] == pytest.approx((4 - 3 * 100 * 1e-4) * 0.01, rel=1e-3)
    assert figures["product_upper_out"] == pytest.approx(100 * 1e-6, rel=0.05)
    assert figures["product_lower_out"] == pytest.approx(100 * 1e-6, rel=0.05)


# each slip, planted in a copy of the model, must stop its testbench
SLIPS = [
    ("doubled noise power", "$sqrt(PIN_DENSITY * SAMPLE_RATE_HZ)", "$sqrt(2.0 * PIN_DENSITY * SAMPLE_RATE_HZ)"),
    ("noise from the EMF density", "EMF_DENSITY * H_IN * H_IN", "EMF_DENSITY"),
    ("swapped phase", "A1_MAG * $sin(A1_PHASE_DEG", "-A1_MAG * $sin(A1_PHASE_DEG"),
    ("no compression", "1.0 - A3 / A1_MAG *", "1.0 - 0.0 * A3 / A1_MAG *"),
    ("doubled a3", "1.0 - A3 / A1_MAG *", "1.0 - 2.0 * A3 / A1_MAG *"),
]


# the two-tone testbench checks amplitudes only, so it is held to the slips of a3
CATCHES = [("tb_lna_model", *slip) for slip in SLIPS] + [("tb_lna_two_tone", *slip) for slip in SLIPS if "a3" in slip[0] or "compression" in slip[0]]


@pytest.mark.parametrize("testbench, slip, text, planted", CATCHES, ids=[f"{bench}-{slip}" for bench, slip, _, _ in CATCHES])
def test_testbench_catches(tmp_path, testbench, slip, text, planted):
    source = MODEL.read_text()
    assert source.count(text) == 1, f"{text!r} is no longer in the model"
    model = tmp_path / "lna_model.sv"
    model.write_text(source.replace(text, planted))
    parameters = KNOWN | ({"LEVEL": 0.01} if testbench == "tb_lna_two_tone" else {})
    status, _, log = simulate(tmp_path, testbench, parameters, model)
    assert status != 0, f"{slip} passed {testbench}:\n{log}"
    assert "FATAL" in log


def test_clock_off_its_rate_stops_the_model(tmp_path):
    # the testbench's clock follows its own SAMPLE_RATE_HZ, so the model gets another one
    source = (ROOT / "model" / "tb_lna_model.sv").read_text()
    testbench = tmp_path / "tb_lna_model.sv"
    text = ".SAMPLE_RATE_HZ(SAMPLE_RATE_HZ), .SEED(SEED)"
    assert source.count(text) == 1
    testbench.write_text(source.replace(text, ".SAMPLE_RATE_HZ(2.0 * SAMPLE_RATE_HZ), .SEED(SEED)"))
    binary = tmp_path / "tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(testbench)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "clock period" in done.stdout + done.stderr
