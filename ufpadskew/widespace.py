"""The space beside wide metal lines (M1.e, M1.f, Mn.e and Mn.f) in every drawn cell.

The kit's deck takes each rule as a shielded separation between the metal and
its own wide part, which misses a gap between two lines that are both wide.
Here the separation is unshielded, and the pieces of one gap that a jog in a
line splits are joined before the run is measured.
"""
import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .devices.grid import UNITS_PER_UM, rule
from .rules import RuleTableError, default as default_rules

# each rule with the layer it holds on
CHECKS = [("M1.e", "Metal1"), ("M1.f", "Metal1"),
          *((name, f"Metal{number}") for number in range(2, 6) for name in ("Mn.e", "Mn.f"))]


class WideSpaceError(Exception):
    pass


@dataclass(frozen=True)
class Gap:
    rule: str
    layer: str
    space: int
    run: int
    box: kdb.Box

    def text(self):
        centre = self.box.center()
        return (f"{self.rule} on {self.layer}, {self.space / UNITS_PER_UM:.3f} um over a run of "
                f"{self.run / UNITS_PER_UM:.3f} um at ({centre.x / UNITS_PER_UM:g}, {centre.y / UNITS_PER_UM:g})")


@dataclass(frozen=True)
class Limit:
    rule: str
    layer: str
    space: int
    width: int
    run: int

    @classmethod
    def of(cls, rules, name, layer):
        width = rule(rules, f"{name}.w")
        if width % 2:
            raise WideSpaceError(f"{name}.w is {width} database units, which has no whole half in database units")
        return cls(name, layer, rule(rules, name), width, rule(rules, f"{name}.cr"))


def limits(rules=None):
    rules = rules or default_rules()
    return [Limit.of(rules, name, layer) for name, layer in CHECKS]


def direction(edge):
    """the edge's direction as the least whole vector along it, pointing right or up"""
    dx, dy = edge.dx(), edge.dy()
    common = math.gcd(dx, dy)
    dx, dy = dx // common, dy // common
    return (dx, dy) if dx > 0 or (dx == 0 and dy > 0) else (-dx, -dy)


def run_along(polygon, unit):
    """the polygon's extent along unit, squared and times unit's squared length, in whole numbers"""
    along = [point.x * unit[0] + point.y * unit[1] for point in polygon.each_point_hull()]
    return (max(along) - min(along)) ** 2


def gaps(metal, limit):
    """each gap under limit.space between a line wider than limit.width and other metal, longer than limit.run"""
    metal = metal.merged()
    half = limit.width // 2
    wide = metal.sized(-half).sized(half)
    pairs = wide.separation_check(metal, limit.space, False, kdb.Region.Projection, None, None, None, False)

    # facing parallel edges only, grouped by direction
    groups = defaultdict(list)
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if first.is_degenerate() or second.is_degenerate():
            continue
        if first.dx() * second.dy() != first.dy() * second.dx():
            continue
        groups[direction(first)].append(pair)

    found = []
    for unit, members in groups.items():
        scale = unit[0] ** 2 + unit[1] ** 2
        joined = kdb.Region([pair.polygon(0) for pair in members]).merged()
        for polygon in joined.each():
            if run_along(polygon, unit) <= limit.run ** 2 * scale:
                continue
            inside = [pair.distance() for pair in members if polygon.inside(pair.bbox().center())]
            if not inside:
                raise WideSpaceError(f"{limit.rule}: a gap at {polygon.bbox()} holds none of its edge pairs")
            run = round(math.sqrt(run_along(polygon, unit) / scale))
            found.append(Gap(limit.rule, limit.layer, min(inside), run, polygon.bbox()))
    return sorted(found, key=lambda gap: (gap.box.bottom, gap.box.left))


def check_cell(path, top_name, rules=None):
    """every gap of the cell top_name in the GDS at path; a file that can't be read, or a cell with no metal, fails"""
    rules = rules or default_rules()
    path = Path(path)
    if not path.is_file():
        raise WideSpaceError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WideSpaceError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    top = layout.cell(top_name)
    if top is None:
        raise WideSpaceError(f"{path}: no cell {top_name}")
    if abs(layout.dbu - 1 / UNITS_PER_UM) > 1e-12:
        raise WideSpaceError(f"{path}: database unit {layout.dbu} um, not {1 / UNITS_PER_UM:g} um")

    found, checked = [], 0
    for limit in limits(rules):
        index = layout.find_layer(*rules.layer(limit.layer))
        if index is None:
            continue
        metal = kdb.Region(top.begin_shapes_rec(index))
        if metal.is_empty():
            continue
        checked += 1
        found += gaps(metal, limit)
    if not checked:
        raise WideSpaceError(f"{path}: {top_name} holds no metal of {', '.join(sorted({l for _, l in CHECKS}))}")
    return found


def main(argv=None):
    from .cells import CELLS

    parser = argparse.ArgumentParser(prog="python3 -m ufpadskew.widespace")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell)")
    parser.add_argument("--gds", default="build/gds", type=Path, help="folder of CELL.gds")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)}")

    failed = False
    for name in names:
        try:
            found = check_cell(args.gds / f"{name}.gds", name)
        except (WideSpaceError, RuleTableError, KeyError) as error:
            print(f"{name}: cannot check: {error}")
            failed = True
            continue
        if not found:
            print(f"{name}: no gap under the wide-line spaces")
        for gap in found:
            print(f"{name} {gap.text()}")
        if found:
            print(f"{name}: {len(found)} gaps under the wide-line spaces")
        failed = failed or bool(found)
    print("wide-line spaces: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
