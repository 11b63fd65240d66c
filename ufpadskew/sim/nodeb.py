import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import kit
from ..cells import doubler
from ..kit import KitError
from ..router import ROUTED, metal_clusters
from .netlist import NetlistError, value as spice_value
from . import fringe, ngspice
from .bank import BankError
from .fringe import FringeError
from .ngspice import SpiceError

ROOT = Path(__file__).resolve().parents[2]
CELL = "ufp_doubler"
BANK = "ufp_capbank3"
NETLIST = ROOT / "build" / "kpex" / f"{CELL}.spice"
LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
MAGIC = ROOT / "build" / "extracted" / f"{BANK}.spice"
BENCH = ROOT / "benches" / "bank.sp"
OUT = ROOT / "build" / "nodeb"
CORNER = "typ_1p20V_3p30V_25C"
CODES = (0, 4, 7)
# C_B over the bank bench's figure plus the slice's own wiring; a factor of 2 either way falls outside
BOUND = (0.8, 1.25)

COLLECTOR = "OUT"
GROUND = "iovss"
GATES = {"B2": 2, "B1": 1, "B0": 0}
HBT = "npn13g2"
MIM = "cap_cmim"
RESISTORS = {"rppd", "rsil", "rhigh"}
MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)", re.I)
TERMINALS = {"npn13g2": 4, "sg13_hv_nmos": 4, "sg13_lv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_pmos": 4,
             "cap_cmim": 2, "rppd": 3, "rsil": 3, "rhigh": 3, "dantenna": 2, "dpantenna": 2}

# Metal to substrate of the kit's Magic technology file, extract section, nominal
# variant: defaultoverlap to pwell in aF/um2 and defaultsideoverlap in aF/um.
# Metal1's area value lies inside CAMET1SUB, 31 to 43 aF/um2, of the SG13G2
# Process Specification, section 2.17 Parasitic Capacitances, which gives no
# fringe and nothing for the upper metals to the substrate.
SUBSTRATE = {
    "Metal1": (35.015, 39.585),
    "Metal2": (18.180, 34.798),
    "Metal3": (11.994, 31.352),
    "Metal4": (8.948, 29.083),
}


class NodeError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    model: str
    text: str


@dataclass(frozen=True)
class Slice:
    ports: tuple
    elements: tuple


def statements(text, source):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NodeError(f"{source}: line {number} continues nothing")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def element(number, line, source):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) != 4:
            raise NodeError(f"{source}: line {number} is a capacitor without two nets and a value: {line!r}")
        try:
            farads = spice_value(words[3])
        except NetlistError:
            raise NodeError(f"{source}: line {number} has capacitance {words[3]!r}, not a number") from None
        if not math.isfinite(farads) or farads < 0:
            raise NodeError(f"{source}: line {number} has capacitance {words[3]!r}")
        return Element(words[0], tuple(words[1:3]), "c", line)
    if kind != "x":
        raise NodeError(f"{source}: line {number} is an element of a kind that kpex does not write: {line!r}")
    head = [word for word in words[1:] if "=" not in word]
    if len(head) < 2 or words[1:len(head) + 1] != head:
        raise NodeError(f"{source}: line {number} is not a subcircuit call: {line!r}")
    model = head[-1].lower()
    nets = tuple(head[:-1])
    if model in TERMINALS and len(nets) != TERMINALS[model]:
        raise NodeError(f"{source}: line {number} gives {model} {len(nets)} nets, not {TERMINALS[model]}")
    return Element(words[0], nets, model, line)


def parse(text, cell=CELL, source="netlist"):
    """ports and elements of the one .subckt cell of a kpex netlist"""
    found = None
    elements = []
    for number, line in statements(text, source):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1].lower() != cell.lower():
                raise NodeError(f"{source}: line {number} opens a subcircuit other than {cell}")
            if found is not None:
                raise NodeError(f"{source}: a second .subckt {cell} at line {number}")
            found = tuple(word for word in words[2:] if "=" not in word)
        elif head == ".ends":
            if found is None:
                raise NodeError(f"{source}: .ends at line {number} closes nothing")
            if not elements:
                raise NodeError(f"{source}: .subckt {cell} holds no element")
            return Slice(found, tuple(elements))
        elif head.startswith("."):
            raise NodeError(f"{source}: line {number} is a control line that is not read: {line!r}")
        elif found is None:
            raise NodeError(f"{source}: line {number} lies outside .subckt {cell}")
        else:
            elements.append(element(number, line, source))
    if found is None:
        raise NodeError(f"{source}: no .subckt {cell}")
    raise NodeError(f"{source}: .subckt {cell} has no .ends")


def read(path, cell=CELL):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NodeError(f"{path}: cannot read the kpex netlist ({error}); "
                        f"run .venv/bin/python -m ufpadskew.build {cell}") from None
    return parse(text, cell, path)


