"""Section V of the breakdown voltage multiplier paper with SG13G2 values (ufp_doubler, Pole model)"""

import math
import numbers
from dataclasses import dataclass

CODES = tuple(range(8))


class PoleError(Exception):
    pass


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise PoleError(f"{what} {value!r} is not a positive number")
    return float(value)


def parallel(first, second):
    return first * second / (first + second)


def pole_time(c_pi, r_source, r_base, r_pi):
    """the time constant of an input pole, equations 2 and 4: C_pi [(R_S + r_b) || r_pi]"""
    c_pi = _positive(c_pi, "C_pi")
    r_series = _positive(r_source, "R_S") + _positive(r_base, "r_b")
    return c_pi * parallel(r_series, _positive(r_pi, "r_pi"))


@dataclass(frozen=True)
class Model:
    """the model's values: transconductances in S, times in s, R_h in ohm, capacitances in F"""
    r_h: float
    c_h: dict
    g_m1: float
    g_m3: float
    tau_pi1: float
    tau_pi3: float
    c_x: float

    def __post_init__(self):
        for name in ("r_h", "g_m1", "g_m3", "tau_pi1", "tau_pi3", "c_x"):
            _positive(getattr(self, name), name)
        if not isinstance(self.c_h, dict) or sorted(self.c_h) != list(CODES):
            raise PoleError(f"C_h is given for codes {sorted(self.c_h) if isinstance(self.c_h, dict) else self.c_h}, "
                            f"not for 0 to 7")
        for code in CODES:
            _positive(self.c_h[code], f"C_h of code {code}")

    def tau(self, code):
        return self.r_h * self.c_h[code]

    def taus(self):
        return {code: self.tau(code) for code in CODES}

    def target(self):
        """the auxiliary-path delay R_h C_h at which the s^2 coefficient of the numerator of equation 9,
        A1 tau_pi3 tau_h + A2 tau_x tau_pi1, passes through zero and the zero z_2 leaves the right half
        plane; R_L and r_o1 cancel"""
        return self.g_m3 * self.r_h * self.c_x * self.tau_pi1 / (self.g_m1 * self.tau_pi3)

    def step(self):
        """the predicted step of R_h C_h for one code, a seventh of the predicted range, as in the bank
        bench: a dead or misplaced LSB lowers it by a seventh at most and never to zero"""
        step = (self.tau(CODES[-1]) - self.tau(CODES[0])) / (len(CODES) - 1)
        if step <= 0:
            raise PoleError(f"R_h C_h does not rise from code 0 ({self.tau(0) * 1e12:.3f} ps) to code 7 "
                            f"({self.tau(7) * 1e12:.3f} ps)")
        return step

    def steps(self):
        return {code: self.tau(code + 1) - self.tau(code) for code in CODES[:-1]}


def predicted_code(taus, target):
    """the code whose delay lies nearest the target, before clamping: inside the range the nearest of
    the eight, outside it the end code plus or less whole mean steps; a tie goes to the lower code"""
    if not isinstance(taus, dict) or sorted(taus) != list(CODES):
        raise PoleError("the delays are not given for codes 0 to 7")
    values = {code: _positive(taus[code], f"R_h C_h of code {code}") for code in CODES}
    target = _positive(target, "target delay")
    low, high = values[CODES[0]], values[CODES[-1]]
    if high <= low:
        raise PoleError("R_h C_h does not rise from code 0 to code 7")
    mean = (high - low) / (len(CODES) - 1)
    if target < low:
        return CODES[0] - int(math.floor(round((low - target) / mean, 9) + 0.5))
    if target > high:
        return CODES[-1] + int(math.ceil(round((target - high) / mean, 9) - 0.5))
    return min(CODES, key=lambda code: (round(abs(values[code] - target) / mean, 9), code))


def numerator(a1, a2, tau_pi1, tau_pi3, tau_h, tau_x):
    """coefficients (s^0, s^1, s^2) of the numerator of equation 9"""
    return (a1 + a2,
            a1 * (tau_pi3 + tau_h) + a2 * (tau_x + tau_pi1),
            a1 * tau_pi3 * tau_h + a2 * tau_x * tau_pi1)


def zeros(a1, a2, tau_pi1, tau_pi3, tau_h, tau_x):
    """the two zeros of equation 9 in rad/s, each a real root of the numerator (None where the
    s^2 coefficient vanishes, for the zero that has gone to infinity)"""
    c0, c1, c2 = numerator(a1, a2, tau_pi1, tau_pi3, tau_h, tau_x)
    if c2 == 0:
        return (-c0 / c1, None)
    disc = c1 * c1 - 4 * c2 * c0
    if disc < 0:
        raise PoleError("the zeros of the model are complex")
    root = math.sqrt(disc)
    return tuple(sorted(((-c1 + root) / (2 * c2), (-c1 - root) / (2 * c2)), key=abs))


