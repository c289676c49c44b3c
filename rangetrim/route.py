"""Channel routing between rows of blocks: a met4 bus for every net, and a met3 drop from every terminal."""

from dataclasses import dataclass, field

import klayout.db as db

from .draw import pin, rect
from .tech import DBU, GRID, RuleError, nm, rule, up

DROP = 0.4
BUS = 0.4
PITCH = 0.7
# from a row's edge to the nearest bus
MARGIN = 0.6
BUS_GAP = 0.6
PIN = 1.0
# a bus long enough for m4.4a even where all its drops share a column
LEAST = 0.8
PAD = 0.45
AREA = rule("m3.6")
CUT_SIZES = {"via": "via.1a", "via2": "via2.1a", "via3": "via3.1"}


@dataclass
class End:
    """A terminal that a net must reach: its layer, its box in um, and whether it lies above or below the channel.

    reach is the y of the block edge that faces the channel; the straight path from the terminal to it must be free
    of blocked met3. pad is the side (+1 up, -1 down) on which a met1 terminal takes its via2.
    """

    net: str
    layer: str
    box: tuple
    side: str
    reach: float
    blocked: db.Region = field(default_factory=db.Region)
    pad: int = 1
    spot: float = None

    def shifted(self, dy):
        x0, y0, x1, y1 = self.box
        self.box = (x0, round(y0 + dy, 3), x1, round(y1 + dy, 3))
        self.reach = round(self.reach + dy, 3)
        self.blocked = self.blocked.moved(0, nm(round(dy, 3)))


def box_nm(box):
    x0, y0, x1, y1 = box
    return db.Box(nm(round(x0, 3)), nm(round(y0, 3)), nm(round(x1, 3)), nm(round(y1, 3)))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def cut(cell, name, x, y):
    half = rule(CUT_SIZES[name]) / 2
    rect(cell, name, snap(x - half), snap(y - half), snap(x + half), snap(y + half))


