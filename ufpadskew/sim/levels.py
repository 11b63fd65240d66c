import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import files
from . import netlist, ngspice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "pad.limits.toml"
SCHEMATIC = ROOT / "schematics" / "ufp_doubler.spice"
TARGETS = ROOT / "benches" / "levels.toml"
FOLDER = ROOT / "build" / "levels"

# design figures of the slice
SWING = 1.30          # the swing row's 1.2 V and 0.1 V for IBIAS and the extracted slice
FLOOR = 0.45          # the 0.4 V row and 50 mV for tails, mismatch and extraction
TARGET = 1.35         # static off-state V_CE, so that the crossing dip stays under the limit
TARGET_UPPER = 1.40   # Q2 and its partner, whose emitters do not dip at the crossing
SPLIT = 0.020         # M off this far under the middle, so that Q1 and Q2 share the 50 mV between their targets
CML_SWING = 0.4
LOAD = 50.0           # off-chip load to VCC
PASSES = 20
WORKERS = 2
INNER = 6
SETTLED = 5e-5
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333e-5

# instance: (collector, base, emitter) or resistor ends, as the equations take them
TOPOLOGY = {
    "XF1": ("iovdd", "A_N", "A1"), "XF1N": ("iovdd", "A", "A1N"),
    "XD2": ("iovdd", "iovdd", "C2"), "XD2N": ("iovdd", "iovdd", "C2N"),
    "XF2": ("C2", "A1", "A2"), "XF2N": ("C2N", "A1N", "A2N"),
    "XQ1": ("M", "A2", "E1"), "XQ1N": ("M_N", "A2N", "E1"),
    "XQ2": ("OUT", "B", "M"), "XQ2N": ("ON", "VCC2", "M_N"),
    "XQ3": ("B", "A1", "E3"), "XQ3N": ("B_N", "A1N", "E3"),
    "XQT1": ("E1", "L1", "ET1"), "XQT3": ("C3", "L3", "ET3"),
    "XDR1": ("IBIAS", "IBIAS", "NR1"), "XQR1": ("NR1", "L1", "ER1"),
    "XDR3": ("IAUX", "IAUX", "NR3"), "XQR3": ("NR3", "L3", "ER3"),
    "XRF1": ("A1", "iovss"), "XRF1N": ("A1N", "iovss"), "XRF2": ("A2", "iovss"), "XRF2N": ("A2N", "iovss"),
    "XRBL": ("M", "E1"), "XRBLN": ("M_N", "E1"), "XRT": ("iovdd", "OUT"), "XRD": ("iovdd", "ON"),
    "XRH": ("VCC2", "B"), "XRHN": ("VCC2", "B_N"), "XRE1": ("ET1", "iovss"), "XD3": ("E3", "E3", "C3"),
    "XRK1": ("E1", "iovss"), "XRK3": ("C3", "iovss"),
    "XRE3": ("ET3", "iovss"), "XRR1": ("ER1", "iovss"), "XRR3": ("ER3", "iovss"),
    "XRL1": ("L1", "iovss"), "XRL3": ("L3", "iovss"),
    "XMH1": ("iovdd", "IBIAS", "L1"), "XMH3": ("iovdd", "IAUX", "L3"),
}
PAIRS = (("XF1", "XF1N"), ("XF2", "XF2N"), ("XD2", "XD2N"), ("XQ1", "XQ1N"), ("XQ3", "XQ3N"),
         ("XRF1", "XRF1N"), ("XRF2", "XRF2N"), ("XRBL", "XRBLN"), ("XRH", "XRHN"))
# which devices conduct in which state: main in the on state (OUT low), partner in the off state
ROLES = {"XQ1": "main", "XQ2": "main", "XQ3": "main", "XQ1N": "partner", "XQ2N": "partner", "XQ3N": "partner"}
DIPPED = {"E1": "dip_e1_v", "E3": "dip_e3_v"}
SWINGS_WITH_VCC2 = {"XQ1": "off", "XQ2": "off", "XQ3": "off", "XQ1N": "on", "XQ2N": "on", "XQ3N": "on"}


