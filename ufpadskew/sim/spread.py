import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import levels, ngspice, opgrid, raw, slicebench

ROOT = slicebench.ROOT
STUDY = ROOT / "benches" / "spread_study.toml"
FOLDER = ROOT / "build" / "spread"
SAMPLES = 30
FIRST_SEED = 2100
STATE = "on"
# the kit's devices whose model cards draw a mismatch sample unless mm_ok is 0
MISMATCHED = ("npn13g2", "rsil", "rppd", "rhigh", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
              "cap_cmim")
# ammeters in the emitter legs of the two tails
METERS = {"XRE1": "VMT1", "XRE3": "VMT3"}
FIGURES = ("tail_ma", "i_c3_ma", "ibias_ma", "iaux_ma")
EVERY = "every device"
# the grid's points with the least room under the tails and under Q2, where each variant is held to the floor:
# (process, temperature, supply, devices)
ENDS = {"cold": ("tt", -40.0, 3.0, ("x1.xqt1", "x1.xqt3")), "hot": ("ff", 125.0, 3.6, ("x1.xq2",))}

# device groups, each a set of subckt/instance keys; a group of one subckt instance keeps every device inside it
GROUPS = {
    EVERY: None,
    "XQR1": ["ufp_doubler/xqr1"],
    "XQT1, ten devices": ["ufp_doubler/xqt1_*"],
    "XRR1": ["ufp_doubler/xrr1"],
    "XRE1": ["ufp_doubler/xre1"],
    "XDR1, XMH1, XRL1, XRK1": ["ufp_doubler/xdr1", "ufp_doubler/xmh1", "ufp_doubler/xrl1", "ufp_doubler/xrk1"],
    "XQR3": ["ufp_doubler/xqr3"],
    "XQT3": ["ufp_doubler/xqt3"],
    "XRR3": ["ufp_doubler/xrr3"],
    "XRE3": ["ufp_doubler/xre3"],
    "XDR3, XD3, XRK3, XMH3, XRL3": ["ufp_doubler/xdr3", "ufp_doubler/xd3", "ufp_doubler/xrk3", "ufp_doubler/xmh3",
                                    "ufp_doubler/xrl3"],
    "ufp_bias, every device": ["ufp_bias/*"],
    "ufp_bias XQ1_0 to XQ1_15": ["ufp_bias/xq1_*"],
    "ufp_bias XQN_0 to XQN_31": ["ufp_bias/xqn_*"],
    "ufp_bias XA1": ["ufp_bias/xa1"],
    "ufp_bias XRA, XRB, XR1": ["ufp_bias/xra", "ufp_bias/xrb", "ufp_bias/xr1"],
    "ufp_bias XMO": ["ufp_bias/xmo"],
    "ufp_bias XA2": ["ufp_bias/xa2"],
    "ufp_bias XMF": ["ufp_bias/xmf"],
    "ufp_bias XMA, XMB": ["ufp_bias/xma", "ufp_bias/xmb"],
    "ufp_bias XRON": ["ufp_bias/xron"],
}


class SpreadError(Exception):
    pass


def _model(words):
    return [word for word in words[1:] if "=" not in word][-1].lower()


def _kept(keys, subckt, instance):
    if keys is None:
        return True
    for key in keys:
        cell, _, name = key.partition("/")
        if cell == subckt and (name == instance or (name.endswith("*") and instance.startswith(name[:-1]))):
            return True
    return False


def _scopes(lines):
    """the subckt that holds each line, None for the lines outside one and for .subckt and .ends"""
    found = []
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower()
            found.append(None)
        elif head == ".ends":
            current = None
            found.append(None)
        else:
            found.append(current)
    return found


def quieted(text, keys):
    """the netlist with mm_ok=0 on every kit device but those of the kept keys (subckt/instance, where
    an instance may end in *); a kept instance of a subckt gets a copy of that subckt with its own
    devices left as they are"""
    lines = text.splitlines()
    scopes = _scopes(lines)
    subckts = {line.split()[1].lower(): line for line in lines if line.lower().split()[:1] == [".subckt"]}
    out = []
    copies = {}
    for line, scope in zip(lines, scopes):
        words = line.split()
        if scope is not None and len(words) > 2 and words[0][0] in "xX":
            model = _model(words)
            kept = _kept(keys, scope, words[0].lower())
            if model in MISMATCHED and not kept:
                line = f"{line} mm_ok=0"
            elif model in subckts and kept and keys is not None:
                copies[f"{model}_kept"] = model
                line = re.sub(rf"(?i)\s{re.escape(model)}(\s|$)", f" {model}_kept\\1", line, count=1)
        out.append(line)
    # a kept subckt instance's copy holds every device of its subckt with its mismatch
    for copy, model in copies.items():
        body = [line for line, scope in zip(lines, scopes) if scope == model]
        out += [re.sub(r"(?i)^(\.subckt\s+)\S+", rf"\g<1>{copy}", subckts[model]), *body, f".ends {copy}"]
    return "\n".join(out) + "\n"


