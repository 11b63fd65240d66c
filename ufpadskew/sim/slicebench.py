import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import files
from . import currents, levels, netlist, ngspice, prbs, raw, vce

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "benches" / "vce_step.toml"
SCHEMATICS = (ROOT / "schematics" / "ufp_capbank3.spice", ROOT / "schematics" / "ufp_doubler.spice")
BIAS = ROOT / "schematics" / "ufp_bias.spice"
RREF = 9.1e3
RREF_PAD = 2e-12
RATE = 10e9
EDGE = 20e-12
BITS = 127
LEAD = 200e-12
STEP = 1e-12
FINE_STEP = 0.25e-12
START_TEMP = 25.0
NO_OP = "The operating point could not be simulated"
LOAD = 50.0
PAD = 150e-15
DIODES = 97e-15
SHIPPED_CODE = 4
CODES = (0, SHIPPED_CODE, 7)
RSHUNT = 1e12
SAVED_A_LINE = 8
PORTS = {
    "ufp_doubler": ("a", "a_n", "out", "b2", "b1", "b0", "vcc2", "ibias", "iaux", "iovdd", "0", "vdd", "0"),
    "ufp_cascode": ("a", "a_n", "out", "b2", "b1", "b0", "vb", "ibias", "iovdd", "0", "vdd", "0"),
}


class BenchError(Exception):
    pass


FAILURES = (BenchError, levels.LevelsError, netlist.NetlistError, ngspice.SpiceError, raw.RawError, vce.VceError)


def command(name, body, more=()):
    """exit status of a bench command: an error of a run or of its inputs is printed and fails it"""
    try:
        return body()
    except (*FAILURES, *more) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


def corner_target(environment):
    """the level calculation's targets of the sign-off's corner"""
    corner = environment["SIGNOFF_CORNER"]
    target = levels.read().get(corner)
    if target is None:
        raise levels.LevelsError(f"no levels for corner {corner}; run make levels")
    return target


@dataclass
class Run:
    cell: str
    code: int
    step: float
    peaks: list
    figures: dict
    supply_ma: float
    dip_e1_v: float
    log: str = ""
    waves: object = None
    pattern: tuple = ()
    bounce_v: float = None


BIAS_PORTS = ("vcc2", "ibias_b", "iaux_b", "rref", "iovdd", "0", "vdd", "0")


@dataclass(frozen=True)
class Rails:
    """the supply path off chip: a series inductance on each of iovdd and iovss with a resistor across
    it, and decoupling between the two rails on chip; the load off chip returns to a supply of its own

    The chip's iovss stays node 0 and the board's ground is the node board, so that the emitters and the
    substrate sit on the reference as in the bench with ideal rails. With iovss behind an inductance as
    a node of its own and ufp_bias as drawn, ngspice found no operating point at the fast corner at
    code 0 and at the slow corner at code 4. vdd and vss stay ideal on the board, as in every other
    bench; held on the chip's iovss instead, they lowered the greatest V_CE at the fast corner.
    """
    inductance: float
    decoupling: float = 0.0
    across: float = 1e3

    def __post_init__(self):
        for key in ("inductance", "decoupling", "across"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"the supply path's {key} {value!r} is not a finite number")
        if self.inductance <= 0 or self.across <= 0:
            raise BenchError(f"the supply path needs a positive inductance and resistor across it, "
                             f"not {self.inductance:g} H and {self.across:g} ohm")
        if self.decoupling < 0:
            raise BenchError(f"the supply path's decoupling {self.decoupling:g} F is negative")

    @property
    def text(self):
        decoupling = f"{self.decoupling * 1e12:g} pF" if self.decoupling else "no"
        return (f"{self.inductance * 1e9:g} nH with {self.across:g} ohm across on each of iovdd and iovss, "
                f"{decoupling} decoupling between them, the load on a supply of its own")

    def lines(self):
        found = ["vio supply board dc {vcc}",
                 f"lio supply iovdd {self.inductance:g}", f"rlio supply iovdd {self.across:g}",
                 f"lis board 0 {self.inductance:g}", f"rlis board 0 {self.across:g}",
                 "vterm term board dc {vcc}"]
        if self.decoupling:
            found.append(f"cdecouple iovdd 0 {self.decoupling:g}")
        return found