def node_b(circuit):
    """the base net of the npn13G2 whose collector is OUT"""
    ports = {port.lower() for port in circuit.ports}
    missing = [port for port in (COLLECTOR, GROUND, *GATES) if port.lower() not in ports]
    if missing:
        raise NodeError(f"the slice has no port {', '.join(missing)}")
    stack = [item for item in circuit.elements if item.model == HBT and item.nets[0].lower() == COLLECTOR.lower()]
    if not stack:
        raise NodeError(f"no npn13G2 has its collector on {COLLECTOR}, so node B cannot be found")
    bases = sorted({item.nets[1] for item in stack})
    if len(bases) != 1:
        named = ", ".join(f"{item.name} on {item.nets[1]}" for item in stack)
        raise NodeError(f"the npn13G2 on {COLLECTOR} disagree on their base: {named}")
    if bases[0].lower() in ports:
        raise NodeError(f"the base of the npn13G2 on {COLLECTOR} is the port {bases[0]}, not an inner node")
    return bases[0]


def plates(circuit, node):
    """the bottom plates of the bank: the far plate of every cap_cmim on node"""
    found = set()
    for item in circuit.elements:
        if item.model != MIM:
            continue
        ends = [net.lower() for net in item.nets]
        if node.lower() in ends:
            other = [net for net in item.nets if net.lower() != node.lower()]
            if not other:
                raise NodeError(f"{item.name} has both plates on {node}")
            found.add(other[0])
    if not found:
        raise NodeError(f"no cap_cmim hangs from {node}, so the bank is missing")
    ports = {port.lower() for port in circuit.ports}
    shared = sorted(net for net in found if net.lower() in ports)
    if shared:
        raise NodeError(f"a bottom plate of the bank is the port {shared[0]}")
    return found


def switches(circuit, bottoms):
    """gate of each MOS on a bottom plate; every gate must be a code bit"""
    lowered = {net.lower() for net in bottoms}
    gates = {}
    for item in circuit.elements:
        if not MOS.fullmatch(item.model):
            continue
        drain, gate, source, _ = item.nets
        if drain.lower() in lowered or source.lower() in lowered:
            bit = GATES.get(gate)
            if bit is None:
                raise NodeError(f"{item.name} switches a bottom plate from gate {gate}, not one of {', '.join(GATES)}")
            gates[gate] = bit
    if set(gates) != set(GATES):
        raise NodeError(f"the bank's switches take gates {', '.join(sorted(gates)) or 'none'}, "
                        f"not {', '.join(GATES)}")
    return gates


def wiring_ff(circuit, node):
    """sum of kpex's capacitors from node to every other net, in fF"""
    total = 0.0
    count = 0
    for item in circuit.elements:
        if item.model != "c":
            continue
        ends = [net.lower() for net in item.nets]
        if ends.count(node.lower()) == 1:
            total += spice_value(item.text.split()[3]) * 1e15
            count += 1
    if count == 0:
        raise NodeError(f"kpex wrote no capacitor on {node}")
    return total


def bench_settings(text):
    """(DC level of node B, frequency in Hz) of the bank bench"""
    bias = re.search(r"^\.param\s+vbias\s*=\s*(\S+)", text, re.M | re.I)
    sweep = re.search(r"^\s*ac\s+lin\s+1\s+(\S+)\s+(\S+)", text, re.M | re.I)
    if not bias or not sweep or sweep.group(1) != sweep.group(2):
        raise NodeError("the bank bench gives no vbias or no single-frequency AC run")
    try:
        return spice_value(bias.group(1)), spice_value(sweep.group(1))
    except NetlistError as error:
        raise NodeError(f"the bank bench: {error}") from None


