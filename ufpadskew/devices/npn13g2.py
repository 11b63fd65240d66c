from dataclasses import dataclass

import klayout.db as kdb

from ..rules import DBU, default as default_rules
from .label import TEXT_LAYERS

TEMPLATE = "npn13G2"
HALIGNS = {"left": kdb.HAlign.HAlignLeft, "centre": kdb.HAlign.HAlignCenter, "right": kdb.HAlign.HAlignRight}
VALIGNS = {"bottom": kdb.VAlign.VAlignBottom, "centre": kdb.VAlign.VAlignCenter, "top": kdb.VAlign.VAlignTop}


@dataclass(frozen=True)
class Terminal:
    metal: str
    box: kdb.Box


@dataclass(frozen=True)
class Npn13g2:
    cell: kdb.Cell
    nx: int
    terminals: dict

    def placed(self, trans):
        return {name: Terminal(terminal.metal, terminal.box.transformed(trans))
                for name, terminal in self.terminals.items()}


def npn13g2(layout, nx, rules=None):
    """the npn13G2 template with nx emitters as a cell of layout, drawn once per nx

    The cell holds exactly the shapes and texts of the kit's PCell. Its
    terminals (C and B on Metal1, E on Metal2) are the PCell's pin boxes in
    dbu, in the cell's own coordinates. The substrate has no terminal here,
    so a substrate tie is placed beside the device."""
    rules = rules or default_rules()
    template = rules.template(TEMPLATE)
    if isinstance(nx, bool) or not isinstance(nx, int) or not template.nx[0] <= nx <= template.nx[1]:
        raise ValueError(f"npn13G2 takes {template.nx[0]} to {template.nx[1]} emitters, not {nx!r}")
    if abs(layout.dbu - float(DBU)) > 1e-12:
        raise ValueError(f"the npn13G2 template is in database units of {DBU} um, not {layout.dbu}")

    pins = [pin for pin in template.pins if pin.nx[0] <= nx <= pin.nx[1]]
    stretch = template.step * (nx - 1)
    terminals = {pin.name: Terminal(pin.layer.removesuffix(".pin"), stretched_box(pin.box, stretch))
                 for pin in pins}

    cell = layout.cell(f"{TEMPLATE}_Nx{nx}")
    if cell is None:
        cell = layout.create_cell(f"{TEMPLATE}_Nx{nx}")
        draw(cell, template, rules, nx)
    return Npn13g2(cell, nx, terminals)


def stretched_box(box, stretch):
    x0, y0, x1, y1 = box
    return kdb.Box(x0 + (stretch if x0 > 0 else 0), y0, x1 + (stretch if x1 > 0 else 0), y1)


def draw(cell, template, rules, nx):
    layout = cell.layout()

    def shapes(name):
        return cell.shapes(layout.layer(*rules.layer(name)))

    offsets = [index * template.step for index in range(nx)]
    stretch = template.step * (nx - 1)

    for shape in template.shapes:
        if not shape.nx[0] <= nx <= shape.nx[1]:
            continue
        if shape.place == "emitter":
            moves = [[offset] * len(shape.points) for offset in offsets]
        else:
            moves = [[stretch if x > 0 else 0 for x, _ in shape.points]]
        for move in moves:
            points = [kdb.Point(x + dx, y) for (x, y), dx in zip(shape.points, move)]
            if shape.is_box:
                shapes(shape.layer).insert(kdb.Box(points[0], points[1]))
            else:
                shapes(shape.layer).insert(kdb.SimplePolygon(points))

    for text in template.texts:
        for offset in (offsets if text.place == "emitter" else [0]):
            shapes(text.layer).insert(make_text(text.text.format(nx=nx), text.x + offset, text.y, text.size,
                                                text.rotation, template.font, text.halign, text.valign))

    for pin in template.pins:
        if not pin.nx[0] <= nx <= pin.nx[1]:
            continue
        box = stretched_box(pin.box, stretch)
        shapes(pin.layer).insert(box)
        # half a dbu rounds up, as the PCell's own conversion does (E sits at y = -7, not -8)
        x = (box.left + box.right + 1) // 2
        y = (box.bottom + box.top + 1) // 2
        size = (min(box.width(), box.height()) + 1) // 2
        shapes(template.pin_text).insert(make_text(pin.name, x, y, size, 0, template.font, "centre", "centre"))


def make_text(string, x, y, size, rotation, font, halign, valign):
    text = kdb.Text(string, kdb.Trans(rotation // 90, False, x, y))
    text.size = size
    text.font = font
    text.halign = HALIGNS[halign]
    text.valign = VALIGNS[valign]
    return text


def place_npn13g2(cell, device, x, y):
    """an instance of the device at (x, y) dbu in cell, and its terminals there"""
    trans = kdb.Trans(x, y)
    cell.insert(kdb.CellInstArray(device.cell.cell_index(), trans))
    return device.placed(trans)


def label_terminals(cell, terminals, names, rules=None):
    """port labels in cell on each terminal's metal text layer (datatype 25), named by names[terminal]"""
    rules = rules or default_rules()
    layout = cell.layout()
    for terminal_name, net in names.items():
        terminal = terminals[terminal_name]
        layer = layout.layer(*rules.layer(TEXT_LAYERS[terminal.metal]))
        cell.shapes(layer).insert(kdb.Text(net, kdb.Trans(terminal.box.center())))
