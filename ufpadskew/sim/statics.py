import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import files
from . import levels, netlist, ngspice, raw, slicebench, vce
from .opgrid import inputs

CELL = "ufp_doubler"
CODE = slicebench.SHIPPED_CODE
STATES = ("on", "off")
# the on state holds OUT low, as a 0 bit does in the prbs bench
BITS = {"on": 0, "off": 1}
RAWS = {state: f"{state}.raw" for state in STATES}
# the locked rows whose bounds a sample is held to, with the figure each bounds
ROWS = {"swing": "swing_v", "share_q1": "share_q1_pct", "share_q2": "share_q2_pct",
        "vce_on_min": "vce_on_min_v", "vce_max": "vce_max_v"}


class StaticsError(slicebench.BenchError):
    pass


@dataclass(frozen=True)
class Statics:
    figures: dict
    supply_ma: dict
    vce_max_device: str
    vce_on_min_device: str


def deck(target, vcc, header, cells, start=()):
    """the slice with ufp_bias at its operating point in the on state, then again with the inputs
    altered to the off state, in one run so that both states hold the same mismatch sample"""
    body, devices, bias_devices = slicebench.circuit(CELL, CODE, target, cells, inputs(target, "on", vcc))
    off = inputs(target, "off", vcc)
    lines = [f"* {CELL} with ufp_bias, operating point in both input states, bank code {CODE}",
             f".include {header}", *body, *start, ".control", "set num_threads=1", "set filetype=binary",
             "op", f"write {RAWS['on']}"]
    for source in off:
        name, _, _, _, value = source.split()
        lines.append(f"alter {name} dc = {value}")
    lines += ["op", f"write {RAWS['off']}", ".endc", ".end"]
    return "\n".join(lines) + "\n", devices + bias_devices, body


def both_states(folder):
    """the two operating points as a two-row run, the on state at instant 0 and the off state at 1"""
    found = {state: raw.read(Path(folder) / RAWS[state], "operating point") for state in STATES}
    names = found["on"].names
    if found["off"].names != names:
        raise StaticsError(f"{folder}: the two operating points hold different vectors")
    for state in STATES:
        if found[state].data.shape[0] != 1:
            raise StaticsError(f"{found[state].path}: an operating point of {found[state].data.shape[0]} rows")
    data = np.vstack([found[state].data for state in STATES])
    data = np.hstack([np.arange(len(STATES), dtype=float).reshape(-1, 1), data])
    return raw.Waves(Path(folder), found["on"].title, "operating points", ["time", *names], data)


def settled():
    return [(float(index), BITS[state]) for index, state in enumerate(STATES)]


def measure(waves, devices, stack, out, temp):
    """the static figures of both states: swing, both shares, the least V_CE of a conducting HBT, the
    greatest V_CE and the iovdd current of each state"""
    figures = vce.figures(waves, devices, settled(), out, stack.lower, stack.upper, temp)
    worst = vce.greatest(vce.peaks(waves, devices))
    supply = -1e3 * waves.vector("i(vio)")
    if supply.size != len(STATES) or not np.all(np.isfinite(supply)):
        raise StaticsError("the iovdd current of a state is not a number")
    chosen = {"swing_v": figures["swing_v"], "share_q1_pct": figures["share_lower_pct"],
              "share_q2_pct": figures["share_upper_pct"], "vce_on_min_v": figures["vce_on_min_v"],
              "vce_max_v": worst.vce}
    return Statics(chosen, dict(zip(STATES, map(float, supply))), worst.device.name, figures["vce_on_min_device"])


def simulate(target, vcc, header, cells, folder, temp):
    """both static states of the slice on the given netlist, started again from 25 C where ngspice finds
    no operating point, as the prbs bench starts"""
    folder = Path(folder)
    text, devices, body = deck(target, vcc, header, cells)
    slicebench.run_started(text, body, header, folder, lambda start: deck(target, vcc, header, cells, start)[0])
    stack = slicebench.slice_stack(CELL, cells, devices)
    out = vce.joined(netlist.read(cells), CELL, slicebench.PORTS[CELL], "OUT")
    return measure(both_states(folder), devices, stack, out, temp)


def lines(found):
    f = found.figures
    return [f"greatest V_CE on {found.vce_max_device}, least on-state V_CE on {found.vce_on_min_device}",
            f"swing_v = {f['swing_v']:.6f}",
            f"share_q1_pct = {f['share_q1_pct']:.4f}",
            f"share_q2_pct = {f['share_q2_pct']:.4f}",
            f"vce_on_min_v = {f['vce_on_min_v']:.6f}",
            f"vce_max_v = {f['vce_max_v']:.6f}",
            f"supply_on_ma = {found.supply_ma['on']:.4f}",
            f"supply_off_ma = {found.supply_ma['off']:.4f}",
            f"supply_ma = {sum(found.supply_ma.values()) / len(STATES):.4f}"]


