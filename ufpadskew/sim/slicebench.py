import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import files
from . import levels, netlist, ngspice, prbs, raw, vce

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
CODES = (0, 4, 7)
PORTS = {
    "ufp_doubler": ("a", "a_n", "out", "b2", "b1", "b0", "vcc2", "ibias", "iaux", "iovdd", "0", "vdd", "0"),
    "ufp_cascode": ("a", "a_n", "out", "b2", "b1", "b0", "vb", "ibias", "iovdd", "0", "vdd", "0"),
}


class BenchError(Exception):
    pass


FAILURES = (BenchError, levels.LevelsError, netlist.NetlistError, ngspice.SpiceError, raw.RawError, vce.VceError)


def command(name, body):
    """exit status of a bench command: an error of a run or of its inputs is printed and fails it"""
    try:
        return body()
    except FAILURES as error:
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


BIAS_PORTS = ("vcc2", "ibias_b", "iaux_b", "rref", "iovdd", "0", "vdd", "0")


def thermal_nodesets(devices):
    """every HBT's thermal node held at the ambient while ngspice looks for the operating point

    With self-heating on, the first Newton steps of the whole slice can drive an HBT's thermal node
    to a temperature where its model returns NaN (seen on Q3 at 125 C), and no operating point is
    found; held at zero rise, the circuit converges first and the rise follows once it is released.
    """
    return [f".nodeset v({device.thermal})=0" for device in devices]


def circuit(cell, code, target, cells, inputs):
    """the slice at one bank code with its load, its bias and the given input sources, and every
    HBT's thermal nodeset; the doubler is fed by ufp_bias through ammeters, the cascode by an ideal
    VB and IBIAS from the level calculation"""
    if cell not in PORTS:
        raise BenchError(f"no bench for {cell}")
    if not 0 <= code <= 7:
        raise BenchError(f"code {code} is outside 0..7")
    found = netlist.read(cells, BIAS) if cell == "ufp_doubler" else netlist.read(cells)
    devices = vce.hbts(found, cell, "x1", PORTS[cell])
    if cell == "ufp_doubler":
        bias_devices = vce.hbts(found, "ufp_bias", "x2", BIAS_PORTS)
        bias = [f".include {BIAS}", f"x2 {' '.join(BIAS_PORTS)} ufp_bias",
                "vmib ibias_b ibias dc 0", "vmia iaux_b iaux dc 0",
                f"rref rref 0 {RREF:g}", f"cref rref 0 {RREF_PAD:g}"]
    else:
        bias_devices = []
        bias = [f"vb vb 0 dc {target['vb_cascode_v']:.6g}", f"ibias iovdd ibias dc {target['ibias_a']:.6g}"]
    lines = [
        f".include {cells}",
        "vio iovdd 0 dc {vcc}",
        "vdd vdd 0 dc {vdd}",
        *bias,
        *(f"v{name} {name} 0 dc {{vcc * {(code >> shift) & 1}}}" for name, shift in (("b2", 2), ("b1", 1), ("b0", 0))),
        *inputs,
        f"rload out iovdd {LOAD:g}",
        f"cpad out 0 {PAD:g}",
        f"cdiodes out 0 {DIODES:g}",
        f"x1 {' '.join(PORTS[cell])} {cell}",
        *thermal_nodesets(devices + bias_devices),
    ]
    return lines, devices, bias_devices


def deck(cell, code, target, header, cells, step=STEP, count=BITS, extra=(), start=()):
    """a PRBS7 run of one slice at one bank code, and the circuit without its control lines"""
    pattern = prbs.bits(count)
    high, low = target["off"]["A"], target["on"]["A"]
    stop = LEAD + count / RATE
    inputs = prbs.differential("in", "a", "a_n", pattern, RATE, high, low, EDGE, LEAD)
    body, devices, _ = circuit(cell, code, target, cells, inputs)
    saved = " ".join(vce.vectors(devices) + ["out", "a", "a_n", "x1.e1", "i(vio)"])
    lines = [
        f"* {cell} PRBS7 at {RATE / 1e9:g} Gb/s, bank code {code}, step {step * 1e12:g} ps",
        f".include {header}",
        *body,
        *start,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {saved}",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        *extra,
        "write prbs.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", devices, pattern, body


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


def simulate(cell, code, target, header, cells, folder, temp, step=STEP, count=BITS, extra=()):
    text, devices, pattern, body = deck(cell, code, target, header, cells, step, count, extra)
    try:
        log = ngspice.run(text, folder)
    except ngspice.SpiceError:
        if not no_operating_point(folder):
            raise
        start = warm_start(body, header, Path(folder) / "start")
        text, devices, pattern, _ = deck(cell, code, target, header, cells, step, count, extra, start)
        log = ngspice.run(text, folder)
    waves = raw.read(Path(folder) / "prbs.raw")
    found = vce.peaks(waves, devices)
    lower = vce.device(devices, "x1.m", "x1.e1")
    upper = vce.device(devices, "out", "x1.m")
    settled = prbs.settled(pattern, RATE, LEAD)
    figures = vce.figures(waves, devices, settled, "out", lower, upper, temp)
    supply = float(-np.mean(waves.vector("i(vio)")))
    e1_low, e1_high = vce.settled_levels(waves, "x1.e1", settled)
    dip = min(e1_low, e1_high) - vce.least_after(waves, "x1.e1", LEAD)
    return Run(cell, code, step, found, figures, supply * 1e3, dip, log)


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
    if abs(found["added_v"] - max(0.0, found["vce_fine_v"] - found["vce_coarse_v"])) > 2e-6:
        raise BenchError(f"{path}: added_v is not the fine less the coarse figure, floored at zero")
    return found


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


def prbs_lines(run, added, limit, every=False, shown=3):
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
    lines += [f"vce_max_raw_v = {worst.vce:.6f}",
              f"vce_step_added_v = {added:.6f}",
              f"vce_max_v = {worst.vce + added:.6f}",
              f"share_q1_pct = {figures['share_lower_pct']:.4f}",
              f"share_q2_pct = {figures['share_upper_pct']:.4f}",
              f"swing_v = {figures['swing_v']:.6f}",
              f"vce_on_min_v = {figures['vce_on_min_v']:.6f}",
              f"thermal_rise_k = {figures['thermal_rise_k']:.4f}",
              f"supply_ma = {run.supply_ma:.4f}",
              f"dip_e1_v = {run.dip_e1_v:.6f}"]
    return lines
