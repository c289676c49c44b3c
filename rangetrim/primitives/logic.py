from dataclasses import dataclass

from ..draw import cuts, grid_down, pin, rect
from ..tech import DEVICES, GRID, at_least, rule, up
from .base import Primitive
from .tracks import MARGIN, PITCH, TRACK, net_name
from .mos import GATE_CONTACT, OUTER
from .ring import PITCH_SPACE, GuardRing

LICON = rule("licon.1")
# met1 under a via1, and its reach either side of the via's centre
PAD = round(rule("via.1a") + 2 * rule("via.4a"), 3)
LANDING = round(rule("via.1a") / 2 + rule("via.5a"), 3)
# centre to centre of two met1 runs that each take a via1
CLEAR = round(PAD + rule("m1.2"), 3)
CONTACT_GAP = round(LICON / 2 + rule("licon.11") + 0.02, 3)
END = round(OUTER / 2, 3)
HEAD = round(LICON + 2 * rule("licon.8"), 3)
# track slots above and below the diffusions, the same in every cell so that heights agree
SLOTS = {1: 2, -1: 3}
EDGE = 0.1
# the p-ring sits this much lower than the n-ring, so the VSS and VDD rails can run the whole width
STAGGER = 0.5
WELL_SPACE = 0.3
TRACK_END = round(rule("m2.2") / 2, 3)
BODY = {"nfet": "VSS", "pfet": "VDD"}


def fitted(length):
    """length, stretched so the ring's contact rows end at least 0.035 um short of its corners.

    GuardRing centres each side's row of contacts on its own, and rows that reach the corners on two sides
    leave corner mcons 0.17 um apart, under ct.2.
    """
    pitch = round((rule("ct.1") + PITCH_SPACE) / GRID)
    spare = round((length + PITCH_SPACE) / GRID) % pitch
    least = round(0.07 / GRID)
    return round((round(length / GRID) + max(least - spare, 0)) * GRID, 3)


