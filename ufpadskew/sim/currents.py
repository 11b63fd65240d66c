import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import files
from ..kit import KitError, kit_root
from ..rules import RuleTableError, Rules
from . import levels, netlist, ngspice

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "currents"
CELL = "ufp_doubler"
STATES = ("on", "off")
RSIL_CODE = Path("libs.tech/klayout/python/sg13g2_pycell_lib/ihp/rsil_code.py")
TECH_JSON = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")

# model: the current entry, and whether the current spreads over the width or the contacts of one head.
# Section 2.7 of the process specification limits rsil by its contacts and points to chapter 2.9 for
# them, which is Rhigh; the contact limit is JMAXCNT of section 2.15.
LIMITED_BY = {"rppd": ("IMRPPD", "width"), "rhigh": ("IMRHIGH", "width"), "rsil": ("JMAXCNT", "contacts")}

# statements of the kit's rsil PCell that count the contacts across one head
KIT_COUNT = ("epsilon", "consize", "conspace", "polyover", "wcon", "distc", "ncont")


class CurrentsError(Exception):
    pass


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    nets: tuple
    params: dict
    units: float
    width: float
    share: float
    limit: object

    @property
    def share_text(self):
        if LIMITED_BY[self.model][1] == "width":
            return f"{self.share:g} um"
        return f"{self.share:g} contacts"


@dataclass(frozen=True)
class Figure:
    resistor: Resistor
    corner: str
    state: str
    current: float

    @property
    def density(self):
        """current of one unit over its width (mA/um) or over the contacts of one head (mA a contact)"""
        return abs(self.current) * 1e3 / self.resistor.units / self.resistor.share

    @property
    def margin(self):
        return self.resistor.limit.value / self.density if self.density else math.inf

    @property
    def past(self):
        return self.density > self.resistor.limit.value


# the resistors and their limits

def contacts(width, rules):
    """square contacts that fit across an rsil head of this width, from Cnt.a, Cnt.b and Cnt.d"""
    size, space, enclosure = (round(rules[name] * 1000) for name in ("Cnt.a", "Cnt.b", "Cnt.d"))
    count = (round(width * 1000) - 2 * enclosure + space) // (size + space)
    if count < 1:
        raise CurrentsError(f"no contact fits across an rsil head {width:g} um wide")
    return count


