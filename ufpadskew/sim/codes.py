"""The code sweep of the slice: a 32-bit pattern at every bank code, the skew between nodes M and B,
the kink figure of every output edge, and the kink-free code (ufp_doubler, Code sweep)"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import edges, netlist, ngspice, pole, prbs, slicebench, vce

CELL = "ufp_doubler"
# single bits of both states, runs of seven of both, and runs of two and three between them
PATTERN = tuple(int(bit) for bit in "01011111110000000101001100011101")
LONGEST = 7
# an edge is looked for from its bit boundary to the next one
WINDOW_BITS = 1.0
# a run that ends within about a step of its pattern's end is whole
RUN_END = 2e-12


class CodesError(Exception):
    pass


FAILURES = (CodesError, edges.EdgeError, pole.PoleError)


@dataclass(frozen=True)
class Edge:
    start: float
    rising: bool
    skew: float
    kink: float
    time_2080: float


@dataclass(frozen=True)
class Code:
    code: int
    edges: tuple
    input_kink: float
    vce_max: float
    vce_device: str

    @property
    def skew(self):
        """the mean of the rising and the falling edges' mean skews, so that each sense weighs the same"""
        return (self.skew_of(True) + self.skew_of(False)) / 2

    def skew_of(self, rising):
        found = [edge.skew for edge in self.edges if edge.rising == rising]
        if not found:
            raise CodesError(f"the run has no {'rising' if rising else 'falling'} edge")
        return float(np.mean(found))

    @property
    def kink(self):
        return max(edge.kink for edge in self.edges)

    @property
    def time_2080(self):
        return float(np.mean([edge.time_2080 for edge in self.edges]))


def transitions(pattern, rate=slicebench.RATE, lead=slicebench.LEAD):
    """(instant, rising) of every input edge of the pattern, each starting on its bit boundary"""
    return [(lead + k / rate, pattern[k] == 1) for k in range(1, len(pattern)) if pattern[k] != pattern[k - 1]]


def measure(waves, pattern, out, middle, base, node_a="a", rate=slicebench.RATE, lead=slicebench.LEAD):
    """the edges of one run: for every input edge, the skew from M's 50 % crossing to B's, and the kink
    figure and 20-80 % time of OUT; and the largest kink figure of the input's edge at node_a"""
    time = waves.vector("time")
    end = lead + len(pattern) / rate
    if time.size == 0 or time[-1] < end - RUN_END:
        raise CodesError(f"the run ends before its pattern does, at {end * 1e12:.1f} ps")
    settled = prbs.settled(pattern, rate, lead, run=3)
    series = {name: waves.vector(name) for name in (out, middle, base, node_a)}
    level = {name: edges.levels(time, values, settled, name) for name, values in series.items()}
    found = []
    input_kink = 0.0
    for start, rising in transitions(pattern, rate, lead):
        stop = start + WINDOW_BITS / rate
        t_m = edges.midpoint_crossing(time, series[middle], level[middle], start, stop, rising, middle)
        t_b = edges.midpoint_crossing(time, series[base], level[base], start, stop, rising, base)
        figure, span = edges.edge_kink(time, series[out], level[out], start, stop, rising, out)
        found.append(Edge(start, rising, t_b - t_m, figure, span))
        input_kink = max(input_kink, edges.edge_kink(time, series[node_a], level[node_a], start, stop, rising,
                                                     node_a)[0])
    if not found:
        raise CodesError("the pattern has no edge")
    return tuple(found), input_kink


def run_code(code, target, header, cells, folder, temp, step=slicebench.STEP, pattern=PATTERN):
    """one run of the pattern at one code, measured"""
    run = slicebench.simulate(CELL, code, target, header, cells, Path(folder), temp, step=step, pattern=pattern)
    devices = vce.hbts(netlist.read(cells), CELL, "x1", slicebench.PORTS[CELL])
    stack = slicebench.slice_stack(CELL, cells, devices)
    # the input's edge through the follower F1, a simulated edge with no dip: the source at A itself is an
    # ideal ramp, which scores zero whatever the measurement's noise
    follower = pole.roles(devices, stack).q3[0].base
    found, input_kink = measure(run.waves, list(pattern), "out", stack.middle, stack.upper.base, follower)
    if input_kink > edges.KINK_ZERO:
        raise CodesError(f"code {code}: the input's edge at {follower} scores a kink figure of {input_kink:.4f}, "
                         f"over {edges.KINK_ZERO}, so the measurement cannot tell a dip from noise")
    worst = vce.greatest(run.peaks)
    return Code(code, found, input_kink, worst.vce, worst.device.name)


