from dataclasses import dataclass

import klayout.db as db

from ..draw import new_layout, pin, rect
from ..primitives.base import Primitive
from ..primitives.logic import fitted
from ..primitives.ring import GuardRing
from ..route import DROP, Channel, End, edge_terminals
from ..tech import DBU, RuleError, nm

INPUTS = ["CLK", "DIN", "SYNC", "CONV"] + [f"RTRIM{k}" for k in range(5)] + [f"OTRIM{k}" for k in range(6)]
SWITCHES = ["SH", "SL", "SS", "SR", "SP", "SD"]
OUTPUTS = ([f"{name}{suffix}" for name in SWITCHES for suffix in ("E", "B")]
           + [f"{stem}{k}" for stem in ("REN", "RENB", "OEN", "OENB") for k in range(5)])
ROW_GAP = 0.6
RING_GAP = 0.6


@dataclass(frozen=True)
class Control(Primitive):
    """Non-overlap clocks, input latches, switch gating and trim drivers, from the library's own gates.

    Every gate field is a primitive with the ports of its kind: inverter A Y, nand A B Y, latch D G Q QB,
    each with VDD and VSS. slow is the inverter of the non-overlap delay.
    """

    inverter: object
    slow: object
    nand: object
    latch: object
    cell: str = "rt_control"

    def check(self):
        wanted = {"inverter": ["A", "Y"], "slow": ["A", "Y"], "nand": ["A", "B", "Y"], "latch": ["D", "G", "Q", "QB"]}
        for field, ports in wanted.items():
            found = getattr(self, field).ports()
            if found != ports + ["VDD", "VSS"]:
                raise RuleError(f"Control: {field} must have ports {' '.join(ports)} VDD VSS, not {' '.join(found)}")

    @property
    def name(self):
        return self.cell

    def ports(self):
        return INPUTS + OUTPUTS + ["VDD", "VSS"]

    def gates(self):
        """(tag, gate, {port: net}) of every gate, in placement order."""
        inv, slow, nand, latch = self.inverter, self.slow, self.nand, self.latch
        found = []

        def add(tag, gate, *nets):
            found.append((tag, gate, dict(zip(gate.ports()[:-2], nets))))

        # non-overlapping phases: P1 while CLK is high, P2 while it is low
        add("CKI", inv, "CLK", "CLKB")
        add("C1N", nand, "CLK", "P2B", "N1")
        add("C1S", slow, "N1", "N1A")
        add("C1T", slow, "N1A", "N1B")
        add("C1P", inv, "N1B", "P1")
        add("C1Q", inv, "P1", "P1B")
        add("C2N", nand, "CLKB", "P1B", "N2")
        add("C2S", slow, "N2", "N2A")
        add("C2T", slow, "N2A", "N2B")
        add("C2P", inv, "N2B", "P2")
        add("C2Q", inv, "P2", "P2B")

        # inputs held through P1; the SS enable held through P2
        add("LD", latch, "DIN", "P2", "DINL", "DINLB")
        add("LY", latch, "SYNC", "P2", "SYNCL", "SYNCLB")
        add("LC", latch, "CONV", "P2", "CONVL", "CONVLB")
        add("LS", latch, "CONVL", "P1", "CONVS", "HOLD")

        # gating of the charge, share and reset switches
        add("GH", nand, "DINL", "CONVL", "HIGHB")
        add("GHI", inv, "HIGHB", "HIGH")
        add("GL", nand, "DINLB", "CONVL", "LOWB")
        add("GLI", inv, "LOWB", "LOW")
        for name, phase, enable in (("SH", "P1", "HIGH"), ("SL", "P1", "LOW"), ("SR", "P1", "SYNCL"),
                                    ("SS", "P2", "CONVS")):
            add(f"{name}N", nand, phase, enable, f"{name}B")
            add(f"{name}I", inv, f"{name}B", f"{name}E")

        # park and read, break before make; each waits for the other's open state through two slow inverters
        for name, enable, other in (("SD", "HOLD", "SP"), ("SP", "CONVS", "SD")):
            add(f"{name}N", nand, enable, f"{other}F", f"{name}N")
            add(f"{name}I", inv, f"{name}N", f"{name}E")
            add(f"{name}J", inv, f"{name}E", f"{name}B")
            add(f"{name}S", slow, f"{name}B", f"{name}A")
            add(f"{name}T", slow, f"{name}A", f"{name}F")

        # offset plates: bit k rests on the sign's plate and moves while HOLD if OTRIMk is set
        add("OXA", nand, "OTRIM5", "HOLD", "OXA")
        add("OXB", nand, "OTRIM5", "OXA", "OXB")
        add("OXC", nand, "HOLD", "OXA", "OXC")
        add("OXD", nand, "OXB", "OXC", "MOVE")
        for k in range(5):
            add(f"O{k}I", inv, f"OTRIM{k}", f"OTRIMB{k}")
            add(f"O{k}A", nand, f"OTRIM{k}", "MOVE", f"OSET{k}")
            add(f"O{k}B", nand, f"OTRIMB{k}", "OTRIM5", f"OKEEP{k}")
            add(f"O{k}C", nand, f"OSET{k}", f"OKEEP{k}", f"OEN{k}")
            add(f"O{k}D", inv, f"OEN{k}", f"OENB{k}")

        # ratio trim, static
        for k in range(5):
            add(f"R{k}I", inv, f"RTRIM{k}", f"RENB{k}")
            add(f"R{k}J", inv, f"RENB{k}", f"REN{k}")
        return found

    def devices(self, prefix, nets):
        lines = []
        for tag, gate, mapping in self.gates():
            inner = {port: nets.get(net, prefix + net) for port, net in mapping.items()}
            inner.update(VDD=nets["VDD"], VSS=nets["VSS"])
            lines += gate.devices(prefix + tag, inner)
        return lines

    # layout

    def wanted(self):
        """Nets that need wiring: those used twice or more, and the ports."""
        uses = {}
        for _, _, mapping in self.gates():
            for net in mapping.values():
                uses[net] = uses.get(net, 0) + 1
        return {net for net, count in uses.items() if count > 1 or net in INPUTS + OUTPUTS}

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        gates = self.gates()
        wanted = self.wanted()
        subcells = {}
        for _, gate, _ in gates:
            if gate.name not in subcells:
                subcells[gate.name] = gate.draw(layout)
        heights = {round(sub.bbox().height() * DBU, 3) for sub in subcells.values()}
        if len(heights) != 1:
            raise RuleError(f"Control: the gates differ in height ({', '.join(map(str, sorted(heights)))} um)")
        height = heights.pop()
        rails = gates[0][1].rails()

        # two rows of gates facing one channel, in one p-tap ring; the ports leave down over the lower row
        widths = [round(subcells[gate.name].bbox().width() * DBU, 3) for _, gate, _ in gates]
        split = next(i for i in range(len(gates)) if sum(widths[:i + 1]) >= sum(widths) / 2) + 1
        rows = [gates[:split], gates[split:]]
        inner = round(GuardRing("p", (0.0, 0.0, 1.0, 1.0)).width + RING_GAP, 3)
        right = round(inner + max(sum(widths[:split]), sum(widths[split:])), 3)
        floor = 0.0
        channel = Channel(self.name, left=inner, right=right)
        spots, ends = [[], []], [[], []]
        for index, row in enumerate(rows):
            side, base = ("below", inner) if index == 0 else ("above", 0.0)
            reach = round(base + height, 3) if index == 0 else 0.0
            x = inner
            for _, gate, mapping in row:
                spots[index].append((subcells[gate.name], x))
                for port, (x0, y0, x1, y1) in gate.tracks().items():
                    if mapping[port] in wanted:
                        ends[index].append(End(mapping[port], "met2", (round(x0 + x, 3), round(y0 + base, 3),
                                                                       round(x1 + x, 3), round(y1 + base, 3)),
                                               side, reach))
                x = round(x + subcells[gate.name].bbox().width() * DBU, 3)
            for net, (x0, y0, x1, y1) in rails.items():
                # a rail takes its via2 on the side away from the gates' tracks
                pad = 1 if net == "VDD" else -1
                ends[index].append(End(net, "met1", (inner, round(y0 + base, 3), x, round(y1 + base, 3)), side,
                                       reach, pad=pad))
        for net in sorted(wanted & set(INPUTS + OUTPUTS)) + ["VDD", "VSS"]:
            ends[0].append(End(net, "met3", (inner, floor, right, round(floor + DROP, 3)), "below", floor))
        for end in ends[0] + ends[1]:
            channel.add(end)
        channel.plan()
        low = round(inner + height + ROW_GAP, 3)
        second = round(low + channel.height() + ROW_GAP, 3)
        for end in ends[1]:
            end.shifted(second)
        channel.draw(cell, low)

        for index, base in ((0, inner), (1, second)):
            stop = inner
            for sub, x in spots[index]:
                cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(nm(x), nm(base))))
                stop = round(x + sub.bbox().width() * DBU, 3)
            for net, (_, y0, _, y1) in rails.items():
                rect(cell, "met1", inner, round(base + y0, 3), stop, round(base + y1, 3))

        start = round(inner - RING_GAP, 3)
        ring = GuardRing("p", (start, start, round(start + fitted(right + RING_GAP - start), 3),
                               round(start + fitted(second + height + RING_GAP - start), 3)))
        sides = ring.draw_into(cell)
        # the ring's lower rail meets the lower row's VSS rail at both ends of the row
        _, y0, _, y1 = rails["VSS"]
        for x in (inner, round(inner + sum(widths[:split]) - 0.4, 3)):
            rect(cell, "met1", x, sides[0][3] - 0.01, x + 0.4, round(inner + y1, 3))
        pin(cell, "met1", "VSS", *sides[0])

        # the ports end on the cell's lower edge, below the ring's implant
        bottom = round(cell.bbox().bottom * DBU, 3)
        for end in channel.ends:
            if end.layer == "met3":
                rect(cell, "met3", end.spot, bottom, round(end.spot + DROP, 3), floor + DROP)
                pin(cell, "met3", end.net, end.spot, bottom, round(end.spot + DROP, 3), round(bottom + DROP, 3))
        bbox = cell.bbox()
        cell.transform(db.Trans(-bbox.left, -bbox.bottom))
        return cell

    def terminals(self):
        layout = new_layout()
        return edge_terminals(self.draw(layout))
