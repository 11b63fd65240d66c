import re
from pathlib import Path
from dataclasses import dataclass

import klayout.db as kdb

from ..rules import default as default_rules

EPSILON_OX = 3.9 * 8.8541878128e-12

# sg13_hv_nmos at the typical corner, from the kit's model card
# (sg13g2_hv_nmos_psp). pre_layout = 0, as in the netlist that the sign-off
# simulates, cuts lov by lov_cut and sets cfrw to zero.
HV_NMOS = {
    "cjorbot": 0.00085856,
    "cjorsti": 2.4557e-11,
    "cjorgat": 1.3846e-11,
    "lov": 6.3866e-08,
    "lov_cut": 1e-08,
    "toxovo": 7.4256e-09,
    "cfrw": 1.2e-16,
    "dwq": 3e-08,
}
WIDTH_UNIT = 1e-6
SPICE_SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnu]?)", re.I)


class HandError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    gate: str
    width_um: float
    fingers: int


def drawn_mims(gds, cell, rules=None):
    """(width, height) of every MIM box of a built layout, largest first"""
    rules = rules or default_rules()
    if not Path(gds).is_file():
        raise HandError(f"no layout {gds}; build it first")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise HandError(f"{gds} holds no cell {cell}")
    index = layout.find_layer(*rules.layer("MIM"))
    if index is None:
        raise HandError(f"{gds} has no MIM layer")
    region = kdb.Region(top.begin_shapes_rec(index)).merged()
    boxes = []
    for polygon in region.each():
        if not polygon.is_box():
            raise HandError("a MIM that is not a rectangle")
        box = polygon.bbox()
        boxes.append((box.width() * layout.dbu, box.height() * layout.dbu))
    return sorted(boxes, key=lambda wh: wh[0] * wh[1], reverse=True)


def schematic_switches(text):
    """sg13_hv_nmos switches of a SPICE subcircuit, by gate net"""
    switches = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[5] != "sg13_hv_nmos":
            continue
        params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)u?", " ".join(fields[6:])))
        try:
            switches[fields[2]] = Switch(fields[2], float(params["w"]), int(params["ng"]))
        except (KeyError, ValueError):
            raise HandError(f"switch without w or ng: {line.strip()}") from None
    return switches


def mim_ff(rules, width, height):
    return rules["cmim_caspec"] * width * height + rules["cmim_cpspec"] * 2 * (width + height)


def drain_ff(rules, switch, model=HV_NMOS, pre_layout=0):
    """off-state drain capacitance at zero bias: junction, gate overlap and,
    with pre_layout = 1, the outer fringe

    Drains sit on the odd contact columns; the last column is an outer one
    when the finger count is odd. The card divides cfrw by ng, so the fringe
    is taken as the extraction writes the switch, one device of ng = 1 for
    each finger."""
    if pre_layout not in (0, 1):
        raise HandError(f"pre_layout is {pre_layout!r}, not 0 or 1")
    finger = switch.width_um / switch.fingers * 1e-6
    inner = (2 * rules["Cnt.f"] + rules["Cnt.a"]) * 1e-6
    outer = (rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]) * 1e-6
    columns = range(1, switch.fingers + 1, 2)
    widths = [outer if column == switch.fingers else inner for column in columns]
    area = sum(width * finger for width in widths)
    sti = sum(2 * width for width in widths) + (finger if switch.fingers % 2 else 0)
    gate_edge = switch.fingers * finger
    lov = model["lov"] - (1 - pre_layout) * model["lov_cut"]
    overlap = EPSILON_OX * lov / model["toxovo"]
    fringe = pre_layout * model["cfrw"] * (finger + model["dwq"]) / WIDTH_UNIT * switch.fingers
    farads = (model["cjorbot"] * area + model["cjorsti"] * sti
              + model["cjorgat"] * gate_edge + overlap * gate_edge + fringe)
    return farads * 1e15


@dataclass(frozen=True)
class Wiring:
    """extracted capacitance around the bank in fF: node B to AC ground, and
    by bit, node B to the bottom plate and the bottom plate to AC ground"""
    node: float
    top: dict
    bottom: dict


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise HandError(f"{text!r} is not a number")
    return float(match.group(1)) * SPICE_SCALES[match.group(2).lower()]


def extracted_wiring(text, node="B"):
    """the wiring capacitance of an extracted bank netlist

    Every net but node B and the bottom plates is an AC ground in the bank
    bench. A capacitor between two bottom plates is left out, because both
    plates follow node B and little charge flows through it."""
    bottoms = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[5] != "sg13_hv_nmos":
            continue
        drain, gate, source, body = fields[1:5]
        plates = {drain, source} - {body}
        match = re.fullmatch(r"B(\d)", gate)
        if not match or len(plates) != 1:
            raise HandError(f"switch that is not gate Bk between a bottom plate and ground: {line.strip()}")
        bit = int(match.group(1))
        plate = plates.pop()
        if bottoms.setdefault(bit, plate) != plate:
            raise HandError(f"bit {bit} switches two bottom plates, {bottoms[bit]} and {plate}")
    if not bottoms:
        raise HandError("no sg13_hv_nmos switch in the netlist")

    plates = {plate: bit for bit, plate in bottoms.items()}
    node_ff = 0.0
    top = dict.fromkeys(bottoms, 0.0)
    bottom = dict.fromkeys(bottoms, 0.0)
    seen = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise HandError(f"capacitor line not read: {line.strip()}")
        a, b = fields[1:3]
        femto = spice_number(fields[3]) * 1e15
        on_plates = [net for net in (a, b) if net in plates]
        if node in (a, b) and on_plates:
            top[plates[on_plates[0]]] += femto
        elif node in (a, b):
            node_ff += femto
        elif len(on_plates) == 1:
            bottom[plates[on_plates[0]]] += femto
        else:
            continue
        seen = True
    if not seen:
        raise HandError(f"no capacitor reaches node {node} or a bottom plate")
    return Wiring(node_ff, top, bottom)


def series_ff(a, b):
    return a * b / (a + b)


def bank_code_ff(code, units, wiring=None):
    """capacitance at node B for a code: each unit as drawn MIM when on,
    MIM in series with its switch's drain when off, and the extracted
    wiring when given

    units maps the bit index (0 for B0) to (mim_ff, drain_ff)."""
    if not 0 <= code <= 7:
        raise HandError(f"code {code} is not a 3-bit code")
    total = wiring.node if wiring else 0.0
    for bit, (mim, drain) in units.items():
        if wiring:
            mim += wiring.top.get(bit, 0.0)
            drain += wiring.bottom.get(bit, 0.0)
        total += mim if code >> bit & 1 else series_ff(mim, drain)
    return total


def relative_error(value, reference):
    if reference == 0:
        raise HandError("reference is zero")
    return abs(value - reference) / abs(reference)
