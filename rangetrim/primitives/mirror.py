from dataclasses import dataclass

import klayout.db as db

from ..draw import cuts, grid_down, pin, rect
from ..tech import DEVICES, RuleError, at_least, count, nm, rule
from .base import Primitive
from .mos import GATE_CONTACT, Mos
from .ring import GuardRing
from .tracks import MARGIN, PITCH, TRACK, net_name

VIA_SPACE = 0.25
LEGS = 3
UNITS = 8
RAILS = {"nfet": "VSS", "pfet": "VDD"}
# every gate licon sits on its own finger, so no poly bar joins fingers of different nets
HEAD = round(rule("licon.1") + 2 * rule("licon.8"), 3)


def gate_length(owner, value):
    value = at_least(owner, "l", value, "poly.1a")
    if value < HEAD - 1e-9:
        raise RuleError(f"{owner}: l = {value:g} um is too short for a gate licon on the finger, "
                        f"which needs {HEAD:g} um (licon.8)")
    return value


def centroid(slots, net):
    """Mean index of the drain columns of net, with 0 at the middle of the row."""
    spots = [i for i, name in enumerate(slots) if name == net]
    return sum(spots) / len(spots) - (len(slots) - 1) / 2


@dataclass(frozen=True)
class Row:
    """One diffusion of fingers, with the net of every column and the net and contact side of every gate.

    A side is 1 for a gate licon above the diffusion and -1 for one below. Gates on the body net are the dummies,
    whose licons are tied up to the ring by li1.
    """

    mos: Mos
    columns: tuple
    gates: tuple
    sides: tuple
    body: str

    def devices(self, prefix, nets):
        model = DEVICES[self.mos.kind]
        lines = []
        for i, gate in enumerate(self.gates):
            left, right = self.columns[i], self.columns[i + 1]
            drain, source = (left, right) if right == self.body else (right, left)
            tag = "D" if gate == self.body else "M"
            lines.append(f"X{prefix}{tag}{i} {nets[drain]} {nets[gate]} {nets[source]} {nets[self.body]} "
                         f"{model} w={self.mos.w:g} l={self.mos.l:g}")
        return lines

    def contact(self, side):
        """Lower edge of the gate licons above or below the diffusion."""
        if side > 0:
            return round(self.mos.w + GATE_CONTACT, 3)
        return round(-GATE_CONTACT - rule("licon.1"), 3)

    def gate_track(self, side):
        centre = self.contact(side) + rule("licon.1") / 2
        return (0.0, round(centre - TRACK / 2, 3), self.mos.length(), round(centre + TRACK / 2, 3))

    def bars(self):
        """{side: gate net} of the gate bars."""
        found = {}
        for gate, side in zip(self.gates, self.sides):
            if gate != self.body:
                if found.setdefault(side, gate) != gate:
                    raise ValueError(f"two gate nets ({found[side]}, {gate}) on one side of the row")
        return found

    def extent(self):
        """Box of the devices and gate contacts, without tracks or ties."""
        mos = self.mos
        halo = rule("psd.5a")
        reach = [rule("poly.8"), halo]
        if mos.kind == "pfet":
            halo = max(halo, rule("difftap.8"))
            reach.append(mos.well())
        top = mos.w + max(reach)
        bottom = -max(reach)
        if 1 in self.sides:
            top = max(top, self.contact(1) + rule("licon.1") + rule("licon.8a"))
        if -1 in self.sides:
            bottom = min(bottom, self.contact(-1) - rule("licon.8a"))
        return (-halo, round(bottom, 3), round(mos.length() + halo, 3), round(top, 3))

    def draw(self, cell, centres, ceiling):
        """Draws the row, its gate bars with their vias, and via1 drops from each column to the track
        centred at centres[net]; a column on a gate net runs into that bar instead. The dummy gates are tied
        by li1 up to height ceiling. Returns the met1 column strips."""
        mos, size = self.mos, rule("licon.1")
        strips = mos.draw_body(cell)

        # gate poly and licons
        heads = []
        for g, side in zip(mos.gates(), self.sides):
            y = self.contact(side)
            if side > 0:
                rect(cell, "poly", g, -rule("poly.8"), g + mos.l, y + size + rule("licon.8a"))
            else:
                rect(cell, "poly", g, y - rule("licon.8a"), g + mos.l, mos.w + rule("poly.8"))
            x = round(g + grid_down((mos.l - size) / 2), 3)
            rect(cell, "licon", x, y, x + size, y + size)
            heads.append(x)
        for side in set(self.sides):
            xs = [x for x, s in zip(heads, self.sides) if s == side]
            y = self.contact(side)
            rect(cell, "npc", min(xs) - rule("licon.15"), y - rule("licon.15"),
                 max(xs) + size + rule("licon.15"), y + size + rule("licon.15"))

        # gate bars and their vias to the gate tracks
        bars = {}
        for side, net in self.bars().items():
            xs = [x for x, gate in zip(heads, self.gates) if gate == net]
            y = self.contact(side)
            li0, li1 = xs[0] - rule("li.5"), xs[-1] + size + rule("li.5")
            rect(cell, "li1", li0, y - rule("li.5"), li1, y + size + rule("li.5"))
            placed = cuts(cell, "mcon", li0, y, li1, y + size)
            bar = (round(min(x for x, _ in placed) - rule("m1.5"), 3), round(y - rule("m1.5"), 3),
                   round(max(x for x, _ in placed) + rule("ct.1") + rule("m1.5"), 3), round(y + size + rule("m1.5"), 3))
            rect(cell, "met1", *bar)
            cuts(cell, "via", bar[0] + rule("via.5a"), bar[1] + rule("via.4a"), bar[2] - rule("via.5a"),
                 bar[3] - rule("via.4a"), space=VIA_SPACE)
            bars[net] = bar

        # dummy gates tied up to the ring
        for x, gate, side in zip(heads, self.gates, self.sides):
            if gate == self.body:
                y = self.contact(side)
                rect(cell, "li1", x, y - rule("li.5"), x + size, ceiling)

        # columns onto their tracks
        for net, strip in zip(self.columns, strips):
            x0, y0, x1, y1 = strip
            if net in bars:
                bar = bars[net]
                if bar[1] > y1:
                    rect(cell, "met1", x0, y1, x1, bar[3])
                else:
                    rect(cell, "met1", x0, bar[1], x1, y0)
            elif net in centres:
                drop(cell, strip, centres[net])
        return strips


