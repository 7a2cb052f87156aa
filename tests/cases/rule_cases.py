"""Small GDS cases for layout/check_rules.py, typed out at test time (no GDS is committed).

Each case is a name, the shapes to draw and the violations expected: (rule, x, y) in um, a
point that the reported box must contain.
"""

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def nfet(x, y, length):
    return [(ACTIV, (x, y, x + length, y + 1.0))]


def tie(x, y):
    return [(ACTIV, (x, y, x + 1.0, y + 1.0)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def lines(layer, width, length, space, other_width, run, x=0.0, y=0.0):
    """A wide line and a narrow one beside it, sharing a parallel run."""
    return [(layer, (x, y, x + length, y + width)),
            (layer, (x, y + width + space, x + run, y + width + space + other_width))]


CASES = {
    # within reach everywhere, spaces just above the rules, runs and widths just below
    "clean": (
        nfet(0, 0, 19.0) + tie(-1.5, 0)
        + nfet(0, 40, 4.0) + [(NWELL, (-3, 38, 8, 45))]
        + lines(METAL1, 1.0, 5.0, 0.23, 0.2, 4.0, y=100)
        + lines(METAL1, 1.0, 5.0, 0.20, 0.2, 0.9, y=110)
        + lines(METAL1, 0.3, 5.0, 0.18, 0.2, 4.0, y=120)
        + lines(METAL2, 12.0, 12.0, 0.7, 0.2, 12.0, y=130)
        + lines(METAL3, 0.5, 5.0, 0.25, 0.2, 4.0, y=160)
        + lines(TOPMETAL2, 6.0, 60.0, 5.2, 2.0, 55.0, y=200),
        [],
    ),
    # an N+ area 30 um long whose far end is 28.5 um from the only tie
    "latchup": (nfet(0, 0, 30.0) + tie(-1.5, 0), [("LU.b", 29.5, 0.5)]),
    # a contactless pSD area is no tie
    "latchup_no_contact": (nfet(0, 0, 2.0) + [(ACTIV, (-1.5, 0, -0.5, 1)), (PSD, (-1.7, -0.2, -0.3, 1.2))],
                           [("LU.b", 1.0, 0.5)]),
    "metal1_wide": (lines(METAL1, 1.0, 5.0, 0.20, 0.2, 4.0), [("M1.e", 2.0, 1.1)]),
    "metal1_very_wide": (lines(METAL1, 12.0, 12.0, 0.5, 0.3, 11.0), [("M1.f", 5.0, 12.25)]),
    "metal3_wide": (lines(METAL3, 0.5, 5.0, 0.22, 0.2, 4.0), [("M3.e", 2.0, 0.6)]),
    "metal2_very_wide": (lines(METAL2, 12.0, 12.0, 0.5, 0.2, 12.0), [("M2.f", 6.0, 12.25)]),
    "topmetal2_wide": (lines(TOPMETAL2, 6.0, 60.0, 4.0, 2.0, 55.0), [("TM2.bR", 30.0, 8.0)]),
}


def write(name, path):
    shapes, _ = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path
