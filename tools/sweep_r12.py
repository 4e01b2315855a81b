#!/usr/bin/env python3
"""Design sweep of M2's gm/ID and R_L against NF, S11 and gain at the typical corner.

Each point is a copy of the built netlists with M2 widened by a factor and the current of
M2's replica feeder cut by the same factor, so I2 holds and only gm/ID moves, and with
R_L's strip length set. The ac and noise benches run on each copy through `signoff sim`
and the figures they print go into a markdown table, failed points included.
"""

import argparse
import itertools
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "xschem"
OUT = ROOT / "build" / "sweep"

WIDTH_FACTORS = (0.75, 1.0, 1.15, 1.33, 1.67)
LOAD_LENGTHS_UM = (11.0, 13.0, 15.0)

# instance, file, and the finger width that keeps ng whole
M2 = ("XM2", "lna_cancel.spice", 2.5)
M2_FEEDER = ("XMP2", "lna_bias.spice", 5.0)
LOAD = ("XRL", "lna_combiner.spice")

COLUMNS = [("m2_gm_id", "M2 gm/ID (1/V)"), ("i_m2_ma", "I2 (mA)"), ("gain_min_db", "gain min (dB)"),
           ("flatness_db", "flatness (dB)"), ("s11_max_db", "S11 max (dB)"), ("nf_max_db", "NF max (dB)"),
           ("share_m2", "M2 share of F-1"), ("share_rl", "R_L share of F-1"), ("margin_m4", "M4 V_DS - V_DSAT (V)"), ("supply_ma", "supply (mA)")]


def instance_value(text, name, key):
    line = re.search(rf"(?im)^{name}\s.*$", text)
    if not line:
        raise SystemExit(f"sweep: no instance {name} in the built netlists")
    value = re.search(rf"\b{key}=([0-9.]+)u\b", line[0])
    if not value:
        raise SystemExit(f"sweep: {name} has no {key} in um: {line[0]}")
    return float(value[1])


def set_values(text, name, values):
    def edit(match):
        line = match[0]
        for key, value in values.items():
            line, count = re.subn(rf"\b{key}=[^\s]+", f"{key}={value}", line)
            if count != 1:
                raise SystemExit(f"sweep: can't set {key} on {name}")
        return line
    return re.sub(rf"(?im)^{name}\s.*$", edit, text)


def make_point(folder, factor, load_um):
    folder.mkdir(parents=True, exist_ok=True)
    texts = {path.name: path.read_text() for path in BUILT.glob("*.spice")}
    for name, file, finger in (M2, M2_FEEDER):
        width = instance_value(texts[file], name, "w")
        scaled = width * factor if name == M2[0] else width / factor
        fingers = max(1, round(scaled / finger))
        texts[file] = set_values(texts[file], name, {"w": f"{fingers * finger:g}u", "ng": fingers})
    texts[LOAD[1]] = set_values(texts[LOAD[1]], LOAD[0], {"l": f"{load_um:g}u"})
    for file, text in texts.items():
        (folder / file).write_text(text)


def run_point(folder, corner="typical"):
    figures, notes = {}, []
    for bench in ("ac", "noise"):
        command = ["signoff", "sim", "signoff/lna.toml", bench, "--corner", corner, "-j", "1",
                   "-D", f"netlists={folder.relative_to(ROOT)}", "--out", str((folder / corner / bench).relative_to(ROOT))]
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        # signoff sim exits 1 when a row is missed, so only the printed figures count
        printed = re.search(rf"(?m)^{bench} {corner}: (.*)$", run.stdout)
        if not printed:
            last = (run.stdout + run.stderr).strip().splitlines()[-1:] or ["no output"]
            notes.append(f"{bench} printed no figures ({last[0][:80]})")
            continue
        figures |= {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", printed[1])}
        notes += [line.strip() for line in run.stdout.splitlines() if "out of window" in line]
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", default=str(ROOT / "doc" / "sweep_r12.md"))
    parser.add_argument("-j", type=int, default=2, help="points run at once")
    args = parser.parse_args()
    if not BUILT.is_dir():
        raise SystemExit("sweep: build the netlists first (make netlists)")

    points = list(itertools.product(WIDTH_FACTORS, LOAD_LENGTHS_UM))
    folders = [OUT / f"w{factor:g}_l{load:g}" for factor, load in points]
    for folder, (factor, load) in zip(folders, points):
        make_point(folder, factor, load)
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(run_point, folders))

    rows = ["| M2 width factor | R_L length (um) | " + " | ".join(title for _, title in COLUMNS) + " | notes |",
            "|" + "---|" * (len(COLUMNS) + 3)]
    for (factor, load), (figures, notes) in zip(points, results):
        cells = [f"{figures[key]:.4g}" if key in figures else "failed" for key, _ in COLUMNS]
        rows.append(f"| {factor:g} | {load:g} | " + " | ".join(cells) + f" | {'; '.join(notes)} |")
    table = "\n".join(rows) + "\n"
    text = pathlib.Path(args.table)
    heading = ("# Sweep of M2's gm/ID and R_L at the typical corner\n\n"
               "Generated by tools/sweep_r12.py (`make sweep`) from schematic simulations of the ac and noise benches\n"
               "at the typical corner. M2's width is scaled with its replica feeder scaled inversely, so I2 holds\n"
               "while gm/ID moves. A point whose bench printed nothing is recorded as failed.\n\n")
    text.write_text(heading + table)
    print(table, end="")
    failed = sum(not figures for figures, _ in results)
    print(f"{failed} of {len(results)} points failed")
    return 1 if failed == len(results) else 0


if __name__ == "__main__":
    sys.exit(main())
