from dataclasses import dataclass

import klayout.db as kdb

from .grid import check_units, cut_positions, draw, rule


@dataclass(frozen=True)
class RppdMargins:
    """distances of the rppd resistor, in database units"""
    grid: int
    least_width: int
    least_length: int
    contact: int
    contact_space: int
    poly_over_contact: int
    block_to_contact: int
    block_over_poly: int
    implant_over_poly: int
    extension_block_over_poly: int
    metal_endcap: int

    @classmethod
    def of(cls, rules):
        return cls(
            grid=rule(rules, "grid"),
            least_width=max(rule(rules, "Rppd.a"), rule(rules, "rppd_minW")),
            least_length=max(rule(rules, "Rppd.e"), rule(rules, "rppd_minL")),
            contact=rule(rules, "Cnt.a"),
            contact_space=rule(rules, "Cnt.b"),
            poly_over_contact=rule(rules, "Cnt.d"),
            # Rppd.c is a least and a most
            block_to_contact=rule(rules, "Rppd.c"),
            block_over_poly=rule(rules, "Sal.c"),
            implant_over_poly=rule(rules, "Rppd.b"),
            extension_block_over_poly=rule(rules, "Rppd.d"),
            metal_endcap=rule(rules, "M1.c1"),
        )

    @property
    def head(self):
        """GatPoly from the SalBlock edge to the far side of the contact row"""
        return self.block_to_contact + self.contact + self.poly_over_contact


@dataclass(frozen=True)
class Rppd:
    body: kdb.Box
    low: kdb.Box
    high: kdb.Box
    implant: kdb.Box


def rppd(canvas, x, y, width, length):
    """straight rppd along y in database units, with a Metal1 head at each end

    (x, y) is the lower left corner of the body, which is PolyRes under
    SalBlock and exactly width by length, so that the kit's extraction
    (between the GatPoly heads) gives the drawn w and l. pSD and EXTBlock
    cover body and heads as one box."""
    margins = RppdMargins.of(canvas.rules)
    check_units(margins.grid, x=x, y=y, width=width, length=length)
    if width < margins.least_width:
        raise ValueError(f"rppd width {width} under Rppd.a")
    if length < margins.least_length:
        raise ValueError(f"rppd length {length} under Rppd.e")

    body = draw(canvas, "PolyRes", kdb.Box(x, y, x + width, y + length))
    draw(canvas, "SalBlock", kdb.Box(x - margins.block_over_poly, y, x + width + margins.block_over_poly, y + length))

    heads = resistor_heads(canvas, x, y, width, length, margins, margins.block_to_contact)

    poly = kdb.Box(x, y - margins.head, x + width, y + length + margins.head)
    implant = draw(canvas, "pSD", poly.enlarged(margins.implant_over_poly, margins.implant_over_poly))
    draw(canvas, "EXTBlock", poly.enlarged(margins.extension_block_over_poly, margins.extension_block_over_poly))
    return Rppd(body, heads[0], heads[1], implant)


def resistor_heads(canvas, x, y, width, length, margins, to_contact):
    """a GatPoly head at each end of a poly resistor's body, each with a row of square contacts
    to_contact past the body's end under a Metal1 pad; returns the low and the high pad"""
    heads = []
    for start, direction in ((y, -1), (y + length, 1)):
        far = start + direction * margins.head
        draw(canvas, "GatPoly", kdb.Box(x, min(start, far), x + width, max(start, far)))
        cy = start + direction * to_contact - (margins.contact if direction < 0 else 0)
        for cx in cut_positions(x, x + width, margins.contact, margins.contact_space, margins.poly_over_contact,
                                margins.grid):
            draw(canvas, "Cont", kdb.Box(cx, cy, cx + margins.contact, cy + margins.contact))
        heads.append(draw(canvas, "Metal1", kdb.Box(x, cy - margins.metal_endcap, x + width,
                                                    cy + margins.contact + margins.metal_endcap)))
    return heads
