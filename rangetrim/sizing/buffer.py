"""Hand sizing of rt_buffer from the gm/ID tables, with the margins of the input window at every corner."""

import argparse
import math
import pathlib
import re
import textwrap

from ..cells import BUFFER
from ..model import OFFSET_BITS
from ..spice import ROOT, SimulationError, commit, corners, models, passives
from . import gmid

VDD = 1.8
IBIAS = 1e-6
WINDOW = (0.25, 0.41)
# the offset trim moves the held node by up to 2 ** OFFSET_BITS - 1 steps of 0.5 LSB at 8 bits
OFFSET_RANGE = (2 ** OFFSET_BITS - 1) * 0.5 * 0.16 / 256
LOAD = 2e-12
LEAST_UGF = 5e6
LARGEST_CC = 0.9e-12
PM_TARGET = 60.0
PM_LIMIT = 55.0
BUDGET = 21e-6
TNOM = 25.0


class SizingError(ValueError):
    """A specification that the sized buffer cannot meet, or an input that cannot be read."""


def currents(buffer=BUFFER):
    """Drain current of each branch, from IBIAS and the unit counts of the mirrors."""
    bias, sources = dict(buffer.bias.legs), dict(buffer.sources.legs)
    pbias = IBIAS * bias["PBIAS"] / bias["IBIAS"]
    tail = pbias * sources["CS"] / sources["PBIAS"]
    second = pbias * sources["OUT"] / sources["PBIAS"]
    return {"bias": IBIAS, "pbias": pbias, "tail": tail, "pair": tail / 2, "second": second}


def _parameter(path, name):
    """Value of a '.param name = {a+corner_factor*b}' card of the kit, with corner_factor at 1."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error}") from error
    found = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}",
                      text, re.M)
    if found is None:
        raise SizingError(f"{path} has no readable card for {name}")
    return float(found[1]) + float(found[2])


def passive_values(corner):
    """(MIM capacitance per um2 in F, MIM width offset in um, xhigh_po sheet resistance) of the corner."""
    res, cap = passives(corner)
    folder = models().parent / "continuous"
    ca = _parameter(folder / f"parameters_cap_{cap}.spice", "sw_cap_mim_ca")
    dw = _parameter(folder / f"parameters_cap_{cap}.spice", "sw_cap_mim_dw") * 1e6
    rs = _parameter(folder / f"parameters_res_{res}.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")
    return ca, dw, rs


def body_drift(rs, temp):
    """Temperature factor of the xhigh_po body, from the kit's tc1 and tc2."""
    delta = temp - TNOM
    return 1 + (-1.47e-3 - 5e-7 * rs) * delta + 2.7e-6 * delta * delta


def _width(mirror, net):
    """Total width of one leg: two fingers per unit."""
    return mirror.w * 2 * dict(mirror.legs)[net]


