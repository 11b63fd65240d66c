from dataclasses import dataclass

import klayout.db as kdb

from .grid import check_units, draw, rule
from .rppd import resistor_heads


@dataclass(frozen=True)
class RsilMargins:
    """distances of the rsil resistor, in database units"""
    grid: int
    least_width: int
    least_length: int
    contact: int
    contact_space: int
    poly_over_contact: int
    marker_to_contact: int
    marker_over_poly: int
    block_over_poly: int
    metal_endcap: int
    unit_space: int

    @classmethod
    def of(cls, rules):
        return cls(
            grid=rule(rules, "grid"),
            least_width=max(rule(rules, "Rsil.a"), rule(rules, "rsil_minW")),
            least_length=max(rule(rules, "Rsil.f"), rule(rules, "rsil_minL")),
            contact=rule(rules, "Cnt.a"),
            contact_space=rule(rules, "Cnt.b"),
            poly_over_contact=rule(rules, "Cnt.d"),
            marker_to_contact=rule(rules, "Rsil.b"),
            marker_over_poly=rule(rules, "Rsil.c"),
            block_over_poly=rule(rules, "Rsil.e"),
            metal_endcap=rule(rules, "M1.c1"),
            # the heads' Metal1 is as wide as the poly, so neighbouring units keep both spacings
            unit_space=max(rule(rules, "Gat.b"), rule(rules, "rsil_minPS"), rule(rules, "M1.b")),
        )

    @property
    def head(self):
        """GatPoly from the RES edge to the far side of the contact row"""
        return self.marker_to_contact + self.contact + self.poly_over_contact


@dataclass(frozen=True)
class Rsil:
    body: kdb.Box
    low: kdb.Box
    high: kdb.Box
    block: kdb.Box


def rsil(canvas, x, y, width, length):
    """straight rsil along y in database units, with a Metal1 head at each end

    (x, y) is the lower left corner of the body, which is PolyRes under RES
    and exactly width by length, so that the kit's extraction (between the
    GatPoly heads) gives the drawn w and l. Each head holds a row of square
    contacts, never a bar, because the current limit of rsil is counted in
    contacts. EXTBlock covers body and heads as one box."""
    margins = RsilMargins.of(canvas.rules)
    check_units(margins.grid, x=x, y=y, width=width, length=length)
    if width < margins.least_width:
        raise ValueError(f"rsil width {width} under Rsil.a")
    if length < margins.least_length:
        raise ValueError(f"rsil length {length} under Rsil.f")

    body = draw(canvas, "PolyRes", kdb.Box(x, y, x + width, y + length))
    draw(canvas, "RES", kdb.Box(x - margins.marker_over_poly, y, x + width + margins.marker_over_poly, y + length))

    heads = resistor_heads(canvas, x, y, width, length, margins, margins.marker_to_contact)

    poly = kdb.Box(x, y - margins.head, x + width, y + length + margins.head)
    block = draw(canvas, "EXTBlock", poly.enlarged(margins.block_over_poly, margins.block_over_poly))
    return Rsil(body, heads[0], heads[1], block)


def rsil_row(canvas, x, y, width, length, count):
    """count equal rsil units left to right from (x, y), unit_space apart; returns the units with their heads"""
    margins = RsilMargins.of(canvas.rules)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"rsil row of {count!r} units")
    check_units(margins.grid, width=width)
    pitch = width + margins.unit_space
    return [rsil(canvas, x + index * pitch, y, width, length) for index in range(count)]