def sweep(target, header, cells, folder, temp, codes=edges.CODES, step=slicebench.STEP):
    return {code: run_code(code, target, header, cells, Path(folder) / f"code{code}", temp, step) for code in codes}


def lines(found):
    """one text line and the figures of every code"""
    text = []
    for code in sorted(found):
        item = found[code]
        text += [f"code {code}: skew {item.skew * 1e12:.3f} ps (rising {item.skew_of(True) * 1e12:.3f}, falling "
                 f"{item.skew_of(False) * 1e12:.3f}), kink {item.kink:.4f}, 20-80 % {item.time_2080 * 1e12:.3f} ps "
                 f"over {len(item.edges)} edges, input kink {item.input_kink:.4f} at Q3's base, greatest V_CE {item.vce_max:.4f} V "
                 f"on {item.vce_device}",
                 f"skew_code{code}_ps = {item.skew * 1e12:.4f}",
                 f"kink_code{code} = {item.kink:.5f}",
                 f"edge_code{code}_ps = {item.time_2080 * 1e12:.4f}"]
    return text


# the pole model's values from the same extracted netlist

def _local(net):
    """a slice net's name inside the subckt, from its vector name x1.net"""
    if not net.startswith("x1."):
        raise CodesError(f"{net} is not a net inside the slice")
    return net[3:]


def op_deck(target, header, cells, found):
    """the slice at the middle of its input swing, where both switches steer half their tails"""
    middle = (target["on"]["A"] + target["off"]["A"]) / 2
    inputs = [f"vina a 0 dc {middle:.6g}", f"vinb a_n 0 dc {middle:.6g}"]
    body, _, _ = slicebench.circuit(CELL, 0, target, cells, inputs)
    return "\n".join(["* the slice's operating point at the middle of its input swing", f".include {header}", *body,
                      ".control", "set num_threads=1", "op", *pole.op_lines(found), ".endc", ".end"]) + "\n"


def _with_header(text, header):
    """a deck with the bench's header of models and corner after its title line"""
    title, _, rest = text.partition("\n")
    return f"{title}\n.include {header}\n{rest}"


def _printed(log, name):
    value = ngspice.printed(log).get(name)
    if value is None:
        raise CodesError(f"ngspice printed no {name}")
    return value


def model(target, header, cells, folder):
    """the pole model of the slice: R_h from a DC run of its resistor, C_h of each code from an AC run
    of the slice's elements but its HBTs at node B at the code's pole frequency, and the devices'
    values from the operating point at the middle of the input swing"""
    folder = Path(folder)
    found = netlist.read(cells)
    subckt = found.get(CELL)
    if subckt is None:
        raise CodesError(f"{cells}: no subckt {CELL}")
    devices = vce.hbts(found, CELL, "x1", slicebench.PORTS[CELL])
    stack = slicebench.slice_stack(CELL, cells, devices)
    parts = pole.roles(devices, stack)
    log = ngspice.run(op_deck(target, header, cells, parts), folder / "op")
    values = pole.path_values(pole.device_values(log, parts))

    node_b = _local(parts.node_b)
    middle = _local(parts.middle)
    b_level = (target["on"]["B"] + target["off"]["B"]) / 2
    m_level = (target["on"]["M"] + target["off"]["M"]) / 2
    text = pole.resistor_deck(subckt, node_b, "VCC2", target["vcc2_v"], target["on"]["B"], "* R_h of the slice")
    r_h = _printed(ngspice.run(_with_header(text, header), folder / "r_h"), "r_h_ohm")
    text = pole.passive_deck(subckt, middle, 0, pole.FIRST_FREQUENCY, m_level, "* node M of the slice")
    wiring = _printed(ngspice.run(_with_header(text, header), folder / "m"), "c_node_ff") * 1e-15

    # the devices' capacitance at node B (Q2's base to its collector, Q3's collector) joins the AC figure
    c_h = {}
    passive = {}
    frequencies = {}
    for code in edges.CODES:
        frequency = pole.FIRST_FREQUENCY
        for attempt in range(2):
            text = pole.passive_deck(subckt, node_b, code, frequency, b_level, f"* node B of the slice at code {code}")
            passive[code] = _printed(ngspice.run(_with_header(text, header),
                                                 folder / f"b_code{code}_{attempt}"), "c_node_ff") * 1e-15
            c_h[code] = passive[code] + values["c_b_devices"]
            frequency = 1 / (2 * math.pi * r_h * c_h[code])
        frequencies[code] = frequency
    made = pole.Model(r_h, c_h, values["g_m1"], values["g_m3"], values["tau_pi1"], values["tau_pi3"],
                      values["c_x_devices"] + wiring)
    values["c_h_passive"] = passive
    return made, {"c_x_wiring": wiring, **values, "frequencies": frequencies, "node_b": node_b}