class LevelsError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    vce_max: float
    floor_row: float
    swing_row: float
    vcc2_tolerance: float


@dataclass
class Device:
    name: str
    collector: str
    emitter: str
    role: str
    vce: dict = field(default_factory=dict)


@dataclass
class Corner:
    name: str
    vcc: float
    temp: float
    nodes: dict
    targets: dict
    devices: list
    errors: list


def limits(path=LIMITS):
    """the rows that the level calculation sizes against"""
    table = files.toml(path, "limits", LevelsError)
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    wanted = {"vce_max": "max", "vce_on_min": "min", "swing": "min", "vcc2_error": "max"}
    found = {}
    for name, bound in wanted.items():
        row = rows.get(name)
        if row is None:
            raise LevelsError(f"{path}: no spec row {name}")
        number = row.get(bound)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise LevelsError(f"{path}: spec row {name} has no usable {bound}")
        found[name] = float(number)
    vcc2_tolerance = found["vcc2_error"] / 1000.0 if rows["vcc2_error"].get("unit") == "mV" else None
    if vcc2_tolerance is None:
        raise LevelsError(f"{path}: spec row vcc2_error is not in mV")
    return Limits(found["vce_max"], found["vce_on_min"], found["swing"], vcc2_tolerance)


def design(path=SCHEMATIC):
    """the slice's instances, checked against the nets that the level equations assume"""
    cells = netlist.read(path)
    slice_ = cells.get("ufp_doubler")
    if slice_ is None:
        raise LevelsError(f"{path}: no subckt ufp_doubler")
    found = {}
    for name, nets in TOPOLOGY.items():
        try:
            instance = slice_.instance(name)
        except netlist.NetlistError as error:
            raise LevelsError(str(error)) from None
        if tuple(net.lower() for net in instance.nets[:len(nets)]) != tuple(net.lower() for net in nets):
            raise LevelsError(f"{name} joins {' '.join(instance.nets)}, the level equations take {' '.join(nets)}")
        found[name] = instance
    for first, second in PAIRS:
        if (found[first].model, found[first].params) != (found[second].model, found[second].params):
            raise LevelsError(f"{first} and {second} differ, the level equations take them equal")
    return found


# device evaluation

def _size(instance):
    return " ".join(f"{key}={text}" for key, text in sorted(instance.params.items()))


def _hbt_lines(tag, instance, emitter_current, vce):
    diode = TOPOLOGY[instance.name][0] == TOPOLOGY[instance.name][1]
    base = f"b_{tag}"
    collector = base if diode else f"c_{tag}"
    lines = [f"vb_{tag} b_{tag} 0 dc 0",
             f"ie_{tag} e_{tag} vneg dc {emitter_current:.9g}",
             f"x_{tag} {collector} {base} e_{tag} vneg npn13G2 {_size(instance)}"]
    if not diode:
        lines.append(f"bc_{tag} c_{tag} 0 v = v(e_{tag}) + {vce:.6g}")
    prints = [f"let vbe_{tag} = -v(e_{tag})", f"print vbe_{tag}", f"let ib_{tag} = -i(vb_{tag})", f"print ib_{tag}"]
    return lines, prints


def _resistor_lines(tag, instance, current):
    current = max(abs(current), 1e-6)
    lines = [f"ir_{tag} 0 r_{tag} dc {current:.9g}", f"x_{tag} r_{tag} 0 0 {instance.model} {_size(instance)}"]
    return lines, [f"let r_{tag} = v(r_{tag}) / {current:.9g}", f"print r_{tag}"]


def _mos_lines(tag, instance, current, vds, vsb):
    lines = [f"vd_{tag} d_{tag} 0 dc {vds:.6g}", f"vg_{tag} g_{tag} 0 dc 1", f"vs_{tag} s_{tag} 0 dc {-vsb:.6g}",
             f"x_{tag} d_{tag} g_{tag} 0 s_{tag} {instance.model} {_size(instance)}"]
    sweep = [f"dc vg_{tag} 0.2 3 0.002", f"meas dc found_{tag} find v(g_{tag}) when i(vd_{tag})=-{current:.9g}",
             f"let vgs_{tag} = found_{tag}", f"print vgs_{tag}"]
    return lines, sweep


