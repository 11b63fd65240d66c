from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlist, ngspice, prbs, raw, slicebench, vce
from .slicebench import BITS, EDGE, RATE, RREF, RREF_PAD, STEP

ROOT = Path(__file__).resolve().parents[2]
SLICE = ROOT / "schematics" / "ufp_doubler.spice"
PORTS = ("vcc2", "ibias", "iaux", "rref", "iovdd", "0", "vdd", "0")
# the bank's greatest capacitance at node B (code 7, doc/ufp_capbank3.rst)
BANK = 483e-15
START = 0.5e-6
WINDOW = 0.4e-6
PATTERN_STEP = 10e-12
COARSE = 1e-9

# the slice's reference branches and one R_h pair with its switch, taken from its schematic
LOAD = ("XDR1", "XQR1", "XRR1", "XMH1", "XRL1", "XDR3", "XQR3", "XRR3", "XMH3", "XRL3",
        "XRH", "XRHN", "XQ3", "XQ3N")
NETS = {"IBIAS": "ibias_l", "IAUX": "iaux_l", "VCC2": "vcc2", "iovdd": "iovdd", "iovss": "0",
        "B": "b", "B_N": "b_n", "A1": "a1", "A1N": "a1n", "E3": "e3"}


# a bench error, so that the bench command's wrapper prints it on one line
class BiasBenchError(slicebench.BenchError):
    pass


@dataclass(frozen=True)
class Target:
    vcc2_v: float
    ibias_a: float
    iaux_a: float
    i_c3_a: float
    e3_v: float
    a1_high_v: float
    a1_low_v: float

    @property
    def share(self):
        return self.iaux_a / self.ibias_a


def target_of(levels_corner):
    """the level calculation's figures that the bench loads and compares with"""
    try:
        on, off = levels_corner["on"], levels_corner["off"]
        a1 = (float(on["A1"]), float(off["A1"]))
        found = Target(float(levels_corner["vcc2_v"]), float(levels_corner["ibias_a"]),
                       float(levels_corner["iaux_a"]), float(levels_corner["i_c3_a"]),
                       float(on["E3"]), max(a1), min(a1))
    except (KeyError, TypeError, ValueError) as error:
        raise BiasBenchError(f"the level table lacks a figure the bias bench needs ({error})") from None
    if min(found.vcc2_v, found.ibias_a, found.iaux_a, found.i_c3_a, found.e3_v) <= 0:
        raise BiasBenchError("a target of the level table is not positive")
    return found


def load_lines(slice_path=SLICE, nets=NETS):
    """the load devices of the slice, renamed into the bench"""
    try:
        cells = netlist.read(slice_path)
    except (OSError, netlist.NetlistError) as error:
        raise BiasBenchError(f"cannot read the slice's schematic ({error})") from None
    if "ufp_doubler" not in cells:
        raise BiasBenchError(f"{slice_path} holds no subckt ufp_doubler")
    body = cells["ufp_doubler"]
    lines = []
    for name in LOAD:
        try:
            device = body.instance(name)
        except netlist.NetlistError:
            raise BiasBenchError(f"the slice has no {name} to load the bias cell with") from None
        mapped = [nets.get(net, f"l_{net.lower()}") for net in device.nets]
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"xl_{name.lower()} {' '.join(mapped)} {device.model} {params}".rstrip())
    return lines


def thermal_lines(cells, load=None):
    """nodesets of the thermal node of every HBT of the bias cell and of the load"""
    try:
        devices = vce.hbts(netlist.read(cells), "ufp_bias", "x1", PORTS)
    except (OSError, netlist.NetlistError, vce.VceError) as error:
        raise BiasBenchError(f"cannot list the bias cell's HBTs ({error})") from None
    loaded = [line.split()[0] for line in (load if load is not None else load_lines())
              if "npn13g2" in line.lower().split()[1:]]
    return slicebench.thermal_nodesets(devices) + [f".nodeset v({name}.t)=0" for name in loaded]


