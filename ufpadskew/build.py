import argparse
import sys
from pathlib import Path

from . import kit, lef
from .cells import CELLS
from .rules import RuleTableError


def build(names, out):
    gds = out / "gds"
    abstracts = out / "lef"
    gds.mkdir(parents=True, exist_ok=True)
    abstracts.mkdir(parents=True, exist_ok=True)
    io = kit.io_kit()
    for name in names:
        canvas, _ = CELLS[name].draw(io=io)
        canvas.write(gds / f"{name}.gds")
        if getattr(CELLS[name], "LEF", True):
            lef.write(canvas, abstracts / f"{name}.lef", CELLS[name].PORTS)
        print(f"{name}: built")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ufpadskew.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cell)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)}")
    try:
        build(args.cells or list(CELLS), args.out)
    except (kit.KitError, RuleTableError, lef.LefError, ValueError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
