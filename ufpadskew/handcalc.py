import re
from pathlib import Path
from dataclasses import dataclass

import klayout.db as kdb

from .rules import default as default_rules

EPSILON_OX = 3.9 * 8.8541878128e-12

# sg13_hv_nmos at the typical corner, from the kit's model card
# (sg13g2_hv_nmos_psp); lov is cut by 10 nm when pre_layout = 0, as in an
# extracted netlist
HV_NMOS = {
    "cjorbot": 0.00085856,
    "cjorsti": 2.4557e-11,
    "cjorgat": 1.3846e-11,
    "lov": 6.3866e-08 - 1e-08,
    "toxovo": 7.4256e-09,
}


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


def drain_ff(rules, switch, model=HV_NMOS):
    """off-state drain capacitance at zero bias: junction plus gate overlap

    Drains sit on the odd contact columns; the last column is an outer one
    when the finger count is odd."""
    finger = switch.width_um / switch.fingers * 1e-6
    inner = (2 * rules["Cnt.f"] + rules["Cnt.a"]) * 1e-6
    outer = (rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]) * 1e-6
    columns = range(1, switch.fingers + 1, 2)
    widths = [outer if column == switch.fingers else inner for column in columns]
    area = sum(width * finger for width in widths)
    sti = sum(2 * width for width in widths) + (finger if switch.fingers % 2 else 0)
    gate_edge = switch.fingers * finger
    overlap = EPSILON_OX * model["lov"] / model["toxovo"]
    farads = (model["cjorbot"] * area + model["cjorsti"] * sti
              + model["cjorgat"] * gate_edge + overlap * gate_edge)
    return farads * 1e15


def series_ff(a, b):
    return a * b / (a + b)


def bank_code_ff(code, units):
    """capacitance at node B for a code: each unit as drawn MIM when on,
    MIM in series with its switch's drain when off

    units maps the bit index (0 for B0) to (mim_ff, drain_ff)."""
    if not 0 <= code <= 7:
        raise HandError(f"code {code} is not a 3-bit code")
    total = 0.0
    for bit, (mim, drain) in units.items():
        total += mim if code >> bit & 1 else series_ff(mim, drain)
    return total


def relative_error(value, reference):
    if reference == 0:
        raise HandError("reference is zero")
    return abs(value - reference) / abs(reference)
