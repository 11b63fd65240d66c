import math
import tomllib
from decimal import Decimal
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"

# rule values are lengths unless the entry says otherwise
RULE_UNITS = ("um", "um2")


class RuleTableError(Exception):
    pass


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

        for group in ("document", "rules", "devices", "layers"):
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

    def __getitem__(self, name):
        if name in self.rules:
            return self.rules[name]
        if name in self.devices:
            return self.devices[name]
        raise KeyError(f"rule {name} is not in {self.path}")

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