def drop(cell, strip, centre):
    """A via1 from a column strip onto the track centred at height centre; the strip is lengthened to reach it."""
    x0, y0, x1, y1 = strip
    x, half = round((x0 + x1) / 2, 3), rule("via.1a") / 2
    v0, v1 = round(centre - half, 3), round(centre + half, 3)
    rect(cell, "via", x - half, v0, x + half, v1)
    low, high = min(y0, round(v0 - rule("via.5a"), 3)), max(y1, round(v1 + rule("via.5a"), 3))
    if (low, high) != (y0, y1):
        rect(cell, "met1", x0, low, x1, high)


def middle(box):
    return round((box[1] + box[3]) / 2, 3)


def ring_around(kind, boxes, net):
    """Guard ring a margin outside every box, and the lower-left corner of the cell that it closes."""
    inner = (min(b[0] for b in boxes) - MARGIN, min(b[1] for b in boxes) - MARGIN,
             max(b[2] for b in boxes) + MARGIN, max(b[3] for b in boxes) + MARGIN)
    ring = GuardRing(kind, tuple(round(value, 3) for value in inner), net=net)
    halo = rule("psd.5a") if kind == "p" else rule("difftap.10")
    outer = ring.outer()
    return ring, (round(outer[0] - halo, 3), round(outer[1] - halo, 3))


def moved(box, origin):
    x0, y0, x1, y1 = box
    return (round(x0 - origin[0], 3), round(y0 - origin[1], 3), round(x1 - origin[0], 3), round(y1 - origin[1], 3))


@dataclass(frozen=True)
class Tracked(Primitive):
    """A block whose signal ports are met2 tracks, laid out by its _plan()."""

    def tracks(self):
        """{net: (x0, y0, x1, y1)} of the met2 track of every signal port, in the cell's coordinates."""
        _, tracks, _, origin = self._plan()
        return {net: moved(box, origin) for net, box in tracks.items()}

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        row, tracks, ring, origin = self._plan()
        rails = ring.draw_into(cell)
        centres = {net: middle(box) for net, box in tracks.items()}
        strips = row.draw(cell, centres, middle(rails[1]))
        self._join(cell, row, strips, rails, centres)

        for net, box in tracks.items():
            pin(cell, "met2", net, *box)
        pin(cell, "met1", ring.net, *rails[0])
        cell.transform(db.Trans(-nm(origin[0]), -nm(origin[1])))
        return cell