def deck(circuit, node, code, frequency, bias, keep=lambda item: item.model != HBT, title=None):
    """AC deck of the kept elements with node B driven, bottom plates free and every other net held"""
    if code not in range(8):
        raise NodeError(f"code {code} is not 0 to 7")
    kept = [item for item in circuit.elements if keep(item)]
    bottoms = plates(circuit, node)
    gates = switches(circuit, bottoms)
    free = {net.lower() for net in (node, *bottoms)}
    nets = {}
    for item in kept:
        for net in item.nets:
            nets.setdefault(net.lower(), net)
    if node.lower() not in nets:
        raise NodeError(f"no kept element touches {node}")
    if {"0", "gnd"} & set(nets):
        raise NodeError("the netlist names a net 0 or gnd, which the deck's ground would join")

    lines = [title or f"* node B of {CELL} at code {code}, passive network of the extracted slice"]
    lines += [item.text for item in kept]
    lines.append(f"vnodeb {node} 0 dc {bias:g} ac 1")
    gate_names = {gate.lower(): (gate, bit) for gate, bit in gates.items()}
    held = 0
    for key, net in sorted(nets.items()):
        if key in free:
            continue
        if key in gate_names:
            gate, bit = gate_names[key]
            level = "{vcc}" if code >> bit & 1 else "0"
        elif key == GROUND.lower():
            level = "0"
        else:
            level = f"{bias:g}"
        held += 1
        lines.append(f"vhold{held} {net} 0 dc {level}")
    lines += [
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let w = 2 * pi * real(frequency)",
        "let c_b_ff = imag(-i(vnodeb)) / w * 1e15",
        "print c_b_ff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def resistor_deck(circuit, node, frequency, bias):
    """the same deck with only the resistors on node B, for the model's own capacitance"""
    on_node = [item for item in circuit.elements
               if item.model in RESISTORS and node.lower() in (net.lower() for net in item.nets[:2])]
    if not on_node:
        raise NodeError(f"no resistor ends on {node}, so R_h is missing")
    names = {item.name for item in on_node}
    return deck(circuit, node, 0, frequency, bias, keep=lambda item: item.name in names,
                title=f"* node B of {CELL}: R_h alone")


def measure(text, corner, folder):
    figures = ngspice.printed(ngspice.run(ngspice.compose(text, corner), folder))
    if "c_b_ff" not in figures:
        raise NodeError(f"{folder}: the deck printed no c_b_ff")
    return figures["c_b_ff"]


# hand estimate of the slice's own wiring

def drawn_node(canvas, pins, net="B", excluded=BANK):
    """(area in um2, outline in um) of each metal of net outside the instances of cell excluded

    The net is traced from its pins through Metal1 to Metal4 and their vias.
    An edge that lies on the excluded cell's metal is not counted as outline."""
    l2n, layers = metal_clusters(canvas)
    clusters = set()
    for name, layer, box in pins:
        if name != net:
            continue
        found = l2n.probe_net(layers[layer], box.center())
        if found is None:
            raise NodeError(f"a pin of {net} on {layer} at {box.to_dtype(canvas.layout.dbu)} lies on no metal")
        clusters.add(found.cluster_id)
    if not clusters:
        raise NodeError(f"no pin of net {net}")
    if len(clusters) > 1:
        raise NodeError(f"net {net} is drawn in {len(clusters)} pieces that no metal joins")
    cluster = next(found for found in l2n.netlist().top_circuit().each_net() if found.cluster_id in clusters)
    instances = [inst for inst in canvas.cell.each_inst() if inst.cell.name == excluded]
    if not instances:
        raise NodeError(f"{canvas.cell.name} holds no instance of {excluded}")

    dbu = canvas.layout.dbu
    figures = {}
    for layer in ROUTED:
        shapes = l2n.shapes_of_net(cluster, layers[layer], True).merged()
        own = kdb.Region()
        for inst in instances:
            if inst.is_regular_array():
                raise NodeError(f"{excluded} is placed as an array")
            own += kdb.Region(inst.cell.begin_shapes_rec(canvas.layer_index(layer))).transformed(inst.cplx_trans)
        outside = shapes - own
        outline = shapes.edges() - own
        figures[layer] = (outside.area() * dbu * dbu, outline.length() * dbu)
    return figures


def hand_ff(figures, table=SUBSTRATE):
    """capacitance to the substrate of metal given as {layer: (area um2, outline um)}, in fF

    Each metal takes its area and outline times the kit's area and fringe
    capacitance to the substrate. Neighbours on the same or other metals are
    left out, so the figure is the least that the wiring can add."""
    total = 0.0
    for layer, (area, outline) in figures.items():
        if layer not in table:
            if area or outline:
                raise NodeError(f"no substrate capacitance for {layer}")
            continue
        per_area, per_edge = table[layer]
        total += (area * per_area + outline * per_edge) * 1e-3
    return total


def differs(canvas, gds, layers=ROUTED):
    """layers on which the drawn cell and the stored layout are not the same metal"""
    stored = kdb.Layout()
    try:
        stored.read(str(gds))
    except RuntimeError as error:
        raise NodeError(f"{gds}: cannot read the layout ({error})") from None
    top = stored.cell(canvas.cell.name)
    if top is None:
        raise NodeError(f"{gds} holds no cell {canvas.cell.name}")
    found = []
    for layer in layers:
        index = stored.find_layer(*canvas.rules.layer(layer))
        kept = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        if not (canvas.region(layer) ^ kept).is_empty():
            found.append(layer)
    return found


def drawn_wiring(gds):
    """metal of node B outside the bank, from the slice as doubler draws it, which must be the extracted layout"""
    canvas, info = doubler.draw(io=kit.io_kit())
    changed = differs(canvas, gds)
    if changed:
        raise NodeError(f"the slice as drawn now differs from {gds} on {', '.join(changed)}; "
                        f"run .venv/bin/python -m ufpadskew.build {CELL}")
    return drawn_node(canvas, info["pins"])


# the comparison

def judge(c_b, bank_ff, hand, rh, bound=BOUND):
    """(expected C_B, ratio, within) for one code"""
    expected = bank_ff + hand + rh
    if not all(math.isfinite(number) for number in (c_b, expected)) or c_b <= 0 or expected <= 0:
        raise NodeError(f"no ratio from C_B {c_b} fF and an expected {expected} fF")
    ratio = c_b / expected
    return expected, ratio, bound[0] <= ratio <= bound[1]


def bank_figures(magic, corner, folder):
    """the bank bench on Magic's netlist of the bank with the model's fringe kept, as the fringe bench runs it"""
    try:
        text = Path(magic).read_text()
    except OSError as error:
        raise NodeError(f"{magic}: cannot read Magic's netlist of the bank ({error.strerror}); "
                        f"run signoff extract signoff/pad.toml {BANK} first") from None
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{BANK}.spice"
    netlist.write_text(f"* {BANK}: {magic} with pre_layout=1 on every MOS, written by ufpadskew.sim.nodeb\n"
                       + fringe.keep_fringe(text))
    return fringe.bench(netlist, corner, folder / "bank" / corner.name)


def run(netlist, gds, magic, corner_name, codes, out, bound=BOUND):
    try:
        if Path(netlist).stat().st_mtime < Path(gds).stat().st_mtime:
            raise NodeError(f"{netlist} is older than {gds}; extract the slice again")
    except FileNotFoundError as error:
        raise NodeError(f"{error.filename}: missing; run .venv/bin/python -m ufpadskew.build {CELL}") from None
    corners = {corner.name: corner for corner in ngspice.corners()}
    if corner_name not in corners:
        raise NodeError(f"no corner {corner_name}; the corners are {', '.join(corners)}")
    corner = corners[corner_name]
    bias, frequency = bench_settings(BENCH.read_text())
    circuit = read(netlist)
    node = node_b(circuit)
    folder = out / corner.name

    figures = [("node_b", node), ("corner", corner.name), ("frequency_hz", f"{frequency:g}")]
    wiring = wiring_ff(circuit, node)
    rh = measure(resistor_deck(circuit, node, frequency, bias), corner, folder / "rh")
    drawn = drawn_wiring(gds)
    hand = hand_ff(drawn)
    for layer, (area, outline) in drawn.items():
        figures.append((f"hand_{layer.lower()}_um2", f"{area:.3f}"))
        figures.append((f"hand_{layer.lower()}_outline_um", f"{outline:.3f}"))
    figures += [("hand_wiring_ff", f"{hand:.3f}"), ("kpex_wiring_ff", f"{wiring:.3f}"), ("rh_ff", f"{rh:.3f}")]

    printed = bank_figures(magic, corner, folder)
    verdicts = []
    for code in codes:
        c_b = measure(deck(circuit, node, code, frequency, bias), corner, folder / f"code{code}")
        key = f"c_code{code}_ff"
        if key not in printed:
            raise NodeError(f"the bank bench printed no {key}")
        expected, ratio, within = judge(c_b, printed[key], hand, rh, bound)
        figures += [(f"c_b_code{code}_ff", f"{c_b:.3f}"), (f"bank_code{code}_ff", f"{printed[key]:.3f}"),
                    (f"expected_code{code}_ff", f"{expected:.3f}"), (f"ratio_code{code}", f"{ratio:.4f}")]
        verdicts.append((code, ratio, within))
    return figures, verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.sim.nodeb",
                                     description="capacitance at node B of the extracted slice against the bank bench")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="klayout-pex netlist of the slice")
    parser.add_argument("--gds", type=Path, default=LAYOUT, help="the layout that the netlist was extracted from")
    parser.add_argument("--magic", type=Path, default=MAGIC,
                        help="Magic's netlist of the bank, as signoff extract writes it")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        figures, verdicts = run(args.netlist, args.gds, args.magic, args.corner, args.codes, args.out)
    except (NodeError, FringeError, BankError, SpiceError, KitError, ValueError) as error:
        print(f"nodeb: {error}", file=sys.stderr)
        return 1

    low, high = BOUND
    lines = [f"{name} = {value}" for name, value in figures]
    lines += [f"{'met' if within else 'MISSED':<7}code {code}: C_B over bank, wiring and R_h is {ratio:.3f} "
              f"(between {low:g} and {high:g})" for code, ratio, within in verdicts]
    lines.append(f"run_time_s = {time.monotonic() - start:.0f}")
    text = "\n".join(lines) + "\n"
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "report.txt").write_text(text)
    print(text, end="")
    missed = [str(code) for code, _, within in verdicts if not within]
    if missed:
        print(f"nodeb: code {', '.join(missed)} outside {low:g} to {high:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