@dataclass(frozen=True)
class Chain:
    """One diffusion: the net of every column and of every gate between them.

    A column of None is an uncontacted node between two gates in series. Nets in lower case stay inside the cell.
    """

    kind: str
    w: float
    l: float
    columns: tuple
    gates: tuple

    @property
    def body(self):
        return BODY[self.kind]

    def net(self, j, prefix, nets):
        name = self.columns[j]
        if name is None:
            return f"{prefix}{self.kind[0]}{j}"
        return nets.get(name, f"{prefix}{name}")

    def devices(self, prefix, nets):
        model = DEVICES[self.kind]
        tag = self.kind[0].upper()
        lines = []
        for i, gate in enumerate(self.gates):
            left, right = self.net(i, prefix, nets), self.net(i + 1, prefix, nets)
            lines.append(f"X{prefix}{tag}{i} {right} {nets.get(gate, prefix + gate)} {left} {nets[self.body]} "
                         f"{model} w={self.w:g} l={self.l:g}")
        return lines

    def sides(self, zones):
        """Direction of every gate contact and column run: 1 up, -1 down, 0 for an uncontacted column."""
        gates = [zones[net][0] for net in self.gates]
        columns = []
        for j, net in enumerate(self.columns):
            if net is None:
                columns.append(0)
            elif net == self.body:
                # a rail runs away from its gates' contacts where it can
                near = {gates[i] for i in (j - 1, j) if 0 <= i < len(gates)}
                columns.append(-near.pop() if len(near) == 1 else -1)
            else:
                columns.append(zones[net][0])
        return gates, columns

    def place(self, zones):
        """Centre of every contacted column and left edge of every gate, from the diffusion's left end; and its length.

        A column and a gate next to it whose runs go the same way are spread CLEAR apart, centre to centre.
        """
        l, gates, columns = self.l, *self.sides(zones)
        head = max(l, HEAD)
        centres, starts, x = [], [], 0.0
        for j, net in enumerate(self.columns):
            inner = 0 < j < len(gates)
            paired = inner and gates[j - 1] == gates[j]
            if net is None:
                # a gate's contact overhangs its finger, and faces either the next contact or the next finger's end
                width = rule("poly.2") + (head - l) / 2
                if paired:
                    width = max(width, head + rule("poly.2") - l, CLEAR - l)
                x = round(x + up(width), 3)
                centres.append(None)
            else:
                reach = []
                for i in (j - 1, j):
                    if not 0 <= i < len(gates):
                        reach.append(END)
                    elif columns[j] == gates[i]:
                        reach.append(up(max(CONTACT_GAP, CLEAR - l / 2 + GRID)))
                    else:
                        reach.append(CONTACT_GAP)
                if paired:
                    short = max(head + rule("poly.2") - l, CLEAR - l) - sum(reach)
                    if short > 0:
                        reach = [round(value + up(short / 2), 3) for value in reach]
                centres.append(round(x + reach[0], 3))
                x = round(x + reach[0] + reach[1], 3)
            if j < len(gates):
                starts.append(x)
                x = round(x + l, 3)
        return centres, starts, x

    def head(self, start):
        """Left edge of a gate's contact."""
        return round(start + grid_down((self.l - LICON) / 2), 3)

    def draw(self, cell, origin, zones, frame, rails):
        """Draws the diffusion at origin (its lower-left corner) with every contact run to its track or rail.

        frame gives the lower edge of the gate contacts above and below and the track centres; rails gives the
        middle of the ring's rail above and below. Returns {net: [x of each via1]}.
        """
        ox, oy = origin
        w, l = self.w, self.l
        gates, columns = self.sides(zones)
        centres, starts, length = self.place(zones)
        rect(cell, "diff", ox, oy, ox + length, oy + w)
        halo = rule("psd.5a")
        rect(cell, "nsdm" if self.kind == "nfet" else "psdm", ox - halo, oy - halo, ox + length + halo, oy + w + halo)
        vias = {}

        # gates, each with its own contact above or below
        heads = {1: [], -1: []}
        for start, net, side in zip(starts, self.gates, gates):
            g = round(ox + start, 3)
            x = round(ox + self.head(start), 3)
            y = frame["heads"][side]
            if side > 0:
                rect(cell, "poly", g, oy - rule("poly.8"), g + l, y)
            else:
                rect(cell, "poly", g, y + LICON, g + l, oy + w + rule("poly.8"))
            rect(cell, "poly", min(g, x - rule("licon.8")), y - rule("licon.8a"),
                 max(g + l, x + LICON + rule("licon.8")), y + LICON + rule("licon.8a"))
            rect(cell, "licon", x, y, x + LICON, y + LICON)
            rect(cell, "li1", x, y - 0.085, x + LICON, y + LICON + 0.085)
            rect(cell, "mcon", x, y, x + LICON, y + LICON)
            centre = round(x + LICON / 2, 3)
            ends = (y - rule("m1.5"), y + LICON + rule("m1.5"))
            self._run(cell, centre, ends, frame["tracks"][net])
            vias.setdefault(net, []).append(centre)
            heads[side].append(x)
        for side, xs in heads.items():
            if xs:
                y = frame["heads"][side]
                rect(cell, "npc", min(xs) - rule("licon.15"), y - rule("licon.15"),
                     max(xs) + LICON + rule("licon.15"), y + LICON + rule("licon.15"))

        # columns to their tracks or to the ring
        for net, centre, side in zip(self.columns, centres, columns):
            if centre is None:
                continue
            x = round(ox + centre, 3)
            ends = self._column(cell, x, oy)
            if net == self.body:
                target = rails[side]
                rect(cell, "met1", x - PAD / 2, min(ends[0], target), x + PAD / 2, max(ends[1], target))
            else:
                self._run(cell, x, ends, frame["tracks"][net])
                vias.setdefault(net, []).append(x)
        return vias

    def _column(self, cell, x, oy):
        """Contacts down a column; returns the ends of its met1."""
        half = LICON / 2
        placed = cuts(cell, "licon", x - half, oy + rule("licon.5c"), x + half, oy + self.w - rule("licon.5c"))
        low = min(y for _, y in placed) - rule("li.5")
        high = max(y for _, y in placed) + LICON + rule("li.5")
        short = rule("li.6") / rule("li.1") + GRID - (high - low)
        if short > 0:
            low, high = low - up(short / 2), high + up(short / 2)
        low, high = round(low, 3), round(high, 3)
        rect(cell, "li1", x - half, low, x + half, high)
        placed = cuts(cell, "mcon", x - half, low, x + half, high)
        bottom = min(y for _, y in placed) - rule("m1.5")
        top = max(y for _, y in placed) + rule("ct.1") + rule("m1.5")
        short = 2 * LANDING - (top - bottom)
        if short > 0:
            bottom, top = bottom - up(short / 2), top + up(short / 2)
        return round(bottom, 3), round(top, 3)

    @staticmethod
    def _run(cell, x, ends, track):
        """met1 from a contact (its met1 spanning ends) to a via1 on the track centred at height track."""
        half = rule("via.1a") / 2
        rect(cell, "via", x - half, track - half, x + half, track + half)
        rect(cell, "met1", x - PAD / 2, min(ends[0], track - LANDING), x + PAD / 2, max(ends[1], track + LANDING))


