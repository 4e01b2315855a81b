#!/usr/bin/env python3
"""Benches ac, noise, tran, sparam and pad at the crossings of the specification's ranges that CI leaves out."""

import argparse
import pathlib
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossings"
CONFIG = OUT / "lna.toml"
# the sign-off configuration with the pad bench of the datasheet
BASE = "tools/datasheet.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"

# name, process, vdd, temp, passives
CROSSINGS = [
    ("ss_low_hot_bcs", "ss", 1.08, 85, "bcs"),
    ("sf_low_hot_wcs", "sf", 1.08, 85, "wcs"),
    ("fs_low_hot_wcs", "fs", 1.08, 85, "wcs"),
    ("ss_high_cold_bcs", "ss", 1.32, -40, "bcs"),
    ("ff_high_hot_bcs", "ff", 1.32, 85, "bcs"),
    ("ff_high_cold_wcs", "ff", 1.32, -40, "wcs"),
]
BENCHES = ("ac", "noise", "tran", "sparam", "pad")

# the pad bench runs once for each added capacitance at rfin, in fF
PADS = (50, 100)

# bench, figure, column title
FIGURES = [
    ("tran", "gain_db", "tran gain (dB)"),
    ("ac", "gain_min_db", "gain min (dB)"),
    ("ac", "flatness_db", "flatness (dB)"),
    ("ac", "s11_max_db", "S11 max (dB)"),
    ("noise", "nf_max_db", "NF max (dB)"),
    ("sparam", "k_min", "K min"),
    ("sparam", "delta_max", "delta max"),
    ("ac", "rfout_error_mv", "rfout against the set point (mV)"),
]
FIGURES += [("pad", f"{name}_{pad}ff", f"{title}, {pad} fF at rfin (dB)")
            for pad in PADS for name, title in (("s11_max_db", "S11 max"), ("nf_max_db", "NF max"))]