def thermal_nodesets(devices):
    """every HBT's thermal node held at the ambient while ngspice looks for the operating point

    With self-heating on, the first Newton steps of the whole slice can drive an HBT's thermal node
    to a temperature where its model returns NaN (seen on Q3 at 125 C), and no operating point is
    found; held at zero rise, the circuit converges first and the rise follows once it is released.
    """
    return [f".nodeset v({device.thermal})=0" for device in devices]


def on_board(cells, top, ports, rails):
    """the bench's nets of top's ports, with its vss port on the board's ground behind a supply path"""
    if rails is None:
        return tuple(ports)
    subckt = cells.get(top.lower())
    if subckt is None:
        raise BenchError(f"no subckt {top} in the netlist")
    names = [port.lower() for port in subckt.ports]
    if "vss" not in names or len(names) != len(ports):
        raise BenchError(f"{top} has no vss port among the {len(ports)} that the bench joins")
    return tuple("board" if name == "vss" else net for name, net in zip(names, ports))


def code_sources(code, rails=None):
    """the bank's code bits at the corner's vcc, or tied to the chip's own rails behind a supply path"""
    bits = [(name, (code >> shift) & 1) for name, shift in (("b2", 2), ("b1", 1), ("b0", 0))]
    if rails is None:
        return [f"v{name} {name} 0 dc {{vcc * {bit}}}" for name, bit in bits]
    return [f"v{name} {name} {'iovdd' if bit else '0'} dc 0" for name, bit in bits]


def circuit(cell, code, target, cells, inputs, rails=None, bias_cells=BIAS):
    """the slice at one bank code with its load, its bias and the given input sources, and every
    HBT's thermal nodeset; the doubler is fed by ufp_bias through ammeters, the cascode by an ideal
    VB and IBIAS from the level calculation; with a supply path the slice and ufp_bias sit on the
    chip's own iovdd behind it, and the off-chip resistor at RREF and the load return to the board"""
    if cell not in PORTS:
        raise BenchError(f"no bench for {cell}")
    if not 0 <= code <= 7:
        raise BenchError(f"code {code} is outside 0..7")
    found = netlist.read(cells, bias_cells) if cell == "ufp_doubler" else netlist.read(cells)
    board = "0" if rails is None else "board"
    ports = on_board(found, cell, PORTS[cell], rails)
    devices = vce.hbts(found, cell, "x1", ports)
    if cell == "ufp_doubler":
        bias_ports = on_board(found, "ufp_bias", BIAS_PORTS, rails)
        bias_devices = vce.hbts(found, "ufp_bias", "x2", bias_ports)
        bias = [f".include {bias_cells}", f"x2 {' '.join(bias_ports)} ufp_bias",
                "vmib ibias_b ibias dc 0", "vmia iaux_b iaux dc 0",
                f"rref rref {board} {RREF:g}", f"cref rref 0 {RREF_PAD:g}"]
    else:
        bias_devices = []
        bias = [f"vb vb 0 dc {target['vb_cascode_v']:.6g}", f"ibias iovdd ibias dc {target['ibias_a']:.6g}"]
    supply = ["vio iovdd 0 dc {vcc}"] if rails is None else rails.lines()
    lines = [
        f".include {cells}",
        # an extracted slice holds rail pieces that reach their supply only through the ring's other
        # cells, so they float here; a teraohm from every node to ground gives them a level
        f".options rshunt={RSHUNT:g}",
        *supply,
        f"vdd vdd {board} dc {{vdd}}",
        *bias,
        *code_sources(code, rails),
        *inputs,
        f"rload out {'iovdd' if rails is None else 'term'} {LOAD:g}",
        f"cpad out 0 {PAD:g}",
        f"cdiodes out 0 {DIODES:g}",
        f"x1 {' '.join(ports)} {cell}",
        *thermal_nodesets(devices + bias_devices),
    ]
    return lines, devices, bias_devices


