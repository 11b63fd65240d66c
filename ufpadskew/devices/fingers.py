from dataclasses import dataclass

import klayout.db as kdb

from .grid import UNITS_PER_UM, check_units, cut_positions, draw, rule


def finger_fields(rules):
    """the contact, gate and Metal1 distances that every finger drawer takes from the rule table"""
    return dict(
        contact=rule(rules, "Cnt.a"),
        contact_space=rule(rules, "Cnt.b"),
        activ_over_contact=rule(rules, "Cnt.c"),
        gate_to_contact=rule(rules, "Cnt.f"),
        poly_over_contact=rule(rules, "Cnt.d"),
        endcap=rule(rules, "Gat.c"),
        gate_contact_to_activ=rule(rules, "Cnt.e"),
        metal_space=rule(rules, "M1.b"),
        metal_endcap=rule(rules, "M1.c1"),
        metal_area=round(rules["M1.d"] * UNITS_PER_UM ** 2),
    )


@dataclass(frozen=True)
class FingerRules:
    """distances shared by the thick-oxide nmos and pmos drawers, in database units"""
    grid: int
    least_length: int
    least_width: int
    most_width: int
    contact: int
    contact_space: int
    activ_over_contact: int
    gate_to_contact: int
    poly_over_contact: int
    endcap: int
    gate_contact_to_activ: int
    metal_space: int
    metal_endcap: int
    metal_area: int

    def side(self, column_metal):
        """Metal1 beside a contact for a column of the given width"""
        return -(-max(column_metal - self.contact, 0) // (2 * self.grid)) * self.grid

    def pitch(self, length, side):
        return self.contact + max(length + 2 * self.gate_to_contact, 2 * side + self.metal_space)

    def metal_height(self, width):
        """least Metal1 height for a shape of the given width to meet M1.d"""
        return -(-self.metal_area // (width * self.grid)) * self.grid


class Columns:
    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]


def draw_fingers(canvas, margins, mos, x, y, width, fingers, length, column_metal, kind, length_rules):
    """Activ, contact columns, gates, their bar and the gate line into mos; returns the columns' lower end"""
    grid = margins.grid
    check_units(grid, x=x, y=y, width=width, length=length, column_metal=column_metal)
    if length < margins.least_length:
        raise ValueError(f"gate length {length} under {length_rules}")
    if not margins.least_width <= width <= margins.most_width:
        raise ValueError(f"finger width {width} outside the sg13_hv {kind} range")
    if fingers < 1:
        raise ValueError("a transistor needs a finger")

    side = margins.side(column_metal)
    pitch = margins.pitch(length, side)
    activ_width = 2 * margins.activ_over_contact + margins.contact + fingers * pitch
    mos.activ = draw(canvas, "Activ", kdb.Box(x, y, x + activ_width, y + width))

    # contact columns, Metal1 lengthened past Activ where M1.d needs it
    rows = cut_positions(y, y + width, margins.contact, margins.contact_space, margins.activ_over_contact, grid)
    bottom = rows[0] - margins.metal_endcap
    top = rows[-1] + margins.contact + margins.metal_endcap
    short = margins.metal_height(margins.contact + 2 * side) - (top - bottom)
    if short > 0:
        bottom -= short // 2 // grid * grid
        top = bottom + margins.metal_height(margins.contact + 2 * side)
    for column in range(fingers + 1):
        cx = x + margins.activ_over_contact + column * pitch
        for cy in rows:
            draw(canvas, "Cont", kdb.Box(cx, cy, cx + margins.contact, cy + margins.contact))
        mos.columns.append(draw(canvas, "Metal1", kdb.Box(cx - side, bottom, cx + margins.contact + side, top)))

    # gates and their bar, the gate line clear of the column metal
    bar_y0 = max(mos.activ.top + margins.endcap,
                 mos.activ.top + margins.gate_contact_to_activ - margins.poly_over_contact,
                 top + margins.metal_space + side - margins.poly_over_contact)
    bar_y1 = bar_y0 + margins.contact + 2 * margins.poly_over_contact
    for finger in range(fingers):
        gap = (pitch - margins.contact - length) // 2 // grid * grid
        gx = x + margins.activ_over_contact + margins.contact + gap + finger * pitch
        mos.gates.append(draw(canvas, "GatPoly", kdb.Box(gx, y - margins.endcap, gx + length, bar_y0)))
    mos.gate_bar = draw(canvas, "GatPoly", kdb.Box(mos.gates[0].left, bar_y0, mos.gates[-1].right, bar_y1))
    cy = bar_y0 + margins.poly_over_contact
    for gate in mos.gates:
        cx = gate.left + (length - margins.contact) // 2 // grid * grid
        draw(canvas, "Cont", kdb.Box(cx, cy, cx + margins.contact, cy + margins.contact))
    line_height = max(margins.contact + 2 * side, margins.metal_height(mos.gate_bar.width()))
    mos.gate_metal = draw(canvas, "Metal1", kdb.Box(mos.gate_bar.left, cy - side, mos.gate_bar.right,
                                                    cy - side + line_height))
    return bottom
