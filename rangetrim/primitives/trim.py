import math
import re
from dataclasses import dataclass

from ..draw import pin
from ..spice import models
from ..tech import DEVICES, GRID, RuleError, at_least, count, number, rule, up
from .base import Primitive
from .bank import PITCH, SPACE, TAIL, WIRE, Channel, Sketch, SwitchBank, bank, check_cell, distance, outline, size, snap
from .logic import EDGE, LICON, Chain, Logic, fitted
from .mos import GATE_CONTACT
from .ring import GuardRing
from .switch import Switch
from .tracks import MARGIN, TRACK
from .tracks import PITCH as SLOT

# met3 landing of a top-plate riser, long enough for m3.6
PAD = 0.7
CAP_VIA = rule("capm.4")
PATCH = round(rule("capm.4") - rule("m4.3"), 3)
# met4 of the top plates is kept this far off the bottom plates' met3
PLATE_GAP = 0.3
UNRELATED = rule("capm.11")
C2_BAR = 0.6
KINDS = ("ratio", "offset")
# between two ratio switches, whose ring implants reach their edges
CELL_GAP = rule("psd.1")

# the calibration's ceiling on one step of the ratio trim, 0.25 % of C2
STEP_LIMIT = 0.0025 * 2e-12
# counts of the ratio array: binary, so that every code step is one unit (units of 1, 2, 4, 9 and 18 made the
# steps at codes 8, 16 and 24 two units high, 0.33 LSB of carry at tt)
RATIO_UNITS = (1, 2, 4, 8, 16)

# tt values of the kit's rescap files and m3_dw, for cap_mim_m3_1
CA = 2.0e-15
CP = 0.19e-15
DW = -0.025


def mim_capacitance(w, l, ca=CA, cp=CP, dw=DW):
    """F of one cap_mim_m3_1 of w by l um: ca in F/um2 over the area and cp in F/um along the perimeter, each side
    grown by dw in um."""
    wc, lc = w + dw, l + dw
    return ca * wc * lc + 2 * cp * (wc + lc)


def side_for(capacitance, ca=CA, cp=CP, dw=DW):
    """Side in um, on the grid, of the square cap_mim_m3_1 nearest to capacitance in F."""
    grown = (-4 * cp + math.sqrt(16 * cp * cp + 4 * ca * capacitance)) / (2 * ca)
    return snap(grown - dw)


def _kit_number(text, name, path):
    """A parameter of the kit's decks in SI units."""
    found = re.search(rf"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)(u?)", text, re.M)
    if found is None:
        raise RuleError(f"{path} gives no {name}")
    return float(found[1]) * (1e-6 if found[2] else 1.0)


def kit_values(res="nom", cap="nom"):
    """ca, cp and dw of cap_mim_m3_1 at a passive corner (res, cap as the corners name them), for mim_capacitance."""
    folder = models().parent
    pair = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    files = {"area": folder / "rescap" / f"{pair}__lin.spice", "tolerance": folder / "rescap" / f"{pair}.spice",
             "width": folder / "continuous" / "models_resistors.spice"}
    for path in files.values():
        if not path.is_file():
            raise RuleError(f"the kit has no passive corner res={res!r}, cap={cap!r}: {path} is missing")
    area = files["area"].read_text()
    tolerance = _kit_number(files["tolerance"].read_text(), "tol_m3", files["tolerance"])
    width = _kit_number(files["width"].read_text(), "m3_dw", files["width"])
    return {"ca": _kit_number(area, "camimc", files["area"]), "cp": _kit_number(area, "cpmimc", files["area"]),
            "dw": round((width + tolerance) * 1e6, 6)}


def _numbers(owner, field, values, length=None):
    if not isinstance(values, (tuple, list)) or (length is not None and len(values) != length):
        size = "" if length is None else f"{length} "
        raise RuleError(f"{owner}: {field} must be a list of {size}numbers, not {values!r}")
    return [number(owner, f"{field}[{k}]", value) for k, value in enumerate(values)]


