import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import files
from . import levels, netlist, ngspice, raw, slicebench, vce

ROOT = slicebench.ROOT
GRID = ROOT / "benches" / "op_grid.toml"
FOLDER = ROOT / "build" / "op_grid"
TEMPS = (-40.0, 0.0, 25.0, 85.0, 105.0, 125.0)
SUPPLIES = (3.0, 3.3, 3.6)
STATES = ("on", "off")
CODE = 0
FIGURES = ("vcc2_v", "ibias_ma", "iaux_ma", "supply_ma", "vce_max_v", "vce_on_min_v")
METHODS = ("thermal nodesets", f"nodesets from {slicebench.START_TEMP:g} C",
           f"temperature sweep from {slicebench.START_TEMP:g} C")
SWEEP_STEP = 5.0
SWEEP_SCALE = "temp-sweep"


class GridError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vcc: float
    state: str
    converged: bool
    figures: dict
    vce_device: str = ""
    error: str = ""
    method: str = ""
    floor_device: str = ""
    # (device, V_BE, V_CE) of every HBT, kept only until the floors are taken
    static: tuple = field(default=(), compare=False, repr=False)

    @property
    def label(self):
        return f"{self.process} {self.temp:g} C {self.vcc:g} V {self.state}"

    @property
    def key(self):
        return (self.process, self.temp, self.vcc, self.state)


def keys(corners):
    return [(corner.process, temp, vcc, state)
            for corner in corners for temp in TEMPS for vcc in SUPPLIES for state in STATES]


def inputs(target, state, vcc):
    """the input pair held in one state, its levels kept against iovdd as the level calculation set them"""
    levels_ = target[state]
    shift = vcc - levels_["iovdd"]
    return [f"va a 0 dc {levels_['A'] + shift:.6g}", f"van a_n 0 dc {levels_['A_N'] + shift:.6g}"]


def deck(corner, target, state, header, cells, start=()):
    """the operating point deck of one point, its HBTs and the circuit without its control lines"""
    body, devices, bias_devices = slicebench.circuit("ufp_doubler", CODE, target, cells,
                                                     inputs(target, state, dict(corner.params)["vcc"]))
    title = f"* ufp_doubler with ufp_bias, operating point, input {state}, bank code {CODE}"
    return slicebench.op_deck(title, header, body, start), devices + bias_devices, body


def measure(waves, devices):
    """the grid's figures of one operating point, and the device of the greatest V_CE"""
    def value(name):
        number = float(waves.vector(name)[0])
        if not math.isfinite(number):
            raise GridError(f"{name} is not a number in the operating point")
        return number

    # the static V_CE of each device as a peak of a one-point run, so the prbs report's pick applies
    worst = vce.greatest([vce.Peak(device, float(vce.vce(waves, device)[0]), 0.0) for device in devices])
    figures = {"vcc2_v": value("vcc2"), "ibias_ma": 1e3 * value("i(vmib)"), "iaux_ma": 1e3 * value("i(vmia)"),
               "supply_ma": -1e3 * value("i(vio)"), "vce_max_v": worst.vce}
    return figures, worst.device.name


def static(waves, devices):
    """(device, V_BE, V_CE) of every HBT at one operating point"""
    found = []
    for device in devices:
        base_emitter = float(vce.voltage(waves, device.base)[0] - vce.voltage(waves, device.emitter)[0])
        if not math.isfinite(base_emitter):
            raise GridError(f"V_BE of {device.name} is not a number in the operating point")
        found.append((device.name, base_emitter, float(vce.vce(waves, device)[0])))
    return tuple(found)