# the model's values from the extracted slice

HBT = "npn13g2"
MOS_MODELS = ("sg13_hv_nmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_lv_pmos")
MIM = "cap_cmim"
GATES = {"b2": 2, "b1": 1, "b0": 0}
GROUND = "iovss"
# the capacitances of an npn13G2 at each of its nodes, from ngspice's VBIC operating point
BASE_EMITTER = ("cbe", "cbex")
COLLECTOR = ("cbc", "cbcx", "cbep", "cbcp")
BASE_COLLECTOR = ("cbc", "cbcx", "cbep")
OP_VALUES = ("gm", "gpi", "gx", *BASE_EMITTER, *COLLECTOR)
FIRST_FREQUENCY = 5e9


@dataclass(frozen=True)
class Roles:
    """the vector names of the devices that the model reads, found from the nets alone"""
    q1: tuple
    q2: tuple
    q3: tuple
    f1: tuple
    f2: tuple
    middle: str
    node_b: str


def roles(devices, stack):
    """Q1 and Q2 of the stack, Q3 with its collector on node B, and the followers F2 and F1 whose
    emitters drive the bases of Q1 and Q3"""
    q1 = tuple(item for item in devices if item.collector == stack.middle and item.emitter == stack.emitter)
    q2 = tuple(item for item in devices if item.collector == stack.upper.collector and item.emitter == stack.middle)
    node_b = stack.upper.base
    q3 = tuple(item for item in devices if item.collector == node_b)
    found = {"Q1": q1, "Q2": q2, "Q3": q3}
    for role, items in found.items():
        if not items:
            raise PoleError(f"the slice has no {role}")
    for role, items in found.items():
        if len({item.base for item in items}) != 1:
            raise PoleError(f"the units of {role} disagree on their base")
    f2 = tuple(item for item in devices if item.emitter == q1[0].base)
    f1 = tuple(item for item in devices if item.emitter == q3[0].base)
    if not f2 or not f1:
        raise PoleError("no emitter follower drives the base of Q1 or of Q3")
    return Roles(q1, q2, q3, f1, f2, stack.middle, node_b)


def _vector(device):
    return f"q.{device.name}.qnpn13g2"


def op_lines(found):
    """control lines that print every value the model reads of each device, and rbx of one unit of
    each role (its units share their size)"""
    lines = []
    for role in ("q1", "q2", "q3", "f1", "f2"):
        for index, device in enumerate(getattr(found, role)):
            for value in OP_VALUES:
                lines.append(f"print @{_vector(device)}[{value}]")
        lines.append(f"echo rbx_{role}")
        lines.append(f"showmod {_vector(getattr(found, role)[0])} : rbx")
    return lines


