from dataclasses import dataclass
from functools import partial

import klayout.db as kdb

from .. import kit
from ..devices import Canvas, cap_cmim, dantenna, dpantenna, npn13g2, pin_label, place_npn13g2, rppd
from ..devices.grid import draw as paint, rule, to_dbu, to_um
from ..devices.ties import TieMargins, substrate_tie
from ..router import CROWDED, ROUTED, RouteMargins, Router, route_all
from . import parts as shared
from .parts import Mos, Placed, Resistor, cuts, row, snap, stack, via_pad

NAME = "ufp_bias"
PORTS = {
    "VCC2": ("OUTPUT", "SIGNAL"),
    "IBIAS": ("OUTPUT", "SIGNAL"),
    "IAUX": ("OUTPUT", "SIGNAL"),
    "RREF": ("INOUT", "SIGNAL"),
    "iovdd": ("INOUT", "POWER"),
    "iovss": ("INOUT", "GROUND"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}
SUPPLIES = ("iovdd", "iovss")

# y of the Metal2 pins on the right edge (um), where a slice abutting on the right meets them
EDGE_PINS = {"IBIAS": 98.0, "IAUX": 99.5, "VCC2": 101.0}


def amp(prefix, inp, inn, out, bias, core):
    """the devices of ufp_bias_amp_core (core) or ufp_bias_amp, with their nets in the top cell"""
    tail, d1, o1, zero = f"{prefix}.TAIL", f"{prefix}.D1", f"{prefix}.O1", f"{prefix}.CZ"
    if core:
        pmos = [Mos(f"{prefix}.XMT", "p", 4, 2, 1, tail, bias, "iovdd"),
                Mos(f"{prefix}.XM1", "p", 160, 4, 16, d1, inn, tail),
                Mos(f"{prefix}.XM2", "p", 160, 4, 16, o1, inp, tail),
                Mos(f"{prefix}.XM6", "p", 2, 2, 1, out, bias, "iovdd")]
        nmos = [Mos(f"{prefix}.XM3", "n", 40, 4, 4, d1, d1, "iovss"),
                Mos(f"{prefix}.XM4", "n", 40, 4, 4, o1, d1, "iovss"),
                Mos(f"{prefix}.XM5", "n", 40, 4, 4, out, o1, "iovss")]
    else:
        pmos = [Mos(f"{prefix}.XMT", "p", 16, 2, 2, tail, bias, "iovdd"),
                Mos(f"{prefix}.XM1", "p", 40, 4, 4, d1, inn, tail),
                Mos(f"{prefix}.XM2", "p", 40, 4, 4, o1, inp, tail),
                Mos(f"{prefix}.XM6", "p", 32, 2, 4, out, bias, "iovdd")]
        nmos = [Mos(f"{prefix}.XM3", "n", 10, 2, 1, d1, d1, "iovss"),
                Mos(f"{prefix}.XM4", "n", 10, 2, 1, o1, d1, "iovss"),
                Mos(f"{prefix}.XM5", "n", 40, 2, 4, out, o1, "iovss")]
    return {
        "pmos": pmos,
        "nmos": nmos,
        "cap": (f"{prefix}.XCC", 37 if core else 32, out, zero),
        "zero": Resistor(f"{prefix}.XRZ", 1, 7.2, o1, zero),
    }


CORE = amp("XA1", "Y", "X", "G1", "PB", core=True)
IBIAS_AMP = amp("XA2", "BG", "RREF", "G2", "PC", core=False)
IAUX_AMP = amp("XA3", "X", "W", "G3", "PC", core=False)
OTA = {
    "pmos": [Mos("XA4.XM3", "p", 16, 2, 2, "XA4.D1", "XA4.D1", "iovdd"),
             Mos("XA4.XM4", "p", 16, 2, 2, "G4", "XA4.D1", "iovdd")],
    "nmos": [Mos("XA4.XM1", "n", 80, 2, 8, "XA4.D1", "VCC2", "XA4.TAIL"),
             Mos("XA4.XM2", "n", 80, 2, 8, "G4", "REF", "XA4.TAIL"),
             Mos("XA4.XMT", "n", 8, 2, 1, "XA4.TAIL", "NC", "iovss")],
}
DECOUPLING_FINGERS = 23
DECOUPLING_SPLIT = 8

# rows from the bottom of each band; matched pairs sit side by side in one row
PMOS_ROWS = [
    IBIAS_AMP["pmos"] + IAUX_AMP["pmos"] + OTA["pmos"] + [
        Mos("XMPB", "p", 2, 4, 1, "PB", "PB", "iovdd"),
        Mos("XMS3", "p", 0.5, 10, 1, "S", "PB", "iovdd"),
        Mos("XMPP", "p", 8, 2, 1, "PC", "PC", "iovdd")],
    [Mos("XMO", "p", 40, 1, 4, "BG", "G1", "iovdd"),
     Mos("XMP2", "p", 9.2, 1, 1, "ND", "G1", "iovdd"),
     Mos("XMPC", "p", 1.4, 1, 1, "NC", "G1", "iovdd"),
     Mos("XMC3", "p", 16, 1, 2, "ND", "DC", "iovdd"),
     Mos("XMC", "p", 30, 1, 4, "DC", "DC", "iovdd"),
     Mos("XMC2", "p", 80.24, 1, 16, "IAUX", "DC", "iovdd"),
     Mos("XMA", "p", 60, 1, 6, "DA", "DA", "iovdd"),
     Mos("XMB", "p", 258.57, 1, 26, "IBIAS", "DA", "iovdd"),
     Mos("XMPASS", "p", 600, 0.45, 60, "VCC2", "G4", "iovdd")],
    CORE["pmos"],
]
NMOS_ROWS = [
    CORE["nmos"] + IBIAS_AMP["nmos"] + IAUX_AMP["nmos"] + OTA["nmos"],
    [Mos("XMF", "n", 200, 1, 20, "DA", "G2", "RREF"),
     Mos("XMCF", "n", 40, 1, 4, "DC", "G3", "W"),
     Mos("XMS1", "n", 0.5, 2, 1, "G1", "S", "iovss"),
     Mos("XMS2", "n", 2, 1, 1, "S", "BG", "iovss"),
     Mos("XMND", "n", 16, 2, 2, "ND", "ND", "iovss"),
     Mos("XMNS", "n", 16, 2, 2, "REF", "ND", "iovss"),
     Mos("XMNC", "n", 4, 2, 1, "NC", "NC", "iovss"),
     Mos("XMNP", "n", 4, 2, 1, "PC", "NC", "iovss"),
     Mos("XMNB", "n", 2, 4, 1, "PB", "PB", "iovss"),
     Mos("XMDEC.a", "n", 10 * DECOUPLING_SPLIT, 10, DECOUPLING_SPLIT, "iovss", "VCC2", "iovss")],
    [Mos("XMDEC.b", "n", 10 * (DECOUPLING_FINGERS - DECOUPLING_SPLIT), 10, DECOUPLING_FINGERS - DECOUPLING_SPLIT,
         "iovss", "VCC2", "iovss")],
]
CAPS = [CORE["cap"], IBIAS_AMP["cap"], IAUX_AMP["cap"], ("XCC", 37, "G4", "VCC2")]
# each amplifier's zero resistor stands under its capacitor's CZ landing
ZEROS = {amplifier["cap"][0]: amplifier["zero"] for amplifier in (CORE, IBIAS_AMP, IAUX_AMP)}

# resistor columns at the left edge, as (resistor, height of its lower end in um); XRA and XRB side by side
RESISTOR_WIDTH = 2
RESISTOR_COLUMNS = [
    [(Resistor("XRON", RESISTOR_WIDTH, 70.3, "RREF", "iovss"), 1.5),
     (Resistor("XRR", RESISTOR_WIDTH, 19.5, "iovdd", "REF"), 75.0)],
    [(Resistor("XRA", RESISTOR_WIDTH, 21.5, "X", "BG"), 10.0),
     (Resistor("XRC", RESISTOR_WIDTH, 20, "W", "iovss"), 36.0)],
    [(Resistor("XRB", RESISTOR_WIDTH, 21.5, "Y", "BG"), 10.0),
     (Resistor("XR1", RESISTOR_WIDTH, 4, "Y", "Z"), 36.0)],
]

# npn13G2 rows, Q for XQ1 (Nx = 1, X) and N for XQN (Nx = 10, Z); the rows mirror about the middle row
# so that both groups share one centroid
NPN_ROWS = ["QNQNNQNQ", "NNNQQNNN", "NNNQQNNN", "NNNQQNNN", "NNNQQNNN", "QNQNNQNQ"]
NPN_NETS = {"Q": ("XQ1", 1, "X"), "N": ("XQN", 10, "Z")}
DIODES = 2
# width and length of each antenna diode, um
DIODE_SIZE = (27.78, 1.26)


@dataclass(frozen=True)
class Margins:
    """distances of the bias cell in database units, all from the rule table"""
    grid: int
    pad: int
    track: int
    space: dict
    wide_space: int
    device_space: int
    row_gap: int
    band_gap: int
    via: dict
    via_space: dict
    via_enclosure: dict
    top_via: int
    stack: int
    plate: int
    top_metal_space: int
    latchup: dict

    @classmethod
    def of(cls, rules):
        # wires and device pins share the router's pad and track
        routing = RouteMargins.of(rules)
        vias = shared.via_tables(rules)
        return cls(
            grid=rule(rules, "grid"),
            pad=routing.pad,
            track=routing.track,
            space=routing.space,
            # the ring rails are wider than the wide-metal limit
            wide_space=rule(rules, "Mn.f"),
            # ThickGateOx of two devices keeps TGO.e, which also clears the NWell and implant spacings
            device_space=rule(rules, "TGO.e"),
            row_gap=6 * routing.track,
            band_gap=2 * routing.track,
            via=vias[0],
            via_space=vias[1],
            via_enclosure=vias[2],
            top_via=rule(rules, "TV1.a"),
            # a plate landing carries TopMetal1, so it is at least TM1.a wide
            stack=max(rule(rules, "TM1.a"), rule(rules, "TV1.a") + 2 * rule(rules, "TV1.d")),
            plate=rule(rules, "MIM.c"),
            top_metal_space=rule(rules, "TM1.b"),
            # farthest Activ of a transistor from its own tie: LU.a in an NWell, LU.b over the substrate
            latchup={"p": rule(rules, "LU.a"), "n": rule(rules, "LU.b")},
        )


# the parts' subcells are named after this cell
subcell = partial(shared.subcell, prefix=NAME)
mos = partial(shared.mos, prefix=NAME)
resistor = partial(shared.resistor, drawer=rppd, prefix=NAME)
diode = partial(shared.diode, prefix=NAME)


# npn13G2 array

def npn_array(top, margins, rails, x_centre, y_start):
    """the two HBT groups in rows under the iovss rails; returns their pins and the box they fill

    Every instance keeps the template as it is. Collector and base are
    joined by a Metal1 strap left of the first emitter, collectors reach a
    Metal2 line above the row (X or Z), the emitters join a Metal2 strip
    that the rail above takes through Via2, and a substrate tie runs under
    each row."""
    expected = {code: sum(pattern.count(code) for pattern in NPN_ROWS) for code in NPN_NETS}
    if expected != {"Q": 16, "N": 32}:
        raise ValueError(f"npn rows hold {expected}, not 16 XQ1 and 32 XQN")
    rules = top.rules
    layout = top.layout
    devices = {code: npn13g2(layout, nx, rules) for code, (_, nx, _) in NPN_NETS.items()}
    activ = {code: kdb.Region(device.cell.begin_shapes_rec(layout.layer(*rules.layer("Activ")))).bbox()
             for code, device in devices.items()}
    emitter_metal = next(shape for shape in rules.template("npn13G2").shapes
                         if shape.layer == "Metal1" and shape.place == "emitter")
    # the emitter's Metal1 is wider than M1.e.w and runs beside the strap for longer than M1.e.cr
    strap_right = emitter_metal.points[0][0] - rule(rules, "M1.e")
    tie = TieMargins.of(rules)
    half = margins.pad // 2
    # the tie keeps Act.b from the device's substrate ring, so its pSD overlaps the device's
    tie_top = activ["Q"].bottom - rule(rules, "Act.b")
    # collector lines above the devices, X below Z
    line_y = {"X": devices["Q"].cell.bbox().top + half}
    line_y["Z"] = line_y["X"] + margins.track
    pitch = line_y["Z"] + half + margins.space["Metal2"] - (tie_top - tie.height)
    emitter = devices["Q"].terminals["E"].box

    def covered(y0, y1):
        reach = margins.via_enclosure["Via2"]
        return any(to_dbu(rail.y0) + reach <= y0 and y1 <= to_dbu(rail.y1) - reach for rail in rails)

    widths = {code: device.cell.bbox().width() for code, device in devices.items()}
    rows = []
    y = y_start
    for pattern in NPN_ROWS:
        while not (covered(y + emitter.bottom, y + emitter.top)
                   and covered(y + tie_top - tie.height, y + tie_top)):
            y += margins.grid
            if y > to_dbu(max(rail.y1 for rail in rails)):
                raise ValueError("the npn rows do not fit under the iovss rails")
        rows.append((pattern, y))
        y += pitch

    left = min(x_centre - sum(widths[code] for code in pattern) // 2 for pattern, _ in rows)
    right = max(x_centre + sum(widths[code] for code in pattern) // 2 for pattern, _ in rows)
    left, right = snap(left, margins.grid, up=False), snap(right, margins.grid)
    # the risers stand a track clear of the array, which the router treats as taken
    risers = {"X": left - margins.track - margins.pad, "Z": right + margins.track}
    for pattern, y in rows:
        x = snap(x_centre - sum(widths[code] for code in pattern) // 2, margins.grid, up=False)
        first = x
        emitters = []
        for code in pattern:
            device = devices[code]
            origin_x = x - device.cell.bbox().left
            terminals = place_npn13g2(top.cell, device, origin_x, y)
            collector, base = terminals["C"].box, terminals["B"].box
            paint(top, "Metal1", kdb.Box(collector.left, base.bottom, origin_x + strap_right, collector.top))
            net = NPN_NETS[code][2]
            stub_x = collector.right - half
            paint(top, "Metal1", kdb.Box(collector.right - margins.pad, collector.bottom, collector.right,
                                        y + line_y[net]))
            via_pad(top, margins, "Via1", "Metal1", "Metal2", stub_x, y + line_y[net])
            emitters.append(terminals["E"].box)
            x += widths[code]
        strip = paint(top, "Metal2", kdb.Box(emitters[0].left, emitters[0].bottom, emitters[-1].right,
                                            emitters[0].top))
        cuts(top, margins, "Via2", strip)
        ground = substrate_tie(top, first, x, y + tie_top - tie.height)
        paint(top, "Metal2", ground.metal.dup())
        cuts(top, margins, "Via1", ground.metal)
        cuts(top, margins, "Via2", ground.metal)
        paint(top, "Metal2", kdb.Box(risers["X"], y + line_y["X"] - half, right, y + line_y["X"] + half))
        paint(top, "Metal2", kdb.Box(left, y + line_y["Z"] - half, risers["Z"] + margins.pad, y + line_y["Z"] + half))
    pins = []
    for net in ("X", "Z"):
        riser = paint(top, "Metal2", kdb.Box(risers[net], rows[0][1] + line_y[net] - half, risers[net] + margins.pad,
                                            rows[-1][1] + line_y[net] + half))
        pins.append((net, "Metal2", riser))
    box = kdb.Box(left, rows[0][1] + tie_top - tie.height, right, rows[-1][1] + line_y["Z"] + half)
    return pins, box


# MIM capacitors

def capacitor(top, margins, name, side, top_net, bottom_net, landing_y):
    """a cap_cmim with a Metal2 landing for each plate, both landing_y above the MIM's lower edge"""
    canvas = subcell(top, name)
    size = to_dbu(side)
    mim = kdb.Box(0, 0, size, size)
    cap_cmim(canvas, to_um(mim))
    plate = mim.enlarged(margins.plate, margins.plate)
    half = margins.stack // 2

    # bottom plate: Metal5 tab left of the plate, down to Metal2
    bottom = kdb.Box(plate.left - margins.stack, landing_y - half, plate.left, landing_y + half)
    paint(canvas, "Metal5", bottom)
    stack(canvas, margins, bottom, ("Metal2", "Metal3", "Metal4"))

    # top plate: TopMetal1 tab right of the plate, TopVia1 to a Metal5 landing clear of the bottom plate
    x = plate.right + margins.wide_space
    landing = kdb.Box(x, landing_y - half, x + margins.stack, landing_y + half)
    paint(canvas, "TopMetal1", kdb.Box(mim.right, landing.bottom, landing.right, landing.top))
    paint(canvas, "Metal5", landing)
    cut = margins.top_via // 2
    paint(canvas, "TopVia1", kdb.Box(landing.center().x - cut, landing.center().y - cut,
                                    landing.center().x + cut, landing.center().y + cut))
    stack(canvas, margins, landing, ("Metal2", "Metal3", "Metal4"))
    return Placed(canvas, [(bottom_net, "Metal2", bottom), (top_net, "Metal2", landing)])


# rails and the cell

def plate_window(io, landing_y, height):
    """the span from the Metal5 and TopMetal1 rails below the landing gap to those above it, leaving out
    the rail on either side of the gap"""
    spans = {(to_dbu(rail.y0), to_dbu(rail.y1)) for rail in io.rails if rail.layer in ("Metal5", "TopMetal1")}
    below = sorted(y1 for _, y1 in spans if y1 <= landing_y)
    above = sorted(y0 for y0, _ in spans if y0 >= landing_y)
    return (below[-2] if len(below) > 1 else 0), (above[1] if len(above) > 1 else height)


def rail_pieces(io, width, cut, margins):
    """(rail, box) for every ring rail, with Metal5 and TopMetal1 cut over the capacitors"""
    spacing = {"Metal5": margins.wide_space, "TopMetal1": margins.top_metal_space}
    pieces = []
    for rail in io.rails:
        box = kdb.Box(0, to_dbu(rail.y0), width, to_dbu(rail.y1))
        hole = cut.enlarged(spacing[rail.layer], spacing[rail.layer]) if rail.layer in spacing else None
        if hole is None or not hole.overlaps(box):
            pieces.append((rail, box))
            continue
        # a sliver beside the hole would be narrower than the layer allows, so it is left out
        for x0, x1 in ((0, hole.left), (hole.right, width)):
            if x1 - x0 >= margins.stack:
                pieces.append((rail, kdb.Box(x0, box.bottom, x1, box.top)))
    return pieces


def draw(rules=None, io=None, layout=None):
    io = io or kit.io_kit()
    canvas = Canvas(NAME, rules, layout)
    rules = canvas.rules
    margins = Margins.of(rules)
    grid = margins.grid
    height = to_dbu(io.cell_height)
    site = to_dbu(io.site_width)
    iovss_rails = [rail for rail in io.rails if rail.net == "iovss" and rail.layer == "Metal3"]
    iovdd_rails = [rail for rail in io.rails if rail.net == "iovdd" and rail.layer == "Metal3"]
    if not iovss_rails or not iovdd_rails:
        raise kit.KitError("the ring has no iovss or iovdd rail on Metal3")
    pins = []

    # resistor columns at the left edge
    column_pitch = to_dbu(RESISTOR_WIDTH) + margins.device_space + margins.track
    x = margins.device_space
    columns = []
    for column in RESISTOR_COLUMNS:
        for spec, start in column:
            part = resistor(canvas, spec).place(canvas, x, to_dbu(start))
            columns.append(part)
            pins += part.pins
        x += column_pitch
    left = x + margins.band_gap

    # antenna diodes along the bottom edge, under the first npn row
    parts = [diode(canvas, f"XDN.{index}", dantenna, *DIODE_SIZE, "iovss", "RREF") for index in range(DIODES)]
    parts += [diode(canvas, f"XDP.{index}", dpantenna, *DIODE_SIZE, "RREF", "iovdd") for index in range(DIODES)]
    diode_end = row(canvas, margins, parts, left, margins.device_space)
    for part in parts:
        pins += part.pins
    diode_top = max(part.box.top for part in parts)

    # transistor rows, drawn first so that the npn array can be centred under the widest
    pmos_rows = [[mos(canvas, margins, spec) for spec in specs] for specs in PMOS_ROWS]
    nmos_rows = [[mos(canvas, margins, spec) for spec in specs] for specs in NMOS_ROWS]
    widths = [sum(part.box.width() for part in parts) + margins.device_space * (len(parts) - 1)
              for parts in pmos_rows + nmos_rows]
    row_width = max(widths)

    # capacitors with their landings in the gap between the iovdd and iovss rails
    gap_low = max(rail.y1 for rail in iovdd_rails)
    gap_high = min(rail.y0 for rail in iovss_rails if rail.y0 >= gap_low)
    landing_y = snap((to_dbu(gap_low) + to_dbu(gap_high)) // 2, grid)
    floor, ceiling = plate_window(io, landing_y, height)
    caps = []
    for name, side, top_net, bottom_net in CAPS:
        # plates centred in the window, so that Metal5 and TopMetal1 are cut only beside the landing gap,
        # as long as the landings stay on the plate
        size = to_dbu(side)
        bottom = snap((floor + ceiling - size) // 2, grid, up=False)
        bottom = min(max(bottom, landing_y + margins.stack // 2 - size), landing_y - margins.stack // 2)
        caps.append(capacitor(canvas, margins, name, side, top_net, bottom_net, landing_y - bottom))
    cap_width = sum(part.box.width() for part in caps) + margins.top_metal_space * (len(caps) - 1)

    npn_centre = snap(left + margins.band_gap + row_width // 2, grid)
    npn_pins, npn_box = npn_array(canvas, margins, iovss_rails, npn_centre,
                                  diode_top + margins.device_space + margins.band_gap)
    pins += npn_pins
    right = max(left + row_width + margins.band_gap, npn_box.right + margins.pad + 2 * margins.band_gap,
                diode_end + margins.band_gap, margins.device_space + cap_width)
    width = snap(right + margins.device_space, site)
    if width > to_dbu(240):
        raise ValueError(f"ufp_bias needs {width / 1000} um, over the 240 um allowed")

    # pmos band over the npn array, nmos band over the pmos band, with the capacitors' landings between
    y = npn_box.top + margins.row_gap
    for parts in pmos_rows:
        row(canvas, margins, parts, left, y)
        y = max(part.box.top for part in parts) + margins.row_gap
    pmos_top = y - margins.row_gap
    y = max(pmos_top + margins.band_gap, to_dbu(gap_high)) + margins.band_gap
    for parts in nmos_rows:
        row(canvas, margins, parts, left, y)
        y = max(part.box.top for part in parts) + margins.row_gap
    if y - margins.row_gap > height - margins.device_space:
        raise ValueError(f"the transistor rows reach {(y - margins.row_gap) / 1000} um, over the cell height")
    for parts in pmos_rows + nmos_rows:
        for part in parts:
            pins += part.pins

    # capacitors in one row from the left edge, over the resistor columns
    landing_row = kdb.Box(0, landing_y - margins.stack // 2 - margins.track,
                          width, landing_y + margins.stack // 2 + margins.track)
    for part in columns:
        if part.box.overlaps(landing_row):
            raise ValueError(f"a resistor at {part.box.to_dtype(0.001)} lies under the capacitors' landings")
    x = margins.device_space
    for part in caps:
        origin_y = landing_y - (part.pins[0][2].center().y - part.box.bottom)
        part.place(canvas, x, origin_y)
        x = part.box.right + margins.top_metal_space
        pins += part.pins
    cut = caps[0].box
    for part in caps[1:]:
        cut += part.box
    if cut.right > width - margins.device_space:
        raise ValueError(f"the capacitors reach {cut.right / 1000} um, past the cell's {width / 1000} um")

    # zero resistors under the CZ landings, clear of the pmos band
    placed = {name: part for (name, *_), part in zip(CAPS, caps)}
    for name, spec in ZEROS.items():
        landing = placed[name].pins[0][2]
        part = resistor(canvas, spec)
        top = landing.bottom - 2 * margins.track
        origin_x = snap(landing.center().x - part.box.width() // 2, grid, up=False)
        part.place(canvas, origin_x, top - part.box.height())
        if part.box.bottom < pmos_top + margins.row_gap:
            raise ValueError(f"{spec.name} reaches down to the pmos band")
        pins += part.pins

    # ring rails, labelled once on Metal3
    labelled = set()
    for rail, box in rail_pieces(io, width, cut, margins):
        paint(canvas, rail.layer, box)
        if rail.layer == "Metal3":
            if rail.net in SUPPLIES:
                pins.append((rail.net, "Metal3", box))
            if rail.net not in labelled:
                pin_label(canvas, "Metal3", rail.net, to_um(box))
                labelled.add(rail.net)
    missing = {rail.net for rail in io.rails} - labelled
    if missing:
        raise ValueError(f"rails with no Metal3 piece to label: {sorted(missing)}")

    # ports on Metal2: RREF at the pad edge, the outputs at the right edge
    length = 3 * margins.track
    half = margins.pad // 2
    ports = {}
    rref_x = margins.device_space + to_dbu(RESISTOR_WIDTH) // 2
    ports["RREF"] = paint(canvas, "Metal2", kdb.Box(rref_x - half, 0, rref_x + half, length))
    for net, y_um in EDGE_PINS.items():
        y_pin = to_dbu(y_um)
        ports[net] = paint(canvas, "Metal2", kdb.Box(width - length, y_pin - half, width, y_pin + half))
    for net, box in ports.items():
        pins.append((net, "Metal2", box))

    router = Router(RouteMargins.of(rules), width, height)
    for net, box in ports.items():
        router.add("Metal2", box, router.net_id(net))
    router.add("Metal1", npn_box, CROWDED)
    router.add("Metal2", npn_box, CROWDED)
    rails = [(rail.net, rail.layer, kdb.Box(0, to_dbu(rail.y0), width, to_dbu(rail.y1)))
             for rail in io.rails if rail.layer in ROUTED]
    route_all(canvas, router, pins, rails, first=SUPPLIES)

    for net, box in ports.items():
        pin_label(canvas, "Metal2", net, to_um(box))
    paint(canvas, "prBoundary", kdb.Box(0, 0, width, height))
    return canvas, {"width_um": width / 1000, "edge_pins": dict(EDGE_PINS), "npn": npn_box.to_dtype(0.001)}