def metered(text):
    """the slice with an ammeter in the emitter leg of each tail"""
    found = text
    for instance, meter in METERS.items():
        pattern = re.compile(rf"(?im)^({instance})\s+(\S+)\s")
        match = pattern.search(found)
        if match is None:
            raise SpreadError(f"the slice has no {instance} to meter")
        found = pattern.sub(lambda m: f"{meter} {m.group(2)} {m.group(2)}_meter 0\n{m.group(1)} {m.group(2)}_meter ",
                            found, count=1)
    return found


@dataclass(frozen=True)
class Job:
    corner: object
    target: dict
    slice_text: str
    bias_text: str
    keys: object
    seed: int
    folder: Path


def run(job):
    """the tails' currents, IBIAS and IAUX of one sample with only the group's devices drawn"""
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(quieted(metered(job.slice_text), job.keys))
    bias = folder / "bias.spice"
    bias.write_text(quieted(job.bias_text, job.keys))
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {job.corner.name} seed {job.seed}", *ngspice.header(job.corner, seed=job.seed)]) + "\n")
    text, _, _ = opgrid.deck(job.corner, job.target, STATE, header, cells)
    text = text.replace(f".include {slicebench.BIAS}", f".include {bias}")
    if f".include {bias}" not in text:
        raise SpreadError("the deck does not include ufp_bias's schematic where the study expects it")
    ngspice.run(text, folder)
    waves = raw.read(folder / "op.raw", "operating point")
    values = {"tail_ma": waves.vector("i(v.x1.vmt1)")[0], "i_c3_ma": waves.vector("i(v.x1.vmt3)")[0],
              "ibias_ma": waves.vector("i(vmib)")[0], "iaux_ma": waves.vector("i(vmia)")[0]}
    found = {name: 1e3 * float(value) for name, value in values.items()}
    if not all(math.isfinite(value) for value in found.values()):
        raise SpreadError(f"{folder}: a current is not a number")
    return found


def spread(samples):
    """mean and relative sigma in % of each figure over the samples"""
    if len(samples) < 2:
        raise SpreadError(f"{len(samples)} samples give no spread")
    found = {}
    for name in FIGURES:
        values = np.array([sample[name] for sample in samples])
        mean = float(values.mean())
        if not mean > 0:
            raise SpreadError(f"the mean of {name} is {mean:g}")
        found[name] = (mean, float(100 * values.std(ddof=1) / mean))
    return found


# schematic variants weighed as fixes, each an edit of the slice's schematic

def drawn(text):
    """every npn13G2 of m devices written as m instances, one a drawn device, as the slice's extracted
    netlist keeps them"""
    pattern = re.compile(r"(?im)^(X\S+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+npn13G2\s+Nx=\d+)\s+m=(\d+)\s*$")

    def apart(match):
        return "\n".join(f"{match.group(1)}_{index}{match.group(2)}" for index in range(int(match.group(3))))

    found, count = pattern.subn(apart, text)
    if not count:
        raise SpreadError("the slice has no npn13G2 of several devices to write apart")
    return found


def rppd_tails(text, length):
    """the four degeneration resistors as rppd units of 2 um by length, the counts kept"""
    found = text
    for instance in ("XRE1", "XRR1", "XRE3", "XRR3"):
        pattern = re.compile(rf"(?im)^({instance}\s+\S+\s+\S+\s+\S+\s+)rsil\s+w=2u\s+l=\S+")
        if pattern.search(found) is None:
            raise SpreadError(f"the slice has no rsil {instance} to change")
        found = pattern.sub(rf"\g<1>rppd w=2u l={length}u", found, count=1)
    return found


VARIANTS = {
    "as written, m=10 one sample": lambda text: text,
    "as drawn": drawn,
    "as drawn, rppd tails of 0.5 um": lambda text: rppd_tails(drawn(text), 0.5),
    "as drawn, rppd tails of 1 um": lambda text: rppd_tails(drawn(text), 1.0),
}


def at_ends(job):
    """the least V_CE of each named device, its drawn devices taken together, at the grid's cold and hot
    points in the on state, without mismatch"""
    corners, targets, text, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(text)
    least = {}
    for end, (process, temp, vcc, devices) in ENDS.items():
        corner = corners[process]
        point = replace(corner, temp=temp, params=tuple(sorted({**dict(corner.params), "vcc": vcc}.items())))
        found = opgrid.run_point((point, targets[corner.name], "on", cells, folder / end))
        if not found.converged:
            raise SpreadError(f"{folder / end}: no operating point at {found.label} ({found.error})")
        for device in devices:
            values = [vce for name, _, vce in found.static if name == device or name.startswith(f"{device}_")]
            if not values:
                raise SpreadError(f"{folder / end}: no device {device}")
            least[f"{end}_{device.split('.')[-1]}"] = min(values)
    return least