def deck(cell, code, target, header, cells, step=STEP, count=BITS, extra=(), start=(), pattern=None, rails=None,
         bias_cells=BIAS):
    """a PRBS7 run of one slice at one bank code, or a run of the given pattern, and the circuit
    without its control lines; behind a supply path the inputs follow the chip's own iovdd"""
    pattern, named = played(pattern, count)
    stop = LEAD + len(pattern) / RATE
    body, devices, _ = circuit(cell, code, target, cells, pattern_sources(pattern, target, rails), rails, bias_cells)
    rail_nodes = [] if rails is None else ["iovdd", "board"]
    saved = list(dict.fromkeys(vce.vectors(devices) + ["out", "a", "a_n", "i(vio)"] + rail_nodes))
    lines = [
        f"* {cell} {named} at {RATE / 1e9:g} Gb/s, bank code {code}, step {step * 1e12:g} ps"
        + ("" if rails is None else f", supply path of {rails.text}"),
        f".include {header}",
        *body,
        *start,
        # saved from the netlist: a save in the control block takes the $ of a klayout-pex net (x1.\$12)
        # for a variable
        *(f".save {' '.join(saved[index:index + SAVED_A_LINE])}" for index in range(0, len(saved), SAVED_A_LINE)),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        *extra,
        "write prbs.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", devices, pattern, body


def played(pattern, count):
    """the bits a run plays, count bits of PRBS7 unless a pattern is given, and their name"""
    if pattern is None:
        return prbs.bits(count), "PRBS7"
    bits = list(pattern)
    return bits, f"{len(bits)} bits"


def pattern_sources(pattern, target, rails=None):
    """the differential input playing the pattern at the CML levels, following the chip's own iovdd
    behind a supply path"""
    high, low = target["off"]["A"], target["on"]["A"]
    if rails is None:
        return prbs.differential("in", "a", "a_n", pattern, RATE, high, low, EDGE, LEAD)
    return prbs.differential("in", "a", "a_n", pattern, RATE, f"{{{high!r} - vcc}}", f"{{{low!r} - vcc}}",
                             EDGE, LEAD, reference="iovdd")


def op_deck(title, header, body, start=()):
    """the operating point of a circuit, every vector written"""
    return "\n".join([title, f".include {header}", *body, *start, ".control", "set num_threads=1",
                      "set filetype=binary", "op", "write op.raw", ".endc", ".end"]) + "\n"


def nodesets(waves):
    """a nodeset of every node of an operating point but the devices' own inner nodes"""
    found = [f".nodeset {name}={value:.9g}" for name, value in zip(waves.names, waves.data[0])
             if name.startswith("v(") and "#" not in name and math.isfinite(value)]
    if not found:
        raise BenchError("the operating point holds no node to start from")
    return found


def header_at(header, temp, folder):
    """a copy of a deck header at another temperature"""
    try:
        lines = Path(header).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the header {header} ({error.strerror})") from None
    if not any(line.startswith(".temp ") for line in lines):
        raise BenchError(f"{header} sets no .temp")
    changed = [f".temp {temp:g}" if line.startswith(".temp ") else line for line in lines]
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(changed) + "\n")
    return path


def warm_start(body, header, folder):
    """nodesets of every node of the circuit's operating point at 25 C

    Where ngspice finds no operating point at a corner even with the thermal nodesets, it finds
    one from these, because the failure depends on where the Newton steps start and not on the
    circuit (doc/levels.rst, Operating point over temperature and supply).
    """
    text = op_deck(f"* operating point at {START_TEMP:g} C", header_at(header, START_TEMP, folder), body)
    ngspice.run(text, folder)
    return nodesets(raw.read(Path(folder) / "op.raw", "operating point"))


def no_operating_point(folder):
    try:
        return NO_OP in (Path(folder) / "run.log").read_text()
    except OSError:
        return False


def slice_stack(cell, cells, devices):
    """Q1, Q2, M and E1 of the slice from the topology at its port OUT, so that a netlist whose
    inner nets are numbered serves as well as the schematic"""
    out = vce.joined(netlist.read(cells), cell, PORTS[cell], "OUT")
    return vce.stack(devices, out)


