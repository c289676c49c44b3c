from dataclasses import dataclass

from ..draw import grid_down, rect
from ..tech import RuleError, at_least, count, rule, up
from .mirror import Row, Tracked, gate_length, ring_around
from .mos import GATE_CONTACT, Mos
from .tracks import PITCH, TRACK, TRACK_GAP

# the DP, CS and DN tracks run over the diffusion, a track gap clear of the gate tracks on either side
LEAST_W = up(2 * (PITCH + TRACK + TRACK_GAP - GATE_CONTACT - rule("licon.1") / 2))


@dataclass(frozen=True)
class InputPair(Tracked):
    """PMOS differential pair with its drain columns in the pattern A B B A A B B A ..., in its own n-well on CS.

    Each side has fingers fingers, two to a drain column, and one dummy finger at each end has gate, drain and
    source on CS. The gate bars of A (INP) and B (INN) lie above and below the row, each under its met2 track.
    The DP, CS and DN tracks run over the diffusion, CS at its middle and DP and DN 0.7 um above and below;
    the CS track reaches over the ring's sides, where it is tied down to the ring.
    """

    w: float
    l: float
    fingers: int
    cell: str = "rt_input_pair"

    def check(self):
        owner = "InputPair"
        at_least(owner, "w", self.w, "difftap.2")
        if self.w < LEAST_W - 1e-9:
            raise RuleError(f"{owner}: w = {self.w:g} um leaves no room for the DP, CS and DN tracks over the "
                            f"diffusion, which need {LEAST_W:g} um")
        gate_length(owner, self.l)
        count(owner, "fingers", self.fingers)
        if self.fingers % 2:
            raise RuleError(f"{owner}: fingers = {self.fingers} must be even, two to a drain column")

    @property
    def name(self):
        return self.cell

    def ports(self):
        return ["INP", "INN", "DP", "DN", "CS"]

    def pattern(self):
        """Drain net of each drain column, A B B A repeated; the centroids meet when fingers is a multiple of 4."""
        return ["DP" if k % 4 in (0, 3) else "DN" for k in range(self.fingers)]

    def row(self):
        columns, gates, sides = ["CS", "CS"], ["CS"], [1]
        for net in self.pattern():
            columns += [net, "CS"]
            gate, side = ("INP", 1) if net == "DP" else ("INN", -1)
            gates += [gate, gate]
            sides += [side, side]
        columns.append("CS")
        gates.append("CS")
        sides.append(1)
        mos = Mos("pfet", self.w, self.l, len(gates))
        return Row(mos, tuple(columns), tuple(gates), tuple(sides), "CS")

    def devices(self, prefix, nets):
        return self.row().devices(prefix, nets)

    def _plan(self):
        row = self.row()
        length = row.mos.length()
        centre = grid_down(self.w / 2)
        tracks = {"INP": row.gate_track(1), "INN": row.gate_track(-1)}
        for net, y in (("DP", centre + PITCH), ("CS", centre), ("DN", centre - PITCH)):
            tracks[net] = (0.0, round(y - TRACK / 2, 3), length, round(y + TRACK / 2, 3))
        ring, origin = ring_around("n", [row.extent(), *tracks.values()], "CS")

        # CS runs on to the outer edges of the ring's met1 sides
        inset = round((ring.width - (rule("licon.1") + 2 * rule("li.5"))) / 2, 3)
        outer = ring.outer()
        _, y0, _, y1 = tracks["CS"]
        tracks["CS"] = (round(outer[0] + inset, 3), y0, round(outer[2] - inset, 3), y1)
        return row, tracks, ring, origin

    def _join(self, cell, row, strips, rails, centres):
        # CS track down onto the ring's sides
        half = rule("via.1a") / 2
        y = centres["CS"]
        for side in rails[2:]:
            x = round((side[0] + side[2]) / 2, 3)
            rect(cell, "via", x - half, y - half, x + half, y + half)
