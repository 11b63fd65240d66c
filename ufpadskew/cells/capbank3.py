from dataclasses import dataclass

from .. import kit
from ..devices import Box, Canvas, cap_cmim, cmim_capacitance, nmos_hv, pin_label, ptap_strip, via_stack
from ..devices.via import cut_array

NAME = "ufp_capbank3"
BITS = ("B0", "B1", "B2")
PORTS = {
    "B": ("INOUT", "SIGNAL"),
    "B2": ("INPUT", "SIGNAL"),
    "B1": ("INPUT", "SIGNAL"),
    "B0": ("INPUT", "SIGNAL"),
    "iovss": ("INOUT", "GROUND"),
}


@dataclass(frozen=True)
class Design:
    # switch on-resistance times width at the slow corner (ss, 125 C, gate at 3.0 V),
    # from benches/switch_ron.sp
    ron_width_ohm_um: float = 2124.0
    # R_on C of each unit at the slow corner, a tenth of the 25 ps R_h C_h
    tau_ps: float = 2.0
    fingers_lsb: int = 9


@dataclass(frozen=True)
class Unit:
    bit: str
    weight: int
    mim: Box
    capacitance_ff: float
    switch_width_um: float
    fingers: int
    finger_um: float


@dataclass(frozen=True)
class Margins:
    """distances the strip keeps, all from the rule table"""
    top_metal: float
    plate: float
    edge: float
    landing: float
    pad: float

    @classmethod
    def of(cls, rules):
        tie_implant = max(rules["pSD.c1"], rules["Cnt.g2"] - rules["Cnt.c"])
        two_vias = 2 * rules["V1.a"] + rules["V1.b1"] + 2 * rules["V1.c1"]
        return cls(
            # half spacings, so that a neighbouring strip keeps the rest
            top_metal=rules.snap(rules["TM1.b"] / 2),
            plate=rules.snap(rules["Mn.f"] / 2),
            edge=rules.snap(max(rules["Act.b"], rules["pSD.b"], rules["M1.b"], rules["Mn.b"]) / 2 + tie_implant),
            # two cut columns or rows
            landing=rules.snap(2 * rules["Vn.a"] + rules["Vn.b1"] + 2 * rules["Vn.c1"]),
            pad=rules.snap(two_vias),
        )


def band(io):
    """widest gap of the ring rails on Metal5 and TopMetal1"""
    gaps = [gap for gap in kit.rail_gaps(io) if 0 < gap[0] and gap[1] < io.cell_height]
    if not gaps:
        raise kit.KitError("no Metal5 and TopMetal1 gap between the ring rails")
    return max(gaps, key=lambda gap: (gap[1] - gap[0], -gap[0]))


def mim_length(rules, height, capacitance):
    """MIM length giving capacitance (fF) at a fixed height, perimeter term included"""
    area = rules["cmim_caspec"]
    edge = rules["cmim_cpspec"]
    length = (capacitance - 2 * edge * height) / (area * height + 2 * edge)
    return rules.snap(length, up=False)


def plan(rules, io, design=Design()):
    """MIM boxes and switch sizes; the LSB is the largest that fits the band"""
    gap_low, gap_high = band(io)
    margins = Margins.of(rules)
    width = io.cell_width
    plate_space = rules["Mn.f"]
    top_overhang = rules["TV1.d"] - rules["MIM.d"]
    mim_y0 = round(rules["Mn.f"] + rules["MIM.c"], 6)
    mim_y1 = round((gap_high - gap_low) - rules["Mn.f"] - rules["MIM.c"], 6)
    mim_height = round(mim_y1 - mim_y0, 6)
    top_height = (gap_high - gap_low) - 2 * rules["TM1.b"]
    if mim_height < rules["MIM.a"]:
        raise ValueError(f"the band holds no bank: its MIM would be {mim_height:.3f} um high, under MIM.a")
    if top_height < max(rules["TM1.a"], rules["TV1.a"] + 2 * rules["TV1.d"]):
        raise ValueError(f"the band holds no bank: its TopMetal1 would be {top_height:.3f} um high")

    tap_x0 = margins.top_metal
    tap_x1 = tap_x0 + rules["TM1.a"]
    first_plate = tap_x1 + plate_space
    last_edge = min(width - margins.top_metal - top_overhang, width - margins.plate - rules["MIM.c"])
    # landing, the guard to the MIM and the plate's own enclosure, for each unit
    overhead = 3 * (margins.landing + 2 * rules["MIM.c"]) + 2 * (rules["MIM.c"] + plate_space)
    total_length = last_edge - first_plate - overhead

    lsb = 0.0
    for trial in range(1, 2000):
        capacitance = trial * 0.5
        lengths = [mim_length(rules, mim_height, capacitance * 2 ** k) for k in range(3)]
        if sum(lengths) > total_length:
            break
        lsb = capacitance
    if lsb <= 0:
        raise ValueError("the band holds no bank")

    finger = rules.snap(lsb * design.ron_width_ohm_um / (design.tau_ps * 1e3) / design.fingers_lsb)
    units = []
    x = first_plate
    for k, bit in reversed(list(enumerate(BITS))):
        length = mim_length(rules, mim_height, lsb * 2 ** k)
        mim_x0 = round(x + margins.landing + 2 * rules["MIM.c"], 6)
        mim = Box(mim_x0, mim_y0, round(mim_x0 + length, 6), mim_y1)
        fingers = design.fingers_lsb * 2 ** k
        units.append(Unit(bit, 2 ** k, mim, cmim_capacitance(rules, mim.width, mim.height),
                          round(fingers * finger, 6), fingers, finger))
        x = round(mim.x1 + rules["MIM.c"] + plate_space, 6)
    return {"lsb_ff": lsb, "units": units, "tap": (tap_x0, tap_x1), "margins": margins}


