#!/usr/bin/env python3
"""Loop gain of the IP's own feedback loops, each broken at one terminal of a device or cell, at one signoff corner."""

import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

from ngspice_tools import Failed, inline, run, signoff_files  # noqa: E402

# loop name, instance path of the device or cell that is broken, and the net of the terminal that moves
# The rfout loop is broken at the core's vbp input, so that T runs from RG2P through M2P, rfout,
# RSENSE and the OTA back to vbp with its bypass. The beta multiplier is left out: it is positive
# feedback with a loop gain of 0.41 to 0.44 at the five corners (broken at xmbb's gate by this bench
# on the schematic, run by hand), so it has no unity-gain crossing to judge.
LOOPS = [
    ("rfout", "xdut.xcore", "vbp"),
    ("vb2", "xdut.xbias.xmr2", "vb2"),
    ("vb3", "xdut.xbias.xmr3", "vb3"),
]

# ac bench fixture, RF source quiet
TOP = """\
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0
xdut rfin rfout iref vdd 0 lna
"""
TOP_FOLDER = HERE

SWEEP = "dec 20 10 1e11"

# Far below unity the phase of T is solver noise, so no gain margin is taken there
FLOOR_DB = -120

def instance(line):
    """Name, nodes and model of an X or M line."""
    words = re.split(r"\s+", line.strip())
    for end, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            break
    else:
        end = len(words)
    return words[0], words[1:end - 1], words[end - 1]


def break_net(text, name, path, net):
    """The deck with the instance's terminal on net moved onto its own net between the injection sources, and the probes."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    bodies, inside, control = {"": []}, "", False
    for index, line in enumerate(lines):
        words = line.split()
        first = words[0].lower() if words else ""
        control = first == ".control" or control and first != ".endc"
        if control:
            continue
        if first == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            bodies[inside] = []
        elif first == ".ends":
            inside = ""
        elif first[:1] in ("x", "m"):
            bodies[inside].append(index)

    scope, steps = "", path.lower().split(".")
    for depth, step in enumerate(steps):
        found = [index for index in bodies.get(scope, []) if lines[index].split()[0].lower() == step]
        if len(found) != 1:
            where = f".subckt {scope}" if scope else "the top level"
            raise Failed(f"loop {name}: {len(found)} instances {step} in {where}, so {path} can't be broken")
        device, nodes, model = instance(lines[found[0]])
        if depth < len(steps) - 1:
            scope = model.lower()
    terminals = [index for index, node in enumerate(nodes) if node.lower() == net.lower()]
    if len(terminals) != 1:
        raise Failed(f"loop {name}: {device} has {len(terminals)} terminals on net {net}, so the break is not defined")

    # the break goes into the definition, so it must have one instance
    if scope:
        copies = sum(instance(lines[index])[2].lower() == scope for body in bodies.values() for index in body)
        if copies != 1:
            raise Failed(f"loop {name}: .subckt {scope} is used {copies} times, so the break would not be alone")

    # The terminal stays on its net through a 0 V source, which keeps the DC point and the terminal's load.
    # A port takes its parent's net name inside a subcircuit, so the return is probed on a net of its own.
    injected, returned = f"loop_{name}_inject", f"loop_{name}_return"
    words = lines[found[0]].split()
    words[1 + terminals[0]] = injected
    lines[found[0]] = "\n".join([" ".join(words), f"vloop_{name} {injected} {returned} dc 0 ac 1",
                                 f"iloop_{name} 0 {returned} dc 0 ac 0", f"vloop_{name}_return {returned} {net} dc 0"])
    prefix = "".join(f"{step}." for step in steps[:-1])
    probes = {"inject": f"v({prefix}{injected})", "return": f"v({prefix}{returned})"}
    if prefix:
        probes |= {"voltage": f"v.{prefix}vloop_{name}", "current": f"i.{prefix}iloop_{name}"}
    else:
        probes |= {"voltage": f"vloop_{name}", "current": f"iloop_{name}"}
    return "\n".join(lines), probes


def loop_gain(name, path, net, netlist, header, folder):
    """Frequencies and the loop gain T from one ngspice run."""
    top = inline(TOP, TOP_FOLDER)
    circuit, probes = break_net(f"{netlist}\n{top}", name, path, net)
    data = folder / f"loop_{name}.data"
    data.unlink(missing_ok=True)
    deck = folder / f"loop_{name}.sp"

    # Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), is written with the current
    # through the voltage source, so that a gate which draws none (Ti infinite) gives T = Tv.
    deck.write_text(f"""loop gain of {name}, broken at the {net} terminal of {path}