def floors(points):
    """each converged point with the least V_CE of a conducting HBT and its device

    A device conducts in a state where its V_BE is within three thermal voltages of its greatest V_BE
    over both states of the same process, temperature and supply, as the prbs bench's settled figure
    takes it. Where the other state found no operating point, the point's own state alone is taken,
    which counts every device as conducting and can only lower the figure.
    """
    pairs = {}
    for point in points:
        if point.converged:
            pairs.setdefault(point.key[:3], []).append(point)
    found = []
    for point in points:
        if not point.converged:
            found.append(point)
            continue
        greatest = {}
        for other in pairs[point.key[:3]]:
            if not other.static:
                raise GridError(f"{other.label}: no V_BE and V_CE of its devices")
            for name, base_emitter, _ in other.static:
                greatest[name] = max(greatest.get(name, -math.inf), base_emitter)
        conducting = [(collector_emitter, name) for name, base_emitter, collector_emitter in point.static
                      if vce.conducts(base_emitter, greatest[name], point.temp)]
        least, name = min(conducting)
        found.append(replace(point, figures={**point.figures, "vce_on_min_v": least}, floor_device=name, static=()))
    return found


def solve(text, folder):
    """the operating point of one deck; a failure names ngspice's own reason"""
    try:
        ngspice.run(text, folder)
        return raw.read(Path(folder) / "op.raw", "operating point")
    except (ngspice.SpiceError, raw.RawError) as error:
        raise GridError(reason(Path(folder) / "run.log") or str(error).splitlines()[0]) from None


def reason(log):
    """the line where ngspice gave up on the operating point"""
    try:
        text = log.read_text()
    except OSError:
        return ""
    lines = [line.strip() for line in text.splitlines()
             if line.startswith(("doAnalyses:", "Warning: singular matrix", "Error:"))]
    return lines[0] if lines else ""


def restart(corner, target, state, header, cells, body, folder):
    """the operating point from nodesets of every node of the same point at 25 C, as the prbs bench starts"""
    try:
        start = slicebench.warm_start(body, header, folder / "start")
    except (ngspice.SpiceError, raw.RawError, slicebench.BenchError) as failed:
        raise GridError(reason(folder / "start" / "run.log") or str(failed).splitlines()[0]) from None
    return solve(deck(corner, target, state, header, cells, start)[0], folder / "restart")


def sweep_deck(title, header, body, temp):
    """a DC sweep of the temperature from 25 C to the point's, written under the name of an operating point

    ngspice names the sweep's plot DC transfer characteristic, which the raw reader does not take, so the
    plot is renamed and its last row read as the point's operating point.
    """
    step = SWEEP_STEP if temp >= slicebench.START_TEMP else -SWEEP_STEP
    return "\n".join([title, f".include {header}", *body, ".control", "set num_threads=1", "set filetype=binary",
                      f"dc temp {slicebench.START_TEMP:g} {temp:g} {step:g}", 'set curplotname = "Operating Point"',
                      "write op.raw", ".endc", ".end"]) + "\n"


def last_point(waves, temp):
    """the sweep's row at the point's temperature, alone; a sweep that stopped short of it fails"""
    if not waves.names or waves.names[0] != SWEEP_SCALE or not len(waves.data):
        raise GridError(f"{waves.path}: not a sweep of the temperature")
    reached = float(waves.data[-1, 0])
    if not math.isclose(reached, temp, abs_tol=1e-6):
        raise GridError(f"{waves.path}: the sweep ends at {reached:g} C, not {temp:g} C")
    return raw.Waves(waves.path, waves.title, waves.plot, waves.names, waves.data[-1:])


def swept(body, header, temp, folder):
    """the operating point at the end of a DC sweep of the temperature, each step starting from the last"""
    title = f"* ufp_doubler with ufp_bias, temperature sweep to {temp:g} C"
    return last_point(solve(sweep_deck(title, header, body, temp), folder), temp)


def first_found(methods):
    """the operating point of the first method that finds one, the method's name and the failures before it"""
    errors = []
    for name, method in methods:
        try:
            return method(), name, errors
        except GridError as error:
            errors.append(f"{name}: {error}")
    return None, "", errors


