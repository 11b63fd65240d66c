from dataclasses import dataclass

import klayout.db as kdb

from ..rules import default as default_rules

DBU = 0.001


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return round(self.x1 - self.x0, 6)

    @property
    def height(self):
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


class Canvas:
    """one klayout.db cell that drawers add shapes to, in um"""

    def __init__(self, name, rules=None, layout=None):
        self.rules = rules or default_rules()
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = DBU
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._layers = {}

    def layer_index(self, name):
        if name not in self._layers:
            number, datatype = self.rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def dbu(self, value):
        return int(round(value / DBU))

    def box(self, layer, box):
        if box.x1 <= box.x0 or box.y1 <= box.y0:
            raise ValueError(f"empty {layer} box {box}")
        shape = kdb.Box(self.dbu(box.x0), self.dbu(box.y0), self.dbu(box.x1), self.dbu(box.y1))
        self.cell.shapes(self.layer_index(layer)).insert(shape)
        return box

    def rect(self, layer, x0, y0, x1, y1):
        return self.box(layer, Box(x0, y0, x1, y1))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layer_index(layer)).insert(kdb.Text(name, self.dbu(x), self.dbu(y)))

    def region(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer_index(layer)))

    def write(self, path):
        self.layout.write(str(path))
