from dataclasses import dataclass

import klayout.db as kdb

from .grid import UNITS_PER_UM, check_units, cut_positions, draw, rule


@dataclass(frozen=True)
class Tie:
    activ: kdb.Box
    metal: kdb.Box


@dataclass(frozen=True)
class TieMargins:
    """distances of a one-row tie strip, in database units"""
    grid: int
    contact: int
    contact_space: int
    activ_over_contact: int
    height: int
    implant: int
    activ_area: int
    metal_area: int
    implant_area: int

    @classmethod
    def of(cls, rules):
        square = UNITS_PER_UM ** 2
        return cls(
            grid=rule(rules, "grid"),
            contact=rule(rules, "Cnt.a"),
            contact_space=rule(rules, "Cnt.b"),
            activ_over_contact=rule(rules, "Cnt.c"),
            height=rule(rules, "Cnt.a") + 2 * rule(rules, "Cnt.c"),
            # a p tie's pSD reaches past its Activ, and past its contacts by Cnt.g2
            implant=max(rule(rules, "pSD.c1"), rule(rules, "Cnt.g2") - rule(rules, "Cnt.c")),
            activ_area=round(rules["Act.d"] * square),
            metal_area=round(rules["M1.d"] * square),
            implant_area=round(rules["pSD.k"] * square),
        )

    def least_length(self, height, implant=False):
        """shortest strip whose Activ, Metal1 and, for a p tie, pSD meet their least areas"""
        length = max(self.contact + 2 * self.activ_over_contact,
                     -(-self.activ_area // height), -(-self.metal_area // height))
        if implant:
            grown = height + 2 * self.implant
            length = max(length, -(-self.implant_area // grown) - 2 * self.implant)
        return -(-length // self.grid) * self.grid


def strip(canvas, margins, x0, x1, y, height, implant):
    check_units(margins.grid, x0=x0, x1=x1, y=y, height=height)
    if height < margins.height:
        raise ValueError(f"tie height {height} holds no contact row")
    if x1 - x0 < margins.least_length(height, implant):
        raise ValueError(f"tie length {x1 - x0} under {margins.least_length(height, implant)}, "
                         "the least that meets the Activ, Metal1 and pSD areas")
    activ = draw(canvas, "Activ", kdb.Box(x0, y, x1, y + height))
    if implant:
        draw(canvas, "pSD", activ.enlarged(margins.implant, margins.implant))
    # one contact row, however high the strip
    cy = y + (height - margins.contact) // 2 // margins.grid * margins.grid
    for cx in cut_positions(x0, x1, margins.contact, margins.contact_space, margins.activ_over_contact, margins.grid):
        draw(canvas, "Cont", kdb.Box(cx, cy, cx + margins.contact, cy + margins.contact))
    metal = draw(canvas, "Metal1", activ.dup())
    return Tie(activ, metal)


def ntap_strip(canvas, x0, x1, y, height=None):
    """NWell tie along x in database units: N+ Activ (no pSD), a contact row and Metal1

    The caller draws the NWell around it (NW.e, or NW.e1 under ThickGateOx)."""
    margins = TieMargins.of(canvas.rules)
    return strip(canvas, margins, x0, x1, y, height or margins.height, implant=False)


def substrate_tie(canvas, x0, x1, y, height=None):
    """ptap_strip in database units"""
    margins = TieMargins.of(canvas.rules)
    return strip(canvas, margins, x0, x1, y, height or margins.height, implant=True)