def evaluate(points, corner, folder):
    """ngspice DC of every operating point: tag -> figures"""
    fixed = ["* level calculation: device operating points", "vneg vneg 0 dc -6"]
    swept = ["* level calculation: helper gate voltages"]
    ops, sweeps = [], []
    for tag, (kind, instance, *values) in sorted(points.items()):
        if kind == "hbt":
            part, prints = _hbt_lines(tag, instance, *values)
            fixed, ops = fixed + part, ops + prints
        elif kind == "res":
            part, prints = _resistor_lines(tag, instance, *values)
            fixed, ops = fixed + part, ops + prints
        else:
            part, prints = _mos_lines(tag, instance, *values)
            swept, sweeps = swept + part, sweeps + prints
    # the helpers' sweeps run alone, since each sweep point solves the whole deck again
    figures = {}
    for name, lines, control in (("points", fixed, ["op", *ops]), ("helpers", swept, sweeps)):
        if not control:
            continue
        lines = lines + [".control", "set num_threads=1", *control, ".endc", ".end"]
        log = ngspice.run(ngspice.compose("\n".join(lines), corner), Path(folder) / name)
        figures.update(ngspice.printed(log))
    return figures


class Points:
    """device figures of the last evaluation, and the operating points asked for the next"""

    def __init__(self, devices, figures=None, evaluated=None, temp=25.0):
        self.devices = devices
        self.thermal = BOLTZMANN_OVER_Q * (temp + KELVIN)
        self.figures = figures or {}
        self.evaluated = evaluated or {}
        self.asked = {}

    def vbe(self, tag, name, emitter_current, vce):
        """V_BE from the last evaluation, moved to the current asked now by the diode law"""
        self.asked[tag] = ("hbt", self.devices[name], emitter_current, vce)
        found = self.figures.get(f"vbe_{tag}")
        if found is None or tag not in self.evaluated:
            return 0.85
        return found + self.thermal * math.log(emitter_current / self.evaluated[tag][2])

    def alpha(self, tag):
        base = self.figures.get(f"ib_{tag}")
        if base is None or tag not in self.evaluated:
            return 0.995
        emitter = self.evaluated[tag][2]
        return (emitter - base) / emitter

    def base_current(self, tag):
        emitter = self.asked.get(tag, self.evaluated.get(tag, (None, None, 0.0)))[2]
        return emitter * (1.0 - self.alpha(tag))

    def r(self, tag, name, current):
        self.asked[tag] = ("res", self.devices[name], current)
        found = self.figures.get(f"r_{tag}")
        if found is None:
            instance = self.devices[name]
            sheet = {"rppd": 260.0, "rsil": 7.0}.get(instance.model.lower(), 260.0)
            found = sheet * instance.number("l") / instance.number("w") / instance.number("m", 1.0)
        return found

    def vgs(self, tag, name, current, vds, vsb):
        self.asked[tag] = ("mos", self.devices[name], current, vds, vsb)
        return self.figures.get(f"vgs_{tag}", 1.0)


# the level equations

def _parallel(first, second):
    return first * second / (first + second)


def _mirror(points, tag, name, degeneration, line, current, vce):
    """emitter current of a reference whose V_BE plus degeneration meets the tail's base line"""
    vbe = points.vbe(tag, name, current, vce)
    thermal = points.thermal
    for _ in range(20):
        error = vbe + thermal * math.log(current / points.asked[tag][2]) + degeneration * current - line
        current -= error / (thermal / current + degeneration)
        current = max(current, 1e-7)
    points.asked[tag] = ("hbt", points.devices[name], current, vce)
    return current


