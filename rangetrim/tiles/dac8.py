from dataclasses import dataclass

import klayout.db as db

from ..draw import layer, ports, rect
from ..primitives.base import Assembly
from ..route import PITCH, Channel, End, cut, edge_terminals
from ..tech import DBU, RuleError, nm
from ..model import OFFSET_BITS, RATIO_BITS
from .control import INPUTS

# risers of the supplies beside the middle row, and the pins left of them
MARGIN = 3.0
RISERS = {"VDD": 1.3, "VSS": 2.0}
BLOCK_GAP = 2.0
# a row's MIM plates need capm.11 to the channel's met3
ROW_GAP = 1.4
# C1 rises beside the capacitor pair, clear of its plates by capm.11
RISER_GAP = 1.6
LEAD = 0.6
SHIFTS = 40
PORTS = ["VDD", "VSS", "VREFL", "VREFH", "IBIAS", "CLK", "DIN", "SYNC", "CONV"] + \
        [f"RTRIM{k}" for k in range(RATIO_BITS)] + [f"OTRIM{k}" for k in range(OFFSET_BITS + 1)] + ["OUT"]
ANALOG_PINS = ["VREFL", "VREFH", "IBIAS", "OUT", "VDD", "VSS"]


@dataclass(frozen=True)
class Dac8(Assembly):
    """The tile: capacitor pair, DAC switches, ratio and offset trims, buffer and control."""

    caps: object
    switches: object
    ratio: object
    offset: object
    buffer: object
    control: object
    cell: str = "rt_dac8"

    def check(self):
        for field, nets in (("caps", {"C1", "C2", "VSS"}), ("buffer", {"INP", "INN", "OUT", "IBIAS"})):
            if not nets <= set(getattr(self, field).ports()):
                raise RuleError(f"Dac8: {field} must have ports {', '.join(sorted(nets))}")

    @property
    def name(self):
        return self.cell

    def ports(self):
        return list(PORTS)

    def blocks(self):
        """(tag, block, {block port: tile net}) of every block."""
        found = [("K", self.caps, {"C1": "C1", "C2": "C2", "VSS": "VSS"}),
                 ("S", self.switches, {port: port for port in self.switches.ports()})]
        for tag, array, stem in (("R", self.ratio, "R"), ("O", self.offset, "O")):
            mapping = {}
            for port in array.ports():
                if port.startswith("ENB"):
                    mapping[port] = f"{stem}ENB{port[3:]}"
                elif port.startswith("EN"):
                    mapping[port] = f"{stem}EN{port[2:]}"
                else:
                    mapping[port] = port
            found.append((tag, array, mapping))
        found.append(("B", self.buffer, {"VDD": "VDD", "VSS": "VSS", "IBIAS": "IBIAS", "INP": "BI", "INN": "OUT",
                                         "OUT": "OUT"}))
        found.append(("L", self.control, {port: port for port in self.control.ports()}))
        return found

    # layout

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        blocks = {tag: (block, mapping, block.draw(layout)) for tag, block, mapping in self.blocks()}

        def size(tag):
            box = blocks[tag][2].bbox()
            return round(box.width() * DBU, 3), round(box.height() * DBU, 3)

        # bottom row: the pair turned upside down, so that C2 leaves at the top, then the buffer
        caps_w, caps_h = size("K")
        buffer_w, buffer_h = size("B")
        caps_x = MARGIN
        riser_x = round(caps_x + caps_w + RISER_GAP, 3)
        buffer_x = round(riser_x + 0.4 + BLOCK_GAP + LEAD + 4 * PITCH, 3)
        bottom_top = max(caps_h, buffer_h)
        places = {"K": (caps_x, caps_h, True), "B": (buffer_x, round(bottom_top - buffer_h, 3), False)}

        # middle row of switch bank and trims between the channels
        x = MARGIN
        middle = []
        for tag in ("S", "R", "O"):
            middle.append((tag, x))
            x = round(x + size(tag)[0] + BLOCK_GAP, 3)
        middle_h = max(size(tag)[1] for tag in ("S", "R", "O"))

        below = Channel("channel B", pins=ANALOG_PINS, left=0.0)
        leads = self._bottom_ends(below, blocks, places, riser_x)
        for tag, x in middle:
            for end in self._edge_ends(blocks[tag], x, 0.0, "bottom", "above"):
                below.add(end)
        for net, x in RISERS.items():
            below.add(End(net, "met3", (x, 0.0, x + 0.4, middle_h), "above", 0.0))
        below.plan()
        low = round(bottom_top + ROW_GAP, 3)
        middle_y = round(low + below.height() + ROW_GAP, 3)
        for end in below.ends:
            if end.side == "above":
                end.shifted(middle_y)
        below.draw(cell, low)

        # the control block is moved along in grid steps until its ports and the middle row's share columns well
        for step in range(SHIFTS):
            control_x = round(MARGIN + step * 0.1, 3)
            above = Channel("channel A", pins=INPUTS, left=0.0)
            for tag, x in middle:
                for end in self._edge_ends(blocks[tag], x, middle_y, "top", "below"):
                    above.add(end)
            for net, x in RISERS.items():
                above.add(End(net, "met3", (x, middle_y, x + 0.4, round(middle_y + middle_h, 3)), "below",
                              round(middle_y + middle_h, 3)))
            control_ends = self._edge_ends(blocks["L"], control_x, 0.0, "bottom", "above")
            for end in control_ends:
                above.add(end)
            try:
                above.plan()
                break
            except RuleError as error:
                failure = error
        else:
            raise RuleError(f"Dac8: channel A found no plan in {SHIFTS} places of the control block: {failure}")
        high = round(middle_y + middle_h + ROW_GAP, 3)
        control_y = round(high + above.height() + ROW_GAP, 3)
        for end in control_ends:
            end.shifted(control_y)
        above.draw(cell, high)

        for tag, (block, mapping, sub) in blocks.items():
            if tag in places:
                x, y, flipped = places[tag]
                trans = db.Trans(db.Trans.M0, nm(x), nm(y)) if flipped else db.Trans(nm(x), nm(y))
            elif tag == "L":
                trans = db.Trans(nm(control_x), nm(control_y))
            else:
                trans = db.Trans(nm(dict(middle)[tag]), nm(middle_y))
            cell.insert(db.CellInstArray(sub.cell_index(), trans))
        self._c1_riser(cell, blocks, places, riser_x)
        for lead in leads:
            rect(cell, "met4", *lead)
        return cell

    def _edge_ends(self, block, x, y, edge, side):
        """Ends on a block's met3 edge terminals, renamed to the tile's nets and placed at (x, y)."""
        _, mapping, sub = block
        height = round(sub.bbox().height() * DBU, 3)
        found = []
        for net, where, (x0, y0, x1, y1) in edge_terminals(sub):
            if where != edge:
                continue
            found.append(End(mapping.get(net, net), "met3", (round(x0 + x, 3), round(y0 + y, 3), round(x1 + x, 3),
                                                             round(y1 + y, 3)), side,
                             round(y + (0.0 if edge == "bottom" else height), 3)))
        return found

    def _bottom_ends(self, channel, blocks, places, riser_x):
        """C2's bar and VSS of the pair, C1 by its riser, and the buffer's pins and rails."""
        _, _, caps = blocks["K"]
        caps_x, caps_top, _ = places["K"]
        pins = ports(caps)
        (_, bar), = [shape for shape in pins["C2"] if shape[0] == "met4"]
        flip = lambda box: (round(caps_x + box.left * DBU, 3), round(caps_top - box.top * DBU, 3),
                            round(caps_x + box.right * DBU, 3), round(caps_top - box.bottom * DBU, 3))
        channel.add(End("C2", "met4", flip(bar), "below", caps_top))
        (_, plate), = [shape for shape in pins["VSS"] if shape[0] == "met3"]
        channel.add(End("VSS", "met3", flip(plate), "below", caps_top))
        channel.add(End("C1", "met3", (riser_x, 0.0, round(riser_x + 0.4, 3), caps_top), "below", caps_top))

        _, mapping, buffer = blocks["B"]
        buffer_x, buffer_y, _ = places["B"]
        top = round(buffer_y + buffer.bbox().height() * DBU, 3)
        metal3 = db.Region(buffer.begin_shapes_rec(layer(buffer.layout(), "met3"))).moved(nm(buffer_x), nm(buffer_y))
        found = [(metal, port, (round(buffer_x + shape.left * DBU, 3), round(buffer_y + shape.bottom * DBU, 3),
                                round(buffer_x + shape.right * DBU, 3), round(buffer_y + shape.top * DBU, 3)))
                 for port, shapes in ports(buffer).items() for metal, shape in shapes]
        # the buses of the buffer's pins are led out to the left in steps, one column each, clear of its drops
        steps = sorted((box[1], port, box) for metal, port, box in found if metal == "met4")
        leads = []
        for k, (_, port, (x0, y0, x1, y1)) in enumerate(steps):
            start = round(buffer_x - LEAD - k * PITCH - 0.4, 3)
            leads.append((start, y0, x1, y1))
            channel.add(End(mapping[port], "met4", (start, y0, round(start + 0.4, 3), y1), "below", top))
        for metal, port, box in found:
            if metal == "met1":
                channel.add(End(mapping[port], "met1", box, "below", top, blocked=metal3, pad=-1))
        return leads

    def _c1_riser(self, cell, blocks, places, riser_x):
        _, _, caps = blocks["K"]
        caps_x, caps_top, _ = places["K"]
        (_, bar), = [shape for shape in ports(caps)["C1"] if shape[0] == "met4"]
        y0, y1 = round(caps_top - bar.top * DBU, 3), round(caps_top - bar.bottom * DBU, 3)
        rect(cell, "met4", round(caps_x + bar.right * DBU - 0.5, 3), y0, round(riser_x + 0.4, 3), y1)
        cut(cell, "via3", round(riser_x + 0.2, 3), round((y0 + y1) / 2, 3))
