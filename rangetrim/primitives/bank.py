import math
import re
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from ..draw import centred, new_layout, pin, ports, rect
from ..tech import DBU, GRID, RuleError, nm, rule, up
from .base import Primitive
from .switch import BUS, Switch

WIRE = BUS
SPACE = rule("m3.2")
PITCH = round(WIRE + SPACE, 3)
TRACK = round(WIRE + rule("m2.2"), 3)
# terminal stretch beyond the last track
TAIL = 0.6
# the supply stacks sit below the B bus; their met2 keeps this clear of the switch's stubs and of the first track
STACK = 0.4
STACK_GAP = 0.3
CUTS = {"via": ("via.1a", "via.2"), "via2": ("via2.1a", "via2.2"), "via3": ("via3.1", "via3.2")}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Outline:
    """A drawn switch in um from its lower-left corner: size, met3 buses and met1 supply rails."""

    width: float
    height: float
    buses: dict
    rails: dict


def _um(box):
    return tuple(round(value * DBU, 3) for value in (box.left, box.bottom, box.right, box.top))


@lru_cache(maxsize=None)
def outline(switch):
    layout = new_layout()
    cell = switch.draw(layout)
    found = ports(cell)
    buses = {net: _um(box) for net in ("A", "B", "EN", "ENB") for metal, box in found[net] if metal == "met3"}
    rails = {net: _um(box) for net in ("VDD", "VSS") for metal, box in found[net] if metal == "met1"}
    _, _, width, height = _um(cell.bbox())
    return Outline(width, height, buses, rails)


@lru_cache(maxsize=None)
def size(primitive):
    """Width and height in um of a drawn cell whose lower-left corner is at the origin."""
    layout = new_layout()
    box = primitive.draw(layout).bbox()
    return round(box.width() * DBU, 3), round(box.height() * DBU, 3)


def gap(switch):
    """Room between two switches for one met3 wire, clear of the buses on both sides."""
    shape = outline(switch)
    left = min(box[0] for box in shape.buses.values())
    right = round(shape.width - max(box[2] for box in shape.buses.values()), 3)
    return up(2 * SPACE + WIRE - left - right)


class Sketch:
    """Shapes in um, collected before the block's extent is known: (layer, box), switch places and terminals."""

    def __init__(self):
        self.shapes = []
        self.places = []
        self.terminals = []
        self.base = 0.0

    def add(self, layer, x0, y0, x1, y1):
        box = (round(min(x0, x1), 3), round(min(y0, y1), 3), round(max(x0, x1), 3), round(max(y0, y1), 3))
        self.shapes.append((layer, box))
        return box

    def cut(self, name, x, y):
        half = rule(CUTS[name][0]) / 2
        self.add(name, x - half, y - half, x + half, y + half)

    def cuts(self, name, x0, y0, x1, y1):
        size, space = (rule(item) for item in CUTS[name])
        for x in centred(x0, x1, size, space):
            for y in centred(y0, y1, size, space):
                self.add(name, x, y, x + size, y + size)

    def extent(self, switch):
        width, height = size(switch)
        boxes = [box for _, box in self.shapes] + [(x, 0.0, x + width, height) for x in self.places]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
                max(b[3] for b in boxes))

    def moved(self, dx, dy):
        shift = lambda box: (round(box[0] + dx, 3), round(box[1] + dy, 3), round(box[2] + dx, 3), round(box[3] + dy, 3))
        self.shapes = [(layer, shift(box)) for layer, box in self.shapes]
        self.terminals = [(net, side, shift(box)) for net, side, box in self.terminals]
        self.places = [round(x + dx, 3) for x in self.places]
        self.base = round(dy, 3)

    def draw(self, layout, name, switch):
        cell = layout.create_cell(name)
        sub = layout.cell(switch.name) or switch.draw(layout)
        for x in self.places:
            cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(nm(x), nm(self.base))))
        for layer, box in self.shapes:
            rect(cell, layer, *box)
        for net, _, box in self.terminals:
            pin(cell, "met3", net, *box)
        return cell


def _wire(x, y0, y1):
    return (round(x - WIRE / 2, 3), round(min(y0, y1), 3), round(x + WIRE / 2, 3), round(max(y0, y1), 3))


