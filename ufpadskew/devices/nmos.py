from dataclasses import dataclass, field

import klayout.db as kdb

from .fingers import Columns, FingerRules, draw_fingers, finger_fields
from .grid import bounding, draw, rule
from .ties import TieMargins, strip


@dataclass(frozen=True)
class NmosMargins(FingerRules):
    """distances of the sg13_hv nmos with its own substrate tie, in database units"""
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
            **finger_fields(rules),
            # the tie's pSD keeps pSD.j1 from the channel and pSD.d from the N+ Activ,
            # and the gate ends keep Gat.d from the tie
            tie_gap=max(rule(rules, "pSD.j1") + tie.implant, rule(rules, "pSD.d") + tie.implant,
                        rule(rules, "Act.b"), rule(rules, "Gat.c") + rule(rules, "Gat.d")),
            oxide_over_activ=rule(rules, "TGO.a"),
            oxide_over_poly=rule(rules, "TGO.c"),
        )


@dataclass
class Nmos(Columns):
    activ: kdb.Box
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    gate_bar: kdb.Box = None
    gate_metal: kdb.Box = None
    tie: kdb.Box = None
    oxide: kdb.Box = None


def nmos_tied(canvas, x, y, width, fingers, length=None, column_metal=None):
    """sg13_hv nmos with vertical fingers and a substrate tie below, in database units

    The drawing follows pmos_hv: (x, y) is the lower left corner of the
    N+ Activ, width is one finger's, sources are the even columns and the
    gates join in a bar above Activ with a Metal1 gate line. The pSD tie
    runs below Activ, and ThickGateOx covers device and tie as one box."""
    margins = NmosMargins.of(canvas.rules)
    length = length or margins.least_length
    column_metal = column_metal or margins.contact
    mos = Nmos(activ=None)
    bottom = draw_fingers(canvas, margins, mos, x, y, width, fingers, length, column_metal, "nmos", "nmosHV_minL and Gat.a3")
    activ = mos.activ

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
