"""Sizes of lna_core's devices from its netlists, for the layout script and the benches' finger copies."""

import dataclasses
import decimal
import os
import pathlib
import re
import sys

# kit models that the layout script draws, and the kind it names each by
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd", "rsil": "rsil"}

# every device that layout/lna_core.tcl places, in the order of its table
DRAWN = ["M1", "M2N", "M3", "M2P", "CG1", "CC2N", "CC2P", "CC3", "CDEC",
         "RD", "RB", "RL", "RG1", "RG2N", "RG2P", "RG3", "RS2P"]

# The decoupling is one plate size repeated, so its instances are counted under one name
PLATES = re.compile(r"^(CDEC)\d+$")

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
EXPONENTS = {None: 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}

# One finger of each RF device, held at its device's terminals. The nets are the benches'
# own (xdut is the lna instance), and the sizes are filled in from the netlists.
PROBES = """\
* {generated}
* One finger of each RF device beside the circuit, for V_DSAT and current. The extracted
* core is flat and split finger by finger, so its devices have no names to probe. Each copy
* is held at its device's terminal voltages through unity VCVSs, so it loads nothing. The
* gate feeds carry no DC current, so each gate sits at its bias line.

ep1d p1d 0 xdut.xcore.y 0 1
ep1g p1g 0 xdut.vg1 0 1
ep1s p1s 0 rfin 0 1
xp1 p1d p1g p1s 0 sg13_lv_nmos w={M1_finger}u l={M1_length}u ng=1

ep2nd p2nd 0 rfout 0 1
ep2ng p2ng 0 xdut.vb2 0 1
xp2n p2nd p2ng 0 0 sg13_lv_nmos w={M2N_finger}u l={M2N_length}u ng=1

ep2pd p2pd 0 rfout 0 1
ep2pg p2pg 0 xdut.vbp 0 1
ep2ps p2ps 0 vdd 0 1
xp2p p2pd p2pg p2ps p2ps sg13_lv_pmos w={M2P_finger}u l={M2P_length}u ng=1

ep3d p3d 0 rfout 0 1
ep3g p3g 0 xdut.vb3 0 1
xp3 p3d p3g 0 0 sg13_lv_nmos w={M3_finger}u l={M3_length}u ng=1

* finger counts, which the decks read back as v(fingers_m1) and so on to scale a copy's current
vfingers_m1 fingers_m1 0 {M1_count}
vfingers_m2n fingers_m2n 0 {M2N_count}
vfingers_m2p fingers_m2p 0 {M2P_count}
vfingers_m3 fingers_m3 0 {M3_count}
"""

TABLE = """\
# {generated}
# name, kind, w and l in um, and n, the fingers of a MOS or the plates of the decoupling.
# M2N is drawn in two halves either side of M3, which LVS merges again.
set sizes {{
{rows}
}}
"""


class SizeError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    width: decimal.Decimal
    length: decimal.Decimal
    count: int = 1


def text(value):
    """A decimal in plain notation, with no trailing zeros."""
    value = value.quantize(decimal.Decimal("1e-9")).normalize()
    return format(value, "f")