def run_started(text, body, header, folder, again):
    """ngspice's output of a deck; where ngspice finds no operating point, the deck that again gives with
    nodesets of the circuit's operating point at 25 C is run in its place"""
    try:
        return ngspice.run(text, folder)
    except ngspice.SpiceError:
        if not no_operating_point(folder):
            raise
        return ngspice.run(again(warm_start(body, header, Path(folder) / "start")), folder)


def ideal_start(cell, code, target, header, cells, pattern, bias_cells, folder):
    """nodesets of every node of the circuit's operating point with ideal rails, which the circuit behind
    a supply path shares, since the path's inductances are shorts and its decoupling open at DC

    From its own first guess, ngspice found no operating point behind the path at codes 4 and 7 at the
    fast corner with ufp_bias as drawn, even from the nodesets at 25 C; from these it finds it at once.
    """
    body = circuit(cell, code, target, cells, pattern_sources(pattern, target), None, bias_cells)[0]
    title = f"* {cell} operating point with ideal rails"
    run_started(op_deck(title, header, body), body, header, folder, lambda start: op_deck(title, header, body, start))
    return nodesets(raw.read(Path(folder) / "op.raw", "operating point"))


def simulate(cell, code, target, header, cells, folder, temp, step=STEP, count=BITS, extra=(), pattern=None,
             rails=None, bias_cells=BIAS):
    start = ()
    if rails is not None:
        start = ideal_start(cell, code, target, header, cells, played(pattern, count)[0], bias_cells,
                            Path(folder) / "ideal")
    text, devices, pattern, body = deck(cell, code, target, header, cells, step, count, extra, start, pattern,
                                        rails=rails, bias_cells=bias_cells)
    stack = slice_stack(cell, cells, devices)
    log = run_started(text, body, header, folder,
                      lambda start: deck(cell, code, target, header, cells, step, count, extra, start, pattern,
                                         rails, bias_cells)[0])
    waves = raw.read(Path(folder) / "prbs.raw")
    found = vce.peaks(waves, devices)
    settled = prbs.settled(pattern, RATE, LEAD)
    figures = vce.figures(waves, devices, settled, "out", stack.lower, stack.upper, temp)
    supply = float(-np.mean(waves.vector("i(vio)")))
    e1_low, e1_high = vce.settled_levels(waves, stack.emitter, settled)
    dip = min(e1_low, e1_high) - vce.least_after(waves, stack.emitter, LEAD)
    bounce = None if rails is None else bounce_v(waves)
    return Run(cell, code, step, found, figures, supply * 1e3, dip, log, waves, tuple(pattern), bounce)


def bounce_v(waves, start=LEAD):
    """peak to peak of the chip's iovdd over its iovss, node 0, after the lead-in"""
    time = waves.vector("time")
    kept = vce.voltage(waves, "iovdd")[time >= start]
    if kept.size == 0 or not np.all(np.isfinite(kept)):
        raise BenchError(f"no usable rail voltage after {start * 1e12:.1f} ps")
    return float(kept.max() - kept.min())


def header_file(corner, folder):
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {corner.name}", *ngspice.header(corner)]) + "\n")
    return path


def schematic_cells(folder, paths=SCHEMATICS):
    """the schematics of the slice and its bank in one netlist, as the sign-off passes them"""
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        path.write_text("\n".join(Path(item).read_text() for item in paths))
    except OSError as error:
        raise BenchError(f"cannot read a schematic ({error})") from None
    return path


def study(path=STUDY):
    """the stored step study: netlist digest, corner, code and the V_CE difference"""
    found = files.toml(path, "step study", BenchError, "; run make vce-step")
    for key in ("digest", "corner", "code", "vce_coarse_v", "vce_fine_v", "added_v"):
        if key not in found:
            raise BenchError(f"{path}: the step study has no {key}")
    for key in ("vce_coarse_v", "vce_fine_v", "added_v"):
        if isinstance(found[key], bool) or not isinstance(found[key], (int, float)):
            raise BenchError(f"{path}: {key} of the step study is not a number")
    step_difference(found, path)
    return found