def solve(points, corner, guess, swing=SWING):
    """node levels of both states and the three design values, from the figures in points"""
    vcc = dict(corner.params)["vcc"]
    high, low, middle = vcc, vcc - CML_SWING, vcc - CML_SWING / 2
    v = dict(guess)

    # input followers at the high, low and crossing levels
    chain = {}
    for level, vin in (("hi", high), ("lo", low), ("mid", middle)):
        f1 = points.vbe(f"f1_{level}", "XF1", v.get(f"if1_{level}", 2e-3), v.get(f"vcef1_{level}", 1.0))
        a1 = vin - f1
        f2 = points.vbe(f"f2_{level}", "XF2", v.get(f"if2_{level}", 3e-3), v.get(f"vcef2_{level}", 1.0))
        a2 = a1 - f2
        d2 = points.vbe(f"d2_{level}", "XD2", v.get(f"if2_{level}", 3e-3), 0.0)
        c2 = vcc - d2
        chain[level] = (a1, a2, c2)
        v[f"vcef1_{level}"] = vcc - a1
        v[f"vcef2_{level}"] = c2 - a2

    rt_on = points.r("rt_on", "XRT", v.get("irt_on", 0.027))
    rt_off = points.r("rt_off", "XRT", v.get("irt_off", 2e-4))
    rl_on, rl_off = _parallel(rt_on, LOAD), _parallel(rt_off, LOAD)
    a1h, a2h, c2h = chain["hi"]
    a1l, a2l, c2l = chain["lo"]
    i_tail = v.get("i_tail", 0.055)
    i3 = v.get("i3", 0.005)
    vcc2 = v.get("vcc2", vcc - 0.55)

    # off state: Q1 off, partner on
    e1_off = a2h - points.vbe("q1n_off", "XQ1N", v.get("ieq1n_off", i_tail), v.get("vceq1n_off", 1.2))
    bleed_m_off = v.get("bleed_m_off", 4e-4)
    q2_bleed = points.vbe("q2_bleed", "XQ2", bleed_m_off, v.get("vceq2_off", 1.3))
    out_high = vcc - rl_off * bleed_m_off * points.alpha("q2_bleed")
    m_off = (out_high + e1_off) / 2 - SPLIT
    bleed_m_off = (m_off - e1_off) / points.r("rbl_off", "XRBL", bleed_m_off)
    vcc2 = m_off + q2_bleed + points.r("rh_off", "XRH", 1e-4) * points.base_current("q2_bleed")
    b_off = vcc2 - points.r("rh_off", "XRH", 1e-4) * points.base_current("q2_bleed")
    ie_q2n_on = v.get("ieq2n_on", i_tail)
    m_n_on = vcc2 - points.vbe("q2n_on", "XQ2N", ie_q2n_on, v.get("vceq2n_on", 0.8))
    bleed_n_off = (m_n_on - e1_off) / points.r("rbln_off", "XRBLN", v.get("bleed_n_off", 2e-4))
    keep_off = e1_off / points.r("rk1_off", "XRK1", e1_off / 1300)
    ie_q1n = i_tail + keep_off - bleed_m_off - bleed_n_off
    ie_q2n_on = ie_q1n * points.alpha("q1n_off") + bleed_n_off
    on_low = vcc - points.r("rd_on", "XRD", ie_q2n_on) * ie_q2n_on * points.alpha("q2n_on")
    e3_off = a1h - points.vbe("q3n_on", "XQ3N", i3, v.get("vceq3n_on", 0.6))
    b_n_off = vcc2 - points.r("rhn_on", "XRHN", i3) * i3 * points.alpha("q3n_on")

    # on state: Q1, Q2 and Q3 on
    ie_q1 = v.get("ieq1_on", i_tail)
    e1_on = a2h - points.vbe("q1_on", "XQ1", ie_q1, v.get("vceq1_on", 0.6))
    bleed_n_on = v.get("bleed_n_on", 4e-4)
    m_n_off = vcc2 - points.vbe("q2n_bleed", "XQ2N", bleed_n_on, v.get("vceq2n_off", 1.3))
    bleed_n_on = (m_n_off - e1_on) / points.r("rbln_on", "XRBLN", bleed_n_on)
    on_high = vcc - points.r("rd_off", "XRD", bleed_n_on) * bleed_n_on * points.alpha("q2n_bleed")
    ic_q2 = (swing + rl_off * bleed_m_off * points.alpha("q2_bleed")) / rl_on
    ie_q2 = ic_q2 / points.alpha("q2_on")
    out_low = vcc - rl_on * ic_q2
    m_on = (out_low + e1_on) / 2
    bleed_m_on = (m_on - e1_on) / points.r("rbl_on", "XRBL", v.get("bleed_m_on", 2e-4))
    ie_q1 = (ie_q2 - bleed_m_on) / points.alpha("q1_on")
    keep_on = e1_on / points.r("rk1_on", "XRK1", e1_on / 1300)
    i_tail = ie_q1 + bleed_m_on + bleed_n_on - keep_on
    b_on = m_on + points.vbe("q2_on", "XQ2", ie_q2, out_low - m_on)
    rh_on = points.r("rh_on", "XRH", v.get("irh_on", 5e-3))
    ic_q3 = (vcc2 - b_on) / rh_on - ie_q2 * (1 - points.alpha("q2_on"))
    i3 = ic_q3 / points.alpha("q3_on")
    e3_on = a1h - points.vbe("q3_on", "XQ3", i3, b_on - v.get("e3_on", 1.5))

    # crossing dips: both bases at the middle of the input swing, each switch at half its current
    a1m, a2m, _ = chain["mid"]
    dip_e1 = (a2h - a2m) - (points.figures.get("vbe_q1_on", 0.85) - points.vbe("q1_half", "XQ1", ie_q1 / 2,
                                                                             v.get("vceq1_on", 0.6)))
    dip_e3 = (a1h - a1m) - (points.figures.get("vbe_q3_on", 0.85) - points.vbe("q3_half", "XQ3", i3 / 2,
                                                                             v.get("vceq3_on", 0.6)))

    # tails and references, taken at the on state
    ie_t1 = i_tail / v.get("alpha_t1", 0.995)
    et1 = points.r("re1", "XRE1", ie_t1) * ie_t1
    l1 = points.vbe("qt1", "XQT1", ie_t1, e1_on - et1) + et1
    v["alpha_t1"] = points.alpha("qt1")
    diode = points.vbe("d3", "XD3", i3, 0.0)
    c3_on, c3_off = e3_on - diode, e3_off - diode
    keep_3 = c3_on / points.r("rk3", "XRK3", v.get("keep_3", 2e-4))
    v["keep_3"] = keep_3
    ie_t3 = (i3 - keep_3) / v.get("alpha_t3", 0.995)
    et3 = points.r("re3", "XRE3", ie_t3) * ie_t3
    l3 = points.vbe("qt3", "XQT3", ie_t3, c3_on - et3) + et3
    v["alpha_t3"] = points.alpha("qt3")

    references = {}
    for index, line in (("1", l1), ("3", l3)):
        degeneration = points.r(f"rr{index}", f"XRR{index}", v.get(f"ier{index}", 1e-3))
        ie_r = _mirror(points, f"qr{index}", f"XQR{index}", degeneration, line, v.get(f"ier{index}", 1e-3),
                       v.get(f"vceqr{index}", 0.8))
        reference = ie_r * points.alpha(f"qr{index}")
        helper = line / points.r(f"rl{index}", f"XRL{index}", line / 2e3) \
            + points.base_current(f"qt{index}") + points.base_current(f"qr{index}")
        gate = line + points.vgs(f"mh{index}", f"XMH{index}", helper, vcc - line, line)
        collector = gate - points.vbe(f"dr{index}", f"XDR{index}", reference, 0.0)
        emitter = degeneration * ie_r
        v[f"ier{index}"] = ie_r
        v[f"vceqr{index}"] = collector - emitter
        references[index] = (reference, gate, collector, emitter)

    # the nodes of each state
    common = {"iovdd": vcc, "iovss": 0.0, "VCC2": vcc2, "ET1": et1, "ET3": et3, "L1": l1, "L3": l3,
              "IBIAS": references["1"][1], "NR1": references["1"][2], "ER1": references["1"][3],
              "IAUX": references["3"][1], "NR3": references["3"][2], "ER3": references["3"][3]}
    on = dict(common, A=low, A_N=high, A1=a1h, A2=a2h, C2=c2h, A1N=a1l, A2N=a2l, C2N=c2l, E1=e1_on, M=m_on,
              OUT=out_low, B=b_on, M_N=m_n_off, ON=on_high, B_N=vcc2, E3=e3_on, C3=c3_on)
    off = dict(common, A=high, A_N=low, A1=a1l, A2=a2l, C2=c2l, A1N=a1h, A2N=a2h, C2N=c2h, E1=e1_off, M=m_off,
               OUT=out_high, B=b_off, M_N=m_n_on, ON=on_low, B_N=b_n_off, E3=e3_off, C3=c3_off)

    # operating points for the next pass
    v.update(i_tail=i_tail, i3=i3, vcc2=vcc2, bleed_m_off=bleed_m_off, bleed_n_on=bleed_n_on,
             bleed_n_off=bleed_n_off, bleed_m_on=bleed_m_on, ieq1_on=ie_q1, ieq1n_off=ie_q1n,
             ieq2n_on=ie_q2n_on, irt_on=(vcc - out_low) / rt_on, irt_off=(vcc - out_high) / rt_off,
             irh_on=(vcc2 - b_on) / rh_on, vceq1_on=m_on - e1_on, vceq1n_off=m_n_on - e1_off,
             vceq2_off=out_high - m_off, vceq2n_on=on_low - m_n_on, vceq2n_off=on_high - m_n_off,
             vceq3n_on=b_n_off - e3_off, vceq3_on=b_on - e3_on, e3_on=e3_on)
    for level, (a1, a2, c2) in chain.items():
        load_f2 = a2 / points.r(f"rf2_{level}", "XRF2", v.get(f"if2_{level}", 3e-3))
        load_f1 = a1 / points.r(f"rf1_{level}", "XRF1", v.get(f"if1_{level}", 2e-3))
        base_f2 = v.get(f"if2_{level}", 3e-3) * (1 - points.alpha(f"f2_{level}"))
        v[f"if2_{level}"] = load_f2 + (ie_q1 * (1 - points.alpha("q1_on")) if level == "hi" else 0.0)
        v[f"if1_{level}"] = load_f1 + base_f2 + (i3 * (1 - points.alpha("q3_on")) if level == "hi" else 0.0)
    targets = {"vcc2_v": vcc2, "ibias_a": references["1"][0], "iaux_a": references["3"][0], "i_tail_a": i_tail,
               "i_c3_a": ic_q3, "r_h_ohm": rh_on, "r_load_ohm": rl_on, "swing_v": out_high - out_low,
               "b_step_v": vcc2 - b_on, "bleed_a": bleed_m_off, "dip_e1_v": dip_e1, "dip_e3_v": dip_e3,
               "r_ratio": (vcc2 - b_on) / swing, "vb_cascode_v": b_on}
    return {"on": on, "off": off}, targets, v


