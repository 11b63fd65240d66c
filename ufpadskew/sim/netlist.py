import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    params: dict

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{self.name} has no {key}")
            return default
        return value(self.params[key], f"{self.name} {key}")


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    instances: tuple

    def instance(self, name):
        for found in self.instances:
            if found.name.lower() == name.lower():
                return found
        raise NetlistError(f"{self.name} has no instance {name}")


def value(text, what="value"):
    match = NUMBER.match(str(text).strip())
    if not match:
        raise NetlistError(f"{what} {text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";")[0].split("$ ")[0].strip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _instance(line):
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        key, _, text = words.pop().partition("=")
        params[key.lower()] = text
    if len(words) < 3:
        raise NetlistError(f"instance line too short: {line!r}")
    return Instance(words[0], tuple(words[1:-1]), words[-1], params)


def parse(text):
    """name (lower case) -> Subckt of every .subckt in a SPICE text"""
    found = {}
    current = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {current[0]}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subckt")
            name, ports, instances = current
            if name.lower() in found:
                raise NetlistError(f"subckt {name} is defined twice")
            found[name.lower()] = Subckt(name, ports, tuple(instances))
            current = None
        elif current is not None and head[0] == "x":
            current[2].append(_instance(line))
        elif current is not None and head[0] in "rcvil":
            params = {"value": words[3]} if len(words) > 3 else {}
            current[2].append(Instance(words[0], tuple(words[1:3]), head[0], params))
    if current is not None:
        raise NetlistError(f"subckt {current[0]} has no .ends")
    return found


def read(*paths):
    text = []
    for path in paths:
        try:
            text.append(Path(path).read_text())
        except OSError as error:
            raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None
    return parse("\n".join(text))


def digest(text):
    """sha256 of the subckt bodies, blind to case, spacing, comments and their order"""
    bodies = []
    current = None
    for line in _lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = [" ".join(words)]
        elif words[0] == ".ends":
            if current is not None:
                bodies.append("\n".join(current))
            current = None
        elif current is not None:
            current.append(" ".join(words))
    if not bodies:
        raise NetlistError("no subckt to digest")
    return hashlib.sha256("\n\n".join(sorted(bodies)).encode()).hexdigest()