def kit_contacts(width, kit=ngspice.KIT):
    """the count of the kit's rsil PCell for the same width, its own statements run with its own parameters"""
    try:
        code = (kit_root(kit) / RSIL_CODE).read_text()
        tech = json.loads((kit_root(kit) / TECH_JSON).read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise CurrentsError(f"cannot read the kit's rsil PCell or its parameters ({error})") from None
    names = {"techparams": tech, "wcontact": width,
             "fix": lambda number: math.floor(number) if isinstance(number, float) else number}
    for name in KIT_COUNT:
        match = re.search(rf"^\s*{name}\s*=\s*(.+?)\s*$", code, re.M)
        if match is None:
            raise CurrentsError(f"the kit's rsil PCell no longer sets {name}, so its contact count cannot be taken")
        try:
            names[name] = eval(match.group(1), {"__builtins__": {}}, names)
        except Exception as error:
            raise CurrentsError(f"the kit's rsil PCell sets {name} = {match.group(1)}, "
                                f"which cannot be evaluated ({error})") from None
    return max(int(names["ncont"]), 1)


def resistors(path=levels.SCHEMATIC, rules=None):
    """every resistor of the slice, with its current limit and what the current spreads over"""
    rules = rules or Rules()
    cell = netlist.read(path).get(CELL)
    if cell is None:
        raise CurrentsError(f"{path}: no subckt {CELL}")
    found = []
    for instance in cell.instances:
        model = instance.model.lower()
        if model == "r":
            raise CurrentsError(f"{path}: {instance.name} is an ideal resistor, which has no current limit")
        if model not in LIMITED_BY:
            continue
        if len(instance.nets) != 3:
            raise CurrentsError(f"{path}: {instance.name} has {len(instance.nets)} nets, not two ends and a bulk")
        try:
            width = round(instance.number("w") * 1e6, 6)
            units = instance.number("m", 1.0)
        except netlist.NetlistError as error:
            raise CurrentsError(f"{path}: {error}") from None
        if width <= 0 or units < 1:
            raise CurrentsError(f"{path}: {instance.name} has w = {width:g} um and m = {units:g}")
        entry, spread = LIMITED_BY[model]
        share = width
        if spread == "contacts":
            share = contacts(width, rules)
            kit = kit_contacts(width)
            if kit != share:
                raise CurrentsError(f"{instance.name}: {share} contacts fit across {width:g} um by the rule table, "
                                    f"{kit} by the kit's rsil PCell")
        found.append(Resistor(instance.name, model, instance.nets, instance.params, units, width, share,
                              rules.current(entry)))
    if not found:
        raise CurrentsError(f"{path}: {CELL} has no resistor")
    return found


def check_temperature(path=ngspice.LIMITS):
    """the hottest locked corner plus the thermal_rise row's limit, with both parts"""
    table = files.toml(path, "limits", CurrentsError)
    rows = [row for row in table.get("spec", []) if isinstance(row, dict) and row.get("name") == "thermal_rise"]
    if len(rows) != 1:
        raise CurrentsError(f"{path}: {len(rows)} spec rows thermal_rise, not one")
    rise = rows[0].get("max")
    if isinstance(rise, bool) or not isinstance(rise, (int, float)) or not math.isfinite(rise) \
            or rows[0].get("unit") != "K":
        raise CurrentsError(f"{path}: spec row thermal_rise has no usable max in K")
    hottest = max(corner.temp for corner in ngspice.corners(path))
    return hottest + rise, hottest, float(rise)


# currents at the level targets

def level(entry, corner, state, net, path):
    nodes = {name.lower(): value for name, value in entry[state].items()}
    value = nodes.get(net.lower())
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CurrentsError(f"{path}: corner {corner} state {state} has no usable level of {net}")
    return float(value)


def deck(resistors_, entry, corner, path):
    """each resistor alone with its nets held at the levels of both states"""
    lines = ["* resistor currents at the level targets"]
    prints = []
    for resistor in resistors_:
        found = held(resistor.name, resistor.model, resistor.nets, resistor.params,
                     lambda state, net: level(entry, corner, state, net, path))
        lines += found[0]
        prints += found[1]
    return "\n".join([*lines, ".control", "set num_threads=1", "op", *prints, ".endc", ".end"])


def held(name, model, nets, params, level_of):
    """a copy of one resistor for each static state with its nets held at level_of(state, net), and the
    prints of the current into its two ends, named i0_NAME_STATE and i1_NAME_STATE"""
    lines, prints = [], []
    size = " ".join(f"{key}={text}" for key, text in sorted(params.items()))
    for state in STATES:
        tag = f"{name}_{state}".lower()
        ends = []
        for index, net in enumerate(nets):
            lines.append(f"v{index}_{tag} n{index}_{tag} 0 dc {level_of(state, net)!r}")
            ends.append(f"n{index}_{tag}")
        lines.append(f"x_{tag} {' '.join(ends)} {model} {size}")
        for index in (0, 1):
            prints += [f"let i{index}_{tag} = i(v{index}_{tag})", f"print i{index}_{tag}"]
    return lines, prints


def simulate(resistors_, path=levels.TARGETS, limits=ngspice.LIMITS, folder=FOLDER):
    """a Figure for every resistor, corner and state"""
    committed = levels.read(path)
    figures = []
    for corner in ngspice.corners(limits):
        entry = committed.get(corner.name)
        if entry is None:
            raise CurrentsError(f"{path}: no levels of corner {corner.name}; run make levels")
        text = ngspice.compose(deck(resistors_, entry, corner.name, path), corner)
        printed = ngspice.printed(ngspice.run(text, Path(folder) / corner.name))
        for resistor in resistors_:
            for state in STATES:
                tag = f"{resistor.name}_{state}".lower()
                ends = [printed.get(f"i{index}_{tag}") for index in (0, 1)]
                if None in ends:
                    raise CurrentsError(f"{corner.name}: ngspice printed no current of {resistor.name} {state}")
                # the two ends differ only by the bulk's leakage, and the greater is taken
                figures.append(Figure(resistor, corner.name, state, max(abs(ends[0]), abs(ends[1]))))
    return figures


def greatest(figures):
    """for each resistor, its figure with the greatest current, in the order the resistors first appear"""
    found = {}
    for figure in figures:
        held = found.get(figure.resistor.name)
        if held is None or abs(figure.current) > abs(held.current):
            found[figure.resistor.name] = figure
    return list(found.values())


def worst(rows):
    """the row of least margin"""
    if not rows:
        raise CurrentsError("no resistor to compare")
    return min(rows, key=lambda row: (row.margin, row.resistor.name))


def past(rows):
    return [row.resistor.name for row in rows if row.past]


def table(rows):
    lines = [f"{'resistor':9s} {'model':5s} {'w (um)':>7s} {'m':>3s}  {'shared over':12s} {'corner':22s} "
             f"{'state':5s} {'I (mA)':>8s} {'density':>16s} {'limit':>12s} {'margin':>7s}"]
    for row in rows:
        unit = row.resistor.limit.unit
        lines.append(f"{row.resistor.name:9s} {row.resistor.model:5s} {row.resistor.width:7g} "
                     f"{row.resistor.units:3g}  {row.resistor.share_text:12s} {row.corner:22s} {row.state:5s} "
                     f"{abs(row.current) * 1e3:8.3f} {row.density:8.3f} {unit:7s} "
                     f"{row.resistor.limit.value:5g} {unit:6s} {row.margin:7.2f}"
                     + ("  past" if row.past else ""))
    return lines


def preamble(rows, temperature):
    total, hottest, rise = temperature
    lines = [f"check temperature {total:g} C: the hottest corner, {hottest:g} C, and the thermal_rise row, {rise:g} K"]
    for limit in sorted({row.resistor.limit for row in rows}, key=lambda limit: limit.name):
        lines.append(f"{limit.name} {limit.value:g} {limit.unit}: {limit.document}, {limit.section}, "
                     f"stated for {limit.condition}")
    lines.append("the specification gives no derating to other temperatures, so its limits are applied as stated")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.sim.currents")
    parser.add_argument("--limits", default=str(ngspice.LIMITS))
    parser.add_argument("--schematic", default=str(levels.SCHEMATIC))
    parser.add_argument("--levels", default=str(levels.TARGETS))
    parser.add_argument("--folder", default=str(FOLDER))
    arguments = parser.parse_args(argv)
    try:
        temperature = check_temperature(arguments.limits)
        found = resistors(arguments.schematic)
        rows = greatest(simulate(found, arguments.levels, arguments.limits, arguments.folder))
    except (CurrentsError, levels.LevelsError, ngspice.SpiceError, netlist.NetlistError, RuleTableError,
            KitError) as error:
        print(f"currents: {error}", file=sys.stderr)
        return 1
    print("\n".join(preamble(rows, temperature)))
    print("\n".join(table(rows)))
    least = worst(rows)
    print(f"least margin: {least.resistor.name} {least.margin:.2f}")
    names = past(rows)
    if names:
        print(f"currents: past their limit: {', '.join(names)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