def devices():
    """every HBT of the slice, in the order of the topology"""
    return [Device(name, nets[0], nets[2], ROLES.get(name, "always"))
            for name, nets in TOPOLOGY.items() if len(nets) == 3 and not name.startswith("XM")]


def table_rows(states, limits_):
    """V_CE of every HBT in both states, with VCC2 off its target by the bias cell's tolerance

    the off V_CE of the stacks and of the auxiliary switch moves one for one with VCC2, so each takes
    the tolerance in the sense that raises it
    """
    rows = devices()
    for device in rows:
        device.vce = {state: states[state][device.collector] - states[state][device.emitter] for state in ("on", "off")}
        state = SWINGS_WITH_VCC2.get(device.name)
        if state:
            device.vce[state] += limits_.vcc2_tolerance
    return rows


def conducting(device, state):
    return device.role == "always" or (device.role == "main") == (state == "on")


def target_of(device):
    return TARGET_UPPER if device.name in ("XQ2", "XQ2N") else TARGET


def judge(rows, limits_, targets):
    """errors of a device table: static V_CE over its target, dipped V_CE over the limit, on V_CE under the floor"""
    errors = []
    for device in rows:
        target = target_of(device)
        dip = targets.get(DIPPED.get(device.emitter), 0.0)
        for state, vce in device.vce.items():
            if vce > target:
                errors.append(f"{device.name} {state}: static V_CE {vce:.3f} V over its {target:.2f} V target")
            if conducting(device, state) and vce < FLOOR:
                errors.append(f"{device.name} {state}: V_CE {vce:.3f} V under the {FLOOR:.2f} V floor")
            if not conducting(device, state) and vce + dip > limits_.vce_max:
                errors.append(f"{device.name} {state}: V_CE {vce:.3f} V with the {dip:.3f} V crossing dip "
                              f"over the {limits_.vce_max:.2f} V limit")
    return errors


