"""Kit-rule test layouts."""

import klayout.db as kdb

from lattx import kit

# tie of 1 x 1 um at the origin, its pSD 0.1 um larger
TIE = 1000
IMPLANT = 100


def lines(metal, widths, space, run, stagger=0):
    """Two vertical lines side by side from x = 0, the right one moved up by stagger,
    all sizes in nm."""
    left, right = widths
    return [(metal, kdb.Box(0, 0, left, run)),
            (metal, kdb.Box(left + space, stagger, left + space + right, stagger + run))]


def notch(metal, wide, narrow, space, depth, base=200):
    """One U-shaped polygon: a wide leg and a narrow leg joined by a thin base."""
    right = wide + space + narrow
    return [(metal, kdb.Box(0, 0, wide, base + depth)),
            (metal, kdb.Box(0, 0, right, base)),
            (metal, kdb.Box(wide + space, 0, right, base + depth))]


def tie():
    return [("Activ", kdb.Box(0, 0, TIE, TIE)),
            ("pSD", kdb.Box(-IMPLANT, -IMPLANT, TIE + IMPLANT, TIE + IMPLANT))]


def active(distance, side="right", gap=1000):
    """N+ active level with the tie on one side of it, whose far end lies the distance
    from the tie."""
    if side == "right":
        return [("Activ", kdb.Box(TIE + gap, 0, TIE + distance, TIE))]
    return [("Activ", kdb.Box(-distance, 0, -gap, TIE))]


def write(path, top, shapes):
    """Write a GDS whose top cell holds the shapes, given as (layer name, box)."""
    layout = kdb.Layout()
    layout.dbu = kit.DBU_UM
    cell = layout.create_cell(top)
    for name, shape in shapes:
        cell.shapes(layout.layer(*kit.LAYERS[(name, "drawing")])).insert(shape)
    layout.write(str(path))
    return path
