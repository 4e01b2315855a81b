import pathlib
import re
import subprocess

CASES = pathlib.Path(__file__).parent / "cases"


def expected():
    figures = {}
    for line in (CASES / "nf_check.expected").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value, tolerance = line.split()
            figures[name] = (float(value), float(tolerance))
    return figures


def test_nf_form_on_a_shunt_resistor():
    # ngspice exits 0 after a failed analysis, so a missing figure is the failure
    run = subprocess.run(["ngspice", "-b", "nf_check.sp"], cwd=CASES, capture_output=True, text=True, timeout=120)
    printed = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", run.stdout))
    for name, (value, tolerance) in expected().items():
        assert name in printed, f"{name} not printed:\n{run.stdout}\n{run.stderr}"
        assert abs(float(printed[name]) - value) <= tolerance