def trim_levels(counts, unit, fixed, couplings):
    """C2 above its code-0 value, in F, at every code of a ratio array.

    Bit k adds counts[k] * unit + fixed[k] while it is set, and couplings[k] is the capacitance between the nodes
    of bits k and k + 1, which reaches C2 while exactly one of the two is set.
    """
    owner = "trim_levels"
    if not isinstance(counts, (tuple, list)) or not counts:
        raise RuleError(f"{owner}: counts must be a list of unit counts, not {counts!r}")
    for k, n in enumerate(counts):
        count(owner, f"counts[{k}]", n)
    bits = len(counts)
    unit = number(owner, "unit", unit)
    fixed = _numbers(owner, "fixed", fixed, bits)
    couplings = _numbers(owner, "couplings", couplings, bits - 1)
    levels = []
    for code in range(2 ** bits):
        on = [code >> k & 1 for k in range(bits)]
        own = sum((n * unit + part) * bit for n, part, bit in zip(counts, fixed, on))
        levels.append(own + sum(value * (on[k] ^ on[k + 1]) for k, value in enumerate(couplings)))
    return levels


def trim_model(levels, counts):
    """(unit, fixed, couplings) of trim_levels, in F, from the C2 levels of an array at every code.

    The couplings come from the codes with two neighbouring bits set, and the unit is the least-squares slope of
    each bit's own part over its count.
    """
    owner = "trim_model"
    if not isinstance(counts, (tuple, list)) or len(counts) < 2:
        raise RuleError(f"{owner}: counts must be a list of two or more unit counts, not {counts!r}")
    for k, n in enumerate(counts):
        count(owner, f"counts[{k}]", n)
    if len(set(counts)) == 1:
        raise RuleError(f"{owner}: counts {counts!r} are all equal, so they give no slope")
    bits = len(counts)
    levels = _numbers(owner, "levels", levels, 2 ** bits)
    weights = [levels[1 << k] - levels[0] for k in range(bits)]
    couplings = [(weights[k] + weights[k + 1] - levels[3 << k] + levels[0]) / 2 for k in range(bits - 1)]
    own = [weights[k] - sum(couplings[j] for j in (k - 1, k) if 0 <= j < bits - 1) for k in range(bits)]
    mean_count, mean_own = sum(counts) / bits, sum(own) / bits
    unit = (sum((n - mean_count) * (part - mean_own) for n, part in zip(counts, own))
            / sum((n - mean_count) ** 2 for n in counts))
    return unit, [part - n * unit for n, part in zip(counts, own)], couplings


def choose_counts(unit, fixed, couplings, ceiling=STEP_LIMIT):
    """Unit counts a bit for the model of trim_levels, bit 0 with one unit.

    Each further bit takes the count whose steps, over the codes it completes, keep the most margin to 0 and to
    ceiling, compared from the tightest step up; of two equal candidates the smaller count wins.
    """
    owner = "choose_counts"
    unit = number(owner, "unit", unit)
    ceiling = number(owner, "ceiling", ceiling)
    if unit <= 0 or ceiling <= 0:
        raise RuleError(f"{owner}: unit and ceiling must be above 0, not {unit!r} and {ceiling!r}")
    fixed = _numbers(owner, "fixed", fixed)
    if not fixed:
        raise RuleError(f"{owner}: fixed must hold a number for every bit, not {fixed!r}")
    couplings = _numbers(owner, "couplings", couplings, len(fixed) - 1)
    slack = sum(abs(value) for value in couplings) + ceiling
    counts = [1]
    for k in range(1, len(fixed)):
        below = sum(n * unit + part for n, part in zip(counts, fixed))
        low = max(1, math.floor((below - fixed[k] - slack) / unit))
        high = max(low, math.ceil((below - fixed[k] + slack) / unit))
        best = None
        for n in range(low, high + 1):
            levels = trim_levels(counts + [n], unit, fixed[:k + 1], couplings[:k])
            # rounded to 1e-21 F, so that rounding noise cannot rank two candidates
            margins = sorted(round(min(b - a, ceiling - b + a), 21) for a, b in zip(levels, levels[1:]))
            if best is None or margins > best[0]:
                best = (margins, n)
        counts.append(best[1])
    levels = trim_levels(counts, unit, fixed, couplings)
    for code, (a, b) in enumerate(zip(levels, levels[1:])):
        if not 0 < b - a < ceiling:
            raise RuleError(f"{owner}: no counts keep every step inside (0, {ceiling:g}) F: the best, {tuple(counts)}, "
                            f"steps by {b - a:.3g} F from code {code}")
    return tuple(counts)


