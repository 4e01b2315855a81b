"""Small SG13G2 layouts for the tests of layout/kit_rules.py, written as GDS in plain Python."""

import struct
import sys
from pathlib import Path

ACTIV, NSD, PSD, IND, NWELL = (1, 0), (7, 0), (14, 0), (27, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
DBU = 0.001


# GDS records
def record(kind, payload=b""):
    return struct.pack(">HH", len(payload) + 4, kind) + payload


def real8(value):
    # excess-64 exponent of 16 over a 56-bit fraction
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def name(value):
    data = value.encode("ascii")
    return data + b"\0" * (len(data) % 2)


def gds(boxes, cell="top"):
    stamp = struct.pack(">12h", 2024, 1, 1, 0, 0, 0, 2024, 1, 1, 0, 0, 0)
    out = [record(0x0002, struct.pack(">h", 600)), record(0x0102, stamp),
           record(0x0206, name("cases")), record(0x0305, real8(DBU) + real8(DBU * 1e-6)),
           record(0x0502, stamp), record(0x0606, name(cell))]
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        corners = [round(v / DBU) for v in (x0, y0, x1, y0, x1, y1, x0, y1, x0, y0)]
        out += [record(0x0800), record(0x0D02, struct.pack(">h", layer)),
                record(0x0E02, struct.pack(">h", datatype)),
                record(0x1003, struct.pack(">10i", *corners)), record(0x1100)]
    out += [record(0x0700), record(0x0400)]
    return b"".join(out)


def write(path, boxes, cell="top"):
    Path(path).write_bytes(gds(boxes, cell))
    return path


# Every case carries an N+ square whose far side lies 2 um from its tie, and a narrow Metal1
# scrap, both far from the rest, because the script refuses a layout without N+ or metal.
def base(metal=True, nplus=True):
    boxes = []
    if nplus:
        boxes += tie(-300, -300, -299, -299) + [(ACTIV, (-298, -300, -297, -299))]
    if metal:
        boxes.append((METALS["Metal1"], (-300, -290, -299.8, -289.8)))
    return boxes


def tie(x0, y0, x1, y1, implant=PSD):
    return [(ACTIV, (x0, y0, x1, y1)), (implant, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]


# LU.b
def latchup_line(reach, implant=PSD, well=False):
    """A 1 um tie and a 1 um tall N+ strip whose far end lies reach um from it."""
    boxes = tie(0, 0, 1, 1, implant) + [(ACTIV, (3, 0, 1 + reach, 1))]
    if well:
        boxes.append((NWELL, (2, -1, reach + 2, 2)))
    return base() + boxes


def latchup_diagonal(across, up):
    """An N+ box whose far corner lies across um right of the tie's corner and up um above it."""
    return base() + tie(0, 0, 1, 1) + [(ACTIV, (3, 3, 1 + across, 1 + up))]


def latchup_ring(half):
    """A 1 um wide tie ring with an inner half-size of half um round a small N+ square."""
    outer = half + 1
    sides = [(-outer, -outer, outer, -half), (-outer, half, outer, outer),
             (-outer, -half, -half, half), (half, -half, outer, half)]
    return base() + [box for side in sides for box in tie(*side)] + [(ACTIV, (-0.5, -0.5, 0.5, 0.5))]


def latchup_pair(right, up, reverse=False):
    """Two N+ strips from one tie, running right and up, whose far ends lie right and up um from it."""
    strips = [(ACTIV, (3, 0, 1 + right, 1)), (ACTIV, (0, 3, 1, 1 + up))]
    return base() + tie(0, 0, 1, 1) + (strips[::-1] if reverse else strips)


# wide-metal spacing
def wide_line(layer, width, run, space, below=None, reverse=False):
    """A wide line 2 um longer than run, with a 0.3 um neighbour above over run um and maybe one below."""
    shapes = [(METALS[layer], (-1, 0, run + 1, width)),
              (METALS[layer], (0, width + space, run, width + space + 0.3))]
    if below is not None:
        shapes.append((METALS[layer], (0, -below - 0.3, run, -below)))
    return base() + (shapes[::-1] if reverse else shapes)


def top_metal(space, run, layer="TopMetal2", ind=False):
    """A 5.2 um wide line with a 2 um neighbour over run um."""
    boxes = [(METALS[layer], (-1, 0, run + 1, 5.2)), (METALS[layer], (0, 5.2 + space, run, 7.2 + space))]
    if ind:
        boxes.append((IND, (-5, -5, run + 5, 15 + space)))
    return base() + boxes


CASES = {
    "latchup_pass": latchup_line(19.95),
    "latchup_fail": latchup_line(20.05),
    "metal1_pass": wide_line("Metal1", 0.32, 2, 0.23),
    "metal1_fail": wide_line("Metal1", 0.32, 2, 0.21),
    "metal2_pass": wide_line("Metal2", 0.40, 2, 0.25),
    "metal2_fail": wide_line("Metal2", 0.40, 2, 0.23),
    "plate_pass": wide_line("Metal1", 10.2, 10.5, 0.61),
    "plate_fail": wide_line("Metal1", 10.2, 10.5, 0.59),
    "top_pass": top_metal(5.1, 51),
    "top_fail": top_metal(4.9, 51),
}


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for case, boxes in CASES.items():
        write(folder / f"{case}.gds", boxes)