def draw(rules=None, io=None, design=Design(), layout=None):
    io = io or kit.io_kit()
    canvas = Canvas(NAME, rules, layout)
    rules = canvas.rules
    layout_plan = plan(rules, io, design)
    margins = layout_plan["margins"]
    gap_low, gap_high = band(io)
    band_height = round(gap_high - gap_low, 6)
    width = io.cell_width
    column_metal = rules["V1.a"] + 2 * rules["V1.c1"]

    # substrate tie and ground bus along the bottom edge
    tie = ptap_strip(canvas, margins.edge, width - margins.edge, margins.edge)
    ground = canvas.box("Metal2", tie["metal"])
    cut_array(canvas, "Via1", tie["metal"])
    pin_label(canvas, "Metal2", "iovss", ground)

    # switch row: thick oxide clear of the tie by TGO.b, gates clear of its implant by pSD.j1
    oxide_reach = rules["Gat.c"] + max(rules["TGO.a"], rules["TGO.c"])
    active_y = rules.snap(tie["activ"].y1 + max(rules["TGO.b"] + oxide_reach,
                                                rules["pSD.j1"] + rules["Gat.c"] + rules["pSD.c1"]))
    switches = []
    for unit in layout_plan["units"]:
        landing_x0 = round(unit.mim.x0 - 2 * rules["MIM.c"] - margins.landing, 6)
        mos = nmos_hv(canvas, landing_x0, active_y, unit.finger_um, unit.fingers, column_metal=column_metal)
        switches.append((unit, landing_x0, mos))
    band_y = rules.snap(max(mos.gate_metal.y1 for _, _, mos in switches) + rules["Mn.b"])
    height = round(band_y + band_height, 6)

    m5_y0 = band_y + rules["Mn.f"]
    m5_y1 = height - rules["Mn.f"]
    tm1_y0 = band_y + rules["TM1.b"]
    tm1_y1 = height - rules["TM1.b"]

    # node B: TopMetal1 over every unit, down to Metal2 at the left
    tap_x0, tap_x1 = layout_plan["tap"]
    tap = via_stack(canvas, Box(tap_x0, tm1_y0, tap_x1, tm1_y1), "Metal2", "TopMetal1")
    pin_label(canvas, "Metal2", "B", tap)
    last = layout_plan["units"][-1]
    top_overhang = rules["TV1.d"] - rules["MIM.d"]
    canvas.box("TopMetal1", Box(tap_x0, tm1_y0, round(last.mim.x1 + top_overhang, 6), tm1_y1))

    for unit, landing_x0, mos in switches:
        mim = Box(unit.mim.x0, band_y + unit.mim.y0, unit.mim.x1, band_y + unit.mim.y1)
        cap_cmim(canvas, mim, top_plate=Box(mim.x0 - top_overhang, tm1_y0, mim.x1 + top_overhang, tm1_y1))
        landing = Box(landing_x0, m5_y0, round(landing_x0 + margins.landing, 6), m5_y1)
        canvas.box("Metal5", Box(landing.x0, m5_y0, mim.x0, m5_y1))
        via_stack(canvas, landing, "Metal2", "Metal5")

        # sources down to the tie, drains up to the bottom plate
        for source in mos.sources:
            canvas.box("Metal1", Box(source.x0, tie["metal"].y0, source.x1, source.y1))
        strap_y0 = rules.snap(active_y + (unit.finger_um - margins.pad) / 2, up=False)
        strap = canvas.box("Metal2", Box(landing.x0, strap_y0, mos.drains[-1].x1, strap_y0 + margins.pad))
        for drain in mos.drains:
            cut_array(canvas, "Via1", Box(drain.x0, strap.y0, drain.x1, strap.y1))
        canvas.box("Metal2", Box(landing.x0, strap.y0, landing.x1, landing.y1))

        # gate pin at the right end of the gate line
        gate = mos.gate_metal
        pad = Box(round(gate.x1 - margins.pad, 6), gate.y0, gate.x1, gate.y1)
        cut_array(canvas, "Via1", pad)
        pin_label(canvas, "Metal2", unit.bit, canvas.box("Metal2", pad))

    canvas.rect("prBoundary", 0, 0, width, height)
    return canvas, layout_plan
