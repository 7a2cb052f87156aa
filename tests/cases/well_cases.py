"""Small GDS cases for the well step of layout/pex_reduce.py, typed out at test time (no GDS is
committed), with tests/cases/pex_wells.spice as their extraction.
"""

import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL1_TEXT = (8, 0), (8, 25)


def well(x, label, with_well=True, with_label=True):
    """A 10 x 5 um n-well (50 um2, 30 um) with a tap on its left, one PMOS and a strap up."""
    shapes = [(ACTIV, (x + 1, 1, x + 2, 2)), (CONT, (x + 1.42, 1.42, x + 1.58, 1.58)),
              (METAL1, (x + 1, 1, x + 3, 2)), (METAL1, (x + 2.5, 1.2, x + 2.8, 7)),
              (ACTIV, (x + 4, 1, x + 8, 3)), (PSD, (x + 3.8, 0.8, x + 8.2, 3.2)),
              (GATPOLY, (x + 5.9, 0.5, x + 6.1, 3.5))]
    if with_well:
        shapes.append((NWELL, (x, 0, x + 10, 5)))
    # the label sits on a second piece of Metal1, away from the tap's own
    texts = [(METAL1_TEXT, label, x + 2.65, 6.5)] if with_label else []
    return shapes, texts


CASES = {
    "labelled": [well(0, "Y"), well(20, "VDD")],
    "no_well": [well(0, "Y", with_well=False), well(20, "VDD")],
    "unlabelled": [well(0, "Y", with_label=False), well(20, "VDD")],
    "unknown_net": [well(0, "Q"), well(20, "VDD")],
}


def write(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for shapes, texts in CASES[name]:
        for layer, (x1, y1, x2, y2) in shapes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        for layer, text, x, y in texts:
            top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path
