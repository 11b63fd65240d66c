import math
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"

# rule values are lengths unless the entry says otherwise
RULE_UNITS = ("um", "um2")
CURRENT_UNITS = ("mA", "mA/um", "mA/Cnt", "mA/Via")

# database unit of the drawn layouts, in um
DBU = Decimal("0.001")

PLACES = {"shapes": ("emitter", "stretch"), "texts": ("emitter", "fixed")}
HALIGN = ("left", "centre", "right")
VALIGN = ("bottom", "centre", "top")


class RuleTableError(Exception):
    pass


@dataclass(frozen=True)
class Current:
    """a current limit; width is (least, most, whether the least is held) in um, or None"""
    name: str
    value: float
    unit: str
    width: tuple
    document: str
    section: str
    condition: str


@dataclass(frozen=True)
class TemplateShape:
    layer: str
    points: tuple
    is_box: bool
    place: str
    nx: tuple


@dataclass(frozen=True)
class TemplateText:
    layer: str
    text: str
    x: int
    y: int
    size: int
    rotation: int
    halign: str
    valign: str
    place: str


@dataclass(frozen=True)
class TemplatePin:
    name: str
    layer: str
    box: tuple
    nx: tuple


@dataclass(frozen=True)
class Template:
    """a kit device copied shape by shape, in dbu from the centre of its first emitter"""
    name: str
    section: str
    nx: tuple
    step: int
    font: int
    pin_text: str
    shapes: tuple
    texts: tuple
    pins: tuple


