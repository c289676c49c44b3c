from dataclasses import dataclass

from ..draw import cuts, pin, rect
from ..tech import DEVICES, RuleError, at_least, rule, up
from .base import Primitive
from .mos import GATE_CONTACT, INNER, OUTER
from .tracks import PITCH, TRACK, net_name

LICON = rule("licon.1")
HALF = round(LICON / 2, 3)
TAP = round(LICON + 2 * rule("licon.7"), 3)
RAIL = round(LICON + 2 * rule("li.5"), 3)
HALO = rule("psd.5a")
# the p-tap ends this far short of the cell's sides, so that the taps of abutting cells keep difftap.3
TAP_END = round(rule("difftap.3") / 2, 3)
WELL = rule("difftap.10")
EDGE = 0.2
SLOTS = 3
TRACK_END = round(rule("m2.2") / 2, 3)
# met1 under a mcon and a via1 stacked on one spot
PAD = round(rule("via.1a") / 2 + rule("via.5a"), 3)
HEAD = (round(HALF + rule("licon.8"), 3), round(HALF + rule("licon.8a"), 3))
LI_PAD = round(HALF + rule("li.5") + 0.005, 3)
NPC = round(HALF + rule("licon.15"), 3)
LI_REACH = rule("li.5")


@dataclass(frozen=True)
class Gate(Primitive):
    """A static CMOS gate drawn for abutment in a row: NMOS below, PMOS above, one poly for each input.

    The p-tap and VSS rail run along the bottom and the n-tap and VDD rail along the top, inside an n-well that
    spans the cell, so abutting cells share wells, taps and rails. Every signal net has a met2 track across the
    cell between the diffusions, reached by a via on the gate contact or on the drain strap. room is the height
    kept for the PMOS, so that a cell with a narrower PMOS stands as tall as the rest of its row.
    """

    wn: float
    wp: float
    l: float
    cell: str
    room: float = 0.84

    def check(self):
        owner = type(self).__name__
        at_least(owner, "wn", self.wn, "difftap.2")
        at_least(owner, "wp", self.wp, "difftap.2")
        at_least(owner, "room", self.room, "difftap.2")
        at_least(owner, "l", self.l, "poly.1a")
        net_name(owner, "cell", self.cell)
        lower, upper, _ = self.columns()
        for n, p in zip(lower, upper):
            if n not in (None, "VSS") and p != "VDD" and n != p:
                raise RuleError(f"{owner}: one column holds {n} and {p}")

    @property
    def name(self):
        return self.cell

    def columns(self):
        """Nets of the NMOS and the PMOS columns, aligned, and the input of each gate between them."""
        raise NotImplementedError

    def slots(self):
        """{net: track slot, 0 lowest}."""
        raise NotImplementedError

    def devices(self, prefix, nets):
        lower, upper, inputs = self.columns()
        lines = []
        for kind, body, columns, w in (("nfet", "VSS", lower, self.wn), ("pfet", "VDD", upper, self.wp)):
            named = [f"{prefix}{kind[0]}{j}" if net is None else nets.get(net, prefix + net)
                     for j, net in enumerate(columns)]
            for i, gate in enumerate(inputs):
                lines.append(f"X{prefix}{kind[0].upper()}{i} {named[i + 1]} {nets.get(gate, prefix + gate)} "
                             f"{named[i]} {nets[body]} {DEVICES[kind]} w={self.w_of(kind):g} l={self.l:g}")
        return lines

    def w_of(self, kind):
        return self.wn if kind == "nfet" else self.wp

    # geometry

    def space(self):
        """Poly to poly across a contacted column, wide enough that a gate's li1 pad clears the column's strap."""
        return round(max(INNER, up(2 * (LICON + rule("li.3")) - self.l)), 3)

    def heights(self):
        n_bottom = round(HALO + TAP + rule("difftap.3"), 3)
        n_top = round(n_bottom + self.wn, 3)
        first = up(n_top + GATE_CONTACT + HALF)
        tracks = [round(first + k * PITCH, 3) for k in range(SLOTS)]
        p_bottom = round(tracks[-1] + HALF + GATE_CONTACT, 3)
        p_top = round(p_bottom + self.wp, 3)
        n_tap = round(p_bottom + max(self.wp, self.room) + rule("difftap.3"), 3)
        return {"n": (n_bottom, n_top), "p": (p_bottom, p_top), "tracks": tracks,
                "n_tap": (n_tap, round(n_tap + TAP, 3)), "top": round(n_tap + TAP + WELL, 3),
                "low_implant": round(HALO + TAP + rule("difftap.3") / 2, 3),
                "high_implant": round(n_tap - rule("difftap.3") / 2, 3)}

    def size(self):
        """Width and height of the cell, which is its bounding box."""
        natural = self._natural()
        signals = len(self.slots())
        return max(natural, up(signals * PITCH)), self.heights()["top"]

    def end(self):
        """Length of diffusion beyond the outer gates, which keeps the end columns' straps as far from the gate
        pads as the inner ones."""
        return max(OUTER, self.space())

    def _natural(self):
        count = len(self.columns()[2])
        return round(2 * EDGE + 2 * self.end() + count * self.l + (count - 1) * self.space(), 3)

    def places(self):
        """x of the diffusions' left end, of every gate's left edge and of every column's centre."""
        width, _ = self.size()
        start = round(EDGE + ((width - self._natural()) / 2 // 0.005) * 0.005, 3)
        count = len(self.columns()[2])
        end = self.end()
        gates = [round(start + end + i * (self.l + self.space()), 3) for i in range(count)]
        centres = [round(start + end / 2, 3)]
        centres += [round(g + self.l + self.space() / 2, 3) for g in gates[:-1]]
        centres.append(round(gates[-1] + self.l + end / 2, 3))
        end = round(gates[-1] + self.l + end, 3)
        return start, gates, centres, end

    def rails(self):
        width, _ = self.size()
        heights = self.heights()
        inset = round((TAP - RAIL) / 2, 3)
        low, high = HALO, heights["n_tap"][0]
        return {"VSS": (0.0, round(low + inset, 3), width, round(low + TAP - inset, 3)),
                "VDD": (0.0, round(high + inset, 3), width, round(high + TAP - inset, 3))}

    def tracks(self):
        width, _ = self.size()
        levels = self.heights()["tracks"]
        found = {}
        for net in self.ports():
            if net in self.slots():
                y = levels[self.slots()[net]]
                found[net] = (TRACK_END, round(y - TRACK / 2, 3), round(width - TRACK_END, 3), round(y + TRACK / 2, 3))
        return found

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        width, height = self.size()
        heights = self.heights()
        levels = {net: heights["tracks"][slot] for net, slot in self.slots().items()}
        lower, upper, inputs = self.columns()
        start, gates, centres, end = self.places()
        (n0, n1), (p0, p1), (t0, t1) = heights["n"], heights["p"], heights["n_tap"]

        # taps, implants and well
        rect(cell, "tap", TAP_END, HALO, round(width - TAP_END, 3), round(HALO + TAP, 3))
        rect(cell, "psdm", 0.0, 0.0, width, heights["low_implant"])
        rect(cell, "tap", WELL, t0, round(width - WELL, 3), t1)
        rect(cell, "nsdm", 0.0, heights["high_implant"], width, round(t1 + HALO, 3))
        rect(cell, "nwell", 0.0, round(p0 - rule("difftap.8"), 3), width, height)
        rect(cell, "diff", start, n0, end, n1)
        rect(cell, "nsdm", 0.0, heights["low_implant"], width, round(n1 + HALO, 3))
        rect(cell, "diff", start, p0, end, p1)
        rect(cell, "psdm", 0.0, round(p0 - HALO, 3), width, heights["high_implant"])
        for (x0, y0, x1, y1), tap, reach in ((self.rails()["VSS"], (HALO, HALO + TAP), TAP_END),
                                              (self.rails()["VDD"], (t0, t1), WELL)):
            rect(cell, "li1", x0, y0, x1, y1)
            middle = round((tap[0] + tap[1]) / 2, 3)
            cuts(cell, "licon", reach + 0.06, middle - HALF, width - reach - 0.06, middle + HALF)
            cuts(cell, "mcon", 0.1, middle - HALF, width - 0.1, middle + HALF)
        for net, box in self.rails().items():
            pin(cell, "met1", net, *box)

        # gates, each contacted on its own track
        contacts = {}
        for g, net in zip(gates, inputs):
            rect(cell, "poly", g, round(n0 - rule("poly.8"), 3), round(g + self.l, 3), round(p1 + rule("poly.8"), 3))
            x, y = round(g + self.l / 2, 3), levels[net]
            rect(cell, "poly", x - HEAD[0], y - HEAD[1], x + HEAD[0], y + HEAD[1])
            rect(cell, "licon", x - HALF, y - HALF, x + HALF, y + HALF)
            rect(cell, "li1", x - HALF, y - LI_PAD, x + HALF, y + LI_PAD)
            contacts.setdefault(net, []).append(x)
        for net, xs in contacts.items():
            y = levels[net]
            rect(cell, "npc", min(xs) - NPC, y - NPC, max(xs) + NPC, y + NPC)

        # columns: rails straight out, signals to their tracks
        for x, n, p in zip(centres, lower, upper):
            low = self._contacts(cell, x, n0, n1) if n is not None else None
            high = self._contacts(cell, x, p0, p1)
            if n == "VSS":
                rect(cell, "li1", x - HALF, self.rails()["VSS"][1], x + HALF, low[1])
            elif n is not None:
                top = high[1] if p == n else round(levels[n] + LI_PAD, 3)
                rect(cell, "li1", x - HALF, low[0], x + HALF, top)
                contacts.setdefault(n, []).append(x)
            if p == "VDD":
                rect(cell, "li1", x - HALF, high[0], x + HALF, self.rails()["VDD"][3])
            elif p != n:
                rect(cell, "li1", x - HALF, round(levels[p] - LI_PAD, 3), x + HALF, high[1])
                contacts.setdefault(p, []).append(x)

        # one met1 bar a track, with a mcon and a via at every contact
        for net, xs in contacts.items():
            y = levels[net]
            rect(cell, "met1", min(xs) - PAD, y - PAD, max(xs) + PAD, y + PAD)
            for x in xs:
                rect(cell, "mcon", x - HALF, y - HALF, x + HALF, y + HALF)
                half = rule("via.1a") / 2
                rect(cell, "via", x - half, y - half, x + half, y + half)
        tracks = self.tracks()
        for net, box in tracks.items():
            pin(cell, "met2", net, *box)
        reach = round(rule("via.1a") / 2 + rule("m2.5"), 3)
        for net, xs in contacts.items():
            if net not in tracks:
                y = levels[net]
                rect(cell, "met2", min(xs) - reach, y - TRACK / 2, max(xs) + reach, y + TRACK / 2)
        return cell

    @staticmethod
    def _contacts(cell, x, y0, y1):
        """licons down a column and li1 over them; returns the li1's lower and upper edge."""
        placed = cuts(cell, "licon", x - HALF, y0 + rule("licon.5c"), x + HALF, y1 - rule("licon.5c"))
        low = round(min(y for _, y in placed) - LI_REACH, 3)
        high = round(max(y for _, y in placed) + LICON + LI_REACH, 3)
        rect(cell, "li1", x - HALF, low, x + HALF, high)
        return low, high


@dataclass(frozen=True)
class Inverter(Gate):
    wn: float = 0.42
    wp: float = 0.84
    l: float = 0.25
    cell: str = "rt_inv"

    def ports(self):
        return ["A", "Y", "VDD", "VSS"]

    def columns(self):
        return ("VSS", "Y"), ("VDD", "Y"), ("A",)

    def slots(self):
        return {"A": 0, "Y": 2}


@dataclass(frozen=True)
class Nand2(Gate):
    """Y = not (A and B); B's NMOS is the one next to Y."""

    wn: float = 0.42
    wp: float = 0.84
    l: float = 0.25
    cell: str = "rt_nand2"

    def ports(self):
        return ["A", "B", "Y", "VDD", "VSS"]

    def columns(self):
        return ("VSS", None, "Y"), ("Y", "VDD", "Y"), ("A", "B")

    def slots(self):
        return {"A": 0, "B": 1, "Y": 2}


@dataclass(frozen=True)
class Latch:
    """A D latch of four NAND2 gates: Q follows D while G is high and holds while G is low."""

    nand: Nand2

    def ports(self):
        return ["D", "G", "Q", "QB", "VDD", "VSS"]

    def gates(self, tag, d, g, q, qb):
        """(tag, gate, {port: net}) of the four gates; the inner nets are named after tag."""
        set_b, reset_b = f"{tag}S", f"{tag}R"
        return [(f"{tag}A", self.nand, {"A": d, "B": g, "Y": set_b}),
                (f"{tag}B", self.nand, {"A": set_b, "B": g, "Y": reset_b}),
                (f"{tag}C", self.nand, {"A": set_b, "B": qb, "Y": q}),
                (f"{tag}D", self.nand, {"A": reset_b, "B": q, "Y": qb})]