@dataclass(frozen=True)
class Logic(Primitive):
    """A gate drawn as an NMOS diffusion in a p-tap ring on VSS beside a PMOS diffusion in an n-tap ring on VDD.

    The rings are closed on li1 and met1, so every net with devices in both is joined by a met2 track that runs over
    both, and the rings stand side by side to let one track reach into each. Signal ports are those tracks. The
    p-ring sits STAGGER lower than the n-ring to leave room for the rails. The VSS pin is the p-ring's bottom rail
    and the VDD pin the n-ring's top rail, each drawn across the whole cell so that they join when cells abut.
    """

    def check(self):
        owner = type(self).__name__
        at_least(owner, "wn", self.wn, "difftap.2")
        at_least(owner, "wp", self.wp, "difftap.2")
        at_least(owner, "l", self.l, "poly.1a")
        net_name(owner, "cell", self.cell)

    @property
    def name(self):
        return self.cell

    def chains(self):
        raise NotImplementedError

    def zones(self):
        """{net: (side, slot)} of every net but the rails: side 1 for a track above the diffusions, -1 below."""
        raise NotImplementedError

    def devices(self, prefix, nets):
        lines = []
        for chain in self.chains():
            lines += chain.devices(prefix, nets)
        return lines

    def frame(self):
        """Heights from the diffusions' lower edge: gate contacts, track centres and the band the rings hold."""
        top = max(self.wn, self.wp) + GATE_CONTACT
        bottom = round(-GATE_CONTACT - LICON, 3)
        slots = {1: [round(top + LICON / 2 + k * PITCH, 3) for k in range(SLOTS[1])],
                 -1: [round(bottom + LICON / 2 - k * PITCH, 3) for k in range(SLOTS[-1])]}
        tracks = {net: slots[side][slot] for net, (side, slot) in self.zones().items()}
        low = round(slots[-1][-1] - TRACK / 2 - EDGE, 3)
        high = round(slots[1][-1] + TRACK / 2 + EDGE, 3)
        band = (low, round(low + fitted(high - low + STAGGER) - STAGGER, 3))
        return {"heads": {1: round(top, 3), -1: bottom}, "tracks": tracks, "band": band}

    def _plan(self):
        """The rings, the diffusions' lower-left corners and the heights, in the cell's coordinates."""
        frame = self.frame()
        low, high = frame["band"]
        width = GuardRing("p", (0, 0, 1, 1)).width
        halo = rule("psd.5a")
        # the diffusions' lower edge, with the p-ring's implant at the cell's bottom
        base = round(STAGGER + width + halo - low, 3)
        frame = {**frame, "heads": {side: round(base + y, 3) for side, y in frame["heads"].items()},
                 "tracks": {net: round(base + y, 3) for net, y in frame["tracks"].items()}}
        nchain, pchain = self.chains()
        zones = self.zones()

        x = WELL_SPACE
        inner = round(x + width, 3)
        length = nchain.place(zones)[2]
        nstart = round(inner + MARGIN + halo, 3)
        span = fitted(nstart + length + halo + MARGIN - inner)
        pring = GuardRing("p", (inner, round(base + low - STAGGER, 3), round(inner + span, 3),
                                round(base + high, 3)), net="VSS")
        x = round(pring.outer()[2] + WELL_SPACE + rule("difftap.10"), 3)
        inner = round(x + width, 3)
        length = pchain.place(zones)[2]
        pstart = round(inner + MARGIN + halo, 3)
        span = fitted(pstart + length + halo + MARGIN - inner)
        nring = GuardRing("n", (inner, round(base + low, 3), round(inner + span, 3),
                                round(base + high + STAGGER, 3)), net="VDD")
        right = round(nring.outer()[2] + rule("difftap.10"), 3)
        return frame, [(nchain, pring, (nstart, base)), (pchain, nring, (pstart, base))], right

    def rails(self):
        """{"VSS": box, "VDD": box}: the met1 pins, the p-ring's bottom rail and the n-ring's top rail, cell wide."""
        _, parts, right = self._plan()
        boxes = {}
        for (_, ring, _), net, side in zip(parts, ("VSS", "VDD"), (0, 1)):
            inner, outer = ring.inner, ring.outer()
            inset = round((ring.width - LICON - 2 * rule("li.5")) / 2, 3)
            y0, y1 = (outer[1] + inset, inner[1] - inset) if side == 0 else (inner[3] + inset, outer[3] - inset)
            boxes[net] = (0.0, round(y0, 3), right, round(y1, 3))
        return boxes

    def tracks(self):
        """{port: (x0, y0, x1, y1)}: the met2 pin of every signal port, across the whole cell."""
        frame, _, right = self._plan()
        found = {}
        for net in self.ports():
            if net in frame["tracks"]:
                y = frame["tracks"][net]
                found[net] = (TRACK_END, round(y - TRACK / 2, 3), round(right - TRACK_END, 3), round(y + TRACK / 2, 3))
        return found

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        frame, parts, right = self._plan()
        zones = self.zones()
        vias = {}
        for chain, ring, origin in parts:
            sides = ring.draw_into(cell)
            middle = {-1: round((sides[0][1] + sides[0][3]) / 2, 3), 1: round((sides[1][1] + sides[1][3]) / 2, 3)}
            for net, xs in chain.draw(cell, origin, zones, frame, middle).items():
                vias.setdefault(net, []).extend(xs)

        for net, box in self.rails().items():
            pin(cell, "met1", net, *box)
        tracks = self.tracks()
        for net, box in tracks.items():
            pin(cell, "met2", net, *box)

        # inner nets cross between the rings on met2 too, but only as far as their vias
        reach = rule("via.1a") / 2 + rule("m2.5")
        for net, xs in vias.items():
            if net not in tracks:
                y = frame["tracks"][net]
                rect(cell, "met2", round(min(xs) - reach, 3), round(y - TRACK / 2, 3), round(max(xs) + reach, 3),
                     round(y + TRACK / 2, 3))
        return cell
