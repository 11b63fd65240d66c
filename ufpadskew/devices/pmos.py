from dataclasses import dataclass, field

import klayout.db as kdb

from .fingers import Columns, FingerRules, draw_fingers, finger_fields
from .grid import bounding, draw, rule
from .ties import TieMargins, strip


@dataclass(frozen=True)
class PmosMargins(FingerRules):
    """distances of the sg13_hv pmos, in database units"""
    implant_side: int
    implant_end: int
    tie_gap: int
    well_over_activ: int
    well_over_tie: int
    oxide_over_activ: int
    oxide_over_poly: int

    @classmethod
    def of(cls, rules):
        outer_gate = rule(rules, "Cnt.c") + rule(rules, "Cnt.a") + rule(rules, "Cnt.f")
        return cls(
            grid=rule(rules, "grid"),
            least_length=max(rule(rules, "pmosHV_minL"), rule(rules, "Gat.a4")),
            least_width=rule(rules, "pmosHV_minW"),
            most_width=rule(rules, "pmosHV_maxW"),
            **finger_fields(rules),
            # pSD past the outer contact columns, and past the gate ends
            implant_side=max(rule(rules, "pSD.c"), rule(rules, "pSD.i1") - outer_gate),
            implant_end=rule(rules, "pSD.i1"),
            # the tie sits below the pSD that covers the gate ends, clear of the gates
            tie_gap=max(rule(rules, "pSD.i1") + rule(rules, "pSD.d1"), rule(rules, "Act.b"),
                        rule(rules, "Gat.c") + rule(rules, "Gat.d")),
            # the tie lies under the same ThickGateOx
            well_over_activ=rule(rules, "NW.c1"),
            well_over_tie=rule(rules, "NW.e1"),
            oxide_over_activ=rule(rules, "TGO.a"),
            oxide_over_poly=rule(rules, "TGO.c"),
        )


@dataclass
class Pmos(Columns):
    activ: kdb.Box
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    gate_bar: kdb.Box = None
    gate_metal: kdb.Box = None
    tie: kdb.Box = None
    implant: kdb.Box = None
    well: kdb.Box = None


def pmos_hv(canvas, x, y, width, fingers, length=None, column_metal=None):
    """sg13_hv pmos with vertical fingers in its own NWell, in database units

    (x, y) is the lower left corner of the P+ Activ and width is one
    finger's. Sources are the even contact columns. The gates join in a
    GatPoly bar above Activ with a Metal1 gate line; an NWell tie runs
    below Activ, and one box draws both NWell and ThickGateOx."""
    margins = PmosMargins.of(canvas.rules)
    length = length or margins.least_length
    column_metal = column_metal or margins.contact
    mos = Pmos(activ=None)
    bottom = draw_fingers(canvas, margins, mos, x, y, width, fingers, length, column_metal, "pmos", "pmosHV_minL and Gat.a4")
    activ = mos.activ

    # NWell tie below, its Metal1 clear of the columns
    tie_top = min(y - margins.tie_gap, bottom - margins.metal_space)
    tie_margins = TieMargins.of(canvas.rules)
    tie = strip(canvas, tie_margins, activ.left, activ.right, tie_top - tie_margins.height, tie_margins.height,
                implant=False)
    mos.tie = tie.metal

    mos.implant = draw(canvas, "pSD", kdb.Box(activ.left - margins.implant_side, y - margins.implant_end,
                                              activ.right + margins.implant_side,
                                              max(activ.top + margins.implant_end, mos.gate_bar.top)))
    poly = bounding(*mos.gates, mos.gate_bar)
    mos.well = draw(canvas, "NWell", bounding(activ.enlarged(margins.well_over_activ, margins.well_over_activ),
                                              tie.activ.enlarged(margins.well_over_tie, margins.well_over_tie),
                                              poly.enlarged(margins.oxide_over_poly, margins.oxide_over_poly),
                                              activ.enlarged(margins.oxide_over_activ, margins.oxide_over_activ)))
    draw(canvas, "ThickGateOx", mos.well.dup())
    return mos
