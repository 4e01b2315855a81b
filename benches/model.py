#!/usr/bin/env python3
"""Complex-envelope model of the LNA fitted at one signoff corner, and its gain against the transistors'."""

import cmath
import concurrent.futures
import math
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
for folder in (HERE, ROOT / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import fit_a3  # noqa: E402
from ngspice_tools import Failed, inline, printed, run, signoff_files  # noqa: E402

MODEL = ROOT / "model" / "lna_model.sv"
TESTBENCH = "tb_lna_model"

SOURCE_OHMS = 50.0

# available power from the 50-ohm source at each level of the fit (dBm)
FIT_LEVELS_DBM = [-24, -17, -10]
PARALLEL = 1

# the validation level is where the model compresses by this much, and at least CLEARANCE_DB from every fitted level
VALIDATION_DROP_DB = 0.5
CLEARANCE_DB = 0.5

# The tone starts from the operating point. Its rectification moves the DC across the couplers, which
# levels off from about 50 ns at typical and slow before the rfout loop slowly pulls rfout back, so the
# window starts at 60 ns. It holds 11 periods.
WINDOW_NS = (60, 62)

# ac bench fixture, without its source
TOP = """\
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut rfin rfout iref vdd 0 lna
"""
TOP_FOLDER = HERE

DECK = """\
{title}
.include "{header}"

* decks without a bias check measure unconditionally
.control
set bias_ok = 1
.endc

{circuit}
{source}

.control
if $bias_ok eq 1
{body}
end
.endc
.end
"""

SMALL_SIGNAL = """\
  ac lin 1 5.5e9 5.5e9
  let a1 = v(rfout)/v(rfin)
  let h_in = v(rfin)/v(emf)
  let a1_real = real(a1)
  let a1_imag = imag(a1)
  let h_in_real = real(h_in)
  let h_in_imag = imag(h_in)
  print a1_real a1_imag h_in_real h_in_imag

  * inoise is referred to the source EMF, and the source resistor is noiseless
  noise v(rfout) vsource lin 1 5.5e9 5.5e9 1
  setplot noise1
  let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
  print nf_db
"""

# Steps of 3 ps keep the damping of gear within 0.03 dB of the ac gain. The settling before the
# windows runs at steps of up to 10 ps, and benches/pace.spice holds them near 3 ps from 1 ns
# before the first window, as in the tran bench. That halves the run on the extracted core and
# moved the gain in the window by under 0.01 dB at -24 and -10 dBm.
PACE = """.param pace_start={saved}n
.include pace.spice"""

TONE = """\
  save v(rfin) v(rfout)
  tran 1p {stop}n {saved}n 10p
  let window_step_ps = 1e12*(time[length(time) - 1] - time[0])/(length(time) - 1)
  print window_step_ps
  if window_step_ps gt 3.5
    echo steps in the windows average more than 3.5 ps
  else
  linearize

  * 5.5 GHz component over each window
  let phase = 2*pi*5.5e9*time
  let rfin_sin = v(rfin)*sin(phase)
  let rfin_cos = v(rfin)*cos(phase)
  let rfout_sin = v(rfout)*sin(phase)
  let rfout_cos = v(rfout)*cos(phase)
"""

WINDOW = """\
  meas tran rfin_sin_sum{suffix} integ rfin_sin from={start}n to={stop}n
  meas tran rfin_cos_sum{suffix} integ rfin_cos from={start}n to={stop}n
  meas tran rfout_sin_sum{suffix} integ rfout_sin from={start}n to={stop}n
  meas tran rfout_cos_sum{suffix} integ rfout_cos from={start}n to={stop}n
"""

SUMS = ["rfin_sin_sum", "rfin_cos_sum", "rfout_sin_sum", "rfout_cos_sum"]


def emf_amplitude(dbm):
    """Peak EMF of a 50-ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def fundamental(sin_sum, cos_sum, seconds):
    """Phasor X of v(t) = Re{X e^(jwt)} from the integrals of v sin(wt) and v cos(wt) over whole periods."""
    return 2 * complex(cos_sum, -sin_sum) / seconds


def gain_error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def compression_amplitude(a1, a3, drop_db):
    """Pin amplitude at which |a1| - a3 A^2 has fallen by drop_db."""
    if not a3 > 0:
        raise Failed(f"the fit gives a3 = {a3:.4g} 1/V^2, so the model does not compress")
    return math.sqrt(a1 * (1 - 10 ** (-drop_db / 20)) / a3)


def deck(folder, name, title, circuit, source, body):
    path = folder / f"{name}.sp"
    path.write_text(DECK.format(title=title, header=circuit[0], circuit=circuit[1], source=source, body=body))
    return path


def small_signal(folder, circuit):
    """a1 = V(rfout)/V(rfin), h_in = V(rfin)/V(emf) and the NF, at 5.5 GHz."""
    path = deck(folder, "model_small_signal", "LNA gain, input transfer and noise figure at 5.5 GHz", circuit,
                "vsource emf 0 dc 0 ac 1", SMALL_SIGNAL)
    label = "small-signal run"
    figures = printed(run(path, label), ["a1_real", "a1_imag", "h_in_real", "h_in_imag", "nf_db"], label)
    a1 = complex(figures["a1_real"], figures["a1_imag"])
    h_in = complex(figures["h_in_real"], figures["h_in_imag"])
    if a1 == 0 or h_in == 0:
        raise Failed(f"{label}: a1 {a1} or h_in {h_in} is zero")
    return a1, h_in, figures["nf_db"]


def tone(folder, circuit, name, dbm, windows=(WINDOW_NS,)):
    """Phasors at rfin and rfout for a 5.5 GHz tone of this available power, one ngspice run, in each window."""
    suffixes = [""] + [f"_{index}" for index in range(1, len(windows))]
    saved = min(start for start, _ in windows) - 1
    body = TONE.format(stop=max(stop for _, stop in windows), saved=saved)
    body += "".join(WINDOW.format(suffix=suffix, start=start, stop=stop) for suffix, (start, stop) in zip(suffixes, windows))
    body += "  end\n"
    source = f"vsource emf 0 dc 0 sin(0 {emf_amplitude(dbm):.6g} 5.5g)\n" + inline(PACE.format(saved=saved), HERE)
    path = deck(folder, name, f"LNA single tone at {dbm:.2f} dBm available, 5.5 GHz", circuit, source, body)
    label = f"tone at {dbm:.2f} dBm"
    sums = printed(run(path, label), [f"{name}{suffix}" for suffix in suffixes for name in SUMS], label)
    found = []
    for suffix, (start, stop) in zip(suffixes, windows):
        seconds = (stop - start) * 1e-9
        pin = fundamental(sums[f"rfin_sin_sum{suffix}"], sums[f"rfin_cos_sum{suffix}"], seconds)
        out = fundamental(sums[f"rfout_sin_sum{suffix}"], sums[f"rfout_cos_sum{suffix}"], seconds)
        if pin == 0 or out == 0:
            raise Failed(f"{label}: no 5.5 GHz component at rfin or rfout")
        found.append((pin, out))
    return found if len(windows) > 1 else found[0]


def tones(folder, circuit, name, levels):
    """The tones of several levels, PARALLEL at a time. Every level runs, so that each failure is seen."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(tone, folder, circuit, f"{name}_{index}", dbm) for index, dbm in enumerate(levels)]
    results, failures = [], []
    for future in futures:
        try:
            results.append(future.result())
        except Failed as failure:
            failures.append(str(failure))
    if failures:
        raise Failed("; ".join(failures))
    return results


def icarus(folder, parameters, name="model", testbench=TESTBENCH):
    """Compile and run a self-checking testbench of the model with these parameters, and return what it printed."""
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    overrides = [f"-P{testbench}.{key}={value:.9g}" if isinstance(value, float) else f"-P{testbench}.{key}={value}"
                 for key, value in parameters.items()]
    sources = [MODEL, MODEL.parent / f"{testbench}.sv"]
    log = folder / f"{name}_icarus.log"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-s", testbench, "-o", str(binary), *overrides, *map(str, sources)],
                               capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True) if built.returncode == 0 else None
    except FileNotFoundError as error:
        raise Failed(f"Icarus is not on PATH ({error.filename})") from None
    text = built.stdout + built.stderr + (done.stdout + done.stderr if done else "")
    log.write_text(text)
    if built.returncode:
        raise Failed(f"iverilog failed on {testbench}, see {log}")
    if done.returncode or "checks passed" not in done.stdout:
        raise Failed(f"{testbench} failed, see {log}")
    return done.stdout


