import math
from dataclasses import dataclass
from pathlib import Path

from . import netlist, ngspice, raw, slicebench, vce

CELL = "ufp_doubler_ring2"
SLICES = ("a", "b")
STATES = ("on", "off")
SLICE_PORTS = ("a", "a_n", "out", "b2", "b1", "b0", "vcc2", "ibias", "iaux")
LOAD = slicebench.LOAD


class SeamError(slicebench.BenchError):
    pass


@dataclass(frozen=True)
class Seam:
    out: dict
    swing: dict

    @property
    def diff_pct(self):
        """the greatest difference of OUT between the two slices in one state, over the lesser swing"""
        least = min(self.swing.values())
        if not least > 0:
            raise SeamError(f"no swing to compare: {self.swing}")
        return 100 * max(abs(self.out[("a", state)] - self.out[("b", state)]) for state in STATES) / least


def nets(state):
    """the bench's nets at the array's ports, in its schematic's order, for one input state"""
    return [f"{port}_{name}_{state}" for name in SLICES for port in SLICE_PORTS] + ["iovdd", "0", "vdd", "0"]


def body(target, cells, code=slicebench.SHIPPED_CODE):
    """one copy of the array for each input state, each slice fed by ideal sources at the level
    calculation's targets"""
    found = netlist.read(cells)
    lines = [f".include {cells}", f".options rshunt={slicebench.RSHUNT:g}", "vio iovdd 0 dc {vcc}",
             "vdd vdd 0 dc {vdd}"]
    devices = []
    for state in STATES:
        levels = {name.lower(): value for name, value in target[state].items()}
        for name in SLICES:
            tag = f"{name}_{state}"
            lines += [f"va_{tag} a_{tag} 0 dc {levels['a']!r}", f"van_{tag} a_n_{tag} 0 dc {levels['a_n']!r}",
                      f"vvcc2_{tag} vcc2_{tag} 0 dc {target['vcc2_v']!r}",
                      f"ibias_{tag} iovdd ibias_{tag} dc {target['ibias_a']!r}",
                      f"iaux_{tag} iovdd iaux_{tag} dc {target['iaux_a']!r}",
                      f"rload_{tag} out_{tag} iovdd {LOAD:g}"]
            lines += [f"v{bit}_{tag} {bit}_{tag} 0 dc {{vcc * {(code >> shift) & 1}}}"
                      for bit, shift in (("b2", 2), ("b1", 1), ("b0", 0))]
        lines.append(f"x{state} {' '.join(nets(state))} {CELL}")
        devices += vce.hbts(found, CELL, f"x{state}", nets(state))
    lines += slicebench.thermal_nodesets(devices)
    return lines


def measure(target, header, cells, folder):
    """the operating point of both copies, from a start at 25 C where ngspice finds none at once"""
    folder = Path(folder)
    lines = body(target, cells)
    title = f"* {CELL}: both slices at their static levels"
    try:
        ngspice.run(slicebench.op_deck(title, header, lines), folder)
    except ngspice.SpiceError:
        if not slicebench.no_operating_point(folder):
            raise
        start = slicebench.warm_start(lines, header, folder / "start")
        ngspice.run(slicebench.op_deck(title, header, lines, start), folder)
    waves = raw.read(folder / "op.raw", "operating point")
    out = {}
    for name in SLICES:
        for state in STATES:
            value = float(waves.vector(f"v(out_{name}_{state})")[0])
            if not math.isfinite(value):
                raise SeamError(f"OUT of slice {name} in the {state} state is {value}")
            out[(name, state)] = value
    swing = {name: out[(name, "off")] - out[(name, "on")] for name in SLICES}
    return Seam(out, swing)


def lines(found):
    text = [f"slice {name}: OUT {found.out[(name, 'on')]:.6f} V on, {found.out[(name, 'off')]:.6f} V off"
            for name in SLICES]
    text += [f"seam_swing_{name}_v = {found.swing[name]:.6f}" for name in SLICES]
    text.append(f"seam_diff_pct = {found.diff_pct:.4f}")
    return text
