from dataclasses import dataclass, replace

import klayout.db as kdb

from .. import kit
from ..devices import Canvas, dantenna, dpantenna, npn13g2, pin_label, rppd
from ..devices.grid import cut_array, draw as paint, rule, to_dbu, to_um
from ..devices.rsil import RsilMargins, rsil, rsil_row
from ..lef import pins_of
from ..router import ROUTED, RouteMargins, Router, route_all
from . import capbank3, parts
from .parts import Mos, Resistor


@dataclass(frozen=True)
class Spec:
    name: str
    nx: int
    nets: dict


NAME = "ufp_doubler"
PORTS = {
    "A": ("INPUT", "SIGNAL"),
    "A_N": ("INPUT", "SIGNAL"),
    "OUT": ("OUTPUT", "SIGNAL"),
    "B2": ("INPUT", "SIGNAL"),
    "B1": ("INPUT", "SIGNAL"),
    "B0": ("INPUT", "SIGNAL"),
    "VCC2": ("INPUT", "SIGNAL"),
    "IBIAS": ("INPUT", "SIGNAL"),
    "IAUX": ("INPUT", "SIGNAL"),
    "iovdd": ("INOUT", "POWER"),
    "iovss": ("INOUT", "GROUND"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}
KPEX = True

# the output stack, bottom to top; each row holds five npn13G2 of five emitters, and "down" rows have
# the collector below the emitter. Rows abut, so that one row's emitter side lands on the next row's
# collector or emitter side in Metal2 and the tail current runs straight up the stack
EMITTERS = 5
PER_ROW = 5
STACK = [
    ("R1", "down", {"C": "OUT", "B": "B", "E": "M"}),
    ("R2", "down", {"C": "M", "B": "A2", "E": "E1"}),
    ("R3", "down", {"C": "E1", "B": "L1", "E": "ET1"}),
    ("RE1", None, {"low": "ET1", "high": "ET1", "middle": "iovss"}),
    ("R4", "up", {"C": "E1", "B": "L1", "E": "ET1"}),
    ("R5", "up", {"C": "M_N", "B": "A2N", "E": "E1"}),
    ("R6", "up", {"C": "ON", "B": "VCC2", "E": "M_N"}),
    ("RD", None, {"low": "ON", "high": "iovdd"}),
    ("R7", "down", {"C": "ON", "B": "VCC2", "E": "M_N"}),
    ("R8", "down", {"C": "M_N", "B": "A2N", "E": "E1"}),
    ("R9", "up", {"C": "M", "B": "A2", "E": "E1"}),
    ("R10", "up", {"C": "OUT", "B": "B", "E": "M"}),
    ("RT", None, {"low": "OUT", "high": "iovdd"}),
]
# the upper part above the bank: rows of npn13G2 from the bottom, then a band of resistors and helpers,
# with the tall resistors in a column at each edge
UPPER_ROWS = [
    [Spec("XF1", 10, {"C": "iovdd", "B": "A_N", "E": "A1"}), Spec("XD2", 5, {"C": "iovdd", "B": "iovdd", "E": "C2"}),
     Spec("XF2", 10, {"C": "C2", "B": "A1", "E": "A2"})],
    [Spec("XF1N", 10, {"C": "iovdd", "B": "A", "E": "A1N"}),
     Spec("XD2N", 5, {"C": "iovdd", "B": "iovdd", "E": "C2N"}),
     Spec("XF2N", 10, {"C": "C2N", "B": "A1N", "E": "A2N"})],
    [Spec("XQT3", 10, {"C": "C3", "B": "L3", "E": "ET3"}), Spec("XD3", 5, {"C": "E3", "B": "E3", "E": "C3"}),
     Spec("XQ3", 5, {"C": "B", "B": "A1", "E": "E3"}), Spec("XQ3N", 5, {"C": "B_N", "B": "A1N", "E": "E3"})],
]
# slots left to right, each a list of parts stacked from the bottom
BAND = [
    [("nmos", "XMH1", 50, 0.45, 5, "iovdd", "IBIAS", "L1")],
    [("nmos", "XMH3", 50, 0.45, 5, "iovdd", "IAUX", "L3")],
    [("rppd", "XRH", 10, 4.355, "VCC2", "B"), ("rppd", "XRHN", 10, 4.355, "VCC2", "B_N")],
    [("rsil", "XRR1", 2, 3.31, "ER1", "iovss", 1), ("rsil", "XRE3", 2, 3.31, "ET3", "iovss", 5)],
    [("rsil", "XRR3", 2, 3.31, "ER3", "iovss", 1)],
    [("npn", Spec("XQR1", 1, {"C": "NR1", "B": "L1", "E": "ER1"})),
     ("npn", Spec("XDR1", 1, {"C": "IBIAS", "B": "IBIAS", "E": "NR1"}))],
    [("npn", Spec("XQR3", 2, {"C": "NR3", "B": "L3", "E": "ER3"})),
     ("npn", Spec("XDR3", 2, {"C": "IAUX", "B": "IAUX", "E": "NR3"}))],
]
COLUMNS = [
    [("XRF1", 3.2, 14.56, "iovss", "A1"), ("XRF1N", 3.2, 14.56, "iovss", "A1N"), ("XRF2", 5, 9.995, "iovss", "A2")],
    [("XRK3", 1, 19.2, "iovss", "C3"), ("XRL1", 1, 7.1, "iovss", "L1"), ("XRL3", 1, 7.1, "iovss", "L3"),
     ("XRF2N", 5, 9.995, "iovss", "A2N")],
]
# beside RT, under the bank
BESIDE = [("XRBL", 1, 9.85, "E1", "M"), ("XRK1", 1, 4.8, "iovss", "E1"), ("XRBLN", 1, 9.85, "E1", "M_N")]
# the step of the cuts that join the layers of one rail
STITCH = 4.0
NOTCHES = (6.0, 8.5, 11.0, 13.5, 16.0, 18.5, 61.5, 64.0, 71.5, 74.0)
TONGUES = ((22.0, 26.0), (52.0, 56.0))
# where ufp_bias, abutting on the left, has its outputs
EDGE_PINS = {"IBIAS": 98.0, "IAUX": 99.5, "VCC2": 101.0}
TOP_PINS = {"A": 30.0, "A_N": 34.0, "B2": 42.0, "B1": 46.0, "B0": 50.0}
# sizes of the schematic in um
RD = (70, 3.095)
RT = (40, 7.44)
RSIL = (2, 3.31)
RE1_UNITS = 50
DIODE = (27.78, 1.26)
# the rail above the lower part keeps this much of Metal3 under the notches that take nets past the bank
RAIL_KEPT = 10.0


@dataclass(frozen=True)
class Margins:
    """distances of the slice in database units, all from the rule table"""
    grid: int
    pad: int
    track: int
    space: dict
    via: dict
    via_space: dict
    via_enclosure: dict
    via_array_space: int
    latchup: dict
    wide_space: int
    top_via: int
    top_via_space: int
    top_via_over: int
    top_metal: int
    top_metal_space: int
    device_space: int
    implant_space: int
    edge: int
    trunk: int
    row_gap: int

    @classmethod
    def of(cls, rules):
        routing = routing_margins(rules)
        vias = parts.via_tables(rules)
        return cls(
            grid=rule(rules, "grid"),
            pad=routing.pad,
            track=routing.track,
            space=routing.space,
            via=vias[0],
            via_space=vias[1],
            via_enclosure=vias[2],
            # an array of more than three by three cuts keeps the wider Vn.b1
            via_array_space=rule(rules, "Vn.b1"),
            latchup={"p": rule(rules, "LU.a"), "n": rule(rules, "LU.b")},
            # the ring rails are wide metal, so an island cut into one keeps Mn.f
            wide_space=rule(rules, "Mn.f"),
            top_via=rule(rules, "TV1.a"),
            top_via_space=rule(rules, "TV1.b"),
            top_via_over=rule(rules, "TV1.d"),
            top_metal=rule(rules, "TM1.a"),
            top_metal_space=rule(rules, "TM1.b"),
            # ThickGateOx of two devices keeps TGO.e, which also clears the NWell and implant spacings
            device_space=rule(rules, "TGO.e"),
            implant_space=rule(rules, "pSD.b"),
            # a neighbour's trunk at the shared edge keeps TM1.b
            edge=(rule(rules, "TM1.b") + 1) // 2,
            # a trunk carries half of the tail current, well inside TopMetal1's JMAXM6
            trunk=2 * rule(rules, "TM1.a"),
            row_gap=4 * routing.track,
        )

    def cuts(self, canvas, cut, box, space=None):
        return cut_array(canvas, cut, box, self.via[cut], space or self.via_space[cut], self.via_enclosure[cut],
                         self.grid)


def routing_margins(rules):
    """the router's margins with Mn.e on Metal2 to Metal4 too, since the slice's wires run beside wide metal"""
    base = RouteMargins.of(rules)
    space = {**base.space, **{layer: rule(rules, "Mn.e") for layer in ("Metal2", "Metal3", "Metal4")}}
    return replace(base, space=space, track=base.pad + max(space.values()))


def snap(value, grid, up=False):
    return -(-value // grid) * grid if up else value // grid * grid


# npn13G2 rows

def device_row(top, margins, device, orientation, nets, x0, y0):
    """five devices side by side from (x0, y0) with their collector and emitter bands and base line"""
    box = device.cell.bbox()
    if orientation == "up":
        trans = [kdb.Trans(x0 - box.left + index * box.width(), y0 - box.bottom) for index in range(PER_ROW)]
    else:
        trans = [kdb.Trans(kdb.Trans.M0, x0 - box.left + index * box.width(), y0 + box.top)
                 for index in range(PER_ROW)]
    for placement in trans:
        top.cell.insert(kdb.CellInstArray(device.cell.cell_index(), placement))

    def across(u0, v0, u1, v1):
        """from the first device's u0 to the last one's u1, v0 to v1 across"""
        first = kdb.Box(u0, v0, u0, v1).transformed(trans[0])
        last = kdb.Box(u1, v0, u1, v1).transformed(trans[-1])
        return kdb.Box(first.left, first.bottom, last.right, first.top)

    collector = device.terminals["C"].box
    base = device.terminals["B"].box
    emitter = device.terminals["E"].box
    emitter_top = emitter.top
    # collector band: Metal1 out to the device's edge, and Metal2 on it clear of the emitter
    c_metal1 = paint(top, "Metal1", across(collector.left, collector.bottom, collector.right, box.top))
    c_metal2 = paint(top, "Metal2", across(collector.left, emitter_top + margins.space["Metal2"], collector.right,
                                          box.top))

    margins.cuts(top, "Via1", c_metal1 & c_metal2)
    # emitter band: Metal2 out over the base line to the other edge
    e_metal2 = paint(top, "Metal2", across(collector.left, box.bottom, collector.right, emitter_top))
    # base line along the row, with a landing in the side channel at each end
    line = across(base.left, base.bottom, base.right, base.top)
    outline = across(box.left, box.bottom, box.right, box.top)
    middle = line.center().y
    half = margins.pad // 2 + margins.track // 2
    lands = []
    side = margins.pad + margins.track
    for x in (outline.left - margins.track - side, outline.right + margins.track):
        lands.append(paint(top, "Metal1", kdb.Box(x, middle - half, x + side, middle + half)))
    paint(top, "Metal1", kdb.Box(lands[0].left, line.bottom, lands[1].right, line.top))
    return {"outline": outline, "C": c_metal2, "E": e_metal2, "lands": lands, "nets": nets}


def single(top, margins, device, spec, x, y, flip=False):
    """one npn13G2 with its lower edge at y: collector and base widened into landings, the emitter strip
    as it is; returns its box and pins"""
    box = device.cell.bbox()
    trans = kdb.Trans(x - box.left, y - box.bottom)
    top.cell.insert(kdb.CellInstArray(device.cell.cell_index(), trans))
    collector = device.terminals["C"].box
    base = device.terminals["B"].box
    emitter = device.terminals["E"].box
    c_plate = paint(top, "Metal1", kdb.Box(collector.left, collector.bottom, collector.right,
                                          box.top - margins.space["Metal1"]).transformed(trans))
    b_plate = paint(top, "Metal1", kdb.Box(base.left, box.bottom + margins.space["Metal1"], base.right,
                                          base.top).transformed(trans))
    nets = spec.nets
    pins = [(nets["C"], "Metal1", c_plate), (nets["B"], "Metal1", b_plate),
            (nets["E"], "Metal2", emitter.transformed(trans))]
    return box.transformed(trans), pins


# stacks through the ring rails

def island_stack(top, margins, box, rails):
    """Metal2 up to TopMetal1 over box, through islands cut into the Metal3 and Metal4 rails"""
    for cut, upper in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
        paint(top, upper, box)
        margins.cuts(top, cut, box, margins.via_array_space)
    for layer in ("Metal3", "Metal4"):
        rails[layer] -= kdb.Region(box.enlarged(margins.wide_space, margins.wide_space))
    cut_array(top, "TopVia1", box, margins.top_via, margins.top_via_space, margins.top_via_over, margins.grid)
    return paint(top, "TopMetal1", box)


def islands(top, margins, band, count, size, rails):
    """count stacks spread along a Metal2 band, centred across it"""
    step = (band.width() - size) // max(count - 1, 1)
    y = snap((band.bottom + band.top - size) // 2, margins.grid)
    return [island_stack(top, margins, kdb.Box(snap(band.left + index * step, margins.grid), y,
                                               snap(band.left + index * step, margins.grid) + size, y + size), rails)
            for index in range(count)]


def plain_stack(top, margins, box, low="Metal2", high="TopMetal1"):
    """every metal from low to high over box with its cuts, where no rail lies"""
    metals = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
    cuts = ("Via2", "Via3", "Via4", "TopVia1")
    first, last = metals.index(low), metals.index(high)
    for index in range(first, last + 1):
        paint(top, metals[index], box)
    for index in range(first, last):
        if cuts[index] == "TopVia1":
            cut_array(top, "TopVia1", box, margins.top_via, margins.top_via_space, margins.top_via_over, margins.grid)
        else:
            margins.cuts(top, cuts[index], box, margins.via_array_space)


def stitch(top, margins, lower, upper, cut, pitch):
    """one cut every pitch in each direction where two rail layers of one net overlap"""
    size, enclosure = ((margins.top_via, margins.top_via_over) if cut == "TopVia1"
                       else (margins.via[cut], margins.via_enclosure[cut]))
    shared = (lower & upper).sized(-enclosure)
    half = size // 2
    for polygon in shared.merged().each():
        box = polygon.bbox()
        for x in range(snap(box.left + pitch // 2, margins.grid), box.right, pitch):
            for y in range(snap(box.bottom + pitch // 2, margins.grid), box.top, pitch):
                cut_box = kdb.Box(x - half, y - half, x - half + size, y - half + size)
                if not (kdb.Region(cut_box) - shared).is_empty():
                    continue
                paint(top, cut, cut_box)


def resistor_zone(top, margins, name, size, nets, width, y, rails, pins):
    """RD or RT across the stack: its low head onto the collector band below, its high head up into the
    iovdd rail; returns the zone's top"""
    part = Canvas(f"{top.cell.name}_{name}", top.rules, top.layout)
    body = rppd(part, 0, 0, to_dbu(size[0]), to_dbu(size[1]))
    x = snap((width - body.body.width()) // 2, margins.grid)
    # pSD clear of the rows' pSD by pSD.b, and the high head's pad inside an iovdd rail
    lift = y + margins.implant_space - body.implant.bottom
    enclosure = margins.via_enclosure["Via2"]
    for rail in sorted((polygon.bbox() for polygon in rails["Metal3"].each()), key=lambda box: box.bottom):
        if rail.top >= lift + body.high.bottom + margins.pad + enclosure:
            lift = max(lift, rail.bottom + enclosure - body.high.bottom)
            break
    else:
        raise ValueError(f"{name}: no rail above {lift} dbu takes its high head")
    origin = kdb.Trans(x, lift)
    top.cell.insert(kdb.CellInstArray(part.cell.cell_index(), origin))
    low, high = body.low.transformed(origin), body.high.transformed(origin)
    below = kdb.Box(low.left, y - margins.grid, low.right, low.top)
    paint(top, "Metal1", below)
    paint(top, "Metal2", below)
    # its own cuts stay a cut space clear of the band's
    margins.cuts(top, "Via1", kdb.Box(low.left, y + margins.via_space["Via1"], low.right, low.top))
    pad = kdb.Box(high.left, high.bottom, high.right, high.bottom + margins.pad)
    paint(top, "Metal1", pad)
    paint(top, "Metal2", pad)
    margins.cuts(top, "Via1", pad)
    margins.cuts(top, "Via2", pad)
    return max(part.cell.bbox().transformed(origin).top, pad.top,
               body.implant.transformed(origin).top + margins.implant_space)


def tail_resistors(top, margins, x0, right, y, pins):
    """RE1 in two halves of equal rsil units: the lower half from ET1 below to iovss in the middle, the
    upper half from there to ET1 above; returns the zone's top"""
    rules = top.rules
    unit_width, unit_length = to_dbu(RSIL[0]), to_dbu(RSIL[1])
    rsil_margins = RsilMargins.of(rules)
    pitch = unit_width + rsil_margins.unit_space
    count = RE1_UNITS // 2
    span = count * pitch - rsil_margins.unit_space
    if span > right - x0:
        raise ValueError(f"{count} rsil units need {span} dbu, the stack gives {right - x0}")
    x = snap(x0 + (right - x0 - span) // 2, margins.grid)
    halves = []
    bottom = y
    for index in range(2):
        part = Canvas(f"{top.cell.name}_RE1_{index}", rules, top.layout)
        units = rsil_row(part, 0, 0, unit_width, unit_length, count)
        extent = part.cell.bbox()
        origin = kdb.Trans(x, bottom + margins.implant_space - extent.bottom)
        top.cell.insert(kdb.CellInstArray(part.cell.cell_index(), origin))
        low = kdb.Box(units[0].low.left, units[0].low.bottom, units[-1].low.right, units[0].low.top).transformed(origin)
        high = kdb.Box(units[0].high.left, units[0].high.bottom, units[-1].high.right,
                       units[0].high.top).transformed(origin)
        halves.append((low, high))
        bottom = extent.transformed(origin).top
    (low0, high0), (low1, high1) = halves
    # ET1 heads onto the emitter bands below and above
    for head, edge in ((low0, y), (high1, bottom + margins.implant_space)):
        strip = kdb.Box(head.left, min(head.bottom, edge), head.right, max(head.top, edge))
        paint(top, "Metal1", strip)
        paint(top, "Metal2", strip)
        margins.cuts(top, "Via1", head.enlarged(0, margins.pad) & strip)
    # the middle heads are joined and dropped into the iovss rails above and below the rail gap
    middle = kdb.Box(high0.left, high0.bottom, low1.right, low1.top)
    paint(top, "Metal1", middle)
    for head in (high0, low1):
        margins.cuts(top, "Via1", head.enlarged(0, margins.pad) & middle.enlarged(0, margins.pad))
    paint(top, "Metal1", middle.enlarged(0, margins.pad))
    plate = paint(top, "Metal2", middle.enlarged(0, margins.pad))
    pins.append(("iovss", "Metal2", plate))
    return bottom + margins.implant_space


def unit_row(top, margins, name, count, low, high):
    """count rsil units joined head to head, as one part with a pin on each strip"""
    canvas = parts.subcell(top, name, prefix=top.cell.name)
    units = rsil_row(canvas, 0, 0, to_dbu(RSIL[0]), to_dbu(RSIL[1]), count)
    strips = []
    for net, heads in ((low, [unit.low for unit in units]), (high, [unit.high for unit in units])):
        strip = paint(canvas, "Metal1", kdb.Box(heads[0].left, heads[0].bottom, heads[-1].right, heads[0].top))
        strips.append((net, "Metal1", strip))
    return parts.Placed(canvas, strips)


def band_part(top, margins, devices, entry):
    kind = entry[0]
    if kind == "rppd":
        _, name, width, length, low, high = entry
        return parts.resistor(top, Resistor(name, width, length, low, high), prefix=top.cell.name)
    if kind == "rsil":
        _, name, width, length, low, high, count = entry
        if count == 1:
            return parts.resistor(top, Resistor(name, width, length, low, high), rsil, prefix=top.cell.name)
        return unit_row(top, margins, name, count, low, high)
    if kind == "nmos":
        _, name, width, length, fingers, drain, gate, source = entry
        return parts.mos(top, margins, Mos(name, "n", width, length, fingers, drain, gate, source), prefix=top.cell.name)
    spec = entry[1]
    canvas = parts.subcell(top, spec.name, prefix=top.cell.name)
    _, pins = single(canvas, margins, devices[spec.nx], spec, 0, 0)
    return parts.Placed(canvas, pins)


def upper(top, margins, devices, variant, bottom, left, edge, blocks, pins):
    """rows of npn13G2 from bottom up, then the band of resistors and helpers; returns the top reached"""
    def right_of(low, high):
        """the right end of a row from low to high, clear of the column parts beside it"""
        return min([edge] + [box.left - margins.device_space for box in blocks if box.bottom < high and low < box.top])

    y = bottom
    for specs in variant.upper_rows:
        widths = [devices[spec.nx].cell.bbox().width() for spec in specs]
        right = right_of(y, y + max(devices[spec.nx].cell.bbox().height() for spec in specs))
        space = (right - left - sum(widths)) // (len(specs) - 1)
        if space < margins.track:
            raise ValueError(f"the row {[spec.name for spec in specs]} leaves {space} dbu between devices")
        x = left
        for spec, device_width in zip(specs, widths):
            _, found = single(top, margins, devices[spec.nx], spec, snap(x, margins.grid), y)
            pins += found
            x += device_width + space
        y += max(devices[spec.nx].cell.bbox().height() for spec in specs) + margins.row_gap
    slots = [[band_part(top, margins, devices, entry) for entry in slot] for slot in variant.band]
    widths = [max(part.box.width() for part in slot) for slot in slots]
    heights = [sum(part.box.height() + margins.track for part in slot) for slot in slots]
    right = right_of(y, y + max(heights))
    space = (right - left - sum(widths)) // (len(slots) - 1)
    if space < margins.device_space:
        raise ValueError(f"the band of {len(slots)} slots leaves {space} dbu between them")
    x = left
    band = []
    for slot, slot_width in zip(slots, widths):
        bottom = y
        for part in slot:
            part.place(top, snap(x, margins.grid), bottom)
            pins += part.pins
            bottom = part.box.top + margins.track
            band.append(part)
        x += slot_width + space
    return max(part.box.top for part in band)


def column(top, margins, entries, edge, bottom, pins, right=False):
    """resistors stacked up from bottom against the edge x; returns the column's inner edge and top"""
    y = bottom
    inner = edge
    boxes = []
    for name, width, length, low, high in entries:
        part = parts.resistor(top, Resistor(name, width, length, low, high), prefix=top.cell.name)
        x = snap(edge - part.box.width(), margins.grid) if right else edge
        part.place(top, x, y)
        pins += part.pins
        boxes.append(part.box)
        y = part.box.top + 2 * margins.track
        inner = min(inner, part.box.left) if right else max(inner, part.box.right)
    return inner, y - 2 * margins.track, boxes

# the cell

@dataclass(frozen=True)
class Variant:
    name: str
    stack: list
    upper_rows: list
    band: list
    columns: list
    beside: list
    edge_pins: dict


def entry_name(entry):
    return entry[1] if isinstance(entry[1], str) else entry[1].name


def plain_cascode():
    """the same slice with Q2's and Q2N's bases on VB: no auxiliary switch, its tail or its reference"""
    dropped = {"XQT3", "XD3", "XQ3", "XQ3N", "XRHN", "XRE3", "XRR3", "XMH3", "XQR3", "XDR3", "XRK3", "XRL3",
               "XRK1"}

    def renamed(nets):
        return {key: "VB" if net == "VCC2" else net for key, net in nets.items()}

    def band_entry(entry):
        if entry[0] == "rppd" and entry[4] == "VCC2":
            return entry[:4] + ("VB",) + entry[5:]
        return entry

    stack = [(name, orientation, renamed(nets)) for name, orientation, nets in STACK]
    rows = [row for row in ([spec for spec in row if spec.name not in dropped] for row in UPPER_ROWS) if row]
    band = [slot for slot in ([band_entry(entry) for entry in slot if entry_name(entry) not in dropped]
                              for slot in BAND) if slot]
    columns = [[entry for entry in column if entry[0] not in dropped] for column in COLUMNS]
    beside = [entry for entry in BESIDE if entry[0] not in dropped]
    return Variant("ufp_cascode", stack, rows, band, columns, beside, {"IBIAS": 98.0, "VB": 101.0})


DOUBLER = Variant(NAME, STACK, UPPER_ROWS, BAND, COLUMNS, BESIDE, EDGE_PINS)


def draw(rules=None, io=None, layout=None, variant=DOUBLER):
    io = io or kit.io_kit()
    canvas = Canvas(variant.name, rules, layout)
    rules = canvas.rules
    margins = Margins.of(rules)
    width = to_dbu(io.cell_width)
    height = to_dbu(io.cell_height)
    device = npn13g2(canvas.layout, EMITTERS, rules)
    pitch = device.cell.bbox().width()
    row_height = device.cell.bbox().height()
    x0 = snap((width - PER_ROW * pitch) // 2, margins.grid)
    stack_right = x0 + PER_ROW * pitch
    pins = []

    rails = {}
    for rail in io.rails:
        rails.setdefault(rail.layer, kdb.Region())
        rails[rail.layer].insert(kdb.Box(0, to_dbu(rail.y0), width, to_dbu(rail.y1)))
    first_rail = min(to_dbu(rail.y0) for rail in io.rails)

    # output stack
    rows = {}
    y = first_rail
    for name, orientation, nets in variant.stack:
        if orientation is not None:
            rows[name] = device_row(canvas, margins, device, orientation, nets, x0, y)
            y += row_height
        elif name == "RE1":
            y = tail_resistors(canvas, margins, x0, stack_right, y, pins)
        else:
            y = resistor_zone(canvas, margins, name, RD if name == "RD" else RT, nets, width, y, rails, pins)
    stack_top = y

    for name, row in rows.items():
        nets = row["nets"]
        for land in row["lands"]:
            pins.append((nets["B"], "Metal1", land))
    # nets that only routing joins: M and M_N of the two row pairs, ET1 of the two halves of RE1
    for name in ("R1", "R10"):
        pins.append(("M", "Metal2", rows[name]["E"]))
    for name in ("R6", "R7"):
        pins.append(("M_N", "Metal2", rows[name]["E"]))
    pins.append(("ET1", "Metal2", rows["R3"]["E"]))
    pins.append(("ET1", "Metal2", rows["R4"]["E"]))
    pins.append(("E1", "Metal2", rows["R5"]["E"]))

    # Metal5 and TopMetal1 rails are cut over the lower part, where the slice's own wires take them
    lower = kdb.Box(0, 0, width, stack_top)
    for layer in ("Metal5", "TopMetal1"):
        rails[layer] -= kdb.Region(lower.enlarged(0, margins.top_metal_space))
    wide = 3 * margins.top_via + 2 * margins.top_via_space + 2 * margins.top_via_over
    narrow = 2 * margins.top_via + margins.top_via_space + 2 * margins.top_via_over

    def centred(band, size):
        middle = (band.bottom + band.top) // 2
        return kdb.Box(band.left, middle - size // 2, band.right, middle - size // 2 + size)

    # E1 where two rows meet on it, out to a trunk along the left edge
    trunk_left = kdb.Box(margins.edge, 0, margins.edge + margins.trunk, 0)
    e1 = []
    for lower_row, upper_row in (("R2", "R3"), ("R4", "R5"), ("R8", "R9")):
        line = rows[lower_row]["outline"].top
        band = kdb.Box(rows[lower_row]["C"].left, line - wide // 2, rows[lower_row]["C"].right, line - wide // 2 + wide)
        landing = islands(canvas, margins, band, 5, wide, rails)
        e1.append(paint(canvas, "TopMetal1", kdb.Box(trunk_left.left, landing[0].bottom, landing[-1].right,
                                                      landing[0].top)))
    paint(canvas, "TopMetal1", kdb.Box(trunk_left.left, e1[0].bottom, trunk_left.right, e1[-1].top))

    # ON of the partner rows above and below RD, joined over it
    on = [islands(canvas, margins, centred(rows[name]["C"], narrow), 7, narrow, rails) for name in ("R6", "R7")]
    paint(canvas, "TopMetal1", kdb.Box(on[0][0].left, on[0][0].bottom, on[1][-1].right, on[1][-1].top))

    # OUT from the upper Q2 row and RT, down a trunk along the right edge to the pad strip
    out = islands(canvas, margins, centred(rows["R10"]["C"], narrow), 8, narrow, rails)
    strip = kdb.Box(x0, margins.space["Metal2"], stack_right, first_rail - margins.wide_space)
    trunk = kdb.Box(width - margins.edge - margins.trunk, strip.bottom, width - margins.edge, out[0].top)
    paint(canvas, "TopMetal1", kdb.Box(out[0].left, out[0].bottom, trunk.right, out[0].top))
    paint(canvas, "TopMetal1", trunk)
    plain_stack(canvas, margins, kdb.Box(trunk.left, strip.bottom, trunk.right, strip.top), low="Metal3")
    # the pad strip on Metal3, and a Metal2 plate from it up to R1's collector band over the ESD pair
    paint(canvas, "Metal3", kdb.Box(strip.left, strip.bottom, trunk.right, strip.top))
    r1 = rows["R1"]["C"]
    plate = paint(canvas, "Metal2", kdb.Box(x0, strip.bottom, r1.right, r1.bottom))
    margins.cuts(canvas, "Via2", kdb.Box(plate.left, plate.bottom, plate.right, strip.top), margins.via_array_space)
    pins.append(("OUT", "Metal2", plate))

    # ESD pair at OUT under the plate: the dantenna pair at the bottom with its substrate ties joined and
    # taken to the iovss rail up the right channel, the dpantenna pair over it with its well ties joined
    # and taken to the iovdd rail by a Metal5 strap up the left channel
    rows_of = {"iovss": [parts.diode(canvas, f"XDN.{index}", dantenna, *DIODE, "iovss", "OUT",
                                     prefix=canvas.cell.name) for index in range(2)],
               "iovdd": [parts.diode(canvas, f"XDP.{index}", dpantenna, *DIODE, "OUT", "iovdd",
                                     prefix=canvas.cell.name) for index in range(2)]}
    y = strip.bottom
    channel = {"iovss": (stack_right + margins.track, width - margins.edge - margins.track),
               "iovdd": (margins.edge + margins.track, x0 - margins.track)}
    for net, pair in rows_of.items():
        x = x0
        for part in pair:
            part.place(canvas, x, y)
            x = part.box.right + margins.device_space
            for pin_net, layer, box in part.pins:
                if pin_net == "OUT":
                    margins.cuts(canvas, "Via1", box)
        ties = [box for part in pair for pin_net, _, box in part.pins if pin_net == net]
        low, high = channel[net]
        tie = paint(canvas, "Metal1", kdb.Box(min(low, ties[0].left), ties[0].bottom, max(high, ties[-1].right),
                                              ties[0].top))
        landing = paint(canvas, "Metal1", kdb.Box(low, tie.bottom, high, tie.bottom + 2 * margins.track))
        y = max(part.box.top for part in pair) + margins.device_space
        if net == "iovss":
            strap = paint(canvas, "Metal2", kdb.Box(low, landing.bottom, high, first_rail + 2 * margins.track))
            margins.cuts(canvas, "Via1", landing)
            margins.cuts(canvas, "Via2", kdb.Box(low, first_rail, high, strap.top))
        else:
            plain_stack(canvas, margins, landing, low="Metal2", high="Metal5")
            paint(canvas, "Metal2", landing)
            margins.cuts(canvas, "Via1", landing)
            supply_rail = min((polygon.bbox() for polygon in rails["Metal4"].each()
                               if any(rail.net == "iovdd" and rail.layer == "Metal4" and
                                      to_dbu(rail.y0) <= polygon.bbox().bottom < to_dbu(rail.y1) for rail in io.rails)),
                              key=lambda box: box.bottom)
            top_end = supply_rail.bottom + 3 * margins.pad
            paint(canvas, "Metal5", kdb.Box(low, landing.bottom, high, top_end))
            margins.cuts(canvas, "Via4", kdb.Box(low, supply_rail.bottom, high, top_end), margins.via_array_space)

    # the bleeds and E1's load beside RT, under the bank
    r10_top = rows["R10"]["outline"].top
    x = x0
    for name, res_width, length, low, high in variant.beside:
        part = parts.resistor(canvas, Resistor(name, res_width, length, low, high), prefix=canvas.cell.name)
        if name == "XRBLN":
            x = stack_right - part.box.width()
        part.place(canvas, x, r10_top + margins.implant_space + margins.track)
        pins += part.pins
        x = part.box.right + margins.row_gap

    # the bank in the rail gap it was drawn for, its top on the gap's upper edge
    bank, _ = capbank3.draw(rules, io, layout=canvas.layout)
    gap_high = to_dbu(capbank3.band(io)[1])
    bank_bottom = gap_high - bank.cell.bbox().height()
    canvas.cell.insert(kdb.CellInstArray(bank.cell.cell_index(), kdb.Trans(0, bank_bottom)))
    for net, shapes in pins_of(bank).items():
        for layer, polygon in shapes:
            box = polygon.bbox().moved(0, bank_bottom)
            if min(box.width(), box.height()) < margins.pad:
                # a code line is thinner than a routing pad, so a pad is drawn over its end
                side = margins.pad + margins.track
                box = paint(canvas, layer, kdb.Box(box.right - side, box.bottom, box.right, box.bottom + side))
            pins.append((net, layer, box))
    if stack_top > bank_bottom - to_dbu(2):
        raise ValueError(f"the output stack reaches {stack_top / 1000} um, too close to the bank at {bank_bottom / 1000}")

    # notches in the top of the iovdd rail under the bank, which take nets past its ground bus on Metal3,
    # and tongues of the rail up into the gap, which feed the upper part's collectors
    rail_under = max((polygon.bbox() for polygon in rails["Metal3"].each() if polygon.bbox().bottom < bank_bottom),
                     key=lambda box: box.top)
    notch_bottom = bank_bottom - 3 * margins.track
    if notch_bottom - rail_under.bottom < to_dbu(RAIL_KEPT):
        raise ValueError("the notches would leave too little of the rail under the bank")
    for centre in NOTCHES:
        # wide enough that a routing node lands in it wherever the router's grid falls
        half = margins.pad // 2 + margins.wide_space + margins.track // 2
        rails["Metal3"] -= kdb.Region(kdb.Box(to_dbu(centre) - half, notch_bottom, to_dbu(centre) + half,
                                              rail_under.top))
    used = {spec.nx for row in variant.upper_rows for spec in row}
    used |= {entry[1].nx for slot in variant.band for entry in slot if entry[0] == "npn"}
    devices = {nx: npn13g2(canvas.layout, nx, rules) for nx in sorted(used)}
    upper_bottom = gap_high + margins.space["Metal2"]
    row_right = stack_right
    supply = []
    for centre in TONGUES:
        tongue = kdb.Box(to_dbu(centre[0]), rail_under.top - to_dbu(2), to_dbu(centre[1]),
                         gap_high - margins.wide_space)
        rails["Metal3"].insert(tongue)
        drop = kdb.Box(tongue.left, rail_under.top + margins.wide_space, tongue.right, tongue.top)
        margins.cuts(canvas, "Via2", drop, margins.via_array_space)
        supply.append(paint(canvas, "Metal2", kdb.Box(tongue.left, drop.bottom, tongue.right, upper_bottom)))
    left_right, left_top, _ = column(canvas, margins, variant.columns[0], margins.space["Metal2"] + margins.track,
                                  upper_bottom, pins)
    right_left, right_top, right_boxes = column(canvas, margins, variant.columns[1], width - margins.space["Metal2"] - margins.track,
                                   upper_bottom, pins, right=True)
    upper_top = upper(canvas, margins, devices, variant, upper_bottom, left_right + margins.device_space,
                      row_right, right_boxes, pins)
    if max(upper_top, left_top, right_top) > height - margins.track:
        raise ValueError(f"the upper part reaches {max(upper_top, left_top, right_top) / 1000} um")

    # ports: the bias inputs at the left edge where ufp_bias meets them, the rest at the top edge
    length = 3 * margins.track
    half = margins.pad // 2
    ports = {}
    for net, y_um in variant.edge_pins.items():
        ports[net] = kdb.Box(0, to_dbu(y_um) - half, length, to_dbu(y_um) + half)
    for net, x_um in TOP_PINS.items():
        ports[net] = kdb.Box(to_dbu(x_um) - half, height - length, to_dbu(x_um) + half, height)
    for net, box in ports.items():
        paint(canvas, "Metal2", box)
        pins.append((net, "Metal2", box))

    # the rail layers of each net stitched together, as the ring's own cells join them
    pitch = to_dbu(STITCH)
    for net in ("iovss", "iovdd", "vdd", "vss"):
        bands = {}
        for rail in io.rails:
            if rail.net == net:
                band = kdb.Region(kdb.Box(0, to_dbu(rail.y0), width, to_dbu(rail.y1)))
                bands[rail.layer] = bands.get(rail.layer, kdb.Region()) + band
        for below, cut, above in (("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5"),
                                  ("Metal5", "TopVia1", "TopMetal1")):
            if below in bands and above in bands:
                stitch(canvas, margins, rails[below] & bands[below], rails[above] & bands[above], cut, pitch)

    # rails, less their islands, notches and cuts, then the router for every net not yet joined
    routed = []
    for layer, region in rails.items():
        for polygon in region.merged().each():
            canvas.cell.shapes(canvas.layer_index(layer)).insert(polygon)
            if layer not in ROUTED:
                continue
            net = next(rail.net for rail in io.rails if rail.layer == layer
                       and to_dbu(rail.y0) < polygon.bbox().top and polygon.bbox().bottom < to_dbu(rail.y1))
            pieces = [piece.bbox() for piece in polygon.decompose_trapezoids()]
            routed += [(net, layer, piece) for piece in pieces]
            if net in ("iovss", "iovdd") and layer == "Metal3":
                pins.append((net, layer, max(pieces, key=lambda piece: piece.area())))
    router = Router(routing_margins(rules), width, height)
    for net, box in ports.items():
        router.add("Metal2", box, router.net_id(net))
    route_all(canvas, router, pins, routed, first=("iovss", "iovdd"))

    labelled = set()
    for rail in io.rails:
        if rail.layer == "Metal3" and rail.net not in labelled:
            piece = max((box for net, layer, box in routed if net == rail.net and layer == "Metal3"),
                        key=lambda box: box.area())
            pin_label(canvas, "Metal3", rail.net, to_um(piece))
            labelled.add(rail.net)
    for net, box in ports.items():
        pin_label(canvas, "Metal2", net, to_um(box))
    pin_label(canvas, "Metal3", "OUT", to_um(strip))
    paint(canvas, "prBoundary", kdb.Box(0, 0, width, height))
    return canvas, {"rows": rows, "stack_top_um": stack_top / 1000, "pins": pins}
