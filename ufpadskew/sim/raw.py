import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED = ("title", "date", "plotname", "flags", "no. variables", "no. points")
FLAGS = {"real", "complex", "forward", "log", "padded"}
FIELD = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
VOLTAGE = re.compile(r"^v\((.+)\)$")
TRAILING = re.compile(rb"\s*\Z")
LONGEST_LINE = 4096
# plot kinds that can be read, with the scale each must start with
PLOTS = {"transient": "time", "operating point": None}


class RawError(Exception):
    pass


def _key(name):
    name = name.strip().lower()
    match = VOLTAGE.match(name)
    return match.group(1) if match else name


@dataclass
class Waves:
    path: Path
    title: str
    plot: str
    names: list
    data: np.ndarray

    def vector(self, name):
        """values of one vector; a node voltage answers to both x1.m and v(x1.m)"""
        if not isinstance(name, str):
            raise RawError(f"vector name {name!r} is not text")
        key = _key(name)
        for k, known in enumerate(self.names):
            if _key(known) == key:
                return self.data[:, k].copy()
        shown = ", ".join(self.names[:8]) + (", ..." if len(self.names) > 8 else "")
        raise RawError(f"{self.path}: no vector {name!r}; the plot holds {shown}")


def _line(data, position, path):
    end = data.find(b"\n", position, position + LONGEST_LINE)
    if end < 0:
        raise RawError(f"{path}: no complete header line at byte {position}")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(fields, key, path):
    text = fields[key]
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{path}: {key} {text!r} is not a whole number") from None
    if value < 1:
        raise RawError(f"{path}: {key} is {value}")
    return value


def _header(data, position, path):
    fields = {}
    names = []
    while True:
        line, position = _line(data, position, path)
        match = FIELD.match(line)
        if not match:
            raise RawError(f"{path}: {line[:60]!r} is not a raw file header line")
        key, value = match.group(1).strip().lower(), match.group(2).strip()
        if key in fields and key in REQUIRED:
            raise RawError(f"{path}: {key} given twice in one plot")
        fields[key] = value

        if key == "variables":
            if "no. variables" not in fields:
                raise RawError(f"{path}: variables listed before No. Variables")
            for k in range(_count(fields, "no. variables", path)):
                line, position = _line(data, position, path)
                words = line.split()
                if len(words) < 3 or words[0] != str(k):
                    raise RawError(f"{path}: {line[:60]!r} is not variable {k} of the plot")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break

    missing = [key for key in (*REQUIRED, "variables") if key not in fields]
    if missing:
        raise RawError(f"{path}: header has no {', '.join(missing)}")
    if len(names) != _count(fields, "no. variables", path):
        raise RawError(f"{path}: No. Variables is {fields['no. variables']} but the plot lists {len(names)}")
    flags = set(fields["flags"].lower().split())
    if flags - FLAGS or len(flags & {"real", "complex"}) != 1:
        raise RawError(f"{path}: flags {fields['flags']!r} are not ngspice's real or complex")
    return fields, names, "complex" in flags, key, position


def _binary(data, position, points, names, complex_values, path):
    width = 16 if complex_values else 8
    size = points * len(names) * width
    if len(data) - position < size:
        raise RawError(f"{path}: {len(data) - position} bytes of data for {points} points of "
                       f"{len(names)} vectors, which take {size}; the file is cut short")
    if complex_values:
        return None, position + size
    values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
    return values.reshape(points, len(names)).copy(), position + size


def _ascii(data, position, points, names, complex_values, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    words = data[position:end].split()
    if len(words) != points * (len(names) + 1):
        raise RawError(f"{path}: {len(words)} numbers for {points} points of {len(names)} vectors, "
                       f"which take {points * (len(names) + 1)}")
    if complex_values:
        return None, end
    table = np.array(words).reshape(points, len(names) + 1)
    if any(index != str(k).encode() for k, index in enumerate(table[:, 0])):
        raise RawError(f"{path}: ASCII points are not numbered 0 to {points - 1}")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        raise RawError(f"{path}: an ASCII value is not a number") from None
    return values, end


def read(path, plot="transient"):
    """the last plot of the given kind (transient, or operating point) of an ngspice raw file, binary or ASCII"""
    if plot not in PLOTS:
        raise RawError(f"no plot kind {plot!r}; the kinds are {', '.join(PLOTS)}")
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file ({error.strerror})") from None
    if not data.strip():
        raise RawError(f"{path}: the raw file is empty")

    plots = []
    position = 0
    while not TRAILING.match(data, position):
        if not data.startswith(b"Title:", position):
            if not plots:
                raise RawError(f"{path}: not an ngspice raw file, which starts with Title:")
            raise RawError(f"{path}: {len(data) - position} bytes after plot {len(plots)} start no plot; "
                           f"its No. Points or No. Variables does not fit the data")
        fields, names, complex_values, kind, position = _header(data, position, path)
        points = _count(fields, "no. points", path)
        section = _binary if kind == "binary" else _ascii
        values, position = section(data, position, points, names, complex_values, path)
        plots.append((fields, names, values))

    chosen = [item for item in plots if item[0]["plotname"].lower().startswith(plot)]
    if not chosen:
        found = ", ".join(fields["plotname"] for fields, _, _ in plots)
        raise RawError(f"{path}: no {plot} plot, only {found}")
    fields, names, values = chosen[-1]
    if PLOTS[plot] and names[0] != PLOTS[plot]:
        raise RawError(f"{path}: the {plot} plot starts with {names[0]!r}, not {PLOTS[plot]}")
    keys = [_key(name) for name in names]
    if len(set(keys)) != len(keys):
        raise RawError(f"{path}: two vectors of the plot share a name")
    return Waves(path, fields["title"], fields["plotname"], names, values)