def deck(target, header, cells, vcc, vdd, load=None, step=STEP, count=BITS):
    """ufp_bias from its operating point, then PRBS7 switching one R_h pair on VCC2; with no pattern
    (count 0) the run ends where the pattern would start"""
    # PRBS7 opens with its run of seven ones, so one opposite bit leads it in and the run starts on an edge
    pattern = [1 - bit for bit in prbs.bits(1)] + prbs.bits(count) if count else [0]
    stop = START + (len(pattern) + 2) / RATE if count else START
    grid = " ".join(f"{time:.12g} 0" for time in breakpoints(pattern, stop, step) if count) or f"{START:.12g} 0"
    tail = target.e3_v / target.i_c3_a
    lines = [
        f"* ufp_bias settled and PRBS7 at {RATE / 1e9:g} Gb/s on one R_h pair",
        f".include {header}",
        f".include {cells}",
        f"vio iovdd 0 dc {vcc:g}",
        f"vdd vdd 0 dc {vdd:g}",
        f"rref rref 0 {RREF:g}",
        f"cref rref 0 {RREF_PAD:g}",
        "vmib ibias ibias_l dc 0",
        "vmia iaux iaux_l dc 0",
        *(load if load is not None else load_lines()),
        f"cbank b 0 {BANK:g}",
        f"rtail e3 0 {tail:.6g}",
        *prbs.differential("sw", "a1", "a1n", pattern, RATE, target.a1_high_v, target.a1_low_v, EDGE, START),
        # breakpoints hold the step at STEP over the longest run and at PATTERN_STEP over the rest of the
        # pattern, and leave the settled stretch before it coarse
        f"vgrid grid 0 pwl({grid})",
        "rgrid grid 0 1k",
        f"x1 {' '.join(PORTS)} ufp_bias",
        *thermal_lines(cells, load),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(vcc2) v(iovdd) i(vmib) i(vmia) v(rref) v(b)",
        f"tran {step:.4g} {stop:.9g} 0 {COARSE:.4g}",
        "write bias.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", pattern


def breakpoints(pattern, stop, step=STEP, coarse=PATTERN_STEP):
    """times from START to stop, step apart from the longest run's first bit to two bits after it"""
    first, length = longest_run(pattern)
    fine_end = START + (first + length + 2) / RATE
    times = []
    steps = int(round((fine_end - START) / step))
    times += [START + k * step for k in range(steps)]
    coarse_steps = int(np.ceil((stop - fine_end) / coarse))
    times += [fine_end + k * coarse for k in range(coarse_steps + 1)]
    return times


def _finite(values, what):
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BiasBenchError(f"{what} holds no usable values")
    return values


def _series(waves, name):
    try:
        return _finite(waves.vector(name), name)
    except raw.RawError as error:
        raise BiasBenchError(str(error)) from None


def _window(time, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise BiasBenchError(f"the run holds no point in the {what} window, {start:g} to {stop:g} s")
    return inside


def settled(waves, target, stop=START, window=WINDOW):
    """mean VCC2, IBIAS and IAUX over the window before the pattern starts, with their errors"""
    time = _series(waves, "time")
    inside = _window(time, stop - window, stop, "settled")
    span = time[inside]
    if span[-1] - span[0] < window / 2:
        raise BiasBenchError("the settled window holds too short a stretch of the run")

    def mean(name):
        return float(np.trapezoid(_series(waves, name)[inside], span) / (span[-1] - span[0]))

    vcc2, ibias, iaux = mean("vcc2"), mean("i(vmib)"), mean("i(vmia)")
    signed = 100.0 * (ibias / target.ibias_a - 1.0)
    return {
        "vcc2_v": vcc2, "ibias_ma": 1e3 * ibias, "iaux_ma": 1e3 * iaux,
        "vcc2_static_error_mv": 1e3 * abs(vcc2 - target.vcc2_v),
        "ibias_error_pct": abs(signed), "ibias_signed_error_pct": signed,
        "iaux_error_pct": 100.0 * abs(iaux / target.iaux_a - 1.0),
        "iaux_signed_error_pct": 100.0 * (iaux / target.iaux_a - 1.0),
    }


def longest_run(bits):
    """(first bit, length) of the first longest run of equal bits"""
    pattern = list(bits)
    if not pattern:
        raise BiasBenchError("an empty pattern has no run")
    best = (0, 1)
    first = 0
    for k in range(1, len(pattern) + 1):
        if k == len(pattern) or pattern[k] != pattern[first]:
            if k - first > best[1]:
                best = (first, k - first)
            first = k
    return best


def pattern_run(waves, target, bits, start=START, rate=RATE, window=WINDOW):
    """VCC2's greatest error from the settled window to the end of the pattern, and its droop over
    the longest run of equal bits (positive when VCC2 falls)"""
    time = _series(waves, "time")
    vcc2 = _series(waves, "vcc2")
    whole = _window(time, start - window, start + len(bits) / rate, "pattern")
    first, length = longest_run(bits)
    begin = start + first / rate
    during = _window(time, begin, begin + length / rate, "longest run")
    level = float(np.interp(begin, time, vcc2))
    return {
        "vcc2_error_mv": 1e3 * float(np.max(np.abs(vcc2[whole] - target.vcc2_v))),
        "vcc2_droop_mv": 1e3 * (level - float(np.min(vcc2[during]))),
        "longest_run_bits": length,
    }


def simulate(target, header, cells, folder, vcc, vdd, load=None, pattern=True, step=STEP):
    text, bits = deck(target, header, cells, vcc, vdd, load, step=step, count=BITS if pattern else 0)
    ngspice.run(text, folder)
    waves = raw.read(Path(folder) / "bias.raw")
    figures = settled(waves, target)
    if pattern:
        figures.update(pattern_run(waves, target, bits))
    return figures


SETTLED = ("vcc2_v", "ibias_ma", "iaux_ma", "vcc2_static_error_mv", "ibias_error_pct", "ibias_signed_error_pct",
           "iaux_error_pct", "iaux_signed_error_pct")
PATTERN = ("vcc2_error_mv", "vcc2_droop_mv")


def lines(figures, pattern=True):
    names = SETTLED + (PATTERN if pattern else ())
    missing = [name for name in names if name not in figures]
    if missing:
        raise BiasBenchError(f"no figure {', '.join(missing)}")
    return [f"{name} = {figures[name]:.6g}" for name in names]