def run_point(job):
    """the operating point with every thermal node held at the start; where ngspice finds none, again from
    nodesets of every node of the same point at 25 C, as the prbs bench does, and then at the end of a
    temperature sweep from 25 C"""
    corner, target, state, cells, folder = job
    folder = Path(folder)
    vcc = dict(corner.params)["vcc"]
    header = slicebench.header_file(corner, folder)
    text, devices, body = deck(corner, target, state, header, cells)
    starts = (lambda: solve(text, folder / "direct"),
              lambda: restart(corner, target, state, header, cells, body, folder),
              lambda: swept(body, header, corner.temp, folder / "sweep"))
    waves, method, errors = first_found(zip(METHODS, starts))
    if waves is None:
        return Point(corner.process, corner.temp, vcc, state, False, {}, error="; ".join(errors))
    try:
        figures, vce_device = measure(waves, devices)
        found = static(waves, devices)
    except (raw.RawError, vce.VceError, GridError) as error:
        return Point(corner.process, corner.temp, vcc, state, False, {}, error=str(error), method=method)
    return Point(corner.process, corner.temp, vcc, state, True, figures, vce_device, method=method, static=found)


def jobs(corners, targets, cells, folder):
    """one run a point: the locked corner's models at each temperature and supply of the grid"""
    found = []
    for corner in corners:
        target = targets.get(corner.name)
        if target is None:
            raise GridError(f"no levels for corner {corner.name}; run make levels")
        for temp in TEMPS:
            for vcc in SUPPLIES:
                point = replace(corner, temp=temp, params=tuple(sorted({**dict(corner.params), "vcc": vcc}.items())))
                for state in STATES:
                    name = f"{corner.process}_{temp:g}C_{vcc:g}V_{state}"
                    found.append((point, target, state, cells, Path(folder) / name))
    return found


def misses(points, limit, floor):
    """points that found no operating point, hold a static V_CE over the limit or a conducting one under
    the floor, as text"""
    found = []
    for point in points:
        if not point.converged:
            found.append(f"{point.label}: no operating point ({point.error})")
            continue
        if point.figures["vce_max_v"] > limit:
            found.append(f"{point.label}: {point.vce_device} at {point.figures['vce_max_v']:.3f} V")
        if point.figures["vce_on_min_v"] < floor:
            found.append(f"{point.label}: {point.floor_device} on at {point.figures['vce_on_min_v']:.3f} V")
    return found


def worst(points):
    """the converged point with the greatest static V_CE; equal values go to the first label"""
    converged = [point for point in points if point.converged]
    if not converged:
        raise GridError("no point of the grid converged")
    return min(converged, key=lambda point: (-point.figures["vce_max_v"], point.label))


