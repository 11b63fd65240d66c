import math
import os
from dataclasses import dataclass
from pathlib import Path

IO_LEF = Path("libs.ref/sg13g2_io/lef/sg13g2_io.lef")
CORE_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
IO_SITE = "sg13g2_ioSite"
CORE_SITE = "CoreSite"
PAD_PREFIX = "sg13g2_IOPad"
FILLER_PREFIX = "sg13g2_Filler"
SUPPLY_USES = ("POWER", "GROUND")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Rail:
    net: str
    layer: str
    y0: float
    y1: float


@dataclass(frozen=True)
class IoKit:
    site_width: float
    site_height: float
    cell_width: float
    cell_height: float
    rails: tuple[Rail, ...]


def kit_root(kit="ihp-sg13g2"):
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed under PDK_ROOT ({path} is absent)")
    return path


class _Macro:
    def __init__(self, name):
        self.name = name
        self.size = None
        self.pins = {}


class _Pin:
    def __init__(self, name):
        self.name = name
        self.use = None
        self.rects = []


class _Lef:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise KitError(f"{self.path}: cannot read the LEF file ({error.strerror})") from None
        except UnicodeDecodeError:
            raise KitError(f"{self.path}: not a text LEF file") from None
        self.sites = {}
        self.macros = {}
        self._parse(text)

    def _fail(self, line, message):
        raise KitError(f"{self.path}, line {line}: {message}")

    def _numbers(self, line, words):
        try:
            values = [float(word) for word in words]
        except ValueError:
            self._fail(line, f"expected numbers, found {' '.join(words)!r}")
        if not all(math.isfinite(value) for value in values):
            self._fail(line, f"expected finite numbers, found {' '.join(words)!r}")
        return values

    def _size(self, line, words):
        if len(words) != 5 or words[2] != "BY" or words[4] != ";":
            self._fail(line, "SIZE must read 'SIZE width BY height ;'")
        width, height = self._numbers(line, [words[1], words[3]])
        if width <= 0 or height <= 0:
            self._fail(line, f"SIZE {width} BY {height} is not positive")
        return width, height

    def _statements(self, text):
        # join statements that continue over several lines
        pending, start = [], 0
        for number, raw in enumerate(text.splitlines(), 1):
            words = raw.split("#", 1)[0].replace(";", " ; ").split()
            if not words:
                continue
            if not pending:
                start = number
            pending += words
            if pending[0] in ("RECT", "SIZE", "POLYGON") and pending[-1] != ";":
                continue
            yield start, pending
            pending = []
        if pending:
            self._fail(start, f"statement {pending[0]} is not closed by ';'")

    def _parse(self, text):
        # stack of (kind, name, object, line)
        stack = []
        layer = None
        for line, words in self._statements(text):
            keyword = words[0]
            opener = words[-1] != ";"
            kind = stack[-1][0] if stack else None

            if keyword == "END":
                if not stack:
                    if words[1:] == ["LIBRARY"]:
                        break
                    self._fail(line, f"END {' '.join(words[1:])} closes no block")
                block, name, _, _ = stack.pop()
                if words[1:] not in ([[name]] if name is not None else [[], [block]]):
                    self._fail(line, f"END {' '.join(words[1:])} does not close {block} {name}")
                continue

            if not opener:
                if keyword == "SIZE" and kind in ("SITE", "MACRO"):
                    size = self._size(line, words)
                    if kind == "SITE":
                        self.sites[stack[-1][1]] = size
                    else:
                        stack[-1][2].size = size
                elif keyword == "USE" and kind == "PIN":
                    stack[-1][2].use = words[1] if len(words) == 3 else None
                elif keyword == "LAYER" and kind == "PORT":
                    if len(words) < 3:
                        self._fail(line, "LAYER names no layer")
                    layer = words[1]
                elif keyword == "RECT" and kind == "PORT":
                    if layer is None:
                        self._fail(line, "RECT before any LAYER in this PORT")
                    corners = words[1:-1]
                    if corners and corners[0] == "MASK":
                        corners = corners[2:]
                    if len(corners) != 4:
                        self._fail(line, "RECT must have four coordinates")
                    x0, y0, x1, y1 = self._numbers(line, corners)
                    stack[-2][2].rects.append((layer, line, x0, y0, x1, y1))
                continue

            # block openers
            if keyword in ("SITE", "MACRO") and not stack and len(words) == 2:
                name = words[1]
                if keyword == "SITE":
                    stack.append(("SITE", name, None, line))
                else:
                    macro = _Macro(name)
                    self.macros[name] = macro
                    stack.append(("MACRO", name, macro, line))
            elif keyword == "PIN" and kind == "MACRO" and len(words) == 2:
                pin = _Pin(words[1])
                stack[-1][2].pins[pin.name] = pin
                stack.append(("PIN", pin.name, pin, line))
            elif keyword == "PORT":
                if kind != "PIN" or len(words) != 1:
                    self._fail(line, "PORT must stand alone inside a PIN")
                layer = None
                stack.append(("PORT", None, None, line))
            else:
                stack.append((keyword, words[1] if len(words) > 1 else None, None, line))

        if stack:
            block, name, _, line = stack[-1]
            self._fail(line, f"{block} {name or ''}".strip() + " is never closed by END")

    def site(self, name):
        if name not in self.sites:
            raise KitError(f"{self.path}: SITE {name} is missing or has no SIZE")
        return self.sites[name]

    def macro_size(self, macro):
        if macro.size is None:
            raise KitError(f"{self.path}: MACRO {macro.name} has no SIZE")
        return macro.size


