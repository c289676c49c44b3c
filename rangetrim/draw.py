"""Rectangles, contact arrays and pins in a klayout.db cell, in um on the kit's grid."""

import math

import klayout.db as db

from .tech import DBU, GRID, LAYERS, METALS, nm, rule


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(x0, y0, x1, y1):
    return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def rect(cell, name, x0, y0, x1, y1):
    shape = box(x0, y0, x1, y1)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def grid_down(value):
    return math.floor(round(value / GRID, 6)) * GRID


def centred(start, stop, size, space):
    """Lower edges of as many cuts of size as fit between start and stop, centred."""
    pitch = size + space
    n = int(math.floor((stop - start + space) / pitch + 1e-9))
    if n < 1:
        return []
    used = n * size + (n - 1) * space
    first = start + grid_down((stop - start - used) / 2)
    return [round(first + i * pitch, 3) for i in range(n)]


CUTS = {
    "licon": ("licon.1", "licon.2"),
    "mcon": ("ct.1", "ct.2"),
    "via": ("via.1a", "via.2"),
    "via2": ("via2.1a", "via2.2"),
    "via3": ("via3.1", "via3.2"),
}


def cuts(cell, name, x0, y0, x1, y1, space=None):
    """An array of cuts inside the box (x0, y0, x1, y1); returns their lower-left corners."""
    size, least = (rule(r) for r in CUTS[name])
    space = least if space is None else space
    placed = []
    for x in centred(x0, x1, size, space):
        for y in centred(y0, y1, size, space):
            rect(cell, name, x, y, x + size, y + size)
            placed.append((x, y))
    return placed


def pin(cell, metal, net, x0, y0, x1, y1):
    """A port: its pin shape, drawn metal beneath, and a label at the centre."""
    layout = cell.layout()
    shape = box(x0, y0, x1, y1)
    cell.shapes(layer(layout, metal)).insert(shape)
    cell.shapes(layout.layer(*METALS[metal]["pin"])).insert(shape)
    centre = shape.center()
    cell.shapes(layout.layer(*METALS[metal]["label"])).insert(db.Text(net, db.Trans(centre)))
    return shape


def ports(cell):
    """{net: [(metal, db.Box)]} from the pin shapes and labels of cell."""
    layout = cell.layout()
    found = {}
    for metal, purposes in METALS.items():
        pins = db.Region(cell.begin_shapes_rec(layout.layer(*purposes["pin"])))
        texts = cell.shapes(layout.layer(*purposes["label"]))
        for text in texts.each(db.Shapes.STexts):
            where = text.text.trans.disp
            hit = [p for p in pins.each() if p.bbox().contains(db.Point(where.x, where.y))]
            if not hit:
                raise ValueError(f"label {text.text.string} on {metal} has no pin shape under it")
            found.setdefault(text.text.string, []).extend((metal, p.bbox()) for p in hit)
    return found