def model_parameters(a1, a3, nf_db, h_in, level):
    return {"A1_MAG": abs(a1), "A1_PHASE_DEG": math.degrees(cmath.phase(a1)), "A3": a3, "NF_DB": nf_db,
            "H_IN": abs(h_in), "LEVEL": level}


def measure(folder, circuit, figures):
    a1, h_in, nf_db = small_signal(folder, circuit)
    figures["a1_db"] = 20 * math.log10(abs(a1))
    figures["a1_phase_deg"] = math.degrees(cmath.phase(a1))
    figures["h_in_db"] = 20 * math.log10(abs(h_in))
    figures["nf_db"] = nf_db

    # one run per level, because a failed measure would keep the last level's value
    points = tones(folder, circuit, "model_fit", FIT_LEVELS_DBM)
    try:
        a1_fit, a3 = fit_a3.fit([(abs(pin), abs(out)) for pin, out in points])
    except fit_a3.FitError as error:
        raise Failed(f"the fit of a3 failed: {error}") from None
    figures["a1_fit_db"] = 20 * math.log10(a1_fit)
    figures["a3"] = a3

    # model's own compression points, as available power
    figures["model_p1db_dbm"] = available_dbm(compression_amplitude(abs(a1), a3, 1.0) / abs(h_in))
    validation_dbm = round(available_dbm(compression_amplitude(abs(a1), a3, VALIDATION_DROP_DB) / abs(h_in)), 2)
    nearest = min(FIT_LEVELS_DBM, key=lambda dbm: abs(dbm - validation_dbm))
    if abs(nearest - validation_dbm) < CLEARANCE_DB:
        raise Failed(f"the validation level {validation_dbm:.2f} dBm lies within {CLEARANCE_DB} dB of the fitted "
                     f"level {nearest} dBm, so it would not be independent of the fit")
    figures["validation_dbm"] = validation_dbm

    # transistors, then the model at the pin amplitude that they saw
    pin, out = tones(folder, circuit, "model_validation", [validation_dbm])[0]
    figures["transistor_gain_db"] = 20 * math.log10(abs(out / pin))
    said = printed(icarus(folder, model_parameters(a1, a3, nf_db, h_in, abs(pin))), ["model_gain_db"], "model testbench")
    figures["model_gain_db"] = said["model_gain_db"]
    return gain_error_db(figures["model_gain_db"], figures["transistor_gain_db"])


def main():
    figures = {}
    try:
        netlist, header, folder = signoff_files()
        circuit = (header, f"{netlist.read_text(errors='replace')}\n{inline(TOP, TOP_FOLDER)}")
        error_db = measure(folder, circuit, figures)
    except Failed as failure:
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"gain_error_db = {error_db:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