@dataclass(frozen=True)
class Mirror(Tracked):
    """A row of kind fingers on one gate net, whose drain columns are shared among legs, in a guard ring on rail.

    A unit is two fingers around one drain column; the source columns are on the rail, and one dummy finger
    at each end of the row has gate, drain and source on the rail. A leg whose net is the gate is diode connected.
    The gate track runs over the gate bar above the row, the other legs' tracks below it in the order given,
    one every 0.7 um downward from 0.3 um under the gate track; tracks() gives them in the cell's coordinates.
    """

    kind: str
    w: float
    l: float
    gate: str
    legs: tuple
    rail: str = None
    cell: str = "rt_mirror"

    def __post_init__(self):
        if self.rail is None:
            object.__setattr__(self, "rail", RAILS.get(self.kind, ""))
        if isinstance(self.legs, list):
            object.__setattr__(self, "legs", tuple(self.legs))
        super().__post_init__()

    def check(self):
        owner = "Mirror"
        if self.kind not in RAILS:
            raise RuleError(f"{owner}: kind must be 'nfet' or 'pfet', not {self.kind!r}")
        at_least(owner, "w", self.w, "difftap.2")
        gate_length(owner, self.l)
        net_name(owner, "gate", self.gate)
        net_name(owner, "rail", self.rail)
        if self.gate == self.rail:
            raise RuleError(f"{owner}: gate {self.gate} is the rail")
        if not isinstance(self.legs, tuple) or not self.legs:
            raise RuleError(f"{owner}: legs must be (net, units) pairs, not {self.legs!r}")
        if len(self.legs) > LEGS:
            raise RuleError(f"{owner}: {len(self.legs)} legs, but a mirror takes {LEGS} at most")
        seen = set()
        for leg in self.legs:
            if not isinstance(leg, (tuple, list)) or len(leg) != 2:
                raise RuleError(f"{owner}: a leg must be a (net, units) pair, not {leg!r}")
            net, units = leg
            net_name(owner, "leg net", net)
            count(owner, f"units of {net}", units)
            if units > UNITS:
                raise RuleError(f"{owner}: units of {net} = {units}, but a leg takes {UNITS} at most")
            if net == self.rail:
                raise RuleError(f"{owner}: leg {net} is the rail")
            if net in seen:
                raise RuleError(f"{owner}: leg {net} is given twice")
            seen.add(net)

    @property
    def name(self):
        return self.cell

    def ports(self):
        return [self.gate, *(net for net, _ in self.legs if net != self.gate), self.rail]

    def slots(self):
        """Net of each drain column: every leg takes pairs mirrored about the row centre, and the odd units left over
        take the middle columns, the leg with the fewest units nearest the centre."""
        total = sum(units for _, units in self.legs)
        singles = sorted((units, net) for net, units in self.legs if units % 2)
        first = (total - len(singles)) // 2
        centre = (total - 1) / 2
        spots = sorted(range(first, first + len(singles)), key=lambda s: (abs(s - centre), s))
        slots = [None] * total
        for (_, net), spot in zip(singles, spots):
            slots[spot] = net

        # pairs spread evenly over each half, from the middle out
        pairs = sorted(((j + 0.5) / (units // 2), units, net)
                       for net, units in self.legs for j in range(units // 2))
        for i, (_, _, net) in enumerate(pairs):
            slots[first - 1 - i] = net
            slots[total - first + i] = net
        return slots

    def row(self):
        rail, slots = self.rail, self.slots()
        columns = [rail, rail]
        for net in slots:
            columns += [net, rail]
        columns.append(rail)
        gates = (rail, *[self.gate] * (2 * len(slots)), rail)
        mos = Mos(self.kind, self.w, self.l, len(gates))
        return Row(mos, tuple(columns), gates, (1,) * len(gates), rail)

    def devices(self, prefix, nets):
        return self.row().devices(prefix, nets)

    def _plan(self):
        row = self.row()
        tracks = {self.gate: row.gate_track(1)}
        x0, y0, x1, y1 = tracks[self.gate]
        for net, _ in self.legs:
            if net != self.gate:
                y0, y1 = round(y0 - PITCH, 3), round(y1 - PITCH, 3)
                tracks[net] = (x0, y0, x1, y1)
        ring, origin = ring_around("p" if self.kind == "nfet" else "n", [row.extent(), *tracks.values()], self.rail)
        return row, tracks, ring, origin

    def _join(self, cell, row, strips, rails, centres):
        # source columns straight down to the ring
        for net, (x0, y0, x1, _) in zip(row.columns, strips):
            if net == self.rail:
                rect(cell, "met1", x0, middle(rails[0]), x1, y0)
