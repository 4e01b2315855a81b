"""ngspice runs of the command benches: decks with the project's .include files read in, and checked logs."""

import math
import os
import pathlib
import re
import subprocess

# ngspice carries on after most of these, and some are only warnings
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such (vector|command)|"
                   r"is not a valid .* line, ignored|unable to open|undefined parameter|too (few|many) parameters|"
                   r"unknown (model|subckt)|could not find|cannot open|not available|bias out of window|"
                   r"\bmeas(ure)?\b.*\bfailed|^\s*\w+\s*=\s*failed\s*$", re.I | re.M)

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class Failed(Exception):
    pass


def inline(text, folder, seen=()):
    """The deck with the project's own .include files read in."""
    lines = []
    for line in text.split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        path = (folder / match[1]).resolve()
        if path in seen:
            raise Failed(f"{path} includes itself")
        if not path.is_file():
            raise Failed(f"no file {path} to include")
        lines.append(inline(path.read_text(), path.parent, (*seen, path)))
    return "\n".join(lines)


def signoff_files():
    """The netlist, model header and run folder that signoff hands a command bench."""
    netlist = pathlib.Path(os.environ.get("SIGNOFF_NETLIST", ""))
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER", ""))
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if not netlist.is_file() or not header.is_file():
        raise Failed("needs $SIGNOFF_NETLIST and $SIGNOFF_HEADER, as signoff sets them")
    return netlist, header.resolve(), folder


def run(deck, label):
    """Run one deck in its own folder and return its log, which is kept beside it."""
    folder = deck.parent
    # ngspice may echo stray bytes of a bad line (seen: 0xbc from a garbled deck), so the log is
    # read with those replaced, and the run is still judged by its exit code and error lines
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, errors="replace")
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    first = ERROR.search(log)
    if done.returncode or first:
        said = first[0].strip() if first else f"exit code {done.returncode}"
        raise Failed(f"{label}: the run of {folder / deck.name} failed ({said})")
    return log


def printed(log, names, label):
    """The figures that a deck printed as 'name = number' (print, or meas with its interval), each exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=(.*)$", log)
        if not lines:
            raise Failed(f"{label}: no figure {name} was printed")
        if len(lines) > 1:
            raise Failed(f"{label}: {name} was printed {len(lines)} times")
        text = re.sub(r"\s+from=.*$", "", lines[0].strip())
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise Failed(f"{label}: {name} is not a number ({lines[0].strip()[:40]!r})")
        found[name] = float(text)
    return found