def worst(rows):
    """the device with the greatest V_CE in either state, and that V_CE"""
    best = None
    for device in rows:
        for state, vce in sorted(device.vce.items()):
            if best is None or vce > best[2] or (vce == best[2] and device.name < best[0]):
                best = (device.name, state, vce)
    if best is None:
        raise LevelsError("no device to compare")
    return best


def table(corner_, rows, limits_):
    dips = corner_.targets
    lines = [f"{'device':8s} {'role':8s} {'V_CE on':>8s} {'V_CE off':>9s} {'dip':>6s} {'margin':>7s}  against"]
    for device in rows:
        dip = dips.get(DIPPED.get(device.emitter), 0.0)
        target = target_of(device)
        margins = []
        for state, vce in device.vce.items():
            margins.append((target - vce, f"{target:.2f} V target, {state}"))
            if conducting(device, state):
                margins.append((vce - FLOOR, f"{FLOOR:.2f} V floor, {state}"))
            else:
                margins.append((limits_.vce_max - vce - dip, f"{limits_.vce_max:.2f} V with the dip, {state}"))
        margin, against = min(margins)
        shown_dip = f"{dip:6.3f}" if device.emitter in DIPPED else f"{'':6s}"
        lines.append(f"{device.name[1:]:8s} {device.role:8s} {device.vce['on']:8.3f} {device.vce['off']:9.3f} "
                     f"{shown_dip} {margin:7.3f}  {against}")
    return lines