# the bounds of the locked rows

@dataclass(frozen=True)
class Bound:
    row: str
    figure: str
    least: float
    greatest: float


def bounds(path=ngspice.LIMITS):
    """the bounds of the locked rows that the static figures stand in for, each read once"""
    table = files.toml(path, "limits", StaticsError)
    found = []
    for name, figure in ROWS.items():
        rows = [row for row in table.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
        if len(rows) != 1:
            raise StaticsError(f"{path}: {len(rows)} spec rows {name}, not one")
        limits = []
        for key, default in (("min", -math.inf), ("max", math.inf)):
            value = rows[0].get(key, default)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise StaticsError(f"{path}: {key} of spec row {name} is not a number")
            limits.append(float(value))
        if limits == [-math.inf, math.inf]:
            raise StaticsError(f"{path}: spec row {name} has no bound")
        found.append(Bound(name, figure, *limits))
    return found


def misses(figures, found):
    """the rows that one sample's figures break, as text; a missing or unusable figure fails"""
    broken = []
    for bound in found:
        value = figures.get(bound.figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StaticsError(f"no usable {bound.figure} to hold to row {bound.row}")
        if value < bound.least:
            broken.append(f"{bound.row}: {bound.figure} {value:.4g} under {bound.least:g}")
        elif value > bound.greatest:
            broken.append(f"{bound.row}: {bound.figure} {value:.4g} over {bound.greatest:g}")
    return broken


# the operating points against a PRBS run of the same sample

SEED = 2112
CELLS = slicebench.ROOT / "build" / "kpex" / "ufp_doubler.spice"
FOLDER = slicebench.ROOT / "build" / "statics_check"
# the codes bench's pattern: runs of seven ones and seven zeros settle both states in 32 bits
PATTERN = tuple(int(bit) for bit in "01011111110000000101001100011101")
# the prbs figure of each static one, and how far the two may lie apart
AGREEMENT = {"swing_v": ("swing_v", "relative", 0.02), "share_q1_pct": ("share_lower_pct", "absolute", 1.5),
             "share_q2_pct": ("share_upper_pct", "absolute", 1.5), "vce_on_min_v": ("vce_on_min_v", "absolute", 0.02)}


@dataclass(frozen=True)
class Agreement:
    figure: str
    static: float
    switched: float
    difference: float
    bound: float

    @property
    def holds(self):
        return self.difference <= self.bound


def agreement(static, switched):
    """each static figure against the settled figure of the switched run, by the bound of AGREEMENT;
    a figure missing on either side fails"""
    found = []
    for name, (other, kind, bound) in AGREEMENT.items():
        values = (static.get(name), switched.get(other))
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in values):
            raise StaticsError(f"no usable {name} to compare: {values}")
        difference = abs(values[0] - values[1])
        if kind == "relative":
            if not values[1] > 0:
                raise StaticsError(f"the switched run's {other} is {values[1]:g}")
            difference /= values[1]
        found.append(Agreement(name, float(values[0]), float(values[1]), difference, bound))
    return found


def agreement_lines(found):
    return [f"{item.figure}: static {item.static:.6g}, switched {item.switched:.6g}, difference {item.difference:.4g} "
            f"{'within' if item.holds else 'past'} {item.bound:g}" for item in found]


def check(seed=SEED, cells=CELLS, folder=FOLDER):
    """one mismatch sample at the typical corner, both states by operating point and a 32-bit run at
    the shipped code, on the slice's klayout-pex netlist"""
    corner = next(corner for corner in ngspice.corners() if corner.process == "tt")
    target = levels.read().get(corner.name)
    if target is None:
        raise StaticsError(f"no levels for corner {corner.name}; run make levels")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner.name} seed {seed}", *ngspice.header(corner, seed=seed)]) + "\n")
    vcc = dict(corner.params)["vcc"]
    static = simulate(target, vcc, header, cells, folder / "static", corner.temp)
    switched = slicebench.simulate(CELL, CODE, target, header, cells, folder / "switched", corner.temp,
                                   pattern=PATTERN)
    return agreement(static.figures, switched.figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.sim.statics")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--netlist", default=str(CELLS))
    parser.add_argument("--folder", default=str(FOLDER))
    arguments = parser.parse_args(argv)
    try:
        found = check(arguments.seed, arguments.netlist, arguments.folder)
    except slicebench.FAILURES as error:
        print(f"statics-check: {error}", file=sys.stderr)
        return 1
    print("\n".join(agreement_lines(found)))
    missed = [item.figure for item in found if not item.holds]
    if missed:
        print(f"statics-check: the operating points and the switched run disagree on {', '.join(missed)}",
              file=sys.stderr)
        return 1
    print(f"statics-check: seed {arguments.seed}, every figure within its bound")
    return 0


if __name__ == "__main__":
    sys.exit(main())