.include "{header}"

* decks without a bias check measure unconditionally
.control
set bias_ok = 1
.endc

{circuit}

.control
if $bias_ok eq 1

  * voltage injection
  ac {SWEEP}
  let ratio = -{probes["return"]}/{probes["inject"]}
  set voltage_plot = $curplot

  * current injection
  alter @{probes["voltage"]}[acmag] = 0
  alter @{probes["current"]}[acmag] = 1
  ac {SWEEP}
  let spread = i({probes["voltage"]})*(1 + {{$voltage_plot}}.ratio)
  let loop_gain = ({{$voltage_plot}}.ratio + spread)/(1 - spread)
  let loop_re = real(loop_gain)
  let loop_im = imag(loop_gain)
  set wr_singlescale
  wrdata {data.name} loop_re loop_im
end
.endc
.end
""")

    run(deck, f"loop {name}")
    if not data.is_file():
        raise Failed(f"loop {name}: ngspice wrote no loop gain, see {folder / deck.name}")

    points = []
    for line in data.read_text().split("\n"):
        if line.strip():
            try:
                frequency, real, imaginary = map(float, line.split())
            except ValueError:
                raise Failed(f"loop {name}: unreadable line in {data}: {line.strip()[:60]}") from None
            points.append((frequency, complex(real, imaginary)))
    if len(points) < 2 or any(not math.isfinite(abs(gain)) or gain == 0 for _, gain in points):
        raise Failed(f"loop {name}: the loop gain in {data} is empty, 0 or not finite")
    return points


def crossings(frequencies, values, level):
    """(frequency, fraction, index) where values pass level, interpolated on a log frequency axis."""
    found = []
    for index in range(len(values) - 1):
        low, high = values[index] - level, values[index + 1] - level
        if low == 0 or low * high < 0:
            fraction = low / (low - high)
            span = math.log10(frequencies[index + 1] / frequencies[index])
            found.append((frequencies[index] * 10 ** (fraction * span), fraction, index))
    return found


def margins(name, points):
    frequencies = [frequency for frequency, _ in points]
    gains_db = [20 * math.log10(abs(gain)) for _, gain in points]

    # unwrapped phase, starting in (-180, 180] at the lowest frequency
    phases = [math.degrees(math.atan2(points[0][1].imag, points[0][1].real))]
    for _, gain in points[1:]:
        step = math.degrees(math.atan2(gain.imag, gain.real)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))

    # T is positive at low frequency in a negative feedback loop
    if abs(phases[0]) > 90:
        raise Failed(f"loop {name}: T has {phases[0]:.0f} degrees at {frequencies[0]:g} Hz, "
                     "so the break sees positive feedback; check the device in the loop table")

    unity = crossings(frequencies, gains_db, 0)
    if not unity:
        raise Failed(f"loop {name}: |T| never crosses 1 between {frequencies[0]:g} and {frequencies[-1]:g} Hz "
                     f"(|T| is {gains_db[0]:.1f} dB at {frequencies[0]:g} Hz)")
    phase_margin, unity_hz = min((180 + phases[index] + fraction * (phases[index + 1] - phases[index]), frequency)
                                 for frequency, fraction, index in unity)
    figures = {"dc_gain_db": gains_db[0], "unity_mhz": unity_hz / 1e6, "phase_margin_deg": phase_margin}

    inverted = [crossing for crossing in crossings(frequencies, phases, -180) if gains_db[crossing[2]] > FLOOR_DB]
    if inverted:
        figures["gain_margin_db"] = min(-(gains_db[index] + fraction * (gains_db[index + 1] - gains_db[index]))
                                        for _, fraction, index in inverted)
    return figures


def main():
    try:
        netlist_path, header, folder = signoff_files()
    except Failed as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1
    netlist = netlist_path.read_text(errors="replace")

    # every loop is measured, so that one failure does not hide the others' figures
    results, failures = {}, []
    for name, path, net in LOOPS:
        try:
            results[name] = margins(name, loop_gain(name, path, net, netlist, header, folder))
        except Failed as failure:
            failures.append(str(failure))

    for name, figures in results.items():
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.4g}")
        if "gain_margin_db" not in figures:
            print(f"{name}: the phase of T stays above -180 degrees in the sweep")
    for failure in failures:
        print(f"loop bench failed: {failure}", file=sys.stderr)
    if failures or not results:
        return 1
    print(f"phase_margin_min_deg = {min(figures['phase_margin_deg'] for figures in results.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