def distance(a, b):
    """Distance between two boxes."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def bank(sketch, switch, entries):
    """Places the switches in a row from x = 0; returns the wires that leave it, (net, x, y where each begins),
    below and above."""
    shape = outline(switch)
    step = round(shape.width + gap(switch), 3)
    a, b, en, enb = (shape.buses[net] for net in ("A", "B", "EN", "ENB"))
    middle = snap((b[0] + b[2]) / 2)
    supplies = {"VSS": snap(shape.rails["VSS"][0] + SPACE + WIRE / 2),
                "VDD": snap(shape.rails["VDD"][2] - SPACE - WIRE / 2)}
    below, above = [], []
    for i, (_, net_a, net_b, net_en, net_enb) in enumerate(entries):
        x = round(i * step, 3)
        sketch.places.append(x)

        # A leaves through the gap on its left, or joins the same net of the switch there
        if i and entries[i - 1][1] == net_a:
            sketch.add("met3", x - step + a[2], a[1], x + a[0], a[3])
        else:
            drop = round(x + a[0] - SPACE - WIRE / 2, 3)
            sketch.add("met3", drop - WIRE / 2, a[1], x + a[0], a[3])
            below.append((net_a, drop, a[3]))
        below.append((net_b, round(x + middle, 3), b[3]))

        # supply rails of the rings down to a via stack under the B bus
        for net, spot in supplies.items():
            spot = round(x + spot, 3)
            low, high = round(-STACK_GAP - STACK, 3), -STACK_GAP
            sketch.add("met1", spot - WIRE / 2, low, spot + WIRE / 2, shape.rails[net][3])
            sketch.add("met2", spot - WIRE / 2, low, spot + WIRE / 2, high)
            sketch.cut("via", spot, (low + high) / 2)
            sketch.cut("via2", spot, (low + high) / 2)
            below.append((net, spot, high))

        # ENB leaves through the gap on its right
        above.append((net_en, round(x + middle, 3), en[1]))
        riser = round(x + enb[2] + SPACE + WIRE / 2, 3)
        sketch.add("met3", x + enb[2], enb[1], riser + WIRE / 2, enb[3])
        above.append((net_enb, riser, enb[1]))
    below_start = round(-STACK_GAP - STACK - STACK_GAP, 3)
    above_start = round(shape.height + STACK_GAP, 3)
    return below, below_start, above, above_start


class Channel:
    """met2 rails on tracks along one side of the bank, and the met3 wires that come down (or up) to them.

    ends names the nets that get a terminal: None runs the net's first wire on to the edge, a number gives the
    terminal a wire of its own at that x.
    """

    def __init__(self, side, start, wires):
        self.side = side
        self.start = start
        self.wires = wires
        self.rails = {}
        self.tracks = 0
        self.ends = {}

    def y(self, depth):
        return round(self.start - depth if self.side == "bottom" else self.start + depth, 3)

    def rail(self, net):
        x0, x1, track = self.rails[net]
        y0, y1 = sorted((self.y(track * TRACK), self.y(track * TRACK + WIRE)))
        return (x0, y0, x1, y1)

    def near(self, net):
        """y of the rail's edge that faces the bank."""
        _, _, track = self.rails[net]
        return self.y(track * TRACK)

    def far(self, net):
        _, _, track = self.rails[net]
        return self.y(track * TRACK + WIRE)

    @property
    def outer(self):
        return self.y((self.tracks - 1) * TRACK + WIRE) if self.tracks else self.start

    def pack(self, nets, spots=None):
        """Rails of nets on new tracks by the left-edge rule; spots adds places that a rail must reach."""
        spans = []
        for net in nets:
            xs = [x for other, x, _ in self.wires if other == net] + list((spots or {}).get(net, ()))
            spans.append((round(min(xs) - WIRE / 2, 3), round(max(xs) + WIRE / 2, 3), net))
        rights = []
        for x0, x1, net in sorted(spans):
            for k, right in enumerate(rights):
                if right + SPACE <= x0 + 1e-9:
                    rights[k] = x1
                    break
            else:
                k = len(rights)
                rights.append(x1)
            self.rails[net] = (x0, x1, self.tracks + k)
        self.tracks += len(rights)

    def reach(self, net, x, half=WIRE / 2):
        x0, x1, track = self.rails[net]
        self.rails[net] = (round(min(x0, x - half), 3), round(max(x1, x + half), 3), track)

    def metal3(self, edge):
        """(net, box, via2 spot or None) of every wire; a terminal's wire runs on to edge."""
        found, first = [], set()
        for net, x, begin in self.wires:
            through = self.ends.get(net, False) is None and net not in first
            first.add(net)
            if net not in self.rails:
                if net not in self.ends:
                    raise RuleError(f"{net} has a single wire and no terminal")
                found.append((net, _wire(x, begin, edge), None))
                continue
            rail = self.rail(net)
            found.append((net, _wire(x, begin, edge if through else self.far(net)), (x, (rail[1] + rail[3]) / 2)))
        for net, x in self.ends.items():
            if x is not None:
                rail = self.rail(net)
                found.append((net, _wire(x, self.near(net), edge), (x, (rail[1] + rail[3]) / 2)))
        return found

    def terminal_spots(self):
        first = {}
        for net, x, _ in self.wires:
            first.setdefault(net, x)
        return {net: first[net] if x is None else x for net, x in self.ends.items()}

    def draw(self, sketch, edge):
        for net in self.rails:
            sketch.add("met2", *self.rail(net))
        for net, box, spot in self.metal3(edge):
            sketch.add("met3", *box)
            if spot is not None:
                sketch.cut("via2", round(spot[0], 3), round(spot[1], 3))
        for net, x in self.terminal_spots().items():
            sketch.terminals.append((net, self.side, _wire(x, self.outer, edge)))


