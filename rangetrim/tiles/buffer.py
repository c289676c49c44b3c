from dataclasses import dataclass

import klayout.db as db

from ..draw import layer, pin, ports, rect
from ..primitives.base import Assembly
from ..tech import DBU, GRID, RuleError, nm, rule

BLOCK_GAP = 1.0
# keeps the n-wells of the pair (CS) and of the sources (VDD) apart by nwell.2a
ROW_GAP = 1.5
BAND_GAP = 1.0
DROP = 0.4
PITCH = 0.7
PIN = 1.0
# X and OUT lie at opposite ends of the band, so that their buses add little to Cc outside Rz
BUSES = ("X", "IBIAS", "CS", "N1", "PBIAS", "INP", "INN", "OUT")
CUT_SIZES = {"via2": "via2.1a", "via3": "via3.1"}


@dataclass(frozen=True)
class Buffer(Assembly):
    """Two-stage Miller OTA: PMOS input pair, NMOS mirror load, NMOS driver with a PMOS source, RC compensation."""

    pair: object
    bias: object
    sources: object
    load: object
    driver: object
    compensation: object
    cell: str = "rt_buffer"

    def check(self):
        owner = "Buffer"
        wanted = {
            "bias": ("nfet", "IBIAS", {"IBIAS", "PBIAS"}),
            "sources": ("pfet", "PBIAS", {"PBIAS", "CS", "OUT"}),
            "load": ("nfet", "N1", {"N1", "X"}),
            "driver": ("nfet", "X", {"OUT"}),
        }
        for field, (kind, gate, nets) in wanted.items():
            mirror = getattr(self, field)
            legs = {net for net, _ in getattr(mirror, "legs", ())}
            if getattr(mirror, "kind", None) != kind or getattr(mirror, "gate", None) != gate or legs != nets:
                raise RuleError(f"{owner}: {field} must be a {kind} mirror with gate {gate} and legs "
                                f"{', '.join(sorted(nets))}")

    @property
    def name(self):
        return self.cell

    def ports(self):
        return ["VDD", "VSS", "IBIAS", "INP", "INN", "OUT"]

    def blocks(self):
        """(tag, block, {block port: buffer net}) of every block."""
        mirrors = [("B", self.bias), ("S", self.sources), ("L", self.load), ("D", self.driver)]
        found = [(tag, mirror, {port: port for port in mirror.ports()}) for tag, mirror in mirrors]
        found.append(("P", self.pair, {"INP": "INP", "INN": "INN", "DP": "X", "DN": "N1", "CS": "CS"}))
        found.append(("C", self.compensation, {"A": "X", "B": "OUT", "VSS": "VSS"}))
        return found

    # layout

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        placed = {}

        def place(tag, block, x, y):
            sub = block.draw(layout)
            cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(nm(x), nm(y))))
            box = sub.bbox()
            placed[tag] = (block, sub, (x, y))
            return round(x + box.width() * DBU, 3), round(y + box.height() * DBU, 3)

        # nmos row, input pair, pmos sources; compensation on the right
        x, bottom = 0.0, 0.0
        for tag, block in (("B", self.bias), ("L", self.load), ("D", self.driver)):
            right, top = place(tag, block, x, 0.0)
            x, bottom = round(right + BLOCK_GAP, 3), max(bottom, top)
        _, middle = place("P", self.pair, 0.0, round(bottom + ROW_GAP, 3))
        right, summit = place("S", self.sources, 0.0, round(middle + ROW_GAP, 3))
        edge = max(right, x - BLOCK_GAP)
        _, tall = place("C", self.compensation, round(edge + BLOCK_GAP, 3), 0.0)

        self._route(cell, placed, round(max(summit, tall) + BAND_GAP, 3))
        self._supplies(cell, placed)
        return cell

    def _ends(self, placed):
        """(net, layer, box) of every place that a net must reach: met2 tracks of the blocks, met3 pins of the rest."""
        mapping = {tag: nets for tag, _, nets in self.blocks()}
        ends = []
        for tag, (block, sub, (dx, dy)) in placed.items():
            if hasattr(block, "tracks"):
                for port, box in block.tracks().items():
                    ends.append((mapping[tag][port], "met2", _shifted(box, dx, dy)))
            else:
                for port, shapes in ports(sub).items():
                    for metal, box in shapes:
                        if metal == "met3" and mapping[tag][port] != "VSS":
                            ends.append((mapping[tag][port], metal, _shifted(_box(box), dx, dy)))
        return ends

    def _route(self, cell, placed, band):
        """A met3 drop from every end up to its net's met4 bus in the band above the blocks."""
        ends = self._ends(placed)
        layout = cell.layout()
        foreign = db.Region()
        for _, sub, (dx, dy) in placed.values():
            foreign += db.Region(sub.begin_shapes_rec(layer(layout, "met3"))).moved(nm(dx), nm(dy))
        foreign.merge()

        drops = {net: [] for net in BUSES}
        used = []
        for net, metal, (x0, y0, x1, y1) in ends:
            if net not in drops:
                raise RuleError(f"Buffer: net {net} has no bus")
            own = db.Region(_box_nm((x0, y0, x1, y1)))
            keep_out = foreign.not_interacting(own).sized(nm(rule("m3.2")))
            bus = round(band + BUSES.index(net) * PITCH, 3)
            low = round((y0 + y1) / 2 - DROP / 2, 3) if metal == "met2" else y0
            spot = None
            for step in range(int((x1 - x0 - DROP) / GRID) + 1):
                left = round(x0 + step * GRID, 3)
                if any(abs(left - other) < PITCH - 1e-9 for other in used):
                    continue
                if keep_out.interacting(db.Region(_box_nm((left, low, left + DROP, bus + DROP)))).is_empty():
                    spot = left
                    break
            if spot is None:
                raise RuleError(f"Buffer: no room for a drop of {net} from {metal} at {x0:g}, {y0:g}")
            used.append(spot)
            drops[net].append(spot)
            rect(cell, "met3", spot, low, spot + DROP, bus + DROP)
            centre = round(spot + DROP / 2, 3)
            if metal == "met2":
                _cut(cell, "via2", centre, round((y0 + y1) / 2, 3))
            _cut(cell, "via3", centre, round(bus + DROP / 2, 3))

        for net in BUSES:
            if not drops[net]:
                raise RuleError(f"Buffer: net {net} reaches no block")
            bus = round(band + BUSES.index(net) * PITCH, 3)
            start = 0.0 if net in self.ports() else min(drops[net])
            rect(cell, "met4", start, bus, max(drops[net]) + DROP, bus + DROP)
            if net in self.ports():
                pin(cell, "met4", net, start, bus, start + PIN, bus + DROP)

    def _supplies(self, cell, placed):
        """met1 bridges between the rails of the p-tap rings, and the supply pins on the rails."""
        rails = []
        for tag in ("B", "L", "D", "C"):
            _, sub, (dx, dy) = placed[tag]
            (_, box), = [shape for shape in ports(sub)["VSS"] if shape[0] == "met1"]
            rails.append(_shifted(_box(box), dx, dy))
        for (_, a0, a1, a2), (b0, b1, _, b3) in zip(rails, rails[1:]):
            if (a0, a2) != (b1, b3):
                raise RuleError("Buffer: the ring rails of the bottom row do not line up")
            rect(cell, "met1", a1, a0, b0, a2)
        pin(cell, "met1", "VSS", *rails[0])
        _, sub, (dx, dy) = placed["S"]
        (_, box), = [shape for shape in ports(sub)["VDD"] if shape[0] == "met1"]
        pin(cell, "met1", "VDD", *_shifted(_box(box), dx, dy))


def _box(box):
    return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def _box_nm(box):
    x0, y0, x1, y1 = box
    return db.Box(nm(round(x0, 3)), nm(round(y0, 3)), nm(round(x1, 3)), nm(round(y1, 3)))


def _shifted(box, dx, dy):
    x0, y0, x1, y1 = box
    return (round(x0 + dx, 3), round(y0 + dy, 3), round(x1 + dx, 3), round(y1 + dy, 3))


def _cut(cell, name, x, y):
    half = rule(CUT_SIZES[name]) / 2
    rect(cell, name, round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))