def operating_point(corner, nfet, pfet, buffer=BUFFER, top=None, floor=WINDOW[0]):
    """Every figure of the hand sizing at one corner, in SI units.

    top is the highest input, the top of the window plus the offset range unless given; floor is the lowest
    output, where the driver must stay saturated."""
    process, temp = corner["process"], corner["temp"]
    flow = currents(buffer)
    pair, sources, load, driver = buffer.pair, buffer.sources, buffer.load, buffer.driver

    # input pair, at half the tail each
    pair_density = flow["pair"] / (pair.w * pair.fingers)
    gm1 = pfet.gm_id(process, temp, pair.l, pair_density) * flow["pair"]
    vsg1 = pfet.vgs(process, temp, pair.l, pair_density)
    vdsat1 = 2 * flow["pair"] / gm1

    # tail current source
    tail_density = flow["tail"] / _width(sources, "CS")
    vdsat_tail = 2 / pfet.gm_id(process, temp, sources.l, tail_density)

    # first-stage load and second-stage driver
    load_density = flow["pair"] / _width(load, "X")
    vgs3 = nfet.vgs(process, temp, load.l, load_density)
    driver_width = _width(driver, "OUT")
    driver_density = flow["second"] / driver_width
    gm2 = nfet.gm_id(process, temp, driver.l, driver_density) * flow["second"]
    vdsat6 = 2 * flow["second"] / gm2
    c1 = nfet.cgg_um(process, temp, driver.l, driver_density) * driver_width

    # compensation at the corner's passives and temperature
    ca, dw, rs = passive_values(corner)
    cc = buffer.compensation.capacitance(ca=ca, dw=dw)
    rz = buffer.compensation.resistance(rs=rs) * body_drift(rs, temp)

    ugf = gm1 / (2 * math.pi * cc)
    p2 = gm2 / (2 * math.pi * LOAD)
    p3 = 1 / (2 * math.pi * rz * c1)
    # a positive lead is a left-half-plane zero
    lead = math.degrees(math.atan(2 * math.pi * ugf * cc * (rz - 1 / gm2)))
    two_pole = 90 - math.degrees(math.atan(ugf / p2)) + lead
    pm = two_pole - math.degrees(math.atan(ugf / p3))

    top = WINDOW[1] + OFFSET_RANGE if top is None else top
    bottom = WINDOW[0] - OFFSET_RANGE
    return {
        "top": top, "bottom": bottom, "floor": floor,
        "gm1": gm1, "gm2": gm2, "vsg1": vsg1, "vgs3": vgs3, "c1": c1, "cc": cc, "rz": rz,
        "ugf": ugf, "p2": p2, "p3": p3, "pm_two_pole": two_pole, "pm": pm,
        "weak_gm1": flow["pair"] / (1.3 * 8.617e-5 * (temp + 273.15)),
        "headroom": VDD - top - vsg1 - vdsat_tail,
        "pair_margin": bottom + vsg1 - vgs3 - vdsat1,
        "driver_margin": floor - vdsat6,
        "vdsat_tail": vdsat_tail, "vdsat6": vdsat6,
    }


def check(name, corner, figures):
    """Raises SizingError where the sized buffer misses the window or a budget of the plan at this corner."""
    if figures["headroom"] < 0:
        raise SizingError(f"{name}: the tail runs out of headroom at {figures['top']:.4f} V in, "
                          f"{-figures['headroom'] * 1e3:.1f} mV short")
    if figures["pair_margin"] < 0:
        raise SizingError(f"{name}: the input pair leaves saturation at {figures['bottom']:.4f} V in, "
                          f"{-figures['pair_margin'] * 1e3:.1f} mV short")
    if figures["driver_margin"] < 0:
        raise SizingError(f"{name}: the driver leaves saturation with its drain at {figures['floor']:.4f} V, "
                          f"{-figures['driver_margin'] * 1e3:.1f} mV short")
    if figures["cc"] > LARGEST_CC:
        raise SizingError(f"{name}: Cc = {figures['cc'] * 1e12:.2f} pF is above {LARGEST_CC * 1e12:g} pF")
    nominal = passives(corner) == ("nom", "nom")
    if corner["temp"] >= 125 and nominal and figures["ugf"] < LEAST_UGF:
        raise SizingError(f"{name}: the loop unity-gain frequency is {figures['ugf'] / 1e6:.2f} MHz, "
                          f"below {LEAST_UGF / 1e6:g} MHz")
    if figures["pm"] < PM_LIMIT:
        raise SizingError(f"{name}: the estimated phase margin is {figures['pm']:.1f} deg, below {PM_LIMIT:g} deg")


def table(buffer=BUFFER, folder=None):
    """{corner: figures} at every corner of the specification, each checked."""
    nfet, pfet = gmid.load("nfet", folder), gmid.load("pfet", folder)
    flow = currents(buffer)
    if sum(flow[name] for name in ("bias", "pbias", "tail", "second")) > BUDGET * (1 + 1e-9):
        raise SizingError(f"the buffer draws more than its budget of {BUDGET * 1e6:g} uA")
    rows = {}
    for name, corner in corners().items():
        figures = operating_point(corner, nfet, pfet, buffer)
        check(name, corner, figures)
        rows[name] = figures
    return rows


def _devices(buffer):
    flow = currents(buffer)
    pair, bias, sources, load, driver = buffer.pair, buffer.bias, buffer.sources, buffer.load, buffer.driver
    rows = [("input pair, each side", "pfet", pair.w * pair.fingers, pair.l, flow["pair"])]
    for title, mirror, net, current in (
            ("bias diode", bias, "IBIAS", flow["bias"]), ("bias output", bias, "PBIAS", flow["pbias"]),
            ("source diode", sources, "PBIAS", flow["pbias"]), ("tail", sources, "CS", flow["tail"]),
            ("second-stage source", sources, "OUT", flow["second"]),
            ("load diode", load, "N1", flow["pair"]), ("load output", load, "X", flow["pair"]),
            ("driver", driver, "OUT", flow["second"])):
        rows.append((title, mirror.kind, _width(mirror, net), mirror.l, current))
    return rows