def check_cell(owner, cell, switch):
    if not isinstance(cell, str) or NAME.fullmatch(cell) is None:
        raise RuleError(f"{owner}: cell must be a cell name, not {cell!r}")
    if cell == switch.name:
        raise RuleError(f"{owner}: cell {cell!r} is the name of its own switch cell")


def _check_net(owner, field, value):
    if not isinstance(value, str) or NAME.fullmatch(value) is None:
        raise RuleError(f"{owner}: {field} must be a net name (a letter, then letters, digits or _), not {value!r}")


@dataclass(frozen=True)
class SwitchBank(Primitive):
    """A row of Switch cells; entries holds one (tag, A, B, EN, ENB) a switch.

    The A and B nets leave on the bottom edge and EN and ENB on the top edge, each on one met3 terminal; the
    supplies leave on the bottom edge.
    """

    switch: Switch
    entries: tuple
    cell: str = "rt_switch_bank"

    def check(self):
        owner = "SwitchBank"
        if not isinstance(self.switch, Switch):
            raise RuleError(f"{owner}: switch must be a Switch, not {self.switch!r}")
        if not isinstance(self.entries, tuple) or not self.entries:
            raise RuleError(f"{owner}: entries must be a tuple of (tag, A, B, EN, ENB), not {self.entries!r}")
        tags, analog, control = set(), set(), set()
        for entry in self.entries:
            if not isinstance(entry, tuple) or len(entry) != 5:
                raise RuleError(f"{owner}: entry {entry!r} must be a tuple (tag, A, B, EN, ENB)")
            for field, value in zip(("tag", "A", "B", "EN", "ENB"), entry):
                _check_net(owner, f"{field} of {entry[0]!r}", value)
            tag, a, b, en, enb = entry
            if tag in tags:
                raise RuleError(f"{owner}: tag {tag!r} is used twice")
            tags.add(tag)
            if a == b or en == enb:
                raise RuleError(f"{owner}: {tag} joins {a} to {b} under {en} and {enb}, which must be two nets each")
            analog |= {a, b}
            control |= {en, enb}
        shared = (analog | {"VDD", "VSS"}) & control
        if shared:
            raise RuleError(f"{owner}: {', '.join(sorted(shared))} cannot be both a control net and an analog net")
        check_cell(owner, self.cell, self.switch)

    @property
    def name(self):
        return self.cell

    def ports(self):
        analog, control = [], []
        for _, a, b, en, enb in self.entries:
            analog += [net for net in (a, b) if net not in analog and net not in ("VDD", "VSS")]
            control += [net for net in (en, enb) if net not in control]
        return analog + control + ["VDD", "VSS"]

    def devices(self, prefix, nets):
        lines = []
        for tag, a, b, en, enb in self.entries:
            mapping = {"A": a, "B": b, "EN": en, "ENB": enb, "VDD": "VDD", "VSS": "VSS"}
            lines += self.switch.devices(f"{prefix}{tag}_", {port: nets.get(net, prefix + net)
                                                             for port, net in mapping.items()})
        return lines

    def sketch(self):
        if "_sketch" not in self.__dict__:
            sketch = Sketch()
            below, below_start, above, above_start = bank(sketch, self.switch, self.entries)
            for side, wires, start in (("bottom", below, below_start), ("top", above, above_start)):
                channel = Channel(side, start, wires)
                counts = {}
                for net, _, _ in wires:
                    counts[net] = counts.get(net, 0) + 1
                channel.pack([net for net, n in counts.items() if n > 1])
                channel.ends = {net: None for net in counts}
                edge = round(channel.outer - TAIL if side == "bottom" else channel.outer + TAIL, 3)
                channel.draw(sketch, edge)
            x0, y0, _, _ = sketch.extent(self.switch)
            sketch.moved(-x0, -y0)
            object.__setattr__(self, "_sketch", sketch)
        return self.__dict__["_sketch"]

    def terminals(self):
        """(net, "top" or "bottom", box in um) of every met3 terminal on the cell's edges."""
        return list(self.sketch().terminals)

    def draw(self, layout):
        return self.sketch().draw(layout, self.name, self.switch)
