from dataclasses import dataclass

import klayout.db as db

from ..draw import cuts, pin, rect
from ..tech import DEVICES, RuleError, at_least, count, rule, up
from .base import Primitive

VIA_SPACE = 0.6
INSET = 0.3
MARGIN = 1.0
LANDING = 0.4
EXIT = 1.0
BAR = 1.0
# met4 held back from the facing edges of the units, to keep the side coupling of the two nodes small
SHY = 1.0


@dataclass(frozen=True)
class MimPair(Primitive):
    """Two capacitors of cap_mim_m3_1 units in columns C1 C2 C2 C1, inside a ring of dummy units on VSS.

    C2's units may be drawn smaller (unit2), centred in the same slots, so that its node can carry trim arrays.
    """

    unit: float = 11.03
    unit2: float = None
    rows: int = 4
    cols: int = 4
    gap: float = 1.2
    cell: str = "rt_mim_pair"

    def __post_init__(self):
        if self.unit2 is None:
            object.__setattr__(self, "unit2", self.unit)
        super().__post_init__()

    def check(self):
        owner = "MimPair"
        at_least(owner, "unit", self.unit, "capm.1")
        at_least(owner, "gap", self.gap, "capm.2a")
        count(owner, "rows", self.rows)
        count(owner, "cols", self.cols)
        if self.unit2 != self.unit:
            at_least(owner, "unit2", self.unit2, "capm.1")
            if self.unit2 > self.unit or round((self.unit - self.unit2) / 2 / 0.005, 6) % 1:
                raise RuleError(f"MimPair: unit2 = {self.unit2} um must be at most unit and differ from it by an "
                                f"even number of grid steps")
            if self.unit2 - 2 * SHY - 2 * INSET < rule("via3.1") - 1e-9:
                raise RuleError(f"MimPair: unit2 = {self.unit2} um leaves no room for the top-plate vias")
        if self.cols % 4:
            raise RuleError(f"MimPair: cols = {self.cols} must be a multiple of 4 for a common centroid")
        beside_exit = EXIT + 2 * rule("m4.5ab") + 2 * (2 * INSET + rule("via3.1"))
        under_strip = 2 * SHY + 2 * INSET + rule("via3.1")
        least = up(max(beside_exit, under_strip))
        if self.unit < least - 1e-9:
            raise RuleError(f"MimPair: unit = {self.unit} um leaves no room for the top-plate vias beside "
                            f"the exit wire, which need {least:g} um")

    @property
    def name(self):
        return self.cell

    def ports(self):
        return ["C1", "C2", "VSS"]

    def pattern(self):
        """Net of each active column: C1 C2 ... mirrored, so that both centroids meet in the middle."""
        half = ["C1" if j % 2 == 0 else "C2" for j in range(self.cols // 2)]
        return half + half[::-1]

    def side(self, net):
        return self.unit2 if net == "C2" else self.unit

    def units(self):
        """(row, col, net) over the whole grid, the dummy ring included, rows and cols from -1."""
        nets = self.pattern()
        for r in range(-1, self.rows + 1):
            for c in range(-1, self.cols + 1):
                inside = 0 <= r < self.rows and 0 <= c < self.cols
                yield r, c, nets[c] if inside else "VSS"

    def devices(self, prefix, nets):
        model = DEVICES["mim"]
        lines = []
        for r, c, net in self.units():
            tag = "D" if net == "VSS" else net
            lines.append(f"X{prefix}{tag}_{r + 1}_{c + 1} {nets[net]} {nets['VSS']} {model} w={self.side(net):g} l={self.side(net):g}")
        return lines

    def capacitance(self, ca=2e-15, dw=0.15, net="C1"):
        """Capacitance of one node in F, from the kit's area formula with ca in F/um2 and dw in um."""
        side = self.side(net) + dw
        return self.rows * self.cols // 2 * ca * side * side

    def origin(self, r, c):
        pitch = self.unit + self.gap
        return round(MARGIN + (c + 1) * pitch, 3), round(MARGIN + (r + 1) * pitch, 3)

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        u, pitch = self.unit, self.unit + self.gap
        width = round(2 * MARGIN + (self.cols + 2) * pitch - self.gap, 3)
        height = round(2 * MARGIN + (self.rows + 2) * pitch - self.gap, 3)
        bottom_plate = (0, 0, width, height)
        rect(cell, "met3", *bottom_plate)

        centres = {}
        for r, c, net in self.units():
            x, y = self.origin(r, c)
            inset, side = round((u - self.side(net)) / 2, 3), self.side(net)
            x, y = round(x + inset, 3), round(y + inset, 3)
            rect(cell, "capm", x, y, x + side, y + side)
            if net != "VSS":
                cuts(cell, "via3", x + SHY + INSET, y + INSET, x + side - SHY - INSET, y + side - INSET,
                     space=VIA_SPACE)
                centres.setdefault(net, set()).add(c)
            else:
                self._dummy(cell, r, c)

        # each active column is one met4 strip, led out through the dummy row
        low, high = -MARGIN, height + MARGIN
        for c, net in enumerate(self.pattern()):
            x, y = self.origin(0, c)
            inset = round((u - self.side(net)) / 2, 3)
            top = self.origin(self.rows - 1, c)[1] + u - inset
            rect(cell, "met4", x + inset + SHY, y + inset, x + u - inset - SHY, top)
            middle = round(x + u / 2, 3)
            if net == "C1":
                rect(cell, "met4", middle - EXIT / 2, top - 0.5, middle + EXIT / 2, high)
            else:
                rect(cell, "met4", middle - EXIT / 2, low, middle + EXIT / 2, y + 0.5)
        # both bars span every column, so that the two nodes see the same wiring
        first = round(self.origin(0, 0)[0] + u / 2 - EXIT / 2, 3)
        last = round(self.origin(0, self.cols - 1)[0] + u / 2 + EXIT / 2, 3)
        for net, y in (("C1", high), ("C2", low - BAR)):
            pin(cell, "met4", net, first, y, last, y + BAR)
        pin(cell, "met3", "VSS", 0, 0, MARGIN - 0.3, height)

        bbox = cell.bbox()
        cell.transform(db.Trans(-bbox.left, -bbox.bottom))
        return cell

    def _dummy(self, cell, r, c):
        """Top plate tied to the bottom plate through met4 and via3 beyond the unit's outer edge."""
        u = self.unit
        x, y = self.origin(r, c)
        reach = LANDING + rule("via3.1") + rule("m4.3")
        if r in (-1, self.rows):
            pieces = [(x, x + u)]
            if 0 <= c < self.cols:
                middle = x + u / 2
                clear = EXIT / 2 + rule("m4.5ab")
                pieces = [(x, round(middle - clear, 3)), (round(middle + clear, 3), x + u)]
            if r == -1:
                y0, y1, land = y - reach, y + u - SHY, y - LANDING - rule("via3.1")
            else:
                y0, y1, land = y + SHY, y + u + reach, y + u + LANDING
            for a, b in pieces:
                rect(cell, "met4", a, round(y0, 3), b, round(y1, 3))
                cuts(cell, "via3", a + INSET, max(y0, y) + INSET, b - INSET, min(y1, y + u) - INSET, space=VIA_SPACE)
                cuts(cell, "via3", a + INSET, round(land, 3), b - INSET, round(land + rule("via3.1"), 3), space=VIA_SPACE)
        else:
            if c == -1:
                x0, x1, land = x - reach, x + u - SHY, x - LANDING - rule("via3.1")
            else:
                x0, x1, land = x + SHY, x + u + reach, x + u + LANDING
            rect(cell, "met4", round(x0, 3), y, round(x1, 3), y + u)
            cuts(cell, "via3", max(x0, x) + INSET, y + INSET, min(x1, x + u) - INSET, y + u - INSET, space=VIA_SPACE)
            cuts(cell, "via3", round(land, 3), y + INSET, round(land + rule("via3.1"), 3), y + u - INSET, space=VIA_SPACE)