def report(rows, buffer=BUFFER):
    rc = buffer.compensation
    lines = [
        "Buffer sizing",
        "=============",
        "",
        f"Generated by ``python -m rangetrim.sizing.buffer`` (``make sizing``) at commit {commit()}.",
        "Do not edit by hand; rerun the generator.",
        "",
        *textwrap.wrap(
            "The figures come from the gm/ID tables of nfet_01v8 and pfet_01v8 (``make tables``) at the "
            "corner's process and temperature, and the compensation from the kit's MIM and xhigh_po "
            "parameters at the corner's passives, with the resistor's temperature coefficients. Vdsat is the "
            "square-law overdrive 2 ID / gm. The weak-inversion gm1 is ID / (n UT) with n = 1.3, printed "
            "beside the table's gm1.", 100),
        "",
        "Devices",
        "-------",
        "",
        "=======================  ====  ==========  ==========  ==========",
        "device                   kind  W (um)      L (um)      ID (uA)",
        "=======================  ====  ==========  ==========  ==========",
    ]
    for title, kind, width, length, current in _devices(buffer):
        lines.append(f"{title:<23}  {kind:<4}  {width:<10g}  {length:<10g}  {current * 1e6:<10.3g}")
    lines += ["=======================  ====  ==========  ==========  ==========", ""]
    flow = currents(buffer)
    total = sum(flow[name] for name in ("bias", "pbias", "tail", "second"))
    lines += textwrap.wrap(
        f"The buffer draws {total * 1e6:.3g} uA with IBIAS included. The compensation is a "
        f"{rc.side:g} um square cap_mim_m3_1 in series with a res_xhigh_po of width {rc.width:g} um and "
        f"body length {rc.length:g} um.", 100)
    lines += [
        "",
        "Margins",
        "-------",
        "",
        *textwrap.wrap(
            f"The headroom is what the tail keeps at {WINDOW[1] + OFFSET_RANGE:.4f} V in (the top of the "
            f"window plus the full offset range), VDD - Vin - Vsg1 - Vdsat of the tail. The pair margin is "
            f"what the input pair keeps at {WINDOW[0] - OFFSET_RANGE:.4f} V in. The driver margin is "
            f"{WINDOW[0]} V less the driver's Vdsat. The phase margin is the two-pole estimate from gm1, "
            "gm2, Cc and CL with the nulling zero, less the lag of the pole that Rz makes with the driver's "
            "gate capacitance.", 100),
        "",
        "=======  ========  ========  ========  ========  ========  ========  ========  ======  ======  ======",
        "corner   headroom  pair      driver    gm1       gm1 weak  gm2       Cc        Rz      UGF     PM",
        "         (mV)      (mV)      (mV)      (uS)      (uS)      (uS)      (pF)      (kOhm)  (MHz)   (deg)",
        "=======  ========  ========  ========  ========  ========  ========  ========  ======  ======  ======",
    ]
    for name, f in rows.items():
        lines.append(
            f"{name:<7}  {f['headroom'] * 1e3:<8.0f}  {f['pair_margin'] * 1e3:<8.0f}  {f['driver_margin'] * 1e3:<8.0f}  "
            f"{f['gm1'] * 1e6:<8.1f}  {f['weak_gm1'] * 1e6:<8.1f}  {f['gm2'] * 1e6:<8.0f}  {f['cc'] * 1e12:<8.3f}  "
            f"{f['rz'] / 1e3:<6.1f}  {f['ugf'] / 1e6:<6.2f}  {f['pm']:<6.1f}")
    lines += ["=======  ========  ========  ========  ========  ========  ========  ========  ======  ======  ======", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="python -m rangetrim.sizing.buffer")
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc" / "buffer_sizing.rst"))
    arguments = parser.parse_args()
    try:
        rows = table()
    except (SizingError, gmid.TableError, SimulationError) as error:
        raise SystemExit(f"buffer sizing: {error}")
    pathlib.Path(arguments.out).write_text(report(rows))
    print(pathlib.Path(arguments.out).read_text())


if __name__ == "__main__":
    main()
