from dataclasses import dataclass

import klayout.db as db

from ..draw import grid_down, new_layout, pin, rect
from ..primitives.base import Primitive
from ..primitives.gates import HALO, Latch
from ..primitives.logic import fitted
from ..primitives.ring import GuardRing
from ..primitives.tracks import PITCH
from ..route import DROP, Channel, End, edge_terminals
from ..model import OFFSET_BITS, RATIO_BITS
from ..tech import DBU, RuleError, nm, rule

INPUTS = (["CLK", "DIN", "SYNC", "CONV"] + [f"RTRIM{k}" for k in range(RATIO_BITS)]
          + [f"OTRIM{k}" for k in range(OFFSET_BITS + 1)])
SWITCHES = ["SH", "SL", "SS", "SR", "SP", "SD"]
OUTPUTS = ([f"{name}{suffix}" for name in SWITCHES for suffix in ("E", "B")]
           + [f"{stem}{k}" for stem in ("REN", "RENB") for k in range(RATIO_BITS)]
           + [f"{stem}{k}" for stem in ("OEN", "OENB") for k in range(OFFSET_BITS)])
# ring to row: room for the psdm of the PMOS at the ends and for the n-well above
ROW_END = 0.6
TOP_GAP = 0.3
# from the last gate to the first rail column
SPARE_START = 0.3