# figures beside the sweep

# the kit's rppd card at the typical corner: sheet resistance and the resistance of a head times its width
RPPD_SHEET = 260.0
RPPD_HEAD = 35e-6
SECOND_CODE = slicebench.SHIPPED_CODE


def hand_r_h(subckt, node_b, supply="VCC2"):
    """R_h of the drawn resistor from the kit's rppd figures: the sheet over the squares and two heads"""
    ends = {node_b.lower(), supply.lower()}
    found = [item for item in subckt.instances if item.model.lower() == "rppd"
             and {net.lower() for net in item.nets[:2]} == ends]
    if len(found) != 1:
        raise CodesError(f"{len(found)} rppd join {node_b} and {supply}, not one")
    item = found[0]
    width, length = item.number("w"), item.number("l")
    return (RPPD_SHEET * length / width + 2 * RPPD_HEAD / width) / item.number("m", 1.0)


def hand_ratio(made, r_hand, bank_ff, devices=0.0, code=SECOND_CODE):
    """the model's R_h C_h over the drawn R_h times the bank bench's capacitance and the devices' at node B,
    at one code"""
    hand = r_hand * (bank_ff * 1e-15 + devices)
    if not (math.isfinite(hand) and hand > 0):
        raise CodesError(f"no hand figure from R_h {r_hand} ohm and {bank_ff} fF")
    return made.tau(code) / hand, hand


def extraction_difference(first, second):
    """the greater difference of the rising and the falling skews of two runs of one code"""
    return max(abs(first.skew_of(rising) - second.skew_of(rising)) for rising in (True, False))


def edge_difference_pct(first, second):
    """100 |second - first| / first of the mean 20-80 % times of two runs of one code"""
    if not (math.isfinite(first.time_2080) and math.isfinite(second.time_2080)) or first.time_2080 <= 0:
        raise CodesError(f"no edge difference from {first.time_2080} s and {second.time_2080} s")
    return 100 * abs(second.time_2080 - first.time_2080) / first.time_2080


def verdict_lines(found, made, added):
    """the sweep's choice, the model's prediction and the rows' figures"""
    kinks = {code: item.kink for code, item in found.items()}
    times = {code: item.time_2080 for code, item in found.items()}
    skews = {code: item.skew for code, item in found.items()}
    chosen = edges.kink_free_code(kinks, times)
    target = made.target()
    predicted = pole.predicted_code(made.taus(), target)
    step = made.step()
    steps = [skews[code + 1] - skews[code] for code in edges.CODES[:-1]]
    worst = max(found.values(), key=lambda item: item.vce_max)
    text = [f"R_h {made.r_h:.3f} ohm, g_m1 {made.g_m1:.4f} S, g_m3 {made.g_m3:.4f} S, tau_pi1 "
            f"{made.tau_pi1 * 1e12:.3f} ps, tau_pi3 {made.tau_pi3 * 1e12:.3f} ps, C_x {made.c_x * 1e15:.1f} fF",
            "R_h C_h by code " + ", ".join(f"{made.tau(code) * 1e12:.2f}" for code in edges.CODES) + " ps",
            f"the model asks for {target * 1e12:.3f} ps, code {predicted} before clamping; the sweep's kink-free "
            f"code is {chosen}",
            f"skew steps " + ", ".join(f"{value * 1e12:.3f}" for value in steps) + f" ps against half of the "
            f"predicted step, {step * 1e12 / 2:.3f} ps",
            f"greatest V_CE {worst.vce_max:.4f} V on {worst.vce_device} at code {worst.code}"]
    for code in edges.CODES:
        text.append(f"rh_ch_code{code}_ps = {made.tau(code) * 1e12:.4f}")
    text += [f"target_ps = {target * 1e12:.4f}",
             f"predicted_step_ps = {step * 1e12:.4f}",
             f"least_skew_step_ps = {min(steps) * 1e12:.4f}",
             f"input_kink = {max(item.input_kink for item in found.values()):.5f}",
             f"kink_free_code = {chosen}",
             f"predicted_code = {predicted}",
             f"code_error = {edges.code_error(chosen, predicted)}",
             f"interior = {edges.interior(chosen, predicted)}",
             f"skew_monotonic = {edges.skew_monotonic(skews, step)}",
             f"vce_max_raw_v = {worst.vce_max:.6f}",
             f"vce_step_added_v = {added:.6f}",
             f"vce_max_v = {worst.vce_max + added:.6f}"]
    return text