def jobs(corner, target, slice_text, bias_text, groups, samples, folder, tag):
    found = []
    for name, keys in groups.items():
        slug = re.sub(r"\W+", "_", name).strip("_").lower()
        for index in range(samples):
            found.append(Job(corner, target, slice_text, bias_text, keys, FIRST_SEED + index,
                             Path(folder) / tag / slug / str(index)))
    return found


def study(corner, target, samples, folder, workers):
    slice_text = (ROOT / "schematics" / "ufp_doubler.spice").read_text()
    bank = (ROOT / "schematics" / "ufp_capbank3.spice").read_text()
    bias_text = slicebench.BIAS.read_text()
    as_drawn = drawn(slice_text) + "\n" + bank
    work = jobs(corner, target, as_drawn, bias_text, GROUPS, samples, folder, "groups")
    variants = {name: edit(slice_text) + "\n" + bank for name, edit in VARIANTS.items()}
    # the slice as drawn with every device drawing its samples is the groups' first run
    runs = [name for name, text in variants.items() if text != as_drawn]
    for name in runs:
        slug = re.sub(r"\W+", "_", name).strip("_").lower()
        work += jobs(corner, target, variants[name], bias_text, {EVERY: None}, samples, folder, f"variant_{slug}")
    corners = {item.process: item for item in ngspice.corners()}
    targets = levels.read()
    ends = [(corners, targets, text, Path(folder) / "ends" / re.sub(r"\W+", "_", name).strip("_").lower())
            for name, text in variants.items()]
    with ThreadPoolExecutor(max(1, workers)) as pool:
        results = list(pool.map(run, work))
        cold = dict(zip(variants, pool.map(at_ends, ends)))
    groups = {}
    index = 0
    for name in GROUPS:
        groups[name] = spread(results[index:index + samples])
        index += samples
    weighed = {}
    for name in VARIANTS:
        if name not in runs:
            weighed[name] = groups[EVERY]
            continue
        weighed[name] = spread(results[index:index + samples])
        index += samples
    return groups, weighed, cold


def table(found, cold=None):
    lines = [f"{'group':<40} {'main tail':>17} {'I_C3':>16} {'IBIAS':>15} {'IAUX':>15}"
             + ("   V_CE of QT1 and QT3 (tt, -40 C, 3.0 V), of Q2 (ff, 125 C, 3.6 V)" if cold else "")]
    for name, figures in found.items():
        cells = [f"{figures[key][0]:8.3f} mA {figures[key][1]:5.2f}%" for key in FIGURES]
        extra = "   " + ", ".join(f"{value:.3f} V" for value in cold[name].values()) if cold else ""
        lines.append(f"{name:<40} {' '.join(cells)}{extra}")
    return lines


def write(groups, weighed, cold, corner, samples, path=STUDY):
    lines = ["# generated by python -m ufpadskew.sim.spread (make spread-study): the spread of the tails' currents,",
             "# IBIAS and IAUX over mismatch, with each group's devices alone drawing their samples, on the schematics",
             "",
             f'corner = "{corner.name}"',
             f"samples = {samples}",
             f"first_seed = {FIRST_SEED}",
             f'state = "{STATE}"',
             *(f'{end} = {{process = "{process}", temp = {temp:g}, vcc = {vcc:g}}}'
               for end, (process, temp, vcc, _) in ENDS.items()),
             ""]
    for kind, found in (("group", groups), ("variant", weighed)):
        for name, figures in found.items():
            lines += [f"[[{kind}]]", f'name = "{name}"']
            for key in FIGURES:
                lines += [f"{key} = {figures[key][0]:.5g}", f"{key.removesuffix('_ma')}_sigma_pct = {figures[key][1]:.4g}"]
            if kind == "variant":
                lines += [f"{key}_vce_v = {value:.4g}" for key, value in cold[name].items()]
            lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.sim.spread")
    parser.add_argument("--out", default=str(STUDY))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    try:
        corner = next(corner for corner in ngspice.corners() if corner.process == "tt")
        target = levels.read().get(corner.name)
        if target is None:
            raise SpreadError(f"no levels for corner {corner.name}; run make levels")
        groups, weighed, cold = study(corner, target, arguments.samples, arguments.folder, arguments.jobs)
    except (SpreadError, levels.LevelsError, ngspice.SpiceError, raw.RawError, slicebench.BenchError, OSError,
            StopIteration, opgrid.GridError) as error:
        print(f"spread-study: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(groups)))
    print()
    print("\n".join(table(weighed, cold)))
    write(groups, weighed, cold, corner, arguments.samples, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
