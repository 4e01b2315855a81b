import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).parents[1] / "layout" / "caps.py"
CASES = pathlib.Path(__file__).parent / "cases"


def run(netlist, *nets):
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / netlist), *nets], capture_output=True, text=True)
    rows = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines()[1:]}
    return done, rows


def test_known_capacitance():
    done, rows = run("caps_known.spice", "rfout", "rfin", "g2")
    assert done.returncode == 0
    # rfout: 6.5 fF to vss, 12 fF to all nets, against the 10 fF estimate
    assert rows["rfout"] == ["10.0", "6.5", "12.0"]
    # a capacitor to node 0 counts as to ground
    assert rows["rfin"] == ["20.0", "10.0", "10.0"]
    # a net with no estimate, and both ends of a coupling counted
    assert rows["g2"] == ["-", "2.0", "3.5"]


def test_missing_net_fails():
    done, rows = run("caps_known.spice", "rfout", "s")
    assert done.returncode != 0
    assert "no net s" in done.stderr
    assert not rows


def test_missing_netlist_fails():
    done, _ = run("no_such_netlist.spice", "rfout")
    assert done.returncode != 0


def test_garbled_value_fails():
    done, _ = run("caps_garbled.spice", "rfout")
    assert done.returncode != 0
