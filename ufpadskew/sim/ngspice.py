import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import files
from ..kit import KitError, kit_root

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "pad.limits.toml"
KIT = "ihp-sg13g2"
MODELS = Path("libs.tech/ngspice")
PROCESSES = ("tt", "ss", "ff")
MODEL_CORNERS = ("typ", "wcs", "bcs")
PRINTED = re.compile(r"^(\w+) = (\S+)$")
FAILED = re.compile(r"^\s*(error\b|.*\btimestep too small\b|.*\bcould not find a valid modelname\b"
                    r"|.*\bis not available or has zero length\b)", re.I)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str
    hbt: str
    params: tuple


def corners(path=LIMITS):
    """the corners of the locked limits file, in its order"""
    path = Path(path)
    table = files.toml(path, "limits", SpiceError)
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpiceError(f"{path}: no [[corner]]")
    found = []
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise SpiceError(f"{path}: a corner without a name")
        if entry.get("process") not in PROCESSES:
            raise SpiceError(f"{path}: corner {name} has process {entry.get('process')!r}, not one of {', '.join(PROCESSES)}")
        for key in ("temp", "vdd"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"{path}: corner {name} has no usable {key}")
        models = {}
        for key in ("res", "cap", "hbt"):
            models[key] = entry.get(key, "typ")
            if models[key] not in MODEL_CORNERS:
                raise SpiceError(f"{path}: corner {name} has {key} {models[key]!r}, not one of {', '.join(MODEL_CORNERS)}")
        params = entry.get("params", {})
        if not isinstance(params, dict) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in params.values()):
            raise SpiceError(f"{path}: corner {name} has params that are not numbers")
        found.append(Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                            params=tuple(sorted(params.items())), **models))
    return found


def header(corner, kit=KIT, seed=None):
    """the corner's models, temperature and parameters; with a seed, the kit's mismatch forms of the MOS,
    resistor, capacitor and HBT models draw one sample from it"""
    models = kit_root(kit) / MODELS / "models"
    drawn = "" if seed is None else "_mismatch"
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{drawn}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}{drawn}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}{drawn}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}{drawn}",
        f".lib {models / 'cornerHBT.lib'} hbt_{corner.hbt}{drawn}",
        f".lib {models / 'cornerDIO.lib'} dio_{corner.process}",
        f".option seed={1 if seed is None else seed}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        *(f".param {name}={value:g}" for name, value in corner.params),
    ]


def compose(deck, corner, includes=(), kit=KIT):
    """a bench deck with the corner's models and the given netlists after its title line"""
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SpiceError("the deck has no title line")
    return "\n".join([lines[0], *header(corner, kit), *(f".include {path}" for path in includes), *lines[1:]]) + "\n"


def run(deck, folder, kit=KIT):
    """runs a composed deck in its own folder and returns ngspice's output"""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    try:
        spiceinit = kit_root(kit) / MODELS / ".spiceinit"
    except KitError as error:
        raise SpiceError(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK=kit)
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {folder}")
    failed = [line.strip() for line in log.splitlines() if FAILED.match(line)]
    if failed:
        raise SpiceError(f"ngspice in {folder}: {failed[0]}")
    return log


def printed(log):
    """name -> value of every 'name = number' line that a deck printed"""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"unreadable figure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure is not a number: {line.strip()!r}")
        if name in found:
            raise SpiceError(f"{name} printed twice")
        found[name] = value
    if not found:
        raise SpiceError("no figure printed")
    return found