def calculate(corner, devices_=None, limits_=None, folder=FOLDER, swing=SWING):
    devices_ = devices_ or design()
    limits_ = limits_ or limits()
    points = Points(devices_, temp=corner.temp)
    guess = {}
    previous = None
    for _ in range(PASSES):
        for _ in range(INNER):
            points.asked = {}
            states, targets, guess = solve(points, corner, guess, swing)
        figures = evaluate(points.asked, corner, Path(folder) / corner.name)
        points = Points(devices_, figures, points.asked, corner.temp)
        levels_now = [states[state][node] for state in ("on", "off") for node in sorted(states[state])]
        if previous is not None and max(abs(a - b) for a, b in zip(levels_now, previous)) < SETTLED:
            break
        previous = levels_now
    else:
        raise LevelsError(f"{corner.name}: levels did not settle within {PASSES} passes")
    points.asked = {}
    states, targets, guess = solve(points, corner, guess, swing)

    rows = table_rows(states, limits_)
    errors = judge(rows, limits_, targets)
    if targets["swing_v"] < limits_.swing_row:
        errors.append(f"swing {targets['swing_v']:.3f} V under the {limits_.swing_row:.2f} V row")
    vcc = dict(corner.params)["vcc"]
    return Corner(corner.name, vcc, corner.temp, states, targets, rows, errors)


NODES = ("A", "A_N", "A1", "A1N", "A2", "A2N", "C2", "C2N", "E1", "M", "M_N", "OUT", "ON", "B", "B_N", "E3", "C3",
         "ET1", "ET3", "L1", "L3", "NR1", "NR3", "ER1", "ER3", "IBIAS", "IAUX", "VCC2", "iovdd", "iovss")


