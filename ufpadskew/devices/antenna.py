from dataclasses import dataclass

import klayout.db as kdb

from .grid import UNITS_PER_UM, bounding, check_units, cut_array, draw, rule
from .ties import TieMargins, strip


@dataclass(frozen=True)
class DiodeMargins:
    """distances of the dantenna and dpantenna diodes, in database units"""
    grid: int
    least_width: int
    least_length: int
    marker: int
    contact: int
    contact_space: int
    array_space: int
    activ_over_contact: int
    metal_endcap: int
    metal_area: int
    implant: int
    tie_gap: int
    well_over_activ: int
    well_over_tie: int

    @classmethod
    def of(cls, rules, model):
        tie = TieMargins.of(rules)
        if model == "dantenna":
            # N+ Activ to a substrate tie's Activ, past the tie's own pSD
            implant = 0
            tie_gap = max(rule(rules, "Act.b"), rule(rules, "pSD.d") + tie.implant)
        elif model == "dpantenna":
            # P+ Activ to an NWell tie's Activ, past the diode's pSD
            implant = rule(rules, "pSD.c")
            tie_gap = max(rule(rules, "Act.b"), implant + rule(rules, "pSD.d1"),
                          implant + rule(rules, "Cnt.g1") - rule(rules, "Cnt.c"))
        else:
            raise ValueError(f"no antenna diode {model}")
        return cls(
            grid=rule(rules, "grid"),
            least_width=rule(rules, f"{model}_minW"),
            least_length=rule(rules, f"{model}_minL"),
            marker=rule(rules, f"{model}_dov"),
            contact=rule(rules, "Cnt.a"),
            contact_space=rule(rules, "Cnt.b"),
            # rows at Cnt.b1 in any array of more than one row and column, so that Cnt.b1 holds in one direction
            array_space=rule(rules, "Cnt.b1"),
            activ_over_contact=rule(rules, "Cnt.c"),
            metal_endcap=rule(rules, "M1.c1"),
            metal_area=round(rules["M1.d"] * UNITS_PER_UM ** 2),
            implant=implant,
            tie_gap=tie_gap,
            well_over_activ=rule(rules, "NW.c"),
            well_over_tie=rule(rules, "NW.e"),
        )


@dataclass(frozen=True)
class Diode:
    activ: kdb.Box
    anode: kdb.Box
    cathode: kdb.Box
    tie: kdb.Box = None
    well: kdb.Box = None


def diode_core(canvas, margins, x, y, width, length, model):
    check_units(margins.grid, x=x, y=y, width=width, length=length)
    if width < margins.least_width or length < margins.least_length:
        raise ValueError(f"{model} {width} by {length} under {model}_minW or {model}_minL")
    activ = draw(canvas, "Activ", kdb.Box(x, y, x + width, y + length))
    draw(canvas, "Recog.diode", activ.enlarged(margins.marker, margins.marker))
    cuts = cut_array(canvas, "Cont", activ, margins.contact, margins.contact_space, margins.activ_over_contact,
                     margins.grid, row_space=margins.array_space)
    metal = cuts.enlarged(margins.metal_endcap, margins.metal_endcap)
    while metal.area() < margins.metal_area:
        metal = metal.enlarged(margins.grid, margins.grid)
    draw(canvas, "Metal1", metal)
    return activ, metal


def tie_below(canvas, activ, gap, implant):
    """a tie strip under activ, as long as activ or as long as its least areas need"""
    margins = TieMargins.of(canvas.rules)
    length = max(activ.width(), margins.least_length(margins.height, implant))
    top = activ.bottom - gap
    return strip(canvas, margins, activ.left, activ.left + length, top - margins.height, margins.height, implant)


def dantenna(canvas, x, y, width, length, tie=True):
    """dantenna in database units: N+ Activ over the substrate under the diode marker

    (x, y) is the lower left corner of the Activ, width along x and length
    along y as the kit's PCell draws them. The cathode is the Activ's
    Metal1; the anode is the substrate, tied by a pSD strip below the
    diode unless tie is false."""
    margins = DiodeMargins.of(canvas.rules, "dantenna")
    activ, cathode = diode_core(canvas, margins, x, y, width, length, "dantenna")
    if not tie:
        return Diode(activ, None, cathode)
    substrate = tie_below(canvas, activ, margins.tie_gap, implant=True)
    return Diode(activ, substrate.metal, cathode, tie=substrate.activ)


def dpantenna(canvas, x, y, width, length, tie=True):
    """dpantenna in database units: P+ Activ in an NWell under the diode marker

    The anode is the Activ's Metal1 and the cathode the NWell, tied by an
    N+ strip below the diode unless tie is false."""
    margins = DiodeMargins.of(canvas.rules, "dpantenna")
    activ, anode = diode_core(canvas, margins, x, y, width, length, "dpantenna")
    draw(canvas, "pSD", activ.enlarged(margins.implant, margins.implant))
    well = activ.enlarged(margins.well_over_activ, margins.well_over_activ)
    if not tie:
        return Diode(activ, anode, None, well=draw(canvas, "NWell", well))
    nwell_tie = tie_below(canvas, activ, margins.tie_gap, implant=False)
    well = bounding(well, nwell_tie.activ.enlarged(margins.well_over_tie, margins.well_over_tie))
    return Diode(activ, anode, nwell_tie.metal, tie=nwell_tie.activ, well=draw(canvas, "NWell", well))