def step_difference(found, path):
    """a stored study's added_v, refused unless it is its fine less its coarse V_CE, floored at zero"""
    if abs(found["added_v"] - max(0.0, found["vce_fine_v"] - found["vce_coarse_v"])) > 2e-6:
        raise BenchError(f"{path}: added_v is not the fine less the coarse figure, floored at zero")
    return float(found["added_v"])


def digest(cells, bias=BIAS):
    """digest of the slice's netlist and the bias cell's schematic that the prbs bench runs on"""
    try:
        return netlist.digest(Path(cells).read_text() + "\n" + Path(bias).read_text())
    except OSError as error:
        raise BenchError(f"cannot read a netlist of the prbs bench ({error.strerror})") from None


def step_margin(cells, path=STUDY):
    """the study's difference, refused when it ran on another netlist"""
    found = study(path)
    current = digest(cells)
    if current != found["digest"]:
        raise BenchError(f"the step study in {path} ran on another netlist; run make vce-step")
    return float(found["added_v"])


def run_lines(run, prefix=""):
    """the figures of one run that both prbs benches print, V_CE as simulated"""
    figures = run.figures
    return [f"{prefix}share_q1_pct = {figures['share_lower_pct']:.4f}",
            f"{prefix}share_q2_pct = {figures['share_upper_pct']:.4f}",
            f"{prefix}swing_v = {figures['swing_v']:.6f}",
            f"{prefix}vce_on_min_v = {figures['vce_on_min_v']:.6f}",
            f"{prefix}thermal_rise_k = {figures['thermal_rise_k']:.4f}",
            f"{prefix}supply_ma = {run.supply_ma:.4f}",
            f"{prefix}dip_e1_v = {run.dip_e1_v:.6f}"]


def prbs_lines(run, added, limit, supply, every=False, shown=3):
    """the prbs bench's report of one run: text lines, then one 'name = value' line a figure"""
    worst = vce.greatest(run.peaks)
    figures = run.figures
    lines = [f"code {run.code}: greatest V_CE {worst.vce:.6f} V on {worst.device.name} at {worst.time * 1e12:.1f} ps, "
             f"least on-state V_CE on {figures['vce_on_min_device']}, "
             f"greatest rise on {figures['thermal_rise_device']}"]
    listed = run.peaks if every else sorted(run.peaks, key=lambda peak: -peak.vce)[:shown]
    for peak in listed:
        lines.append(f"  {peak.device.name} peak {peak.vce:.4f} V at {peak.time * 1e12:.1f} ps, "
                     f"margin {limit - peak.vce - added:.4f} V to {limit:g} V with the step study's {added:.4f} V")
    lines.append(f"  {supply.text}")
    lines += [f"vce_max_raw_v = {worst.vce:.6f}",
              f"vce_step_added_v = {added:.6f}",
              f"vce_max_v = {worst.vce + added:.6f}",
              *run_lines(run),
              f"supply_level_ma = {supply.total_ma:.4f}",
              f"supply_error_pct = {supply.error_pct(run.supply_ma):.4f}"]
    return lines


# supply current predicted from the level targets

SUPPLY_LOADS = ("XRF1", "XRF1N", "XRF2", "XRF2N", "XRL1", "XRL3", "XRK1")
STATES = ("on", "off")


@dataclass(frozen=True)
class Supply:
    tails_ma: float
    loads_ma: float
    references_ma: float
    bias_ma: float

    @property
    def total_ma(self):
        return self.tails_ma + self.loads_ma + self.references_ma + self.bias_ma

    @property
    def text(self):
        return (f"iovdd current from the levels {self.total_ma:.3f} mA: main tail and I_C3 {self.tails_ma:.3f}, "
                f"follower and helper loads and E1's keep {self.loads_ma:.3f}, IBIAS and IAUX "
                f"{self.references_ma:.3f}, ufp_bias's own {self.bias_ma:.3f}")

    def error_pct(self, measured_ma):
        """the run's mean supply current less the prediction, over the prediction, with its sign"""
        if not math.isfinite(measured_ma):
            raise BenchError(f"the run's supply current {measured_ma} mA is not a number")
        return 100 * (measured_ma - self.total_ma) / self.total_ma


