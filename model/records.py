#!/usr/bin/env python3
"""Compression curve and two-tone IIP3 of the model beside the extracted core at typical (make model-records)."""

import concurrent.futures
import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from ngspice_tools import Failed, inline, printed  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CORNER = "typical"
OUT = ROOT / "build" / "model" / "records"
DOC = ROOT / "doc" / "model_records.md"
CSV = OUT / "compression.csv"

MODEL_LEVELS_DBM = list(range(-36, -3))
TRANSISTOR_LEVELS_DBM = [-30, -24, -20, -17, -14, -12, -10, -8, -6]
TWO_TONE_DBM = -30

# The bench's own window, and a later one that shows the bench's window has settled
WINDOWS_NS = [bench.WINDOW_NS, (198, 200)]

# two tones at a time beside the iip3 bench, which is one more simulation
PARALLEL = 2

FITTED = ["a1_db", "a1_phase_deg", "h_in_db", "nf_db", "a1_fit_db", "a3", "model_p1db_dbm", "validation_dbm",
          "transistor_gain_db", "model_gain_db", "gain_error_db"]


def signoff_sim(name, folder):
    """One signoff bench at typical. Returns its printed line, or raises Failed."""
    command = ["signoff", "sim", "signoff/lna.toml", name, "--corner", CORNER, "--out", str(folder.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(done.stdout + done.stderr)
    summary = next((line for line in done.stdout.split("\n") if line.startswith(f"{name} {CORNER}:")), "")
    if done.returncode or not summary:
        raise Failed(f"`{' '.join(command)}` failed, see {OUT / f'{name}.log'}")
    return summary


def output_dbm(amplitude):
    """A peak voltage as the power it gives a 50-ohm load."""
    return 10 * math.log10(amplitude ** 2 / (2 * bench.SOURCE_OHMS) / 1e-3)


def crossing(points, drop_db):
    """Input level where the gain has fallen drop_db under that of the lowest level, interpolated."""
    reference = points[0][1] - drop_db
    for (low_dbm, low_gain), (high_dbm, high_gain) in zip(points, points[1:]):
        if low_gain >= reference > high_gain:
            return low_dbm + (high_dbm - low_dbm) * (low_gain - reference) / (low_gain - high_gain)
    return None


def fitted_model():
    """The model bench at typical, and the figures that it printed."""
    summary = signoff_sim("model", OUT / "bench")
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", summary)}
    missing = [name for name in FITTED if name not in figures]
    if missing:
        raise Failed(f"the model bench printed no {', '.join(missing)}")
    return figures


def parameters(figures, level):
    return {"A1_MAG": 10 ** (figures["a1_db"] / 20), "A1_PHASE_DEG": figures["a1_phase_deg"], "A3": figures["a3"],
            "NF_DB": figures["nf_db"], "H_IN": 10 ** (figures["h_in_db"] / 20), "LEVEL": level}


def model_curve(figures, folder):
    """(input dBm, output dBm, gain dB) of the model over MODEL_LEVELS_DBM, each an Icarus run."""
    h_in = 10 ** (figures["h_in_db"] / 20)
    rows = []
    for dbm in MODEL_LEVELS_DBM:
        pin = h_in * bench.emf_amplitude(dbm)
        said = printed(bench.icarus(folder, parameters(figures, pin), f"curve_{dbm + 100}"), ["model_gain_db"], f"model at {dbm} dBm")
        gain_db = said["model_gain_db"]
        rows.append((dbm, output_dbm(pin * 10 ** (gain_db / 20)), gain_db))
    return rows


def model_iip3(figures, folder):
    """IIP3 of the model from two tones of TWO_TONE_DBM each, from the upper and the lower product."""
    pin = 10 ** (figures["h_in_db"] / 20) * bench.emf_amplitude(TWO_TONE_DBM)
    said = printed(bench.icarus(folder, parameters(figures, pin), "two_tone", "tb_lna_two_tone"),
                   ["tone_upper_out", "product_upper_out", "product_lower_out"], "model two tones")
    return [TWO_TONE_DBM + 10 * math.log10(said["tone_upper_out"] / said[name])
            for name in ("product_upper_out", "product_lower_out")]


def transistor_points(folder):
    """Gain of the extracted core at TRANSISTOR_LEVELS_DBM in each window, on the model bench's own netlist."""
    run_folder = OUT / "bench" / "spec" / "model" / CORNER
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    if not header.is_file() or not netlist.is_file():
        raise Failed(f"the model bench left no header or netlist in {run_folder}")
    circuit = (header.resolve(), f"{netlist.read_text()}\n{inline(bench.TOP, bench.TOP_FOLDER)}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {dbm: pool.submit(bench.tone, folder, circuit, f"tone_{dbm + 100}", dbm, WINDOWS_NS)
                   for dbm in TRANSISTOR_LEVELS_DBM}
    rows, failures = {}, []
    for dbm, future in futures.items():
        try:
            rows[dbm] = [(abs(pin), abs(out)) for pin, out in future.result()]
        except Failed as failure:
            failures.append(str(failure))
    return rows, failures


def number(value, digits=2):
    return "failed" if value is None else f"{value:.{digits}f}"


def write_doc(figures, curve, points, iip3_model, iip3_transistor, runs):
    lines = ["<!-- generated by model/records.py (make model-records); edit the generator, not this file -->",
             "# Model records", "",
             "The real-number model (model/lna_model.sv) is fitted at typical by the model bench and then run in "
             "Icarus over a whole compression curve and with two tones, which are too long for CI. Beside it stand "
             "single tones on the transistors, with the extracted lna_core and lna_bias as its schematic, and the "
             "iip3 bench. Input levels are the available power of the 50-ohm source, output levels are the "
             "fundamental at rfout as power into 50 ohms, and gains are voltage gains from rfin to rfout. Here the "
             "model takes its pin amplitude from the available power through its small-signal h_in, whereas the model "
             "bench compares the two gains at the pin amplitude that the transistors saw.", "",
             "## Fitted model at typical", "",
             f"From `signoff sim signoff/lna.toml model --corner {CORNER}` (extracted core).", "",
             "| Figure | Value |", "|---|---|"]
    lines += [f"| {name} | {figures[name]:.4g} |" for name in FITTED if name in figures] or ["| all | failed |"]

    lines += ["", "## Compression", "",
              f"Transistor gains are taken over {WINDOWS_NS[0][0]} to {WINDOWS_NS[0][1]} ns, the model bench's window, "
              f"and again over {WINDOWS_NS[1][0]} to {WINDOWS_NS[1][1]} ns in the same run. The model column is the "
              "Icarus run at the same available power, and the whole model curve in 1 dB steps is in "
              "build/model/records/compression.csv.", "",
              "| Input (dBm) | Model gain (dB) | Transistor gain (dB) | Transistor gain, later window (dB) | Model less transistor (dB) |",
              "|---|---|---|---|---|"]
    model_gain = {dbm: gain for dbm, _, gain in curve}
    for dbm in TRANSISTOR_LEVELS_DBM:
        windows = points.get(dbm)
        gains = [20 * math.log10(out / pin) for pin, out in windows] if windows else [None, None]
        modelled = model_gain.get(dbm)
        difference = modelled - gains[0] if modelled is not None and gains[0] is not None else None
        lines.append(f"| {dbm} | {number(modelled)} | {number(gains[0])} | {number(gains[1])} | {number(difference)} |")

    transistor_curve = [(dbm, 20 * math.log10(points[dbm][0][1] / points[dbm][0][0])) for dbm in TRANSISTOR_LEVELS_DBM
                        if dbm in points]
    lines += ["", "## Compression and intercept points", "",
              "| Figure | Model | Transistors |", "|---|---|---|",
              f"| Input 1 dB compression point (dBm) | {number(crossing([(d, g) for d, _, g in curve], 1.0) if curve else None)} "
              f"| {number(crossing(transistor_curve, 1.0) if len(transistor_curve) == len(TRANSISTOR_LEVELS_DBM) else None)} |",
              f"| IIP3, upper product (dBm) | {number(iip3_model[0] if iip3_model else None)} | {number(iip3_transistor)} |",
              f"| IIP3, lower product (dBm) | {number(iip3_model[1] if iip3_model else None)} | |",
              "",
              f"The model's two tones are {TWO_TONE_DBM} dBm each at 5.4 and 5.5 GHz, as in the iip3 bench, and its "
              "compression points are read off its own curve, against its gain at the lowest level. The transistors' "
              "1 dB point is interpolated between the single tones against the gain at the lowest of them.",
              "", "## Runs", "", "| Run | Result |", "|---|---|"]
    lines += [f"| {name} | {result} |" for name, result in runs]
    DOC.write_text("\n".join(lines) + "\n")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    runs, figures, curve, points, iip3_model, iip3_transistor = [], {}, [], {}, None, None
    bench_run = f"`signoff sim signoff/lna.toml model --corner {CORNER} --out {(OUT / 'bench').relative_to(ROOT)}`"
    try:
        figures = fitted_model()
        runs.append((bench_run, f"passed, gain_error_db = {figures['gain_error_db']:.4g}"))
    except Failed as failure:
        runs.append((bench_run, f"failed: {failure}"))

    # the transistor tones need the bench's netlist and the kit's start-up file
    os.environ["SPICE_USERINIT_DIR"] = str(OUT / "bench" / "spice")
    tones_folder = OUT / "transistor"
    tones_folder.mkdir(exist_ok=True)
    iip3_run = f"`signoff sim signoff/lna.toml iip3 --corner {CORNER} --out {(OUT / 'iip3').relative_to(ROOT)}`"
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        iip3 = pool.submit(signoff_sim, "iip3", OUT / "iip3")
        try:
            points, failures = transistor_points(tones_folder)
        except Failed as failure:
            failures = [str(failure)]
        try:
            found = re.search(r"\biip3_dbm=([-+\d.eE]+)", iip3.result())
            if not found:
                raise Failed("it printed no iip3_dbm")
            iip3_transistor = float(found[1])
            runs.append((iip3_run, f"passed, iip3_dbm = {iip3_transistor:.4g} (extracted core)"))
        except Failed as failure:
            runs.append((iip3_run, f"failed: {failure}"))
    for dbm in TRANSISTOR_LEVELS_DBM:
        deck = (tones_folder / f"tone_{dbm + 100}.sp").relative_to(ROOT)
        said = next((failure for failure in failures if f"tone at {dbm:.2f} dBm" in failure), None)
        runs.append((f"ngspice on {deck} ({dbm} dBm, extracted core)", f"failed: {said}" if said else
                     "passed" if dbm in points else "not run"))
    failures = [failure for failure in failures if not any(f"tone at {dbm:.2f} dBm" in failure for dbm in TRANSISTOR_LEVELS_DBM)]
    runs += [("transistor tones", f"failed: {failure}") for failure in failures]

    if figures:
        model_folder = OUT / "icarus"
        model_folder.mkdir(exist_ok=True)
        try:
            curve = model_curve(figures, model_folder)
            runs.append((f"Icarus, model/tb_lna_model.sv at {len(MODEL_LEVELS_DBM)} levels in {model_folder.relative_to(ROOT)}", "passed"))
        except Failed as failure:
            runs.append(("Icarus, model/tb_lna_model.sv over the curve", f"failed: {failure}"))
        try:
            iip3_model = model_iip3(figures, model_folder)
            runs.append((f"Icarus, model/tb_lna_two_tone.sv in {model_folder.relative_to(ROOT)}", "passed"))
        except Failed as failure:
            runs.append(("Icarus, model/tb_lna_two_tone.sv", f"failed: {failure}"))
    else:
        runs.append(("Icarus runs of the model", "not run, because the model bench failed"))

    rows = [("model", CORNER, dbm, out_dbm, gain) for dbm, out_dbm, gain in curve]
    for dbm in TRANSISTOR_LEVELS_DBM:
        if dbm in points:
            pin, out = points[dbm][0]
            rows.append(("transistor", CORNER, dbm, output_dbm(out), 20 * math.log10(out / pin)))
    CSV.write_text("source,corner,input_dbm,output_dbm,gain_db\n" +
                   "".join(f"{source},{corner},{dbm:.2f},{out_dbm:.4f},{gain:.4f}\n" for source, corner, dbm, out_dbm, gain in rows))
    write_doc(figures, curve, points, iip3_model, iip3_transistor, runs)

    failed = [name for name, result in runs if not result.startswith("passed")]
    for name in failed:
        print(f"model records: {name} did not pass", file=sys.stderr)
    print(f"wrote {DOC.relative_to(ROOT)} and {CSV.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