def _printed_value(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                raise PoleError(f"ngspice printed {name} as {words[2]!r}") from None
    raise PoleError(f"ngspice printed no {name}")


def _rbx(log, role):
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == f"rbx_{role}":
            for later in lines[index + 1:index + 12]:
                words = later.split()
                if len(words) == 2 and words[0] == "rbx":
                    try:
                        return _positive(float(words[1]), f"rbx of {role}")
                    except ValueError:
                        break
            break
    raise PoleError(f"ngspice printed no rbx of {role}")


def device_values(log, found):
    """the sums of the op values of each role's units, and each role's base resistance r_b, the
    units' rbx + 1/gx in parallel"""
    sums = {}
    for role in ("q1", "q2", "q3", "f1", "f2"):
        rbx = _rbx(log, role)
        totals = {value: 0.0 for value in OP_VALUES}
        conductance = 0.0
        for device in getattr(found, role):
            read = {value: _printed_value(log, f"@{_vector(device)}[{value}]") for value in OP_VALUES}
            for value in OP_VALUES:
                totals[value] += read[value]
            conductance += 1 / (rbx + 1 / _positive(read["gx"], f"gx of {device.name}"))
        totals["rb"] = 1 / conductance
        sums[role] = totals
    return sums


def path_values(sums):
    """g_m1, g_m3, tau_pi1, tau_pi3 and the devices' part of C_x from the sums of device_values

    Q1's source is the output resistance 1/g_m of its follower F2, Q3's that of F1. C_x at node M is
    Q1's collector capacitances and Q2's base-emitter capacitance. At node B the devices add Q2's base to
    collector capacitances and Q3's collector capacitances.
    """
    tau = {}
    for switch, follower in (("q1", "f2"), ("q3", "f1")):
        values = sums[switch]
        c_pi = sum(values[name] for name in BASE_EMITTER)
        r_source = 1 / _positive(sums[follower]["gm"], f"g_m of {follower}")
        tau[switch] = pole_time(c_pi, r_source, values["rb"], 1 / _positive(values["gpi"], f"g_pi of {switch}"))
    c_q1 = sum(sums["q1"][name] for name in COLLECTOR)
    c_pi2 = sum(sums["q2"][name] for name in BASE_EMITTER)
    c_b = sum(sums["q2"][name] for name in BASE_COLLECTOR) + sum(sums["q3"][name] for name in COLLECTOR)
    return {"g_m1": sums["q1"]["gm"], "g_m3": sums["q3"]["gm"], "tau_pi1": tau["q1"], "tau_pi3": tau["q3"],
            "c_x_devices": c_q1 + c_pi2, "c_q1_collector": c_q1, "c_pi2": c_pi2, "c_b_devices": c_b}


def _line(item, pre_layout=True):
    if item.model in ("c", "r"):
        return f"{item.name} {' '.join(item.nets)} {item.params['value']}"
    params = dict(item.params)
    if item.model.lower() in MOS_MODELS and pre_layout:
        # the model's outer fringe, which ufp_capbank3 (The model's fringe) takes as physical
        params["pre_layout"] = "1"
    words = [item.name, *item.nets, item.model, *(f"{key}={value}" for key, value in params.items())]
    return " ".join(words)


def passive_deck(subckt, node, code, frequency, bias, title):
    """AC deck of the slice's elements but its HBTs, node driven, the bank's bottom plates free and every
    other net held: the code bits at their levels, iovss at ground and the rest at the node's level"""
    if code not in CODES:
        raise PoleError(f"code {code} is not 0 to 7")
    kept = [item for item in subckt.instances if item.model.lower() != HBT]
    sources = [item.name for item in kept if item.model.lower() in ("v", "i", "l")]
    if sources:
        raise PoleError(f"the slice holds {', '.join(sources)}, which the passive deck does not write")
    lowered = node.lower()
    free = {lowered}
    for item in kept:
        if item.model.lower() == MIM:
            ends = [net.lower() for net in item.nets[:2]]
            if lowered in ends:
                free.update(net for net in ends if net != lowered)
    nets = {}
    uses = {}
    for item in kept:
        for index, net in enumerate(item.nets):
            nets.setdefault(net.lower(), net)
            gate = item.model.lower() in MOS_MODELS and index == 1
            uses.setdefault(net.lower(), set()).add(gate)
    if lowered not in nets:
        raise PoleError(f"no element but an HBT touches {node}")
    lines = [title, *(_line(item) for item in kept), f"vdrive {node} 0 dc {bias:.6g} ac 1"]
    held = 0
    for key, net in sorted(nets.items()):
        if key in free or key in ("0", "gnd"):
            continue
        if key in GATES:
            level = "{vcc}" if code >> GATES[key] & 1 else "0"
        elif key == GROUND or uses[key] == {True}:
            # a net of MOS gates alone floats to ground in the benches, whose rshunt holds it there
            level = "0"
        else:
            level = f"{bias:.6g}"
        held += 1
        lines.append(f"vhold{held} {net} 0 dc {level}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
              "let w = 2 * pi * real(frequency)", "let c_node_ff = imag(-i(vdrive)) / w * 1e15",
              "print c_node_ff", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(subckt, node, supply, level, bias, title):
    """DC deck of the resistors between node and supply alone, supply at its level and node at bias"""
    ends = {node.lower(), supply.lower()}
    found = [item for item in subckt.instances
             if item.model.lower() in ("rppd", "rsil", "rhigh", "r") and {net.lower() for net in item.nets[:2]} == ends]
    if not found:
        raise PoleError(f"no resistor joins {node} and {supply}, so R_h is missing")
    lines = [title, *(_line(item) for item in found), f"vnode {node} 0 dc {bias:.6g}",
             f"vsupply {supply} 0 dc {level:.6g}", f"vsub {GROUND} 0 dc 0", ".control", "set num_threads=1", "op",
             f"let r_h_ohm = ({level:.6g} - {bias:.6g}) / i(vnode)", "print r_h_ohm", ".endc", ".end"]
    return "\n".join(lines) + "\n"
