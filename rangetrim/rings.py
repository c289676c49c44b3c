import argparse
import pathlib
import sys

import klayout.db as db

from .tech import LAYERS

# closing by this much bridges a break of up to twice it, so a break can be located; inner boxes are 0.63 um or more
REACH = 0.25
SIDES = ("bottom", "top", "left", "right")


class RingError(Exception):
    """A GDS or cell that cannot be checked at all."""


def load(path, name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS file")
    # the reader guesses the format, so a stray text file could be taken for another one
    if path.read_bytes()[:4] != b"\x00\x06\x00\x02":
        raise RingError(f"{path}: not a GDS file (it does not start with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if name is not None:
        if not layout.has_cell(name):
            raise RingError(f"{path}: no cell {name!r}")
        return layout, layout.cell(name)
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), name one with --cell")
    return layout, layout.top_cells()[0]


def shapes(top, name):
    index = top.layout().find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def holes(region):
    return list(region.holes().each())


def around(region, hole):
    """Whether region runs all the way around the polygon hole."""
    return (db.Region(hole) - region.holes()).is_empty()


def breaks(region, hole, dbu):
    """Where region stops going around hole, or None when the break is too wide to bridge."""
    reach = round(REACH / dbu)
    closed = region.sized(reach).sized(-reach)
    if hole is None:
        found = holes(closed)
        if not found:
            return None
        hole = found[0]
    elif not around(closed, hole):
        return None
    for piece in (closed - region).each():
        if not around(closed - db.Region(piece), hole):
            centre = piece.bbox().center()
            return f"{centre.x * dbu:.3f}, {centre.y * dbu:.3f}"
    return None


def cells_of(top):
    """(cell name, polygon) of every tap shape, from the cell that holds it."""
    layout = top.layout()
    index = layout.find_layer(*LAYERS["tap"])
    found = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append((layout.cell(iterator.cell_index()).name,
                      iterator.shape().polygon.transformed(iterator.trans())))
        iterator.next()
    return found


def kind_of(band, layers):
    """The ring's kind and, when its implant or well is wrong, why."""
    if band.overlapping(layers["nwell"]).is_empty():
        if not (band - layers["psdm"]).is_empty():
            return "p", "tap outside nwell not all under psdm"
        return "p", None
    if not (band - layers["nwell"]).is_empty():
        return "n", "tap partly outside nwell"
    if not (band - layers["nsdm"]).is_empty():
        return "n", "tap in nwell not all under nsdm"
    return "n", None


def judge(band, hole, layers, dbu):
    """The four side strips of the ring around hole, and the reason it is open or None."""
    outer, edge = band.bbox(), hole.bbox()
    left, bottom, right, top = edge.left, edge.bottom, edge.right, edge.top
    reaches = [(left, outer.bottom, right, bottom), (left, top, right, outer.top),
               (outer.left, bottom, left, top), (right, bottom, outer.right, top)]
    # one database unit outside each edge of the hole
    slivers = [(left, bottom - 1, right, bottom), (left, top, right, top + 1),
               (left - 1, bottom, left, top), (right, bottom, right + 1, top)]
    strips = [(band & db.Region(db.Box(*reach))).interacting(db.Region(db.Box(*sliver)))
              for reach, sliver in zip(reaches, slivers)]
    for name in ("li1", "met1"):
        metal = layers[name] & band
        if not around(metal, hole):
            where = breaks(metal, hole, dbu)
            return strips, f"{name} broken at {where}" if where else f"{name} does not go around the ring"
    for name in ("licon", "mcon"):
        missing = [side for side, strip in zip(SIDES, strips) if (layers[name] & strip).is_empty()]
        if missing:
            return strips, f"no {name} on the {' and '.join(missing)} side"
    return strips, None


def um_box(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}, {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check(path, name=None, out=print):
    """Prints one line per ring and per unguarded device; returns whether the cell passes."""
    layout, top = load(path, name)
    dbu = layout.dbu
    layers = {name: shapes(top, name) for name in ("tap", "nwell", "psdm", "nsdm", "licon", "li1", "mcon", "met1")}
    if layers["tap"].is_empty():
        raise RingError(f"{path}: {top.name} has no tap, so no guard ring to check")

    # gates, and poly resistor bodies, which a ring guards as well
    devices = (shapes(top, "diff") & shapes(top, "poly")) + (shapes(top, "poly") & shapes(top, "polyres"))
    devices.merge()
    owners = cells_of(top)

    # every tap polygon is taken for a ring, since the library draws no other tap; one with n holes is n rings
    # sharing a tap, each judged on its own
    rings, taps = [], []
    for polygon in layers["tap"].each():
        band = db.Region(polygon)
        kind, reason = kind_of(band, layers)
        cells = sorted({cell for cell, shape in owners if not (band & db.Region(shape)).is_empty()})
        found = holes(band)
        taps.append((kind, cells, polygon, found, len(rings)))
        if not found:
            where = breaks(band, None, dbu)
            reason = reason or (f"tap broken at {where}" if where else "tap is not a loop")
            rings.append((kind, cells, polygon.bbox(), None, reason, "", band if where is None else None))
            continue
        shared = f" (one of {len(found)} rings on one tap)" if len(found) > 1 else ""
        for hole in found:
            strips, why = judge(band, hole, layers, dbu)
            box = polygon.bbox() if len(found) == 1 else sum(strips, db.Region(hole)).bbox()
            rings.append((kind, cells, box, hole, reason or why, shared, None))

    shut = [ring[3] for ring in rings if ring[4] is None]
    closed = db.Region(shut)

    # a tap whose box holds a device, other than in its own holes or in a closed ring within that box, was drawn
    # to guard that device and must close around it; a strip cut open by a slot too wide to bridge would
    # otherwise pass as a tie
    for kind, cells, polygon, found, index in taps:
        box = polygon.bbox()
        # picked by box, since closed is merged and a ring nested in another would vanish into the outer hole
        within = db.Region([hole for hole in shut if hole.bbox().inside(box)])
        loose = devices.inside(db.Region(box)).not_inside(db.Region(found)).not_inside(within)
        if loose.is_empty():
            continue
        first = min((device.bbox() for device in loose.each()), key=lambda extent: (extent.left, extent.bottom))
        centre = first.center()
        ring = (kind, cells, box, None,
                f"tap does not go around the device at {centre.x * dbu:.3f}, {centre.y * dbu:.3f}", "", None)
        if found:
            rings.append(ring)
        elif rings[index][4] == "tap is not a loop":
            rings[index] = ring

    # guarding: a closed ring must hold a device or another ring; a strip of tap with no hole that guards no
    # device is a well or substrate tie, which passes only inside a closed ring
    passed = True
    for kind, cells, box, hole, reason, shared, strip in sorted(rings, key=lambda ring: (ring[2].left, ring[2].bottom)):
        if strip is not None and (reason == "tap is not a loop") and not closed.is_empty() \
                and (strip - closed).is_empty():
            out(f"{top.name}: {kind} tie {'+'.join(cells)} at {um_box(box, dbu)}: inside a closed ring")
            continue
        if reason is None:
            inside = db.Region(hole)
            if devices.inside(inside).is_empty() and layers["tap"].inside(inside).is_empty():
                reason = "encloses no device"
        passed = passed and reason is None
        state = "ring closed" if reason is None else f"ring open: {reason}"
        out(f"{top.name}: {kind} ring {'+'.join(cells)} at {um_box(box, dbu)}{shared}: {state}")
    for device in devices.not_inside(closed).each():
        centre = device.bbox().center()
        out(f"{top.name}: device at {centre.x * dbu:.3f}, {centre.y * dbu:.3f}: not inside any closed ring")
        passed = False
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rangetrim.rings")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell")
    options = parser.parse_args(argv)
    passed = True
    for path in options.gds:
        try:
            passed = check(path, options.cell) and passed
        except RingError as error:
            print(f"error: {error}", file=sys.stderr)
            passed = False
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