@dataclass(frozen=True)
class RatioSwitch(Logic):
    """T to C2 while EN is high and to VSS while ENB is high: one NMOS diffusion in a p-tap ring on VSS.

    T sits between 0.25 and 0.41 V and the gates at 0 or 1.8 V, so the NMOS alone conducts. T leaves on a short
    met2 landing under the diffusion, where the array stacks its vias, and C2, EN and ENB on tracks above.
    """

    wn: float = 0.42
    l: float = 0.15
    cell: str = "rt_ratio_switch"

    @property
    def wp(self):
        return self.wn

    def ports(self):
        return ["T", "C2", "EN", "ENB", "VSS"]

    def chains(self):
        return (Chain("nfet", self.wn, self.l, ("VSS", "T", "C2"), ("ENB", "EN")),)

    def zones(self):
        return {"EN": (1, 0), "ENB": (1, 1), "C2": (1, 2), "T": (-1, 0)}

    def frame(self):
        top = round(self.wn + GATE_CONTACT, 3)
        bottom = round(-GATE_CONTACT - LICON, 3)
        slots = {1: [round(top + LICON / 2 + k * SLOT, 3) for k in range(3)], -1: [round(bottom + LICON / 2, 3)]}
        tracks = {net: slots[side][slot] for net, (side, slot) in self.zones().items()}
        low = round(slots[-1][0] - TRACK / 2 - EDGE, 3)
        high = round(slots[1][-1] + TRACK / 2 + EDGE, 3)
        return {"heads": {1: top, -1: bottom}, "tracks": tracks, "band": (low, round(low + fitted(high - low), 3))}

    def _plan(self):
        frame = self.frame()
        low, high = frame["band"]
        width = GuardRing("p", (0, 0, 1, 1)).width
        halo = rule("psd.5a")
        # the ring's implant on the cell's edges
        base = round(width + halo - low, 3)
        frame = {**frame, "heads": {side: round(base + y, 3) for side, y in frame["heads"].items()},
                 "tracks": {net: round(base + y, 3) for net, y in frame["tracks"].items()}}
        (chain,) = self.chains()
        inner = round(halo + width, 3)
        start = round(inner + MARGIN + halo, 3)
        span = fitted(start + chain.place(self.zones())[2] + halo + MARGIN - inner)
        ring = GuardRing("p", (inner, round(base + low, 3), round(inner + span, 3), round(base + high, 3)), net="VSS")
        return frame, [(chain, ring, (start, base))], round(ring.outer()[2] + halo, 3)

    def tracks(self):
        found = super().tracks()
        del found["T"]
        return found

    def landing(self):
        """Centre of T's via1 in the cell's coordinates."""
        frame, [(chain, _, (x, _))], _ = self._plan()
        centres = chain.place(self.zones())[0]
        return round(x + centres[chain.columns.index("T")], 3), frame["tracks"]["T"]

    def strap(self):
        """x of the middle of the ring's left side, where the array drops VSS to the plates."""
        _, [(_, ring, _)], _ = self._plan()
        return round(ring.outer()[0] + ring.width / 2, 3)

    def draw(self, layout):
        cell = super().draw(layout)
        x, y = self.landing()
        reach = rule("via.1a") / 2 + rule("m2.5")
        pin(cell, "met2", "T", x - reach, y - TRACK / 2, x + reach, y + TRACK / 2)
        return cell