def microns(word, where):
    match = NUMBER.match(word)
    if not match:
        raise SizeError(f"{where}: {word!r} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return decimal.Decimal(match.group(1)).scaleb(EXPONENTS[suffix] + 6)


def lines_of(path):
    """The lines of a SPICE file with continuations joined, each with the number of its first line."""
    try:
        raw = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise SizeError(f"cannot read {path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(raw, 1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def device(words, where):
    name = words[0][1:].upper()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
    kind = KINDS[positional[-1].lower()]
    for key in ("w", "l") + (("ng",) if kind in ("nmos", "pmos") else ()):
        if key not in parameters:
            raise SizeError(f"{where}: {words[0]} has no {key}")
    if parameters.get("m", "1") != "1":
        raise SizeError(f"{where}: {words[0]} has m={parameters['m']}, and the layout draws one copy")
    count = 1
    if "ng" in parameters:
        if not parameters["ng"].isdigit() or int(parameters["ng"]) < 1:
            raise SizeError(f"{where}: {words[0]} has ng={parameters['ng']}")
        count = int(parameters["ng"])
    return Device(name, kind, microns(parameters["w"], where), microns(parameters["l"], where), count)


def read(paths):
    """Every kit device of the netlists by name, the decoupling plates merged."""
    devices, defined, instanced = {}, set(), set()
    for path in paths:
        subckt, found = None, False
        for number, line in lines_of(path):
            where = f"{path}:{number}"
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if subckt or len(words) < 2:
                    raise SizeError(f"{where}: .subckt inside {subckt} or with no name")
                subckt, found = words[1], True
                defined.add(subckt)
                continue
            if keyword == ".ends":
                if not subckt:
                    raise SizeError(f"{where}: .ends with no .subckt")
                subckt = None
                continue
            if keyword.startswith("."):
                continue
            if not subckt:
                raise SizeError(f"{where}: {words[0]} lies outside a subcircuit")
            if keyword[0] != "x" or len([word for word in words if "=" not in word]) < 3:
                raise SizeError(f"{where}: {words[0]} is no kit device or subcircuit")
            model = [word for word in words if "=" not in word][-1]
            if model.lower() not in KINDS:
                instanced.add((model, where))
                continue
            found_device = device(words, where)
            if found_device.name in devices:
                raise SizeError(f"{where}: {words[0]} is named twice")
            devices[found_device.name] = found_device
        if subckt:
            raise SizeError(f"{path}: {subckt} has no .ends")
        if not found:
            raise SizeError(f"{path}: no subcircuit")
    for model, where in sorted(instanced):
        if model not in defined:
            raise SizeError(f"{where}: {model} is no kit device that the layout draws, and no subcircuit given")
    return merge_plates(devices)


def merge_plates(devices):
    merged = {}
    for name, found in devices.items():
        plates = PLATES.match(name)
        if not plates:
            merged[name] = found
            continue
        group = plates.group(1)
        if group not in merged:
            merged[group] = Device(group, found.kind, found.width, found.length, 0)
        first = merged[group]
        if (found.kind, found.width, found.length) != (first.kind, first.width, first.length):
            raise SizeError(f"{name}: its plate differs from the other {group} plates")
        first.count += 1
    return merged


def drawn(devices):
    """The devices in the layout's order, failing on one missing or one the layout does not draw."""
    missing = [name for name in DRAWN if name not in devices]
    if missing:
        raise SizeError(f"no device {', '.join(missing)} in the netlists")
    extra = sorted(set(devices) - set(DRAWN))
    if extra:
        raise SizeError(f"device {', '.join(extra)} is not drawn by layout/lna_core.tcl")
    return [devices[name] for name in DRAWN]


def table(devices, sources):
    rows = []
    for found in drawn(devices):
        halves = [found]
        if found.name == "M2N":
            if found.count % 2:
                raise SizeError(f"M2N: {found.count} fingers do not split into two equal halves")
            halves = [Device(f"M2N{half}", found.kind, found.width / 2, found.length, found.count // 2)
                      for half in "AB"]
        for half in halves:
            rows.append(f"    {half.name:<5} {half.kind:<5} {text(half.width):>5} {text(half.length):>5} {half.count:>3}")
    return TABLE.format(generated=generated(sources), rows="\n".join(rows))


def probes(devices, sources):
    drawn(devices)
    fields = {}
    for name in ("M1", "M2N", "M2P", "M3"):
        found = devices[name]
        fields |= {f"{name}_finger": text(found.width / found.count), f"{name}_length": text(found.length),
                   f"{name}_count": found.count}
    return PROBES.format(generated=generated(sources), **fields)


def generated(sources):
    return f"generated by layout/sizes.py from {' '.join(str(source) for source in sources)}; do not edit"


def main(argv):
    if len(argv) < 4 or argv[1] not in ("tcl", "probes"):
        print("usage: sizes.py tcl|probes OUTPUT NETLIST...", file=sys.stderr)
        return 2
    form, output, sources = argv[1], pathlib.Path(argv[2]), argv[3:]
    try:
        devices = read(sources)
        written = table(devices, sources) if form == "tcl" else probes(devices, sources)
    except SizeError as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(written)
    os.replace(partial, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
