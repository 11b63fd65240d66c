from dataclasses import dataclass

import klayout.db as kdb

from ..devices import Canvas, nmos_tied, pmos_hv, rppd
from ..devices.grid import cut_array, draw as paint, rule, to_dbu


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Resistor:
    name: str
    width: float
    length: float
    low: str
    high: str


def via_tables(rules):
    """size, spacing in an array and end-cap enclosure of Via1 to Via4, in database units"""
    cuts = ("Via1", "Via2", "Via3", "Via4")
    size = {cut: rule(rules, "V1.a" if cut == "Via1" else "Vn.a") for cut in cuts}
    space = {cut: rule(rules, "V1.b1" if cut == "Via1" else "Vn.b1") for cut in cuts}
    enclosure = {cut: rule(rules, "V1.c1" if cut == "Via1" else "Vn.c1") for cut in cuts}
    return size, space, enclosure


def snap(value, grid, up=True):
    return -(-value // grid) * grid if up else value // grid * grid


def cuts(canvas, margins, cut, box):
    return cut_array(canvas, cut, box, margins.via[cut], margins.via_space[cut], margins.via_enclosure[cut],
                     margins.grid)


class Placed:
    """a drawn part: its subcell, its box in the top cell and its pins as (net, layer, box)"""

    def __init__(self, canvas, pins):
        self.canvas = canvas
        self.pins = pins
        self.box = canvas.cell.bbox()

    def place(self, top, x, y):
        """put the part's lower left corner at (x, y)"""
        dx, dy = x - self.box.left, y - self.box.bottom
        top.cell.insert(kdb.CellInstArray(self.canvas.cell.cell_index(), kdb.Trans(dx, dy)))
        self.box = self.box.moved(dx, dy)
        self.pins = [(net, layer, box.moved(dx, dy)) for net, layer, box in self.pins]
        return self


def subcell(top, name, *, prefix):
    """a new cell in top's layout, named after the cell it belongs to"""
    return Canvas(f"{prefix}_{name.replace('.', '_')}", top.rules, top.layout)


def via_pad(canvas, margins, cut, lower, upper, x, y):
    """a single cut at (x, y) with a pad on both metals; returns the upper pad"""
    half = margins.pad // 2
    size = margins.via[cut] // 2
    pad = kdb.Box(x - half, y - half, x + half, y + half)
    paint(canvas, lower, pad)
    paint(canvas, cut, kdb.Box(x - size, y - size, x + size, y + size))
    return paint(canvas, upper, pad.dup())


def stack(canvas, margins, box, metals):
    """box on each of metals from Metal2 up, each cut to the layer above it"""
    for metal in metals:
        paint(canvas, metal, box.dup())
    for cut in ("Via2", "Via3", "Via4")[:len(metals)]:
        cuts(canvas, margins, cut, box)


def row(top, margins, parts, x0, y0):
    """place parts left to right from (x0, y0), device_space apart; returns the right end"""
    x = x0
    for part in parts:
        part.place(top, x, y0)
        x = part.box.right + margins.device_space
    return x - margins.device_space


# devices

def mos(top, margins, spec, *, prefix):
    """an sg13_hv transistor with its terminals on Metal2 straps, and its tie"""
    canvas = subcell(top, spec.name, prefix=prefix)
    grid = margins.grid
    finger = snap(round(to_dbu(spec.width) / spec.fingers), grid)
    length = to_dbu(spec.length)
    column = margins.via["Via1"] + 2 * rule(top.rules, "V1.c")
    supply = "iovdd" if spec.kind == "p" else "iovss"
    if spec.kind == "p":
        device = pmos_hv(canvas, 0, 0, finger, spec.fingers, length=length, column_metal=column)
    else:
        device = nmos_tied(canvas, 0, 0, finger, spec.fingers, length=length, column_metal=column)
    if device.activ.top - device.tie.top > margins.latchup[spec.kind]:
        rule_name = {"p": "LU.a", "n": "LU.b"}[spec.kind]
        raise ValueError(f"{spec.name}: its Activ reaches {device.activ.top - device.tie.top} dbu from its tie, "
                         f"past {rule_name}")

    pins = [(supply, "Metal1", device.tie)]
    half = margins.pad // 2
    reach = margins.via_enclosure["Via1"] + margins.via["Via1"] // 2
    top_y = device.columns[0].top - reach
    bottom_y = device.columns[0].bottom + reach
    for net, columns, y in ((spec.drain, device.drains, top_y), (spec.source, device.sources, bottom_y)):
        if net == supply:
            # supply columns run down to the tie in Metal1
            for metal in columns:
                paint(canvas, "Metal1", kdb.Box(metal.left, device.tie.top, metal.right, metal.bottom))
            if net == spec.source:
                continue
        for metal in columns:
            via_pad(canvas, margins, "Via1", "Metal1", "Metal2", metal.center().x, y)
        # a lone column gets a pad one track taller, so that the router can land on it
        rise = 0 if len(columns) > 1 else margins.track // 2
        strap = paint(canvas, "Metal2", kdb.Box(columns[0].center().x - half, y - half - rise,
                                                columns[-1].center().x + half, y + half + rise))
        pins.append((net, "Metal2", strap))

    # gate line made wide and tall enough that a routing node lands on it clear of the drain pads below,
    # wherever the row falls on the router's grid
    line = device.gate_metal
    reach = max(0, margins.pad + margins.track - line.width()) // 2
    below = max(top_y + half, max(column.top for column in device.columns))
    gate = paint(canvas, "Metal1", kdb.Box(line.left - reach, line.bottom, line.right + reach,
                                           max(line.top, line.bottom + margins.pad,
                                               below + margins.space["Metal1"] + margins.track)))
    pins.append((spec.gate, "Metal1", gate))
    return Placed(canvas, pins)


def resistor(top, spec, drawer=rppd, *, prefix):
    """a straight resistor (rppd, or rsil with drawer=rsil) with a pin on each head"""
    canvas = subcell(top, spec.name, prefix=prefix)
    body = drawer(canvas, 0, 0, to_dbu(spec.width), to_dbu(spec.length))
    return Placed(canvas, [(spec.low, "Metal1", body.low), (spec.high, "Metal1", body.high)])


def diode(top, name, drawer, width, length, anode, cathode, *, prefix):
    """a dantenna or dpantenna of width by length um"""
    canvas = subcell(top, name, prefix=prefix)
    device = drawer(canvas, 0, 0, to_dbu(width), to_dbu(length))
    return Placed(canvas, [(anode, "Metal1", device.anode), (cathode, "Metal1", device.cathode)])
