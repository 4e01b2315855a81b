"""Measure the SG13G2 rules LU.b and the wide-metal spacing rules on a GDS."""

import math
import os
import sys

import klayout.db as db

# GDS layers, from "IHP SG13G2 Open Source Layout Rules" (Rev. 0.4), chapter 2, Layer Table.
# The mask purpose (datatype 20) is added to drawing at mask generation, and slits
# (datatype 24) are holes cut in the metal (section 7.3). The kit's KLayout layer
# properties give the same numbers.
ACTIV = 1
NSD = 7
PSD = 14
NWELL = 31
PWELL = 46
IND = 27
DRAWING, MASK, BLOCK, SLIT = 0, 20, 21, 24
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}

# limits in um, from the same document, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f),
# 5.25 (TM2.bR) and 7.2.2 (LU.b)
TIE_REACH = 20.0
SPACING_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    SPACING_RULES += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                      (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# neighbours are looked for out to this many times the rule's space
SEARCH = 10

# sides of the polygon that stands in for a circle of the tie distance
CIRCLE_SIDES = 256


class CheckError(Exception):
    pass


def read_top(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    with open(path, "rb") as stream:
        head = stream.read(4)

    # KLayout would read other formats too, so insist on a GDS HEADER record (or gzip)
    if head[:2] != b"\x1f\x8b" and (len(head) < 4 or head[2:4] != b"\x00\x02"):
        raise CheckError(f"not a GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}".strip()) from None

    if cell_name:
        if not layout.has_cell(cell_name):
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}); name one")
    return layout, tops[0]


def shapes(layout, cell, number, *datatypes):
    region = db.Region()
    for datatype in datatypes:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def um(value, layout):
    return value * layout.dbu


def place(point, layout):
    return f"({um(point.x, layout):.3f}, {um(point.y, layout):.3f})"


# Derived layers follow the Layout Rules, section 4.2, Special Layer Configuration:
#   PWell = NOT (NWell OR PWell:block) OR PWell:drawing
#   nSD = NOT (pSD OR nSD:block) OR nSD:drawing
#   N+Activ = Activ AND nSD
#   substrate tie = (Activ AND pSD) inside PWell
def latchup_layers(layout, cell):
    activ = shapes(layout, cell, ACTIV, DRAWING, MASK)
    psd = shapes(layout, cell, PSD, DRAWING)
    world = db.Region(cell.bbox().enlarged(round(1 / layout.dbu)))
    pwell = (world - (shapes(layout, cell, NWELL, DRAWING) + shapes(layout, cell, PWELL, BLOCK))
             + shapes(layout, cell, PWELL, DRAWING))
    nsd = world - (psd + shapes(layout, cell, NSD, BLOCK)) + shapes(layout, cell, NSD, DRAWING)
    nplus = activ & nsd
    ties = (activ & psd).inside(pwell)
    return nplus, nplus & pwell, ties


def disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                       for k in range(CIRCLE_SIDES)])


def farthest_from_ties(nplus, ties):
    """Greatest distance (dbu) from a point of nplus to the ties, and the region near that point.

    The ties grown by a polygon inscribed in a circle cover a little less than the true
    distance, so the figure found is an upper bound, high by at most 0.008 % of itself.
    """
    outside = nplus - ties
    if outside.is_empty():
        return 0, nplus
    box = (nplus + ties).bbox()
    high = round(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_SIDES)) + 2
    if not (nplus - ties.minkowski_sum(disc(high))).is_empty():
        raise CheckError("the grown ties do not cover the N+ area")
    low, farthest = 0, outside

    # bisection to 1 dbu, the residue at the lower end holding the farthest points
    while high - low > 1:
        middle = (low + high) // 2
        residue = nplus - ties.minkowski_sum(disc(middle))
        if residue.is_empty():
            high = middle
        else:
            low, farthest = middle, residue
    return high, farthest


def check_latchup(layout, cell):
    nplus, exposed, ties = latchup_layers(layout, cell)
    if nplus.is_empty():
        raise CheckError("no N+Activ in the layout")
    if exposed.is_empty():
        return True, "n/a", "no N+Activ outside NWell"

    if ties.is_empty():
        where = place(exposed.bbox().center(), layout)
        return False, "FAIL", f"no substrate tie for the N+Activ around {where}"
    distance, farthest = farthest_from_ties(exposed, ties)
    worst = um(distance, layout)
    passed = worst <= TIE_REACH + 1e-9
    text = (f"{worst:.3f} um from N+Activ at {place(farthest.bbox().center(), layout)} to the "
            f"nearest substrate tie, limit {TIE_REACH:.3f} um")
    return passed, "pass" if passed else "FAIL", text


def metal_layer(layout, cell, name):
    number = METALS[name]
    return shapes(layout, cell, number, DRAWING, MASK) - shapes(layout, cell, number, SLIT)


def check_spacing(layout, metal, rule, ind):
    """Least space between a wide line and a neighbour facing it over a run above the limit.

    The Layout Rules define neither term further, so we read them as follows. A wide line
    is the part of the metal left by an opening with a square of the width limit, so a
    line of exactly the limit is not wide. Its outline (not the cuts where it narrows) is
    measured against every metal edge by projection, and the parallel run is the length
    over which the two facing edges overlap.
    """
    name, layer, width, run, space = rule
    width_dbu, run_dbu = round(width / layout.dbu), round(run / layout.dbu)
    if width_dbu % 2:
        raise CheckError(f"the database unit {layout.dbu} um does not resolve {width} um")
    half = width_dbu // 2
    wide = metal.sized(-half).sized(half) & metal
    label = f"{layer} line wider than {width:.2f} um"
    if wide.is_empty():
        return True, "n/a", f"no {label}"

    reach = SEARCH * space
    edges = metal.edges()
    pairs = (wide.edges() & edges).separation_check(
        edges, round(reach / layout.dbu), False, db.Edges.Projection, None, run_dbu + 1, None)

    # TopMetal2's rule is not checked within IND (section 5.25, note 1)
    if name.startswith("TM2"):
        pairs = pairs.not_inside(ind)
    limit = f"over a run above {run:.1f} um, limit {space:.3f} um"
    if pairs.is_empty():
        return True, "pass", f"no neighbour within {reach:.3f} um of a {label} {limit}"

    nearest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().center().x,
                                                   pair.bbox().center().y))
    least = um(nearest.distance(), layout)
    passed = least >= space - 1e-9
    text = (f"least space {least:.3f} um at {place(nearest.bbox().center(), layout)} beside a "
            f"{label} {limit}")
    return passed, "pass" if passed else "FAIL", text


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kit_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    path, cell_name = argv[1], argv[2] if len(argv) == 3 else None
    try:
        layout, cell = read_top(path, cell_name)
        results = [("LU.b",) + check_latchup(layout, cell)]

        metals = {name: metal_layer(layout, cell, name) for name in METALS}
        if all(region.is_empty() for region in metals.values()):
            raise CheckError("no metal in the layout")
        ind = shapes(layout, cell, IND, DRAWING)
        for rule in SPACING_RULES:
            results.append((rule[0],) + check_spacing(layout, metals[rule[1]], rule, ind))
    except CheckError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    for name, _, status, text in results:
        print(f"{name:<7} {status:<5} {text}")
    failed = [name for name, passed, _, _ in results if not passed]
    if failed:
        print(f"verdict: FAIL, {len(failed)} of {len(results)} rules violated "
              f"({', '.join(failed)}) in {cell.name} of {path}")
        return 1
    print(f"verdict: pass, {len(results)} rules met in {cell.name} of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
