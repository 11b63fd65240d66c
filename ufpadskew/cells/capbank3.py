import math
from dataclasses import dataclass

from .. import kit
from ..devices import Box, Canvas, cap_cmim, cmim_capacitance, nmos_hv, pin_label, ptap_strip, via_stack
from ..devices.mos import finger_pitch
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
    band_margin_um: float = 0.82


@dataclass(frozen=True)
class Unit:
    bit: str
    weight: int
    mim: Box
    capacitance_ff: float
    switch_width_um: float
    fingers: int
    finger_um: float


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
    width = io.cell_width
    land = 0.8
    plate_space = rules["Mn.f"]
    mim_y0 = round(rules["Mn.f"] + rules["MIM.c"], 6)
    mim_y1 = round((gap_high - gap_low) - rules["Mn.f"] - rules["MIM.c"], 6)
    mim_height = round(mim_y1 - mim_y0, 6)
    top_height = (gap_high - gap_low) - 2 * rules["TM1.b"]
    if mim_height < rules["MIM.a"]:
        raise ValueError(f"the band holds no bank: its MIM would be {mim_height:.3f} um high, under MIM.a")
    if top_height < max(rules["TM1.a"], rules["TV1.a"] + 2 * rules["TV1.d"]):
        raise ValueError(f"the band holds no bank: its TopMetal1 would be {top_height:.3f} um high")

    tap_x0 = design.band_margin_um
    tap_x1 = tap_x0 + rules["TM1.a"]
    first_plate = tap_x1 + plate_space
    last_edge = min(width - design.band_margin_um - (rules["TV1.d"] - rules["MIM.d"]),
                    width - rules["Mn.f"] / 2 - rules["MIM.c"])
    overhead = 3 * (land + 2 * rules["MIM.c"]) + 2 * (rules["MIM.c"] + plate_space)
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

    units = []
    x = first_plate
    finger = None
    for k, bit in reversed(list(enumerate(BITS))):
        target = lsb * 2 ** k
        length = mim_length(rules, mim_height, target)
        mim = Box(round(x + land + rules["MIM.c"] * 2, 6), mim_y0, round(x + land + rules["MIM.c"] * 2 + length, 6), mim_y1)
        drawn = cmim_capacitance(rules, mim.width, mim.height)
        switch = lsb * 2 ** k * design.ron_width_ohm_um / (design.tau_ps * 1e3)
        fingers = design.fingers_lsb * 2 ** k
        if finger is None:
            finger = rules.snap(lsb * design.ron_width_ohm_um / (design.tau_ps * 1e3) / design.fingers_lsb)
        units.append(Unit(bit, 2 ** k, mim, drawn, switch, fingers, finger))
        x = round(mim.x1 + rules["MIM.c"] + plate_space, 6)
    return {"lsb_ff": lsb, "units": units, "tap": (tap_x0, tap_x1), "land": land}


def draw(rules=None, io=None, design=Design(), layout=None):
    io = io or kit.io_kit()
    canvas = Canvas(NAME, rules, layout)
    rules = canvas.rules
    layout_plan = plan(rules, io, design)
    gap_low, gap_high = band(io)
    band_height = round(gap_high - gap_low, 6)
    width = io.cell_width

    pitch = finger_pitch(rules, rules["nmosHV_minL"])
    column_metal = rules["V1.a"] + 2 * rules["V1.c1"]
    finger = layout_plan["units"][0].finger_um
    tie_y0 = 0.3
    tie = ptap_strip(canvas, 0.5, width - 0.5, tie_y0, 0.6)
    active_y = 1.8
    band_y = rules.snap(active_y + finger + 1.0)
    height = round(band_y + band_height, 6)

    # ground bus over the tie
    ground = canvas.box("Metal2", tie["metal"])
    cut_array(canvas, "Via1", tie["metal"])
    pin_label(canvas, "Metal2", "iovss", Box(ground.x0, ground.y0, ground.x0 + 2.0, ground.y1))

    m5_y0 = band_y + rules["Mn.f"]
    m5_y1 = height - rules["Mn.f"]
    tm1_y0 = band_y + rules["TM1.b"]
    tm1_y1 = height - rules["TM1.b"]

    # node B: TopMetal1 over every unit, down to Metal2 at the left
    tap_x0, tap_x1 = layout_plan["tap"]
    last = layout_plan["units"][-1]
    top = Box(tap_x0, tm1_y0, round(last.mim.x1 + rules["TV1.d"] - rules["MIM.d"], 6), tm1_y1)
    via_stack(canvas, Box(tap_x0, tm1_y0, tap_x1, tm1_y1), "Metal2", "TopMetal1")
    pin_label(canvas, "Metal2", "B", Box(tap_x0, tm1_y0, tap_x1, tm1_y1))

    for unit in layout_plan["units"]:
        mim = Box(unit.mim.x0, band_y + unit.mim.y0, unit.mim.x1, band_y + unit.mim.y1)
        cap_cmim(canvas, mim, top_plate=Box(mim.x0 - (rules["TV1.d"] - rules["MIM.d"]), tm1_y0,
                                            mim.x1 + (rules["TV1.d"] - rules["MIM.d"]), tm1_y1))
        plate_x0 = round(mim.x0 - 2 * rules["MIM.c"] - layout_plan["land"], 6)
        land = Box(plate_x0, m5_y0, round(plate_x0 + layout_plan["land"], 6), m5_y1)
        canvas.box("Metal5", Box(plate_x0, m5_y0, mim.x0, m5_y1))
        via_stack(canvas, land, "Metal2", "Metal5")

        # switch under its unit
        switch_x = round(land.x0, 6)
        mos = nmos_hv(canvas, switch_x, active_y, unit.finger_um, unit.fingers, column_metal=column_metal)
        for source in mos.sources:
            canvas.box("Metal1", Box(source.x0, tie["metal"].y1 - 0.1, source.x1, source.y0 + 0.1))
        strap_y0 = rules.snap(active_y + unit.finger_um / 2 - 0.5, up=False)
        strap = Box(land.x0, strap_y0, mos.drains[-1].x1, strap_y0 + 1.0)
        canvas.box("Metal2", strap)
        for drain in mos.drains:
            cut_array(canvas, "Via1", Box(drain.x0, strap.y0, drain.x1, strap.y1))
        riser = Box(land.x0, strap.y0, land.x0 + layout_plan["land"], m5_y0 + 0.5)
        canvas.box("Metal2", riser)

        pad = Box(mos.gate_metal.x1 - 0.6, mos.gate_metal.y0, mos.gate_metal.x1, mos.gate_metal.y1)
        cut_array(canvas, "Via1", pad)
        gate_pin = canvas.box("Metal2", Box(pad.x0, pad.y0 - 0.2, pad.x1, pad.y1 + 0.2))
        pin_label(canvas, "Metal2", unit.bit, gate_pin)

    canvas.box("TopMetal1", top)
    canvas.rect("prBoundary", 0, 0, width, height)
    return canvas, layout_plan