# every margin_NAME that the ac bench prints gets a column
MARGIN = re.compile(r"margin_(\w+)")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def write_config():
    OUT.mkdir(parents=True, exist_ok=True)
    lines = [f'include = "{BASE}"']
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  *(f'{part} = "{passives}"' for part in ("res", "cap", "hbt"))]
    CONFIG.write_text("\n".join(lines) + "\n")
    check = subprocess.run(["signoff", "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    if check.returncode:
        raise SystemExit(f"crossings: {CONFIG.relative_to(ROOT)} does not read: {(check.stdout + check.stderr).strip()}")


def limits():
    """Bounds by figure, from the rows that hold at every corner."""
    bounds = {}
    for row in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if row.get("stretch") or "corners" in row:
            continue
        bound = bounds.setdefault(row["figure"], {})
        if "min" in row:
            bound["min"] = max(row["min"], bound.get("min", row["min"]))
        if "max" in row:
            bound["max"] = min(row["max"], bound.get("max", row["max"]))
    return bounds


def run(crossing, bench):
    """(figures, notes, netlists) of one bench at one crossing. A bench that signoff faults gives no figures."""
    out = OUT / crossing / bench
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", crossing, "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    if bench == "pad":
        command += ["--at", "cpad_ff=" + ",".join(str(pad) for pad in PADS)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        return {}, ["signoff sim took over an hour"], ""
    netlists = re.search(r"(?m)Not a sign-off\. ([^;]+);", done.stdout)
    netlists = netlists[1] if netlists else ""

    # signoff sim exits 1 when a row is missed, so its own line tells a fault from figures
    runs = [(f" cpad_ff={pad:.1f}", f"_cpad_ff_{pad:.1f}", f"_{pad}ff") for pad in PADS] if bench == "pad" else [("", "", "")]
    figures, notes = {}, []
    for said_at, folder, suffix in runs:
        said = re.search(rf"(?m)^{bench} {crossing}{said_at}: (.*)$", done.stdout)
        if not said or not re.match(r"\w+=", said[1]):
            last = (said[1] if said else (done.stdout + done.stderr).strip().split("\n")[-1]) or "no output"
            return {}, [last[:160]], netlists

        log = out / "spec" / bench / (crossing + folder) / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        found = re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)
        figures.update({name.lower() + suffix: float(value) for name, value in found})
        notes += [line.strip() for line in text.split("\n") if re.search(r"out of window|off the operating point", line)]
    return figures, notes, netlists


def bound_text(bound):
    words = [f"at least {bound['min']:g}"] if "min" in bound else []
    words += [f"at most {bound['max']:g}"] if "max" in bound else []
    return " and ".join(words)


def cell(value, bound):
    if value is None:
        return "failed"
    text = f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"
    if not bound:
        return text
    met = bound.get("min", -float("inf")) <= value <= bound.get("max", float("inf"))
    return f"{text} {'met' if met else '**missed**'}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--table", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("-j", type=int, default=2, choices=(1, 2), help="runs at once")
    args = parser.parse_args()
    if not (ROOT / "build" / "xschem").is_dir():
        raise SystemExit("crossings: build the netlists first (make netlists)")

    write_config()
    bounds = limits()
    points = [(crossing[0], bench) for crossing in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda point: run(*point), points))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "cells", "benches"], cwd=ROOT).returncode != 0
    source = f"commit {commit}" + (" with uncommitted changes to cells/ or benches/" if changed else "") if commit else "an unknown commit"
    netlists = sorted({netlist for _, _, netlist in results if netlist}) or ["netlists unknown"]
    corners = ["| Crossing | Process | vdd (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    corners += [f"| {name} | {process} | {vdd:g} | {temp:g} | {passives} |" for name, process, vdd, temp, passives in CROSSINGS]
    margins = [name for (_, bench), (figures, _, _) in zip(points, results) if bench == "ac" for name in figures if MARGIN.fullmatch(name)]
    columns = FIGURES + [("ac", name, f"{MARGIN.fullmatch(name)[1].upper()} margin (V)") for name in dict.fromkeys(margins)]
    by_crossing = {}
    for (crossing, bench), (figures, notes, _) in zip(points, results):
        by_crossing.setdefault(crossing, {})[bench] = (figures, notes)
    names = [crossing[0] for crossing in CROSSINGS]
    rows = ["| Figure | Bound | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 2)]
    for bench, name, title in columns:
        bound = bounds.get(f"{bench}.{name}")
        cells = [cell(by_crossing[crossing][bench][0].get(name), bound) for crossing in names]
        rows.append(f"| {title} ({bench}) | {bound_text(bound) if bound else ''} | " + " | ".join(cells) + " |")
    notes = [f"- {crossing}, {bench}: {note}" for crossing in names for bench in BENCHES
             for note in by_crossing[crossing][bench][1]]

    # signoff names the cells that it took from their schematics
    named = {cell for netlist in netlists for cell in re.findall(r"\w+", netlist.split("chematic of", 1)[-1])} \
        if any("chematic of" in netlist for netlist in netlists) else set()
    library = set(tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())["library"]["cells"])
    wire_loads = " The cells not named there are simulated from their extracted layout." if named and library - named else ""
    text = "\n".join([
        "# Benches at the crossings of the specification's ranges",
        "",
        "Generated by tools/crossings.py (`make crossings`), do not edit. "
        f"The figures come from `signoff sim` on the circuit of {source}, {' and '.join(netlists).lower()}.{wire_loads}",
        "",
        "CI's corners leave these crossings of supply, temperature, process and passives out.",
        "Each runs the ac, noise, tran and sparam benches once, and the pad bench of the datasheet with",
        f"{' and '.join(str(pad) for pad in PADS)} fF added at rfin, with the netlists and models of sign-off.",
        "",
        *corners,
        "",
        "A figure is marked against the rows of signoff/lna.limits.toml that hold at every corner,",
        "whose bounds stand in the second column.",
        "The bias margins are the headroom above V_DSAT that the ac bench prints at the operating point",
        "for each RF device and for the output device of the rfout loop's OTA. They have no row of their",
        "own, and a negative margin means the device is in triode.",
        "A figure that its bench did not print is marked failed.",
        "",
        *rows,
        "",
        *(["Notes from the benches:", "", *notes, ""] if notes else []),
    ])
    pathlib.Path(args.table).write_text(text)
    print("\n".join(rows))
    failed = sum(not figures for figures, _, _ in results)
    print(f"{failed} of {len(results)} runs printed no figures")
    return 1 if failed == len(results) else 0


if __name__ == "__main__":
    sys.exit(main())
