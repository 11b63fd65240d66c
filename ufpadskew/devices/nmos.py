from dataclasses import dataclass, field

import klayout.db as kdb

from .grid import UNITS_PER_UM, bounding, check_units, cut_positions, draw, rule
from .ties import TieMargins, strip


@dataclass(frozen=True)
class NmosMargins:
    """distances of the sg13_hv nmos with its own substrate tie, in database units"""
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
    tie_gap: int
    oxide_over_activ: int
    oxide_over_poly: int

    @classmethod
    def of(cls, rules):
        tie = TieMargins.of(rules)
        return cls(
            grid=rule(rules, "grid"),
            least_length=max(rule(rules, "nmosHV_minL"), rule(rules, "Gat.a3")),
            least_width=rule(rules, "nmosHV_minW"),
            most_width=rule(rules, "nmosHV_maxW"),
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
            # the tie's pSD keeps pSD.j1 from the channel and pSD.d from the N+ Activ,
            # and the gate ends keep Gat.d from the tie
            tie_gap=max(rule(rules, "pSD.j1") + tie.implant, rule(rules, "pSD.d") + tie.implant,
                        rule(rules, "Act.b"), rule(rules, "Gat.c") + rule(rules, "Gat.d")),
            oxide_over_activ=rule(rules, "TGO.a"),
            oxide_over_poly=rule(rules, "TGO.c"),
        )

    def side(self, column_metal):
        """Metal1 beside a contact for a column of the given width"""
        return -(-max(column_metal - self.contact, 0) // (2 * self.grid)) * self.grid

    def pitch(self, length, side):
        return self.contact + max(length + 2 * self.gate_to_contact, 2 * side + self.metal_space)

    def metal_height(self, width):
        return -(-self.metal_area // (width * self.grid)) * self.grid


@dataclass
class Nmos:
    activ: kdb.Box
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    gate_bar: kdb.Box = None
    gate_metal: kdb.Box = None
    tie: kdb.Box = None
    oxide: kdb.Box = None

    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]


def nmos_tied(canvas, x, y, width, fingers, length=None, column_metal=None):
    """sg13_hv nmos with vertical fingers and a substrate tie below, in database units

    The drawing follows pmos_hv: (x, y) is the lower left corner of the
    N+ Activ, width is one finger's, sources are the even columns and the
    gates join in a bar above Activ with a Metal1 gate line. The pSD tie
    runs below Activ, and ThickGateOx covers device and tie as one box."""
    margins = NmosMargins.of(canvas.rules)
    grid = margins.grid
    length = length or margins.least_length
    column_metal = column_metal or margins.contact
    check_units(grid, x=x, y=y, width=width, length=length, column_metal=column_metal)
    if length < margins.least_length:
        raise ValueError(f"gate length {length} under nmosHV_minL and Gat.a3")
    if not margins.least_width <= width <= margins.most_width:
        raise ValueError(f"finger width {width} outside the sg13_hv nmos range")
    if fingers < 1:
        raise ValueError("a transistor needs a finger")

    side = margins.side(column_metal)
    pitch = margins.pitch(length, side)
    activ_width = 2 * margins.activ_over_contact + margins.contact + fingers * pitch
    activ = draw(canvas, "Activ", kdb.Box(x, y, x + activ_width, y + width))
    mos = Nmos(activ=activ)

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

    bar_y0 = max(activ.top + margins.endcap, activ.top + margins.gate_contact_to_activ - margins.poly_over_contact,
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

    # substrate tie below, its Metal1 clear of the columns
    tie_top = min(y - margins.tie_gap, bottom - margins.metal_space)
    tie_margins = TieMargins.of(canvas.rules)
    length_needed = max(activ.width(), tie_margins.least_length(tie_margins.height, implant=True))
    tie = strip(canvas, tie_margins, activ.left, activ.left + length_needed, tie_top - tie_margins.height,
                tie_margins.height, implant=True)
    mos.tie = tie.metal

    poly = bounding(*mos.gates, mos.gate_bar)
    mos.oxide = draw(canvas, "ThickGateOx", bounding(activ.enlarged(margins.oxide_over_activ, margins.oxide_over_activ),
                                                     poly.enlarged(margins.oxide_over_poly, margins.oxide_over_poly),
                                                     tie.activ.enlarged(margins.oxide_over_activ,
                                                                        margins.oxide_over_activ)))
    return mos
