"""Writes every view of the library's cells: build/gds, build/spice and build/lef."""

import argparse
import pathlib

from .cells import CELLS
from .draw import new_layout


def build(out):
    out = pathlib.Path(out)
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for primitive in CELLS:
        layout = new_layout()
        cell = primitive.draw(layout)
        layout.write(str(out / "gds" / f"{primitive.name}.gds"))
        (out / "spice" / f"{primitive.name}.spice").write_text(primitive.spice())
        (out / "lef" / f"{primitive.name}.lef").write_text(primitive.lef())
        print(f"{primitive.name}: {cell.bbox().width() / 1000:.3f} x {cell.bbox().height() / 1000:.3f} um")


def main():
    parser = argparse.ArgumentParser(prog="python -m rangetrim.build")
    parser.add_argument("out", nargs="?", default="build")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
