from dataclasses import dataclass

import numpy as np

HBT_MODELS = ("npn13g2",)
GROUND = ("0", "gnd")
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333e-5
ON_THERMAL_VOLTAGES = 3.0


class VceError(Exception):
    pass


@dataclass(frozen=True)
class Hbt:
    name: str
    collector: str
    base: str
    emitter: str
    thermal: str


@dataclass(frozen=True)
class Peak:
    device: Hbt
    vce: float
    time: float


def _net(net, prefix, mapping):
    key = net.lower()
    if key in mapping:
        return mapping[key]
    if key in GROUND:
        return "0"
    return f"{prefix}.{key}"


def hbts(cells, top, instance="x1", ports=()):
    """every npn13G2 under instance of subckt top, with the vector names of its nodes

    ports gives the bench's nets in the order of top's ports
    """
    subckt = cells.get(top.lower())
    if subckt is None:
        raise VceError(f"no subckt {top} in the netlist")
    if len(ports) != len(subckt.ports):
        raise VceError(f"{top} has {len(subckt.ports)} ports, the bench joins {len(ports)}")
    mapping = {port.lower(): "0" if net.lower() in GROUND else net.lower() for port, net in zip(subckt.ports, ports)}
    found = []
    _walk(cells, subckt, instance.lower(), mapping, found, depth=0)
    if not found:
        raise VceError(f"{top} holds no npn13G2")
    return sorted(found, key=lambda device: device.name)


def _walk(cells, subckt, prefix, mapping, found, depth):
    if depth > 8:
        raise VceError(f"subckt {subckt.name} nests too deep")
    for instance in subckt.instances:
        model = instance.model.lower()
        path = f"{prefix}.{instance.name.lower()}"
        if model in HBT_MODELS:
            if len(instance.nets) < 3:
                raise VceError(f"{path} has too few nets for an npn13G2")
            collector, base, emitter = (_net(net, prefix, mapping) for net in instance.nets[:3])
            found.append(Hbt(path, collector, base, emitter, f"{path}.t"))
        elif model in cells:
            inner = cells[model]
            if len(inner.ports) != len(instance.nets):
                raise VceError(f"{path} joins {len(instance.nets)} nets to {inner.name}'s {len(inner.ports)} ports")
            inner_mapping = {port.lower(): _net(net, prefix, mapping) for port, net in zip(inner.ports, instance.nets)}
            _walk(cells, inner, path, inner_mapping, found, depth + 1)


def vectors(devices):
    """the node vectors a run must save for the report"""
    names = set()
    for device in devices:
        names.update((device.collector, device.base, device.emitter, device.thermal))
    names.discard("0")
    return sorted(names)


def voltage(waves, name):
    """a node's voltage over the run, ground as zeros"""
    if name == "0":
        return np.zeros(waves.data.shape[0])
    return waves.vector(name)


def conducts(base_emitter, greatest, temp):
    """a device conducts where its V_BE lies within ON_THERMAL_VOLTAGES of its greatest V_BE"""
    return base_emitter >= greatest - ON_THERMAL_VOLTAGES * BOLTZMANN_OVER_Q * (temp + KELVIN)


def _finite(array, what):
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise VceError(f"{what} holds no usable values")
    return array


def vce(waves, device):
    return _finite(voltage(waves, device.collector) - voltage(waves, device.emitter), f"V_CE of {device.name}")


def peaks(waves, devices):
    """each device's greatest V_CE over the whole run with its instant"""
    time = _finite(waves.vector("time"), "time")
    found = []
    for device in devices:
        values = vce(waves, device)
        index = int(np.argmax(values))
        found.append(Peak(device, float(values[index]), float(time[index])))
    if not found:
        raise VceError("no device to report")
    return found


def greatest(found):
    """the greatest of the peaks; equal values go to the first name"""
    if not found:
        raise VceError("no peak to compare")
    return min(found, key=lambda peak: (-peak.vce, peak.device.name))


def device(devices, collector, emitter):
    """the device between two nets (the first by name where parallel devices share them)"""
    found = [item for item in devices if item.collector == collector and item.emitter == emitter]
    if not found:
        raise VceError(f"no npn13G2 from {collector} to {emitter}")
    return sorted(found, key=lambda item: item.name)[0]


@dataclass(frozen=True)
class Stack:
    upper: Hbt
    lower: Hbt
    middle: str
    emitter: str


