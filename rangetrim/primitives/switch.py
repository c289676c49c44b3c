from dataclasses import dataclass

import klayout.db as db

from ..draw import new_layout, pin, rect
from ..tech import DBU, GRID, at_least, nm, number, rule
from .base import Primitive
from .mos import Mos
from .ring import GuardRing

SPREAD = round(rule("nsd.1") + 2 * rule("psd.5a") + 0.07, 3)
MARGIN = 0.3
WELL_GAP = 0.5
STUB = rule("via2.1a") + 2 * rule("via2.4")
BUS = 0.4
BUS_GAP = 0.3


def _um(value):
    return round(value * DBU, 3)


def _moved(box, dx):
    x0, y0, x1, y1 = box
    return (round(x0 + dx, 3), y0, round(x1 + dx, 3), y1)


@dataclass(frozen=True)
class Switch(Primitive):
    """Complementary switch from A to B, closed while EN is high, with half-size dummies on B."""

    w: float = 2.0
    wp: float = 2.0
    l: float = 0.15
    cell: str = "rt_switch"

    def check(self):
        owner = "Switch"
        number(owner, "w", self.w)
        number(owner, "wp", self.wp)
        at_least(owner, "w / 2", self.w / 2, "difftap.2")
        at_least(owner, "wp / 2", self.wp / 2, "difftap.2")
        at_least(owner, "l", self.l, "poly.1a")

    @property
    def name(self):
        return self.cell

    def ports(self):
        return ["A", "B", "EN", "ENB", "VDD", "VSS"]

    def parts(self):
        """(tag, device, its port nets): NMOS then PMOS, each main switch ahead of its dummy."""
        nmain, ndummy = Mos("nfet", self.w / 2, self.l, 2), Mos("nfet", self.w / 2, self.l, 1)
        pmain, pdummy = Mos("pfet", self.wp / 2, self.l, 2), Mos("pfet", self.wp / 2, self.l, 1)
        return [("N", nmain, {"D": "B", "G": "EN", "S": "A", "B": "VSS"}),
                ("ND", ndummy, {"D": "B", "G": "ENB", "S": "B", "B": "VSS"}),
                ("P", pmain, {"D": "B", "G": "ENB", "S": "A", "B": "VDD"}),
                ("PD", pdummy, {"D": "B", "G": "EN", "S": "B", "B": "VDD"})]

    def devices(self, prefix, nets):
        lines = []
        for tag, device, ports in self.parts():
            lines += device.devices(prefix + tag, {port: nets[net] for port, net in ports.items()})
        return lines

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        parts = self.parts()
        drawn = {}
        for _, device, _ in parts:
            if device.name not in drawn:
                sub = layout.create_cell(device.name)
                drawn[device.name] = (sub, device.draw_into(sub))

        # two rows of devices side by side, each in its own ring
        columns, gates, rings = [], [], []
        left = 0.0
        for group in (parts[:2], parts[2:]):
            spots, x = [], 0.0
            for _, device, _ in group:
                spots.append(x)
                x = round(x + device.length() + SPREAD, 3)
            region = db.Region()
            for (_, device, _), at in zip(group, spots):
                region += db.Region(drawn[device.name][0].bbox().moved(nm(at), 0))
            box = region.bbox()
            shift = round(left + MARGIN - _um(box.left), 3)
            kind = "p" if group[0][1].kind == "nfet" else "n"
            ring = GuardRing(kind, (left, _um(box.bottom) - MARGIN, round(_um(box.right) + shift + MARGIN, 3),
                                    round(_um(box.top) + MARGIN, 3)))
            for (_, device, ports), at in zip(group, spots):
                sub, (strips, gate) = drawn[device.name]
                cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(nm(round(at + shift, 3)), 0)))
                nets = [ports[net] for net in device.column_nets()]
                columns += [(net, _moved(strip, at + shift)) for net, strip in zip(nets, strips)]
                gates.append((ports["G"], _moved(gate, at + shift)))
            rings.append((ring, ring.draw_into(cell)))
            left = round(ring.outer()[2] + WELL_GAP + rule("difftap.10") + ring.width, 3)

        # buses on met3, stubs on met2
        low = min(ring.outer()[1] for ring, _ in rings)
        high = max(ring.outer()[3] for ring, _ in rings)
        x0 = min(ring.outer()[0] for ring, _ in rings)
        x1 = max(ring.outer()[2] for ring, _ in rings)
        buses = {"A": round(low - 0.4 - BUS, 3), "B": round(low - 0.4 - 2 * BUS - BUS_GAP, 3),
                 "ENB": round(high + 0.4, 3), "EN": round(high + 0.4 + BUS + BUS_GAP, 3)}
        for net, y in buses.items():
            pin(cell, "met3", net, x0, y, x1, y + BUS)
        for net, (a, b, c, d) in columns:
            self._stub(cell, (a + c) / 2, b + rule("via.5a"), buses[net], down=True)
        for net, (a, b, c, d) in gates:
            self._stub(cell, (a + c) / 2, (b + d) / 2 - rule("via.1a") / 2, buses[net], down=False)
        for (ring, rails), net in zip(rings, ("VSS", "VDD")):
            pin(cell, "met1", net, *rails[0])

        bbox = cell.bbox()
        cell.transform(db.Trans(-bbox.left, -bbox.bottom))
        return cell

    def _stub(self, cell, x, via_bottom, bus_bottom, down):
        """via1 from a met1 terminal, a met2 run to the bus, and via2 onto it."""
        x = round(round(x / GRID) * GRID, 3)
        half = rule("via.1a") / 2
        via_bottom = round(via_bottom, 3)
        rect(cell, "via", x - half, via_bottom, x + half, via_bottom + rule("via.1a"))
        cut = round(bus_bottom + (BUS - rule("via2.1a")) / 2, 3)
        rect(cell, "via2", x - rule("via2.1a") / 2, cut, x + rule("via2.1a") / 2, cut + rule("via2.1a"))
        if down:
            top, bottom = via_bottom + rule("via.1a") + rule("m2.5"), cut - rule("via2.5")
        else:
            bottom, top = via_bottom - rule("m2.5"), cut + rule("via2.1a") + rule("via2.5")
        rect(cell, "met2", x - STUB / 2, round(bottom, 3), x + STUB / 2, round(top, 3))