def write(points, limit, floor, digest, path=GRID):
    lines = ["# generated by python -m ufpadskew.sim.opgrid (make op-grid): the operating point of",
             "# schematics/ufp_doubler.spice fed by schematics/ufp_bias.spice at every point, self-heating on",
             "",
             f'digest = "{digest}"',
             f"code = {CODE}",
             f"limit_v = {limit:g}",
             f"floor_v = {floor:g}",
             ""]
    for point in points:
        lines += ["[[point]]",
                  f'process = "{point.process}"',
                  f"temp = {point.temp:g}",
                  f"vcc = {point.vcc:g}",
                  f'state = "{point.state}"',
                  f"converged = {'true' if point.converged else 'false'}"]
        if point.method:
            lines.append(f'method = "{point.method}"')
        if point.converged:
            lines += [f"{name} = {point.figures[name]:.6g}" for name in FIGURES]
            lines.append(f'vce_device = "{point.vce_device}"')
            lines.append(f'floor_device = "{point.floor_device}"')
        else:
            lines.append(f"error = {quoted(point.error)}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def _number(entry, name, where):
    value = entry.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GridError(f"{where}: {name} is not a number")
    return float(value)


def read(path=GRID, corners=None):
    """the committed grid and the digest of the netlists it ran on; every point must be there exactly once"""
    found = files.toml(path, "operating point grid", GridError, "; run make op-grid")
    digest = found.get("digest")
    if not isinstance(digest, str) or not digest:
        raise GridError(f"{path}: no digest of the netlists")
    entries = found.get("point")
    if not isinstance(entries, list) or not entries:
        raise GridError(f"{path}: no [[point]]")
    limit = _number(found, "limit_v", str(path))
    floor = _number(found, "floor_v", str(path))
    points = []
    for index, entry in enumerate(entries):
        where = f"{path}: point {index + 1}"
        if entry.get("process") not in ngspice.PROCESSES or entry.get("state") not in STATES:
            raise GridError(f"{where}: no known process or state")
        converged = entry.get("converged")
        if not isinstance(converged, bool):
            raise GridError(f"{where}: converged is not true or false")
        temp, vcc = _number(entry, "temp", where), _number(entry, "vcc", where)
        if converged:
            figures = {name: _number(entry, name, where) for name in FIGURES}
            device, floor_device = entry.get("vce_device"), entry.get("floor_device")
            if not all(isinstance(name, str) and name for name in (device, floor_device)):
                raise GridError(f"{where}: no device named")
            if entry.get("method") not in METHODS:
                raise GridError(f"{where}: method {entry.get('method')!r} is not one of {', '.join(METHODS)}")
            points.append(Point(entry["process"], temp, vcc, entry["state"], True, figures, device,
                                method=entry["method"], floor_device=floor_device))
        else:
            if not isinstance(entry.get("error"), str):
                raise GridError(f"{where}: a point that did not converge gives no error")
            points.append(Point(entry["process"], temp, vcc, entry["state"], False, {}, error=entry["error"]))
    held = [point.key for point in points]
    if len(set(held)) != len(held):
        raise GridError(f"{path}: a point is given twice")
    missing = [key for key in keys(corners or ngspice.corners()) if key not in held]
    if missing:
        process, temp, vcc, state = missing[0]
        raise GridError(f"{path}: {len(missing)} points missing, the first {process} {temp:g} C {vcc:g} V {state}")
    return points, limit, floor, digest


def point_at(points, process, temp, vcc, state):
    for point in points:
        if point.key == (process, float(temp), float(vcc), state):
            return point
    raise GridError(f"no point {process} {temp:g} C {vcc:g} V {state}")


def table(points):
    lines = [f"{'point':<22} {'VCC2 V':>7} {'IBIAS mA':>9} {'IAUX mA':>8} {'iovdd mA':>9} {'V_CE max':>9}  {'device':<10} "
             f"{'V_CE on':>8}  {'device':<10} method"]
    for point in points:
        if not point.converged:
            lines.append(f"{point.label:<22} no operating point: {point.error}")
            continue
        f = point.figures
        lines.append(f"{point.label:<22} {f['vcc2_v']:7.4f} {f['ibias_ma']:9.4f} {f['iaux_ma']:8.4f} "
                     f"{f['supply_ma']:9.3f} {f['vce_max_v']:9.4f}  {point.vce_device:<10} "
                     f"{f['vce_on_min_v']:8.4f}  {point.floor_device:<10} {point.method}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.sim.opgrid")
    parser.add_argument("--out", default=str(GRID))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    try:
        corners = ngspice.corners()
        limits = levels.limits()
        cells = slicebench.schematic_cells(Path(arguments.folder))
        work = jobs(corners, levels.read(), cells, arguments.folder)
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            points = floors(list(pool.map(run_point, work)))
    except (GridError, levels.LevelsError, ngspice.SpiceError, netlist.NetlistError, slicebench.BenchError,
            vce.VceError) as error:
        print(f"op-grid: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(points)))
    write(points, limits.vce_max, limits.floor_row, slicebench.digest(cells), arguments.out)
    found = misses(points, limits.vce_max, limits.floor_row)
    for miss in found:
        print(f"op-grid: miss: {miss}")
    print(f"op-grid: {len(points)} points, {sum(point.converged for point in points)} converged, {len(found)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
