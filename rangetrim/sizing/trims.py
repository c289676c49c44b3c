"""The ratio array as the tester's program holds it: the capacitance that each bit adds to the C2 node at tt.

A bit adds its MIM units, the wiring of its top-plate node and the junctions of its switch, about 1.4 fF a bit
beside some 3 fF a unit, so binary units do not give binary weights. The test program holds each bit's weight as
measured here on the extracted array, so that its prediction of the carry follows the array that is drawn.
"""

import argparse
import json
import pathlib
import shutil
import subprocess
import tempfile

from ..draw import new_layout
from ..model import RATIO_BITS
from ..records import number
from ..spice import ROOT, bench, commit, corners, header

TABLE = ROOT / "rangetrim" / "sizing" / "tables" / "ratio_bits.json"
COMMAND = "python -m rangetrim.sizing.trims"
# the AC probe reads the capacitance of C2 to ground at this frequency and DC level
FREQUENCY = 1e6
LEVEL = 0.33


class TrimError(RuntimeError):
    """The array cannot be extracted or simulated, or a table of its bits is missing or garbled."""


def extracted(block, folder):
    """The netlist of one block, drawn and extracted with wiring capacitance by signoff."""
    if shutil.which("signoff") is None:
        raise TrimError("signoff is not installed")
    folder = pathlib.Path(folder)
    layout = new_layout()
    block.draw(layout)
    for name in ("gds", "spice"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{block.name}.gds"))
    (folder / "spice" / f"{block.name}.spice").write_text(block.spice())
    (folder / "probe.toml").write_text(f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = ["{block.name}"]\n'
                                       'layout = "gds/{cell}.gds"\nschematic = "spice/{cell}.spice"\n')
    done = subprocess.run(["signoff", "extract", "probe.toml", block.name], cwd=folder, capture_output=True,
                          text=True)
    netlist = folder / "build" / "extracted" / f"{block.name}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise TrimError(f"signoff extract of {block.name} failed (exit {done.returncode}): {done.stdout[-2000:]}")
    return netlist.read_text()


def levels(block, netlist, folder):
    """C2 to ground in F at every code of a ratio array at tt, from one ngspice run with the inputs set code by
    code."""
    nets = {port: port.lower() for port in block.ports()}
    nets["VSS"] = "0"
    lines = ["* ratio trim: C2 at every code", header(corners()["tt"]), netlist,
             f"xdut {' '.join(nets[port] for port in block.ports())} {block.name}", f"vc2 c2 0 dc {LEVEL:g} ac 1"]
    lines += [f"v{net} {net} 0 0" for port, net in nets.items() if port.startswith("EN")]
    lines.append(".control")
    for code in range(2 ** block.bits):
        for k in range(block.bits):
            bit = code >> k & 1
            lines += [f"alter ven{k} dc = {1.8 * bit:g}", f"alter venb{k} dc = {1.8 * (1 - bit):g}"]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let level{code} = -imag(i(vc2)) / (2 * 3.14159265 * {FREQUENCY:g})", f"print level{code}",
                  "destroy"]
    lines += [".endc", ".end", ""]
    names = [f"level{code}" for code in range(2 ** block.bits)]
    found = bench("\n".join(lines), pathlib.Path(folder) / "run", names)
    return [found[name] for name in names]


def weights(found):
    """The capacitance in F that each bit adds alone, from the levels of every code."""
    if not isinstance(found, (list, tuple)) or len(found) != 2 ** RATIO_BITS:
        raise TrimError(f"the array needs {2 ** RATIO_BITS} levels, not {found!r:.80}")
    values = [number(value, f"level {code}", TrimError) for code, value in enumerate(found)]
    bits = [values[1 << k] - values[0] for k in range(RATIO_BITS)]
    if not all(value > 0 for value in bits):
        raise TrimError(f"a bit of the ratio array adds no capacitance: {bits}")
    return bits


def load(path=TABLE):
    """The committed weights of the ratio bits in F."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrimError(f"{path} is missing; run {COMMAND}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TrimError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict) or "levels_f" not in table:
        raise TrimError(f"{path} holds no levels_f")
    return weights(table["levels_f"])


def measure(block):
    with tempfile.TemporaryDirectory() as folder:
        return levels(block, extracted(block, folder), folder)


def main():
    from ..cells import RATIO

    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("out", nargs="?", default=str(TABLE))
    arguments = parser.parse_args()
    found = measure(RATIO)
    bits = weights(found)
    table = {"generated": f"{COMMAND} at commit {commit()}, from the extracted {RATIO.name} at tt; rerun it rather "
                          "than editing this file",
             "bits_f": bits, "levels_f": found}
    pathlib.Path(arguments.out).write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {arguments.out}: bits of {', '.join(f'{value * 1e15:.2f}' for value in bits)} fF")


if __name__ == "__main__":
    main()