@dataclass(frozen=True)
class Control(Primitive):
    """Gated non-overlap clocks, input latches, switch gating and trim drivers, from the library's own gates.

    inverter and slow have ports A Y, nand A B Y, each with VDD and VSS; slow is the inverter of the
    non-overlap delay and of the park and read waits. Every latch is four of the nand gates.
    """

    inverter: object
    slow: object
    nand: object
    cell: str = "rt_control"

    def check(self):
        wanted = {"inverter": ["A", "Y"], "slow": ["A", "Y"], "nand": ["A", "B", "Y"]}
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
        inv, slow, nand = self.inverter, self.slow, self.nand
        latch = Latch(nand)
        found = []

        def add(tag, gate, *nets):
            found.append((tag, gate, dict(zip(gate.ports()[:-2], nets))))

        # inputs held through P1, the share gated in P2
        found += latch.gates("LD", "DIN", "P2", "DINL", "DINLB")
        found += latch.gates("LY", "SYNC", "P2", "SYNCL", "SYNCLB")
        found += latch.gates("LC", "CONV", "P2", "CONVL", "CONVLB")
        add("SSN", nand, "P2", "CONVS", "SSB")
        add("SSI", inv, "SSB", "SSE")

        # non-overlapping phases: P2 while the gated clock is low, P1 while it is high
        add("C2Q", inv, "P2B", "P2")
        add("C2P", inv, "N2A", "P2B")
        add("C2S", slow, "N2", "N2A")
        add("C2N", nand, "GCLKB", "P1B", "N2")

        # the clock runs while CONVL or CONVS is set. RUN rises only while CLK is low, because CONVL follows CONV
        # in P2, and falls once, when the P1 of clock N + 1 has set HOLD, so the gated clock never glitches; that
        # P1 ends after the latch has turned, and the offset step and the SD hand-over run on without the clock
        add("RUN", nand, "CONVLB", "HOLD", "RUN")
        add("GN", nand, "CLK", "RUN", "GCLKB")
        add("GI", inv, "GCLKB", "GCLK")
        add("C1N", nand, "GCLK", "P2B", "N1")
        add("C1S", slow, "N1", "N1A")
        add("C1P", inv, "N1A", "P1B")
        add("C1Q", inv, "P1B", "P1")

        # the SS enable held through P2, then the charge and reset gating in P1
        found += latch.gates("LS", "CONVL", "P1", "CONVS", "HOLD")
        for name, enable in (("SR", "SYNCL"), ("SH", "HIGH"), ("SL", "LOW")):
            add(f"{name}N", nand, "P1", enable, f"{name}B")
            add(f"{name}I", inv, f"{name}B", f"{name}E")
        add("GHI", inv, "HIGHB", "HIGH")
        add("GH", nand, "DINL", "CONVL", "HIGHB")
        add("GL", nand, "DINLB", "CONVL", "LOWB")
        add("GLI", inv, "LOWB", "LOW")

        # park and read, break before make; each waits for the other's open state through two slow inverters
        for name, enable, other in (("SP", "CONVS", "SD"), ("SD", "HOLD", "SP")):
            add(f"{name}N", nand, enable, f"{other}F", f"{name}N")
            add(f"{name}I", inv, f"{name}N", f"{name}E")
            add(f"{name}J", inv, f"{name}E", f"{name}B")
            add(f"{name}S", slow, f"{name}B", f"{name}A")
            add(f"{name}T", slow, f"{name}A", f"{name}F")

        # ratio trim, static
        for k in range(RATIO_BITS):
            add(f"R{k}I", inv, f"RTRIM{k}", f"RENB{k}")
            add(f"R{k}J", inv, f"RENB{k}", f"REN{k}")

        # offset plates: bit k rests on the sign's plate and moves while HOLD if OTRIMk is set
        sign = f"OTRIM{OFFSET_BITS}"
        add("OXA", nand, sign, "HOLD", "OXA")
        add("OXB", nand, sign, "OXA", "OXB")
        add("OXC", nand, "HOLD", "OXA", "OXC")
        add("OXD", nand, "OXB", "OXC", "MOVE")
        for k in range(OFFSET_BITS):
            add(f"O{k}I", inv, f"OTRIM{k}", f"OTRIMB{k}")
            add(f"O{k}A", nand, f"OTRIM{k}", "MOVE", f"OSET{k}")
            add(f"O{k}B", nand, f"OTRIMB{k}", sign, f"OKEEP{k}")
            add(f"O{k}C", nand, f"OSET{k}", f"OKEEP{k}", f"OEN{k}")
            add(f"O{k}D", inv, f"OEN{k}", f"OENB{k}")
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
        heights = {gate.size()[1] for _, gate, _ in gates}
        if len(heights) != 1:
            raise RuleError(f"Control: the gates differ in height ({', '.join(map(str, sorted(heights)))} um)")
        height = heights.pop()
        rails = gates[0][1].rails()

        # one row with its channel drawn over it, so that the drops stay short; every terminal has its own column,
        # so drops never compete, and the gates hold nothing above met2
        band = GuardRing("p", (0.0, 0.0, 1.0, 1.0)).width
        base = round(band - HALO, 3)
        rise = fitted(round(height - HALO + TOP_GAP, 3))
        reach = round(base + HALO + rise + band, 3)
        left = round(band + ROW_END, 3)
        channel = Channel(self.name, left=left)
        spots, own = [], {}
        x = left
        for _, gate, mapping in gates:
            spots.append((subcells[gate.name], x))
            width = gate.size()[0]
            used = sorted((port for port in gate.tracks() if mapping[port] in wanted), key=gate.slots().get)
            offset = grid_down((width - (len(used) - 1) * PITCH - DROP) / 2)
            for index, port in enumerate(used):
                _, y0, _, y1 = gate.tracks()[port]
                spot = round(x + offset + index * PITCH, 3)
                box = (spot, round(y0 + base, 3), round(spot + DROP, 3), round(y1 + base, 3))
                channel.add(End(mapping[port], "met2", box, "below", reach))
                own.setdefault(mapping[port], spot)
            x = round(x + width, 3)
        stop = x

        # the rails rise in spare columns past the last gate
        for index, (net, (_, y0, _, y1)) in enumerate(sorted(rails.items())):
            spot = round(stop + SPARE_START + index * PITCH, 3)
            channel.add(End(net, "met1", (spot, round(y0 + base, 3), round(spot + DROP, 3), round(y1 + base, 3)),
                            "below", reach, pad=1 if net == "VDD" else -1))
            own[net] = spot
        right = round(stop + SPARE_START + 2 * PITCH, 3)
        channel.right = right

        # each port leaves down the column of its own terminal
        floor = 0.0
        for net in sorted(wanted & set(INPUTS + OUTPUTS)) + ["VDD", "VSS"]:
            channel.add(End(net, "met3", (own[net], floor, round(own[net] + DROP, 3), round(floor + DROP, 3)),
                            "below", floor))
        channel.plan()
        channel.draw(cell, round(base + HALO, 3))

        # the gates, in a p-tap ring whose lower side merges with their taps
        for sub, x in spots:
            cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(nm(x), nm(base))))
        for net, (_, y0, _, y1) in rails.items():
            rect(cell, "met1", stop, round(y0 + base, 3), right, round(y1 + base, 3))
        bottom = round(base + HALO, 3)
        ring = GuardRing("p", (round(left - ROW_END, 3), bottom,
                               round(left - ROW_END + fitted(round(right - left + 2 * ROW_END, 3)), 3),
                               round(bottom + rise, 3)))
        sides = ring.draw_into(cell)
        seam = rule("li.3")
        for name in ("li1", "met1"):
            rect(cell, name, left, round(bottom - seam, 3), right, round(bottom + seam, 3))
        pin(cell, "met1", "VSS", *sides[0])

        # the ports end on the cell's lower edge, below the ring's implant
        edge = round(cell.bbox().bottom * DBU, 3)
        for end in channel.ends:
            if end.layer == "met3":
                rect(cell, "met3", end.spot, edge, round(end.spot + DROP, 3), floor + DROP)
                pin(cell, "met3", end.net, end.spot, edge, round(end.spot + DROP, 3), round(edge + DROP, 3))
        bbox = cell.bbox()
        cell.transform(db.Trans(-bbox.left, -bbox.bottom))
        return cell

    def terminals(self):
        layout = new_layout()
        return edge_terminals(self.draw(layout))