class Channel:
    """Buses are packed onto tracks by the left-edge rule; drops of different nets never share a column."""

    def __init__(self, name, pins=(), exits=(), left=0.0, right=None):
        self.name = name
        self.ends = []
        self.pins = set(pins)
        self.exits = list(exits)
        self.left = left
        self.right = right
        self.placed = []
        self.order = set()
        self.tracks = {}
        self.exit_spots = {}

    def add(self, end):
        self.ends.append(end)

    def _free(self, spot, end=None, share=False):
        """True if a drop at spot clashes with no other net's drop. With share, a drop on the other side of the
        channel may stay in the column, and its net's bus must then lie above or below this one's."""
        clashes = [other for other in self.placed if abs(spot - other.spot) < PITCH - 1e-9
                   and not (end is not None and other.net == end.net and abs(spot - other.spot) < 1e-9)]
        clashes += [None for other in self.exit_spots.values() if abs(spot - other) < PITCH - 1e-9]
        if not clashes:
            return True
        if not share or None in clashes or any(other.side == end.side for other in clashes):
            return False
        edges = [(other.net, end.net) if other.side == "below" else (end.net, other.net) for other in clashes]
        return not any(self._reaches(upper, lower, edges) for lower, upper in edges)

    def _reaches(self, start, goal, extra=()):
        """True if start must lie below goal already, through the constraints and extra."""
        edges = list(self.order) + list(extra)
        seen, todo = set(), [start]
        while todo:
            net = todo.pop()
            if net == goal:
                return True
            if net not in seen:
                seen.add(net)
                todo += [upper for lower, upper in edges if lower == net]
        return False

    def _path(self, end, spot):
        x0, y0, x1, y1 = end.box
        low, high = (min(y0, end.reach), max(y1, end.reach))
        path = db.Region(box_nm((spot, low, spot + DROP, high)))
        return end.blocked.sized(nm(rule("m3.2"))).interacting(path).is_empty()

    def plan(self):
        """Chooses a column for every drop and a track for every bus; returns the number of tracks."""
        nets = {}
        for end in self.ends:
            nets.setdefault(end.net, []).append(end)
        for net in self.exits:
            if net not in nets:
                raise RuleError(f"{self.name}: net {net} leaves the channel but reaches no terminal in it")
        for net, ends in nets.items():
            if len(ends) < 2 and net not in self.pins and net not in self.exits:
                raise RuleError(f"{self.name}: net {net} has a single terminal and no pin")

        # narrow terminals first, so that wide ones take what is left; columns are shared only if need be
        waiting = sorted(self.ends, key=lambda e: e.box[2] - e.box[0])
        for share in (False, True):
            left = []
            for end in waiting:
                x0, _, x1, _ = end.box
                steps = int(round((x1 - x0 - DROP) / GRID))
                middle = steps // 2
                for step in sorted(range(steps + 1), key=lambda s: abs(s - middle)):
                    spot = round(x0 + step * GRID, 3)
                    if self._free(spot, end, share) and self._path(end, spot):
                        self._take(end, spot)
                        break
                else:
                    left.append(end)
            waiting = left
        for end in waiting:
            raise RuleError(f"{self.name}: no free column for {end.net} on {end.layer} at ({end.box[0]:g}, {end.box[1]:g})")

        for net in self.exits:
            spots = [end.spot for end in nets[net]]
            target = sum(spots) / len(spots)
            low = self.left + PIN + BUS_GAP
            high = self.right - DROP if self.right is not None else max(spots) + 50
            candidates = sorted((snap(low + i * GRID) for i in range(int((high - low) / GRID) + 1)),
                                key=lambda s: abs(s - target))
            spot = next((s for s in candidates if self._free(s)), None)
            if spot is None:
                raise RuleError(f"{self.name}: no free column for the exit of {net}")
            self.exit_spots[net] = spot

        spans = {}
        for net, ends in nets.items():
            xs = [end.spot for end in ends] + ([self.exit_spots[net]] if net in self.exit_spots else [])
            start = self.left if net in self.pins else min(xs)
            spans[net] = (start, max(max(xs) + DROP, start + LEAST))
        # left-edge packing, bottom track first; a net waits until every net that must lie below it is placed
        waiting = sorted(spans, key=lambda net: (spans[net][0], net))
        track = 0
        while waiting:
            below = set(self.tracks)
            last, left = None, []
            for net in waiting:
                start, stop = spans[net]
                ready = all(lower in below for lower, upper in self.order if upper == net)
                if ready and (last is None or last + BUS_GAP <= start + 1e-9):
                    self.tracks[net] = (track, start, stop)
                    last = stop
                else:
                    left.append(net)
            if len(left) == len(waiting):
                raise RuleError(f"{self.name}: the buses of {', '.join(left)} cannot be stacked")
            waiting = left
            track += 1
        return track

    def _take(self, end, spot):
        for other in self.placed:
            if abs(spot - other.spot) < PITCH - 1e-9 and other.net != end.net:
                lower, upper = (other.net, end.net) if other.side == "below" else (end.net, other.net)
                self.order.add((lower, upper))
        end.spot = spot
        self.placed.append(end)

    def height(self):
        count = 1 + max((track for track, _, _ in self.tracks.values()), default=-1)
        return round(2 * MARGIN + count * PITCH - (PITCH - BUS), 3)

    def draw(self, cell, bottom, floor=None):
        """Draws the buses from y = bottom, the drops, the exits down to floor and the pins at the left."""
        floor = bottom if floor is None else floor
        top = round(bottom + self.height(), 3)
        level = {net: round(bottom + MARGIN + track * PITCH, 3) for net, (track, _, _) in self.tracks.items()}
        for net, (track, start, stop) in self.tracks.items():
            y = level[net]
            rect(cell, "met4", start, y, stop, y + BUS)
            if net in self.pins:
                pin(cell, "met4", net, start, y, start + PIN, y + BUS)
        for end in self.ends:
            self._drop(cell, end, level[end.net])
        for net, spot in self.exit_spots.items():
            y = level[net]
            rect(cell, "met3", spot, floor, spot + DROP, y + BUS)
            cut(cell, "via3", spot + DROP / 2, y + BUS / 2)
        return top

    def exit_boxes(self, floor):
        """The lower end of every exit, as a pin box."""
        return {net: (spot, floor, round(spot + DROP, 3), round(floor + DROP, 3)) for net, spot in self.exit_spots.items()}

    def _drop(self, cell, end, bus):
        x0, y0, x1, y1 = end.box
        spot, centre = end.spot, round(end.spot + DROP / 2, 3)
        middle = round((y0 + y1) / 2, 3)
        if end.layer == "met1":
            # via1 on the rail, a met2 pad to one side, via2 at its far end
            cut(cell, "via", centre, middle)
            far = round(middle + end.pad * PAD, 3)
            half = round(rule("via2.1a") / 2 + rule("via2.5"), 3)
            rect(cell, "met2", centre - half, min(middle, far) - half, centre + half, max(middle, far) + half)
            cut(cell, "via2", centre, far)
            start = far
        elif end.layer == "met2":
            cut(cell, "via2", centre, middle)
            start = middle
        elif end.layer == "met3":
            start = y1 if end.side == "below" else y0
        elif end.layer == "met4":
            cut(cell, "via3", centre, middle)
            start = middle
        else:
            raise RuleError(f"{self.name}: no drop from {end.layer}")
        # a drop runs from its terminal to the bus on either side of it, which may lie over the blocks
        half = DROP / 2
        if end.side == "below":
            low = round(min(start - half, y0 if end.layer == "met3" else start - half, bus), 3)
            high = round(max(bus + BUS, start + half), 3)
        else:
            low = round(min(bus, start - half), 3)
            high = round(max(start + half, y1 if end.layer == "met3" else start + half, bus + BUS), 3)
        short = AREA / DROP - (high - low)
        if short > 0:
            high = round(high + up(short), 3)
        rect(cell, "met3", spot, low, spot + DROP, high)
        cut(cell, "via3", centre, bus + BUS / 2)


def edge_terminals(cell):
    """(net, side, box) of the met3 pins that touch the top or bottom edge of cell, in um."""
    from .draw import ports

    bbox = cell.bbox()
    found = []
    for net, shapes in ports(cell).items():
        for metal, shape in shapes:
            box = tuple(round(v * DBU, 3) for v in (shape.left, shape.bottom, shape.right, shape.top))
            if metal != "met3":
                continue
            if shape.top == bbox.top:
                found.append((net, "top", box))
            elif shape.bottom == bbox.bottom:
                found.append((net, "bottom", box))
    return found
