import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, kpex, lef
from .cells import CELLS
from .rules import RuleTableError


def build(names, out, extract=True):
    gds = out / "gds"
    abstracts = out / "lef"
    gds.mkdir(parents=True, exist_ok=True)
    abstracts.mkdir(parents=True, exist_ok=True)
    io = kit.io_kit()
    extracted = []
    for name in names:
        canvas, _ = CELLS[name].draw(io=io)
        canvas.write(gds / f"{name}.gds")
        if getattr(CELLS[name], "LEF", True):
            lef.write(canvas, abstracts / f"{name}.lef", CELLS[name].PORTS)
        if extract and getattr(CELLS[name], "KPEX", False):
            extracted.append(name)
        print(f"{name}: built")
    # each klayout-pex run takes one thread, so the slices are extracted side by side
    with ThreadPoolExecutor(max(1, min(len(extracted), len(os.sched_getaffinity(0))))) as pool:
        for name, _ in zip(extracted, pool.map(lambda cell: kpex.extract(cell, out), extracted)):
            print(f"{name}: extracted by klayout-pex")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ufpadskew.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cell)")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--no-kpex", action="store_true", help="leave out the klayout-pex netlists")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)}")
    try:
        build(args.cells or list(CELLS), args.out, extract=not args.no_kpex)
    except (kit.KitError, kpex.KpexError, RuleTableError, lef.LefError, ValueError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
