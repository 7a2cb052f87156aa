#!/usr/bin/env python3
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH_UM = 20.0
CIRCLE_SIDES = 64

USAGE = "usage: check_rules.py GDS [TOPCELL]"

# rule, layer, width above, parallel run above, least space (um)
WIDE_SPACING = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for n in range(2, 6):
    WIDE_SPACING += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60)]
WIDE_SPACING += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]


class CheckError(Exception):
    pass


def load(path, topcell=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:
        raise CheckError(f"cannot read {path}: {err}")
    if topcell:
        cell = layout.cell(topcell)
        if cell is None:
            raise CheckError(f"no cell {topcell} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise CheckError(f"cell {cell.name} in {path} has no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def disc(radius_dbu):
    # inscribed polygon, so a point it reaches is within the radius
    points = [
        db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ]
    return db.Polygon(points)


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = ties.minkowski_sum(disc(LATCHUP_REACH_UM / layout.dbu)) if not ties.is_empty() else db.Region()
    far = nplus - reach
    return [("LU.b", "Activ", box) for box in (p.bbox() for p in far.each_merged())], nplus.count()


def wide_spacing(layout, cell):
    found = []
    checked = 0
    for rule, name, width, run, space in WIDE_SPACING:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        checked += 1
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
            round(run / layout.dbu) + 1, None)
        found += [(rule, name, pair.bbox()) for pair in pairs.each()]
    return found, checked


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
        lu, nplus_count = latchup(layout, cell)
        spacing, layers_checked = wide_spacing(layout, cell)
    except CheckError as err:
        print(f"check_rules: {err}", file=sys.stderr)
        return 2

    um = layout.dbu
    for rule, layer, box in lu + spacing:
        print(f"{rule} {layer} at ({box.left * um:.3f}, {box.bottom * um:.3f}) "
              f"to ({box.right * um:.3f}, {box.top * um:.3f}) um")
    print(f"cell {cell.name}: {nplus_count} N+ areas outside NWell, {layers_checked} metal checks run")
    print(f"LU.b violations = {len(lu)}")
    print(f"wide-metal spacing violations = {len(spacing)}")
    return 1 if lu or spacing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