def joined(cells, top, ports, name):
    """the bench's net on the port of subckt top that the schematic calls name"""
    subckt = cells.get(top.lower())
    if subckt is None:
        raise VceError(f"no subckt {top} in the netlist")
    names = [port.lower() for port in subckt.ports]
    if name.lower() not in names:
        raise VceError(f"{top} has no port {name}")
    if len(ports) != len(names):
        raise VceError(f"{top} has {len(names)} ports, the bench joins {len(ports)}")
    net = ports[names.index(name.lower())].lower()
    return "0" if net in GROUND else net


def _common_emitter(units, role):
    emitters = sorted({unit.emitter for unit in units})
    if len(emitters) != 1:
        raise VceError(f"the units of {role} ({', '.join(unit.name for unit in units)}) have their emitters "
                       f"on {', '.join(emitters)}, not on one node")
    return emitters[0]


def stack(devices, out):
    """Q2, Q1 and the nodes M and E1 of a slice, found from the nets alone

    Q2's collector is OUT, M is Q2's emitter and Q1's collector, and E1 is Q1's emitter. Parallel
    units of one device share these nets, and the first by name stands for them.
    """
    uppers = sorted((item for item in devices if item.collector == out), key=lambda item: item.name)
    if not uppers:
        raise VceError(f"no npn13G2 has its collector on OUT ({out})")
    middle = _common_emitter(uppers, "Q2")
    lowers = sorted((item for item in devices if item.collector == middle), key=lambda item: item.name)
    if not lowers:
        raise VceError(f"no npn13G2 has its collector on M ({middle}), the emitter of {uppers[0].name}")
    return Stack(uppers[0], lowers[0], middle, _common_emitter(lowers, "Q1"))


def _sampled(waves, name, times):
    return np.interp(times, _finite(waves.vector("time"), "time"), voltage(waves, name))


def figures(waves, devices, settled, out, lower, upper, temp):
    """figures of the prbs rows from a run

    settled holds (instant, bit) where the input has held for three bits; a 1 bit holds OUT high
    """
    if not settled:
        raise VceError("no settled instant")
    times = np.array([instant for instant, _ in settled])
    high = np.array([bit == 1 for _, bit in settled])
    if high.all() or not high.any():
        raise VceError("the settled instants do not cover both states")
    end = waves.vector("time")[-1]
    if times.max() > end:
        raise VceError(f"a settled instant at {times.max() * 1e12:.1f} ps lies past the run's end")

    output = _sampled(waves, out, times)
    swing = float(output[high].mean() - output[~high].mean())
    if swing <= 0:
        raise VceError(f"OUT does not follow the input (swing {swing:.3f} V)")

    shares = {}
    for key, chosen in (("lower", lower), ("upper", upper)):
        values = _sampled(waves, chosen.collector, times) - _sampled(waves, chosen.emitter, times)
        shares[key] = float((values[high].mean() - values[~high].mean()) / swing * 100)

    least = None
    for item in devices:
        base_emitter = _sampled(waves, item.base, times) - _sampled(waves, item.emitter, times)
        collector_emitter = _sampled(waves, item.collector, times) - _sampled(waves, item.emitter, times)
        conducting = conducts(base_emitter, base_emitter.max(), temp)
        candidate = float(collector_emitter[conducting].min())
        if least is None or candidate < least[1]:
            least = (item, candidate)

    rise = max((float(_finite(voltage(waves, item.thermal), f"thermal node of {item.name}").max()), item.name)
               for item in devices)
    return {"swing_v": swing, "share_lower_pct": shares["lower"], "share_upper_pct": shares["upper"],
            "vce_on_min_v": least[1], "vce_on_min_device": least[0].name,
            "thermal_rise_k": rise[0], "thermal_rise_device": rise[1]}


def settled_levels(waves, name, settled):
    """mean of a vector at the settled instants of each state: (low state, high state)"""
    times = np.array([instant for instant, _ in settled])
    high = np.array([bit == 1 for _, bit in settled])
    values = _sampled(waves, name, times)
    return float(values[~high].mean()), float(values[high].mean())


def least_after(waves, name, start):
    time = waves.vector("time")
    values = voltage(waves, name)[time >= start]
    if values.size == 0:
        raise VceError(f"no point of {name} after {start * 1e12:.1f} ps")
    return float(values.min())
