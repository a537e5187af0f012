# ============================================================================
# tech.py : sky130 drawing layers and shape helpers
# ============================================================================

import klayout.db as db

DBU = 0.001

# ----------------------------------------------------------------------------
# GDS layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "capm":   (89, 44),
    "li_label":   (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met1_pin":   (68, 16),
    "met2_pin":   (69, 16),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(layout, cell, name, x0, y0, x1, y1):
    """Rectangle in um."""
    cell.shapes(layer(layout, name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layout, cell, name, text, x, y):
    cell.shapes(layer(layout, name)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
