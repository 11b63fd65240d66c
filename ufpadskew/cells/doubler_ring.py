import klayout.db as kdb

from .. import kit
from ..devices import Canvas
from ..devices.label import TEXT_LAYERS
from . import doubler

NAME = "ufp_doubler_ring2"
LEF = False
SLICES = ("a", "b")
SUPPLIES = ("iovdd", "iovss", "vdd", "vss")
PORTS = {f"{port}_{slice_}": spec for slice_ in SLICES for port, spec in doubler.PORTS.items()
         if port not in SUPPLIES}
PORTS.update({net: doubler.PORTS[net] for net in SUPPLIES})


def draw(rules=None, io=None, layout=None):
    """two slices side by side under the ring rails, the second mirrored, as neighbours in the ring may be"""
    io = io or kit.io_kit()
    canvas = Canvas(NAME, rules, layout)
    rules = canvas.rules
    slice_, _ = doubler.draw(rules, io, layout=canvas.layout)
    width = slice_.cell.bbox().width()
    placements = {
        "a": kdb.Trans(0, 0),
        "b": kdb.Trans(kdb.Trans.M90, 2 * width, 0),
    }
    dbu = canvas.layout.dbu
    for placement in placements.values():
        canvas.cell.insert(kdb.CellInstArray(slice_.cell.cell_index(), placement))
    # each slice's labels again in the top cell, at the same places, named for their slice
    for layer in TEXT_LAYERS.values():
        index = canvas.layer_index(layer)
        for shape in slice_.cell.shapes(index).each():
            if not shape.is_text():
                continue
            net = shape.text.string
            for name, placement in placements.items():
                if net in SUPPLIES and name != "a":
                    continue
                label = net if net in SUPPLIES else f"{net}_{name}"
                point = placement * kdb.Point(shape.text.x, shape.text.y)
                canvas.cell.shapes(index).insert(kdb.Text(label, point.x, point.y))
    canvas.rect("prBoundary", 0, 0, 2 * width * dbu, io.cell_height)
    return canvas, {}