def _target_number(target, key):
    value = target.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"the level targets have no usable {key}")
    return float(value)


def _level(target, state, net):
    nodes = {name.lower(): value for name, value in target[state].items()}
    value = nodes.get(net.lower())
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"the level targets have no usable level of {net} in the {state} state")
    return float(value)


def supply_deck(target, header, schematic=levels.SCHEMATIC):
    """ufp_bias alone at the slice's levels with I_C3 drawn from VCC2, and each load of the slice's
    supply alone with its ends at the levels of both states"""
    cell = netlist.read(schematic).get("ufp_doubler")
    if cell is None:
        raise BenchError(f"{schematic}: no subckt ufp_doubler")
    i_c3 = _target_number(target, "i_c3_a")
    lines = ["* supply current predicted from the level targets", f".include {header}", f".include {BIAS}",
             "vio iovdd 0 dc {vcc}", "vdd vdd 0 dc {vdd}", f"rref rref 0 {RREF:g}",
             f"vib ibias 0 dc {_level(target, 'on', 'IBIAS')!r}", f"via iaux 0 dc {_level(target, 'on', 'IAUX')!r}",
             f"ic3 vcc2 0 dc {i_c3!r}", "x2 vcc2 ibias iaux rref iovdd 0 vdd 0 ufp_bias"]
    prints = ["let bias_own = -i(vio) - i(vib) - i(via) - " + repr(i_c3), "print bias_own"]
    for name in SUPPLY_LOADS:
        instance = cell.instance(name)
        found = currents.held(name, instance.model, instance.nets, instance.params,
                              lambda state, net: _level(target, state, net))
        lines += found[0]
        prints += found[1]
    return "\n".join([*lines, ".control", "set num_threads=1", "op", *prints, ".endc", ".end"]) + "\n"


def predicted_supply(target, header, folder):
    """the mean iovdd current of the slice with ufp_bias that the level targets give

    The bleeds of M and M_N return through E1 into the main tail, and the keep resistor of Q3's tail
    draws from Q3's emitter, so neither is counted apart. The base currents of the tails and the
    references are left out.
    """
    printed = ngspice.printed(ngspice.run(supply_deck(target, header), folder))
    loads = 0.0
    for name in SUPPLY_LOADS:
        for state in STATES:
            ends = [printed.get(f"i{index}_{name}_{state}".lower()) for index in (0, 1)]
            if None in ends:
                raise BenchError(f"ngspice printed no current of {name} in the {state} state")
            # the ends differ only by the bulk's leakage
            loads += max(abs(ends[0]), abs(ends[1])) / len(STATES)
    if "bias_own" not in printed:
        raise BenchError("ngspice printed no current of ufp_bias")
    tails = _target_number(target, "i_tail_a") + _target_number(target, "i_c3_a")
    references = _target_number(target, "ibias_a") + _target_number(target, "iaux_a")
    return Supply(1e3 * tails, 1e3 * loads, 1e3 * references, 1e3 * printed["bias_own"])


# the two extractions compared

CONFIG = "signoff/pad.toml"
AGREEMENT = "extraction_agreement"
EXTRACT_SECONDS = 600
PEX_VAR = "_pex"