class Rules:
    def __init__(self, path=TABLE):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise RuleTableError(f"{self.path}: cannot read the rule table ({error.strerror})") from None
        try:
            table = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise RuleTableError(f"{self.path}: not a valid rule table ({error})") from None

        for group in ("document", "rules", "devices", "layers", "current"):
            if not isinstance(table.get(group), dict) or not table[group]:
                raise RuleTableError(f"{self.path}: group [{group}] is missing or empty")

        self.document = table["document"]
        self.rules = {}
        self.devices = {}
        self.layers = {}
        for name, entry in table["rules"].items():
            self.rules[name] = self._number(name, entry)
            if entry.get("unit", "um") not in RULE_UNITS:
                raise RuleTableError(f"{self.path}: rule {name} has unit {entry['unit']!r}, "
                                     f"which is not one of {', '.join(RULE_UNITS)}")
        for name, entry in table["devices"].items():
            self.devices[name] = self._number(name, entry)
            if not isinstance(entry.get("unit"), str):
                raise RuleTableError(f"{self.path}: device figure {name} has no unit")

        if not self.rules.get("grid"):
            raise RuleTableError(f"{self.path}: rule grid is missing or zero, so no value can be checked against it")
        for name, entry in [*table["rules"].items(), *table["devices"].items()]:
            self._on_grid(name, entry, table["rules"]["grid"])
        for name, entry in table["layers"].items():
            self._section(name, entry)
            gds = entry.get("gds")
            if (not isinstance(gds, list) or len(gds) != 2
                    or not all(isinstance(n, int) and not isinstance(n, bool) and n >= 0 for n in gds)):
                raise RuleTableError(f"{self.path}: layer {name} needs gds = [layer, datatype]")
            self.layers[name] = tuple(gds)
        self.entries = {**table["rules"], **table["devices"], **table["layers"]}
        self.currents = {name: self._current(name, entry) for name, entry in table["current"].items()}

        templates = table.get("templates", {})
        if not isinstance(templates, dict):
            raise RuleTableError(f"{self.path}: group [templates] is not a table")
        self.templates = {name: self._template(name, entry) for name, entry in templates.items()}

    def _section(self, name, entry):
        if not isinstance(entry, dict):
            raise RuleTableError(f"{self.path}: entry {name} is not a table")
        section = entry.get("section")
        if not isinstance(section, str) or not section.strip():
            raise RuleTableError(f"{self.path}: entry {name} cites no section")

    def _number(self, name, entry):
        self._section(name, entry)
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise RuleTableError(f"{self.path}: entry {name} has no usable value")
        return float(value)

    def _current(self, name, entry):
        where = f"current {name}"
        if not isinstance(entry, dict):
            raise RuleTableError(f"{self.path}: {where} is not a table")
        self._keys(where, entry, {"value", "unit", "width", "document", "section", "condition"},
                   {"value", "unit", "document", "section", "condition"})
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RuleTableError(f"{self.path}: {where} has no usable value")
        if entry["unit"] not in CURRENT_UNITS:
            raise RuleTableError(f"{self.path}: {where} has unit {entry['unit']!r}, "
                                 f"which is not one of {', '.join(CURRENT_UNITS)}")
        for key in ("document", "section", "condition"):
            if not isinstance(entry[key], str) or not entry[key].strip():
                raise RuleTableError(f"{self.path}: {where} has no {key}")
        width = entry.get("width")
        if width is not None:
            width = self._width(where, width)
        return Current(name, float(value), entry["unit"], width, entry["document"], entry["section"],
                       entry["condition"])

    def _width(self, where, width):
        if not isinstance(width, dict) or set(width) not in ({"min", "max"}, {"over"}):
            raise RuleTableError(f"{self.path}: {where} width needs min and max, or over")
        for key, number in width.items():
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) \
                    or number < 0:
                raise RuleTableError(f"{self.path}: {where} width {key} is not a length")
        if "over" in width:
            return float(width["over"]), math.inf, False
        if width["min"] > width["max"]:
            raise RuleTableError(f"{self.path}: {where} width runs from {width['min']} down to {width['max']}")
        return float(width["min"]), float(width["max"]), True

    def _on_grid(self, name, entry, grid):
        unit = entry.get("unit", "um")
        if unit not in RULE_UNITS:
            return
        # exact decimals of the table's text, so that 0.16 is 32 steps and not 32.000000000000004
        step = Decimal(repr(float(grid["value"]))) ** (2 if unit == "um2" else 1)
        steps = Decimal(repr(float(entry["value"]))) / step
        if steps == steps.to_integral_value():
            return
        below = steps.to_integral_value(rounding="ROUND_FLOOR") * step
        raise RuleTableError(
            f"{self.path}: entry {name} = {entry['value']} {unit} is off the kit's grid of {step.normalize()} {unit} "
            f"(section {grid['section']}); the nearest values on it are "
            f"{below.normalize():f} and {(below + step).normalize():f}")

    def _template(self, name, entry):
        where = f"template {name}"
        if not isinstance(entry, dict):
            raise RuleTableError(f"{self.path}: {where} is not a table")
        self._keys(where, entry, {"section", "nx", "step", "font", "pin_text", "shapes", "texts", "pins"},
                   {"section", "nx", "step", "font", "pin_text", "shapes", "pins"})
        section = entry["section"]
        if not isinstance(section, str) or not section.strip():
            raise RuleTableError(f"{self.path}: {where} cites no section")
        nx = self._range(where, entry["nx"], (1, math.inf))
        step = self._dbu(f"{where} step", entry["step"], grid=True)
        if step <= 0:
            raise RuleTableError(f"{self.path}: {where} step must be positive")
        font = entry["font"]
        if isinstance(font, bool) or not isinstance(font, int) or font < 0:
            raise RuleTableError(f"{self.path}: {where} font must be a whole number")
        pin_text = self._layer_name(where, entry["pin_text"])

        shapes = tuple(self._template_shape(f"{where} shape {index + 1}", item, nx)
                       for index, item in enumerate(self._list(where, entry, "shapes")))
        texts = tuple(self._template_text(f"{where} text {index + 1}", item)
                      for index, item in enumerate(self._list(where, entry, "texts")))
        pins = tuple(self._template_pin(f"{where} pin {index + 1}", item, nx)
                     for index, item in enumerate(self._list(where, entry, "pins")))

        names = {pin.name for pin in pins}
        for count in range(nx[0], nx[1] + 1):
            drawn = [pin.name for pin in pins if pin.nx[0] <= count <= pin.nx[1]]
            for pin_name in sorted(names):
                if drawn.count(pin_name) != 1:
                    raise RuleTableError(f"{self.path}: {where} has {drawn.count(pin_name)} pins {pin_name} "
                                         f"at nx = {count}, not one")
        return Template(name, section, nx, step, font, pin_text, shapes, texts, pins)

    def _template_shape(self, where, item, nx):
        if not isinstance(item, dict):
            raise RuleTableError(f"{self.path}: {where} is not a table")
        self._keys(where, item, {"layer", "box", "polygon", "place", "nx"}, {"layer", "place"})
        layer = self._layer_name(where, item["layer"])
        place = self._place(where, item["place"], PLACES["shapes"])
        if ("box" in item) == ("polygon" in item):
            raise RuleTableError(f"{self.path}: {where} needs exactly one of box and polygon")
        if "box" in item:
            x0, y0, x1, y1 = self._box(where, item["box"])
            points = ((x0, y0), (x1, y1))
        else:
            polygon = item["polygon"]
            if not isinstance(polygon, list) or len(polygon) < 3:
                raise RuleTableError(f"{self.path}: {where} polygon needs three points or more")
            points = tuple(self._point(where, point, grid=True) for point in polygon)
        if place == "stretch" and any(x == 0 for x, _ in points):
            raise RuleTableError(f"{self.path}: {where} has a vertex on the first emitter's centre line, "
                                 "so the stretch cannot tell which way it moves")
        within = self._range(where, item.get("nx", list(nx)), nx)
        return TemplateShape(layer, points, "box" in item, place, within)

    def _template_text(self, where, item):
        if not isinstance(item, dict):
            raise RuleTableError(f"{self.path}: {where} is not a table")
        self._keys(where, item, {"layer", "text", "at", "size", "rotation", "align", "place"},
                   {"layer", "text", "at", "size", "align", "place"})
        layer = self._layer_name(where, item["layer"])
        text = item["text"]
        try:
            if not isinstance(text, str) or not text.format(nx=1).strip():
                raise ValueError
        except (KeyError, IndexError, ValueError):
            raise RuleTableError(f"{self.path}: {where} text is empty or names a field other than {{nx}}") from None
        x, y = self._point(where, item["at"], grid=False)
        size = self._dbu(f"{where} size", item["size"], grid=False)
        if size <= 0:
            raise RuleTableError(f"{self.path}: {where} size must be positive")
        rotation = item.get("rotation", 0)
        if isinstance(rotation, bool) or rotation not in (0, 90, 180, 270):
            raise RuleTableError(f"{self.path}: {where} rotation must be 0, 90, 180 or 270")
        align = item["align"]
        if (not isinstance(align, list) or len(align) != 2
                or align[0] not in HALIGN or align[1] not in VALIGN):
            raise RuleTableError(f"{self.path}: {where} align needs one of {', '.join(HALIGN)} "
                                 f"and one of {', '.join(VALIGN)}")
        place = self._place(where, item["place"], PLACES["texts"])
        return TemplateText(layer, text, x, y, size, int(rotation), align[0], align[1], place)

    def _template_pin(self, where, item, nx):
        if not isinstance(item, dict):
            raise RuleTableError(f"{self.path}: {where} is not a table")
        self._keys(where, item, {"name", "layer", "box", "nx"}, {"name", "layer", "box"})
        name = item["name"]
        if not isinstance(name, str) or not name.strip():
            raise RuleTableError(f"{self.path}: {where} has no name")
        layer = self._layer_name(where, item["layer"])
        if not layer.endswith(".pin"):
            raise RuleTableError(f"{self.path}: {where} layer {layer} is not a pin layer")
        self._layer_name(where, layer.removesuffix(".pin"))
        box = self._box(where, item["box"])
        if 0 in (box[0], box[2]):
            raise RuleTableError(f"{self.path}: {where} has an edge on the first emitter's centre line, "
                                 "so the stretch cannot tell which way it moves")
        within = self._range(where, item.get("nx", list(nx)), nx)
        return TemplatePin(name, layer, box, within)

    def _keys(self, where, item, allowed, required):
        unknown = sorted(set(item) - allowed)
        if unknown:
            raise RuleTableError(f"{self.path}: {where} has unknown key {unknown[0]}")
        missing = sorted(required - set(item))
        if missing:
            raise RuleTableError(f"{self.path}: {where} has no {missing[0]}")

    def _list(self, where, entry, key):
        items = entry.get(key, [])
        if not isinstance(items, list) or (key in ("shapes", "pins") and not items):
            raise RuleTableError(f"{self.path}: {where} {key} must be a list of tables")
        return items

    def _layer_name(self, where, name):
        if not isinstance(name, str) or name not in self.layers:
            raise RuleTableError(f"{self.path}: {where} names layer {name!r}, which is not in [layers]")
        return name

    def _place(self, where, place, allowed):
        if place not in allowed:
            raise RuleTableError(f"{self.path}: {where} place {place!r} is not one of {', '.join(allowed)}")
        return place

    def _range(self, where, value, within):
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(n, int) and not isinstance(n, bool) for n in value)
                or not within[0] <= value[0] <= value[1] <= within[1]):
            raise RuleTableError(f"{self.path}: {where} nx must be [least, most] within {list(within)}")
        return tuple(value)

    def _box(self, where, box):
        if not isinstance(box, list) or len(box) != 4:
            raise RuleTableError(f"{self.path}: {where} box needs [x0, y0, x1, y1]")
        x0, y0, x1, y1 = (self._dbu(f"{where} box", value, grid=True) for value in box)
        if x1 <= x0 or y1 <= y0:
            raise RuleTableError(f"{self.path}: {where} box {box} is empty")
        return x0, y0, x1, y1

    def _point(self, where, point, grid):
        if not isinstance(point, list) or len(point) != 2:
            raise RuleTableError(f"{self.path}: {where} point {point!r} needs [x, y]")
        return tuple(self._dbu(f"{where} point", value, grid=grid) for value in point)

    def _dbu(self, where, value, grid):
        """a length in um as a whole number of database units, and of grid steps for shapes"""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleTableError(f"{self.path}: {where} value {value!r} is not a number")
        units = Decimal(repr(float(value))) / DBU
        step = Decimal(repr(self.rules["grid"])) / DBU if grid else Decimal(1)
        if units % step:
            raise RuleTableError(f"{self.path}: {where} value {value} um is off the "
                                 f"{'grid' if grid else 'database unit'} of {(step * DBU).normalize():f} um")
        return int(units)

    def template(self, name):
        try:
            return self.templates[name]
        except KeyError:
            raise RuleTableError(f"{self.path}: template {name} is missing") from None

    def __getitem__(self, name):
        if name in self.rules:
            return self.rules[name]
        if name in self.devices:
            return self.devices[name]
        raise KeyError(f"rule {name} is not in {self.path}")

    def current(self, name):
        try:
            return self.currents[name]
        except KeyError:
            raise KeyError(f"current {name} is not in {self.path}") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KeyError(f"layer {name} is not in {self.path}") from None

    def snap(self, value, up=True):
        grid = self.rules["grid"]
        steps = value / grid
        steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
        return round(steps * grid, 6)


_default = None


def default():
    global _default
    if _default is None:
        _default = Rules()
    return _default