def write(corners_, path=TARGETS):
    lines = ["# generated by python -m ufpadskew.sim.levels (make levels) from signoff/pad.limits.toml and",
             "# schematics/ufp_doubler.spice; the prbs and cascode benches read it, so do not edit it", ""]
    for corner_ in corners_:
        lines.append(f"[{corner_.name}]")
        for key, number in sorted(corner_.targets.items()):
            lines.append(f"{key} = {number:.6g}")
        for state in ("on", "off"):
            lines += ["", f"[{corner_.name}.{state}]"]
            lines += [f"{node} = {corner_.nodes[state][node]:.5f}" for node in NODES]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def read(path=TARGETS):
    found = files.toml(path, "levels", LevelsError, "; run make levels")
    for name, corner_ in found.items():
        for key in ("vcc2_v", "ibias_a", "iaux_a", "vb_cascode_v", "on", "off"):
            if key not in corner_:
                raise LevelsError(f"{path}: corner {name} has no {key}")
    return found


def stale(corners_, committed, tolerance=5e-4):
    """differences of the committed targets from a fresh calculation, as text"""
    found = []
    for corner_ in corners_:
        entry = committed.get(corner_.name)
        if entry is None:
            found.append(f"{corner_.name}: not in the committed levels")
            continue
        for key, number in corner_.targets.items():
            if key not in entry or abs(entry[key] - number) > tolerance * max(1.0, abs(number)):
                found.append(f"{corner_.name} {key}: committed {entry.get(key)}, calculated {number:.6g}")
        for state in ("on", "off"):
            for node in NODES:
                if abs(entry[state].get(node, math.inf) - corner_.nodes[state][node]) > tolerance:
                    found.append(f"{corner_.name} {state} {node}: committed {entry[state].get(node)}, "
                                 f"calculated {corner_.nodes[state][node]:.5f}")
    return found


def report(corners_, limits_):
    lines = []
    for corner_ in corners_:
        t = corner_.targets
        lines += [f"corner {corner_.name}: VCC {corner_.vcc:g} V, {corner_.temp:g} C",
                  f"  VCC2 {t['vcc2_v']:.4f} V  IBIAS {t['ibias_a'] * 1e3:.4f} mA  IAUX {t['iaux_a'] * 1e3:.4f} mA"
                  f"  tail {t['i_tail_a'] * 1e3:.2f} mA  I_C3 {t['i_c3_a'] * 1e3:.3f} mA",
                  f"  swing {t['swing_v']:.3f} V  R_h {t['r_h_ohm']:.2f} ohm  B step {t['b_step_v']:.3f} V"
                  f"  r {t['r_ratio']:.3f}  bleed {t['bleed_a'] * 1e3:.3f} mA"
                  f"  dips E1 {t['dip_e1_v']:.3f} V E3 {t['dip_e3_v']:.3f} V",
                  "  " + "  ".join(f"{node} {corner_.nodes['on'][node]:.3f}/{corner_.nodes['off'][node]:.3f}"
                                   for node in ("A2", "E1", "M", "B", "OUT", "E3")) + "  (on/off)"]
        lines += ["  " + line for line in table(corner_, corner_.devices, limits_)]
        name, state, vce = worst(corner_.devices)
        lines.append(f"  greatest static V_CE: {name[1:]} {state} {vce:.3f} V")
        lines += [f"  error: {error}" for error in corner_.errors]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.sim.levels")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--out", default=str(TARGETS))
    parser.add_argument("--check", action="store_true", help="compare with the committed targets and write nothing")
    arguments = parser.parse_args(argv)
    try:
        limits_ = limits(arguments.limits)
        devices_ = design(arguments.schematic)
        with ThreadPoolExecutor(WORKERS) as pool:
            found = list(pool.map(lambda corner: calculate(corner, devices_, limits_),
                                  ngspice.corners(arguments.limits)))
    except (LevelsError, ngspice.SpiceError, netlist.NetlistError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(found, limits_)))
    errors = [error for corner_ in found for error in corner_.errors]
    if arguments.check:
        try:
            differences = stale(found, read(arguments.out))
        except LevelsError as error:
            differences = [str(error)]
        for difference in differences:
            print(f"levels: {difference}", file=sys.stderr)
        if differences:
            print(f"levels: {arguments.out} is not what the calculation gives; run make levels", file=sys.stderr)
            return 1
    else:
        write(found, arguments.out)
    if errors:
        print(f"levels: {len(errors)} design errors", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