def row_corners(names, path=ngspice.LIMITS):
    """the corners at which the named spec rows are read, each row once, every corner where one names none"""
    table = files.toml(path, "limits", BenchError)
    found = []
    for name in names:
        rows = [row for row in table.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
        if len(rows) != 1:
            raise BenchError(f"{path}: {len(rows)} spec rows {name}, not one")
        if "corners" not in rows[0]:
            return [corner.name for corner in ngspice.corners(path)]
        corners = rows[0]["corners"]
        if not isinstance(corners, list) or not corners or not all(isinstance(item, str) and item for item in corners):
            raise BenchError(f"{path}: the corners of spec row {name} are not a list of names")
        found += [item for item in corners if item not in found]
    return found


def compared_corners(path=ngspice.LIMITS):
    """the corners at which the row of the extractions' agreement is read"""
    return row_corners((AGREEMENT,), path)


def fresh(path, layout):
    """refuses an extracted netlist that is missing or older than its layout"""
    try:
        made = Path(path).stat().st_mtime_ns
    except OSError:
        raise BenchError(f"{path}: no extracted netlist") from None
    try:
        drawn = Path(layout).stat().st_mtime_ns
    except OSError:
        raise BenchError(f"{layout}: no layout to compare the netlist's age with") from None
    if made < drawn:
        raise BenchError(f"{path} is older than {layout}; extract it again")
    return Path(path)


def magic_netlist(cell, folder, root=ROOT, config=CONFIG, pex=True):
    """Magic's netlist of the drawn cell, extracted by the sign-off into the bench's own folder, so that
    it is always that of the layout the run sees

    Where a cell's extracted netlist is set, signoff extract writes that one, so the cell's extracted
    must be the entry CELL_pex of [vars], which the bench empties to get Magic's; a cell without one
    is extracted with pex false.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").unlink(missing_ok=True)
    emptied = ["-D", f"{cell}{PEX_VAR}="] if pex else []
    command = ["signoff", "extract", str(config), cell, *emptied, "--out", str(folder / "log"), "--to", str(folder)]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=EXTRACT_SECONDS)
    except FileNotFoundError:
        raise BenchError("signoff is not on PATH, so Magic's netlist cannot be extracted") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"signoff extract of {cell} took over {EXTRACT_SECONDS} s") from None
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = (done.stdout + done.stderr).strip().splitlines()
        raise BenchError(f"signoff extract of {cell} failed: {said[-1] if said else f'exit {done.returncode}'}")
    path = fresh(folder / f"{cell}.spice", Path(root) / "build" / "gds" / f"{cell}.gds")
    with open(path) as handle:
        title = handle.readline().strip()
    if title != f"* {cell}, extracted by Magic":
        raise BenchError(f"{path} is not Magic's netlist (its title is {title!r}); the extracted of {cell} "
                         f"must be ${cell}{PEX_VAR}")
    return path


def holds(path, cell):
    """the subckt cell of a netlist, refused where the netlist has none"""
    found = netlist.read(path).get(cell.lower())
    if found is None:
        raise BenchError(f"{path}: no subckt {cell}")
    return found


def distinct(first, second, cell):
    """refuses two netlists that hold the same subckt cell, which would compare a netlist with itself"""
    found = [holds(path, cell) for path in (first, second)]
    if found[0] == found[1]:
        raise BenchError(f"{first} and {second} hold the same {cell}; the sign-off must hand the bench "
                         f"klayout-pex's netlist (extracted of {cell})")


def vce_difference_pct(kpex, magic):
    """100 |magic - kpex| / kpex of the greatest V_CE of the two runs"""
    if not (math.isfinite(kpex) and math.isfinite(magic)) or kpex <= 0:
        raise BenchError(f"no V_CE difference from {kpex} V and {magic} V")
    return 100 * abs(magic - kpex) / kpex


def comparison_lines(kpex_run, magic_run):
    """the prbs_magic bench's report: both runs' figures by netlist, then their V_CE difference"""
    runs = (("kpex", kpex_run), ("magic", magic_run))
    worst = {form: vce.greatest(run.peaks) for form, run in runs}
    lines = [f"{form}: greatest V_CE {worst[form].vce:.6f} V on {worst[form].device.name} "
             f"at {worst[form].time * 1e12:.1f} ps, code {run.code}" for form, run in runs]
    for form, run in runs:
        lines += [f"{form}_vce_max_raw_v = {worst[form].vce:.6f}", *run_lines(run, f"{form}_")]
    lines.append(f"vce_max_diff_pct = {vce_difference_pct(worst['kpex'].vce, worst['magic'].vce):.4f}")
    return lines