@dataclass(frozen=True)
class TrimArray(Primitive):
    """cap_mim_m3_1 units in one row, units[k] of them on bit k, under a row of switches.

    ratio: bit k's top plates are node T<k> and their bottom plates VSS. A RatioSwitch ties T<k> to C2 while
    EN<k> is high and to VSS while ENB<k> is high. offset: every top plate is on C2 and bit k's bottom plates are
    node B<k>, which two Switch cells join to VREFH while EN<k> is high and to VREFL while it is low.
    """

    kind: str
    unit: float
    bits: int = 5
    units: tuple = None
    switch: Primitive = None
    cell: str = None

    def __post_init__(self):
        if self.cell is None and isinstance(self.kind, str):
            object.__setattr__(self, "cell", f"rt_{self.kind}_trim")
        if self.units is None:
            # binary by default; a bad bits is reported by check()
            whole = isinstance(self.bits, int) and not isinstance(self.bits, bool) and self.bits >= 1
            object.__setattr__(self, "units", tuple(2 ** k for k in range(self.bits)) if whole else ())
        if self.switch is None:
            object.__setattr__(self, "switch", RatioSwitch() if self.kind == "ratio" else
                               Switch(w=0.84, wp=0.84, cell="rt_trim_switch"))
        super().__post_init__()

    def check(self):
        owner = "TrimArray"
        if self.kind not in KINDS:
            raise RuleError(f"{owner}: kind must be 'ratio' or 'offset', not {self.kind!r}")
        at_least(owner, "unit", self.unit, "capm.1")
        count(owner, "bits", self.bits)
        if not isinstance(self.units, tuple) or len(self.units) != self.bits:
            raise RuleError(f"{owner}: units must be a tuple of {self.bits} unit counts, one a bit, not {self.units!r}")
        for k, n in enumerate(self.units):
            count(owner, f"units[{k}]", n)
        kind = RatioSwitch if self.kind == "ratio" else Switch
        if not isinstance(self.switch, kind):
            raise RuleError(f"{owner}: switch must be a {kind.__name__} for kind {self.kind!r}, not {self.switch!r}")
        check_cell(owner, self.cell, self.switch)

    @property
    def name(self):
        return self.cell

    def ports(self):
        controls = [f"EN{k}" for k in range(self.bits)] + [f"ENB{k}" for k in range(self.bits)]
        if self.kind == "ratio":
            return ["C2"] + controls + ["VSS"]
        return ["C2", "VREFL", "VREFH"] + controls + ["VDD", "VSS"]

    def inner(self, k):
        return f"T{k}" if self.kind == "ratio" else f"B{k}"

    def entries(self):
        """The offset array's two switches a bit, in the order they are placed: (tag, A, B, EN, ENB)."""
        found = []
        for k in range(self.bits):
            node, on, off = self.inner(k), f"EN{k}", f"ENB{k}"
            found += [(f"H{k}", "VREFH", node, on, off), (f"L{k}", "VREFL", node, off, on)]
        return tuple(found)

    def devices(self, prefix, nets):
        net = lambda name: nets.get(name, prefix + name)
        model, u = DEVICES["mim"], f"w={self.unit:g} l={self.unit:g}"
        lines = []
        if self.kind == "offset":
            lines += SwitchBank(self.switch, self.entries(), cell=self.cell).devices(prefix, nets)
        for k, n in enumerate(self.units):
            if self.kind == "ratio":
                ends = {"T": f"T{k}", "C2": "C2", "EN": f"EN{k}", "ENB": f"ENB{k}", "VSS": "VSS"}
                lines += self.switch.devices(f"{prefix}S{k}_", {port: net(name) for port, name in ends.items()})
                top, bottom = f"T{k}", "VSS"
            else:
                top, bottom = "C2", f"B{k}"
            lines += [f"X{prefix}U{k}_{i} {net(top)} {net(bottom)} {model} {u}" for i in range(n)]
        return lines

    def unit_capacitance(self, ca=CA, cp=CP, dw=DW):
        """F of one unit, from the kit's area and perimeter formula (ca in F/um2, cp in F/um, dw in um)."""
        return mim_capacitance(self.unit, self.unit, ca, cp, dw)

    def capacitance(self, code, ca=CA, cp=CP, dw=DW):
        """F of the units that code switches in; code 2**k alone gives bit k's capacitance."""
        count("TrimArray", "code", code, least=0)
        if code >= 2 ** self.bits:
            raise RuleError(f"TrimArray: code = {code} does not fit in {self.bits} bits")
        return sum(n for k, n in enumerate(self.units) if code >> k & 1) * self.unit_capacitance(ca, cp, dw)

    # layout

    def pitch(self, right):
        """Unit pitch that spreads the row under the bank up to right, never below the rules' own."""
        step = up(self.unit + rule("capm.2a"))
        if sum(self.units) == 1:
            return step
        while self.blocks(round(step + GRID, 3))[-1][2] <= right + 1e-9:
            step = round(step + GRID, 3)
        return step

    def between(self, step):
        """Room added between the last unit of a bit and the first of the next. The offset array's bits have
        bottom plates of their own, so a unit keeps capm.11 from the next bit's met3 plate, which reaches capm.3
        past its units; the units of one bit share their plate and keep capm.2a."""
        if self.kind == "ratio":
            return 0.0
        return max(0.0, up(UNRELATED + rule("capm.3") - (step - self.unit)))

    def blocks(self, step):
        """(bit, x of its first unit, x past its last unit) with bit 0 at the left."""
        found, x = [], 0.0
        for k, n in enumerate(self.units):
            found.append((k, round(x, 3), round(x + (n - 1) * step + self.unit, 3)))
            x = round(x + n * step + self.between(step), 3)
        return found

    def sketch(self):
        if "_sketch" not in self.__dict__:
            object.__setattr__(self, "_sketch", self._ratio() if self.kind == "ratio" else self._layout())
        return self.__dict__["_sketch"]

    def places(self):
        """Unit pitch and x of every ratio switch: the least pitch that puts each T riser over its own bit's bar
        with the switches CELL_GAP apart."""
        width, _ = size(self.switch)
        riser = self.switch.landing()[0]
        step = up(self.unit + rule("capm.2a"))
        while True:
            places, right = [], None
            for k, x0, x1 in self.blocks(step):
                low, high = x0 + PATCH + WIRE / 2, x1 - PATCH - WIRE / 2
                x = low - riser if right is None else max(low - riser, right + CELL_GAP)
                if x + riser > high + 1e-9:
                    break
                places.append(round(x, 3))
                right = x + width
            else:
                return step, places
            step = round(step + GRID, 3)

    def _ratio(self):
        switch, sketch = self.switch, Sketch()
        u, plate, half = self.unit, rule("capm.3"), WIRE / 2
        width, height = size(switch)
        riser, landing = switch.landing()
        tracks = switch.tracks()
        step, sketch.places = self.places()
        blocks = self.blocks(step)

        # switches at y = 0 over a met4 bar a bit, with the row low enough for capm.11 from T's met3
        bar = -WIRE
        top = round(min(bar - PLATE_GAP - plate, landing - PAD / 2 - UNRELATED), 3)
        row = round(top - u, 3)
        for (k, x0, x1), place in zip(blocks, sketch.places):
            for i in range(self.units[k]):
                x = round(x0 + i * step, 3)
                sketch.add("capm", x, row, x + u, top)
                sketch.cuts("via3", x + CAP_VIA, row + CAP_VIA, x + u - CAP_VIA, top - CAP_VIA)
                sketch.add("met4", x + PATCH, row + PATCH, x + u - PATCH, bar)
            sketch.add("met4", x0 + PATCH, bar, x1 - PATCH, 0.0)

            # T straight up from the bar to the via stack on the switch's landing
            x = round(place + riser, 3)
            sketch.add("met4", x - half, bar, x + half, landing + half)
            sketch.add("met3", x - half, landing - PAD / 2, x + half, landing + PAD / 2)
            sketch.cut("via2", x, landing)
            sketch.cut("via3", x, landing)

            # controls straight up to the top edge
            for net, offset in (("EN", -SLOT / 2), ("ENB", SLOT / 2)):
                x = snap(place + width / 2 + offset)
                y0, y1 = tracks[net][1], tracks[net][3]
                sketch.cut("via2", x, round((y0 + y1) / 2, 3))
                sketch.terminals.append((f"{net}{k}", "top", (x - half, y0, x + half, height)))

        # VSS from every ring down to one plate under the row
        rail = switch.rails()["VSS"]
        middle = round((rail[1] + rail[3]) / 2, 3)
        straps = [round(place + switch.strap(), 3) for place in sketch.places]
        left = min(blocks[0][1] - plate, straps[0] - half)
        right = round(blocks[-1][2] + plate, 3)
        edge = round(row - plate, 3)
        sketch.add("met3", left, edge, right, top + plate)
        for x in straps:
            sketch.add("met3", x - half, top + plate, x + half, middle + half)
            sketch.add("met2", x - half, middle - half, x + half, middle + half)
            sketch.cut("via", x, middle)
            sketch.cut("via2", x, middle)
        sketch.terminals.append(("VSS", "bottom", (right - WIRE, edge, right, edge + WIRE)))

        # C2 along the switches' tracks, then down past the row
        track = tracks["C2"]
        drop = up(max(blocks[-1][2] + UNRELATED, right + SPACE, sketch.places[-1] + width + SPACE) + half)
        sketch.add("met2", sketch.places[0] + track[0], track[1], drop + half, track[3])
        sketch.cut("via2", drop, round((track[1] + track[3]) / 2, 3))
        sketch.terminals.append(("C2", "bottom", (drop - half, edge, drop + half, track[3])))

        x0, y0, _, _ = sketch.extent(switch)
        sketch.moved(-x0, -y0)
        return sketch

    def _layout(self):
        """The offset array: a SwitchBank's row with channels of met2 rails above and below."""
        sketch = Sketch()
        entries = self.entries()
        below, below_start, above, above_start = bank(sketch, self.switch, entries)
        shape = outline(self.switch)
        right = sketch.places[-1] + shape.width

        top = Channel("top", above_start, above)
        top.pack(list(dict.fromkeys(net for net, _, _ in above)))
        top.ends = {net: None for net, _, _ in above}
        top.draw(sketch, round(top.outer + TAIL, 3))

        # terminals of the bank's nets run down past the row of units, clear of it by capm.11
        inner = [self.inner(k) for k in range(self.bits)]
        outside = list(dict.fromkeys(net for net, _, _ in below if net not in inner))
        step = self.pitch(right - UNRELATED - WIRE - len(outside) * PITCH)
        blocks = self.blocks(step)
        last = blocks[-1][2]
        spots, x = [], up(last + UNRELATED + WIRE / 2)
        while len(spots) < len(outside):
            if all(abs(x - taken) >= PITCH - 1e-9 for taken in [wire_x for _, wire_x, _ in below] + spots):
                spots.append(x)
            x = round(x + GRID * 10, 3)
        channel = Channel("bottom", below_start, below)
        channel.pack(outside, {net: [spot] for net, spot in zip(outside, spots)})
        channel.ends = dict(zip(outside, spots))
        for net in inner:
            channel.pack([net])

        landing = self._landings(channel, blocks, below)
        row = round(channel.outer - UNRELATED - self.unit, 3)
        edge = self._units(sketch, blocks, step, row, channel, landing)
        channel.draw(sketch, edge)
        x0, y0, _, _ = sketch.extent(self.switch)
        sketch.moved(-x0, -y0)
        return sketch

    def _landings(self, channel, blocks, below):
        """x of each bit's riser: on its block, near the bank's wires of its node, where no other met3 passes."""
        wires = channel.metal3(-1e6)
        landing = {}
        for k, x0, x1 in blocks:
            net = self.inner(k)
            targets = [x for other, x, _ in below if other == net]
            lo, hi = snap(x0 + WIRE / 2 + PATCH), snap(x1 - WIRE / 2 - PATCH)
            rail = channel.rail(net)
            scan = {snap(lo + i * 0.05) for i in range(int((hi - lo) / 0.05) + 1)}
            scan |= {t for t in targets if lo <= t <= hi}
            for x in sorted(scan, key=lambda spot: (min(abs(spot - t) for t in targets), spot)):
                box = (x - WIRE / 2, -1e6, x + WIRE / 2, rail[3])
                # a wire of the same net is met head on or kept a spacing away, so that no two vias overlap
                if all(distance(box, other) >= SPACE - 1e-9 or (name == net and spot and abs(spot[0] - x) < 1e-9)
                       for name, other, spot in wires):
                    landing[k] = x
                    break
            else:
                raise RuleError(f"TrimArray: no room on bit {k}'s block for the riser to its rail")
            channel.reach(net, x)
        return landing

    def _units(self, sketch, blocks, step, row, channel, landing):
        """Draws the offset array's units with their plates and wiring; returns the bottom edge."""
        u = self.unit
        plate = rule("capm.3")
        for k, x0, x1 in blocks:
            for i in range(self.units[k]):
                x = round(x0 + i * step, 3)
                sketch.add("capm", x, row, x + u, row + u)
                sketch.cuts("via3", x + CAP_VIA, row + CAP_VIA, x + u - CAP_VIA, row + u - CAP_VIA)
            rail = channel.rail(self.inner(k))
            spot = landing[k]

            # each bit's bottom plate rises to its rail on met3
            sketch.add("met3", x0 - plate, row - plate, x1 + plate, row + u + plate)
            sketch.add("met3", spot - WIRE / 2, row + u, spot + WIRE / 2, rail[3])
            sketch.cut("via2", spot, round((rail[1] + rail[3]) / 2, 3))

        # every top plate down to a met4 bar on C2, and a met3 terminal bar under it, clear by capm.11
        bar = round(row - plate - PLATE_GAP, 3)
        low = round(row - UNRELATED, 3)
        edge = round(low - C2_BAR, 3)
        first, last = blocks[0][1], blocks[-1][2]
        for k, x0, x1 in blocks:
            for i in range(self.units[k]):
                x = round(x0 + i * step, 3)
                sketch.add("met4", x + PATCH, bar, x + u - PATCH, row + u - PATCH)
        sketch.add("met4", first, edge, last, bar)
        sketch.add("met3", first, edge, last, low)
        sketch.cuts("via3", first + 0.1, edge + 0.1, last - 0.1, low - 0.1)
        sketch.terminals.append(("C2", "bottom", (first, edge, last, low)))
        return edge

    def terminals(self):
        """(net, "top" or "bottom", box in um) of every met3 terminal on the cell's edges."""
        return list(self.sketch().terminals)

    def draw(self, layout):
        return self.sketch().draw(layout, self.name, self.switch)