def _rails(lef, macro):
    found = {}
    for pin in macro.pins.values():
        if pin.use not in SUPPLY_USES:
            continue
        for layer, line, _, y0, _, y1 in pin.rects:
            if y1 <= y0:
                raise KitError(f"{lef.path}, line {line}: rail {pin.name} on {layer} runs from y {y0} to {y1}")
            found.setdefault((pin.name, layer), []).append((y0, y1))

    # merge overlapping or abutting rectangles of one net and layer
    rails = []
    for (net, layer), spans in found.items():
        spans.sort()
        low, high = spans[0]
        for y0, y1 in spans[1:]:
            if y0 <= high:
                high = max(high, y1)
            else:
                rails.append(Rail(net, layer, low, high))
                low, high = y0, y1
        rails.append(Rail(net, layer, low, high))
    return tuple(sorted(rails, key=lambda rail: (rail.y0, rail.y1, rail.layer, rail.net)))


def io_kit(kit="ihp-sg13g2", lef=None):
    lef = _Lef(lef if lef is not None else kit_root(kit) / IO_LEF)
    site_width, site_height = lef.site(IO_SITE)

    pads = [macro for name, macro in lef.macros.items() if name.startswith(PAD_PREFIX)]
    if not pads:
        raise KitError(f"{lef.path}: no pad cell ({PAD_PREFIX}*) found")
    sizes = {macro.name: lef.macro_size(macro) for macro in pads}
    cell_width, cell_height = sizes[pads[0].name]
    for name, size in sizes.items():
        if size != (cell_width, cell_height):
            raise KitError(f"{lef.path}: pad cells disagree in size "
                           f"({pads[0].name} {cell_width} x {cell_height}, {name} {size[0]} x {size[1]})")
    if cell_height != site_height:
        raise KitError(f"{lef.path}: pad cell height {cell_height} differs from {IO_SITE} height {site_height}")

    # every filler must carry the same ring
    fillers = [macro for name, macro in lef.macros.items() if name.startswith(FILLER_PREFIX)]
    if not fillers:
        raise KitError(f"{lef.path}: no filler cell ({FILLER_PREFIX}*) found")
    rails = _rails(lef, fillers[0])
    if not rails:
        raise KitError(f"{lef.path}: filler {fillers[0].name} has no supply pin rectangles")
    for filler in fillers[1:]:
        if _rails(lef, filler) != rails:
            raise KitError(f"{lef.path}: rails of {filler.name} differ from those of {fillers[0].name}")

    return IoKit(site_width, site_height, cell_width, cell_height, rails)


def core_site(kit="ihp-sg13g2", lef=None):
    lef = _Lef(lef if lef is not None else kit_root(kit) / CORE_LEF)
    return lef.site(CORE_SITE)


def rail_gaps(io, layers=("Metal5", "TopMetal1")):
    spans = sorted((rail.y0, rail.y1) for rail in io.rails if rail.layer in layers)
    gaps = []
    bottom = 0.0
    for y0, y1 in spans:
        if y0 > bottom:
            gaps.append((bottom, min(y0, io.cell_height)))
        bottom = max(bottom, y1)
        if bottom >= io.cell_height:
            break
    if bottom < io.cell_height:
        gaps.append((bottom, io.cell_height))
    return [(low, high) for low, high in gaps if high > low]
