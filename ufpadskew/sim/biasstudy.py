import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import levels, netlist, ngspice, raw, slicebench, vce

ROOT = Path(__file__).resolve().parents[2]
BIAS = ROOT / "schematics" / "ufp_bias.spice"
OUT = ROOT / "benches" / "bias_study.toml"
FOLDER = ROOT / "build" / "bias_study"
WORKERS = 4

# each loop is cut at its amplifier's output
LOOPS = {"core": ("XA1 Y X G1 ", "G1"), "ibias": ("XA2 BG RREF G2 ", "G2"),
         "iaux": ("XA3 X W G3 ", "G3"), "vcc2": ("XA4 VCC2 REF G4 ", "G4")}
PADS = {"core": (2e-12,), "ibias": (2e-12, 20e-12), "iaux": (2e-12,), "vcc2": (2e-12,)}
RAMPS = (1e-6, 3e-6, 10e-6)
# the cold start of the slice's schematic stalls ngspice at the slow corner, so ramps run at typ and fast
RAMP_PROCESSES = ("tt", "ff")
LEAD = 0.1e-6
SETTLE = 6e-6
PORTS = ("a", "a_n", "out", "b2", "b1", "b0", "vcc2", "ibias", "iaux", "iovdd", "0", "vdd", "0")


class StudyError(Exception):
    pass


def cut(text, loop):
    """the bias cell with a probe voltage and current source at the loop's amplifier output"""
    head, net = LOOPS[loop]
    start = text.find(head)
    if start < 0:
        raise StudyError(f"the bias cell has no {head.strip()}")
    end = text.index("\n", start)
    line = text[start:end].replace(f" {net} ", f" {net}_P ", 1)
    return text[:start] + line + f"\nVPRB {net}_P {net} dc 0 ac 0\nIPRB 0 {net} dc 0 ac 0" + text[end:]


def loop_deck(corner, target, loop, pad, folder):
    """loop gain by double injection (voltage and current ratios) with ideal loads at the slice's levels"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cut(BIAS.read_text(), loop))
    net = LOOPS[loop][1].lower()
    vcc = dict(corner.params)["vcc"]
    lines = [
        f"* ufp_bias {loop} loop gain, {pad * 1e12:g} pF at RREF",
        f".include {folder / 'cell.spice'}",
        f"vio iovdd 0 dc {vcc:g}", f"rref rref 0 {slicebench.RREF:g}", f"cref rref 0 {pad:g}",
        "x1 vcc2 ibias iaux rref iovdd 0 iovdd 0 ufp_bias",
        f"vib ibias 0 dc {target['on']['IBIAS']:.6g}", f"via iaux 0 dc {target['on']['IAUX']:.6g}",
        "xrh vcc2 b 0 rppd w=30u l=13.59u", "xrhn vcc2 bn 0 rppd w=30u l=13.59u",
        "cb b 0 0.5p", f"ic3 b 0 dc {target['i_c3_a']:.6g}",
        ".control", "set num_threads=1", "op",
        "alter @v.x1.vprb[acmag]=1", "ac dec 40 100 10g",
        f"let vx = v(x1.{net}_p)", f"let vy = v(x1.{net})",
        "alter @v.x1.vprb[acmag]=0", "alter @i.x1.iprb[acmag]=1", "ac dec 40 100 10g",
        "let ip = i(v.x1.vprb)", "let tv = -ac1.vx/ac1.vy", "let ti = -ip/(ip+1)",
        "let lg = (tv*ti-1)/(tv+ti+2)", "let mag = db(lg)", "let ph = 180/pi*cph(lg)",
        "meas ac dc_gain_db find mag at=100", "meas ac f_unity when mag=0 fall=1",
        "meas ac phase_at_unity find ph when mag=0 fall=1",
        "let pm = phase_at_unity + 180", "echo \"phase_margin_deg = $&pm\"",
        ".endc", ".end",
    ]
    return ngspice.compose("\n".join(lines) + "\n", corner)


MEASURED = re.compile(r"^\s*(dc_gain_db|f_unity|phase_margin_deg)\s*=\s*([-+\d.eE]+)", re.M)


def loop_figures(log):
    found = {name: float(value) for name, value in MEASURED.findall(log)}
    missing = {"dc_gain_db", "f_unity", "phase_margin_deg"} - set(found)
    if missing:
        raise StudyError(f"the loop-gain run printed no {', '.join(sorted(missing))}")
    return found


def ramp_deck(corner, target, ramp, header, folder):
    """cold start of ufp_bias driving the slice's schematic, A held high, bank code 7"""
    vcc = dict(corner.params)["vcc"]
    stop = LEAD + ramp + SETTLE
    cells = slicebench.schematic_cells(folder)
    devices = vce.hbts(netlist.read(cells), "ufp_doubler", "x2", PORTS)
    saved = sorted({net for device in devices for net in (device.collector, device.emitter)} - {"0"})
    lines = [
        f"* ufp_bias cold start over {ramp * 1e6:g} us with the slice",
        f".include {header}", f".include {cells}", f".include {BIAS}",
        f"vio iovdd 0 pwl(0 0 {LEAD:g} 0 {LEAD + ramp:g} {vcc:g})", f"vdd vdd 0 dc {corner.vdd:g}",
        f"rref rref 0 {slicebench.RREF:g}", "vmib ibias_s ibias dc 0", "vmia iaux_s iaux dc 0",
        "x1 vcc2 ibias_s iaux_s rref iovdd 0 vdd 0 ufp_bias",
        # the predriver's levels follow iovdd up
        "ba a 0 v = max(v(iovdd), 0)", "ban a_n 0 v = max(v(iovdd) - 0.4, 0)",
        *(f"b{name} {name} 0 v = v(iovdd)" for name in ("b2", "b1", "b0")),
        f"rload out iovdd {slicebench.LOAD:g}", f"cpad out 0 {slicebench.PAD:g}",
        f"cdiodes out 0 {slicebench.DIODES:g}",
        "x2 a a_n out b2 b1 b0 vcc2 ibias iaux iovdd 0 vdd 0 ufp_doubler",
        ".control", "set num_threads=1", "set filetype=binary",
        f"save v(iovdd) v(vcc2) i(vmib) i(vmia) {' '.join(saved)}",
        f"tran 2n {stop:g} 0 2n", "write ramp.raw", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", devices


def ramp_figures(waves, devices, target, vcc, ramp):
    time = waves.vector("time")
    vcc2 = waves.vector("vcc2")
    ibias = waves.vector("i(vmib)")
    iaux = waves.vector("i(vmia)")
    share = target["iaux_a"] / target["ibias_a"]
    up = time >= LEAD + ramp
    if not np.any(up) or not np.all(np.isfinite(vcc2)):
        raise StudyError("the cold start holds no usable run after the ramp")
    worst = vce.greatest(vce.peaks(waves, devices))
    flowing = ibias > 0.05 * target["ibias_a"]
    ratio = np.max(iaux[flowing] / ibias[flowing]) / share if np.any(flowing) else float("nan")
    return {
        "slice_vce_max_v": worst.vce, "slice_vce_device": worst.device.name,
        "slice_vce_at_us": worst.time * 1e6,
        "vcc2_error_after_ramp_mv": 1e3 * float(np.max(np.abs(vcc2[up] - target["vcc2_v"]))),
        "iaux_over_share_max": float(ratio),
    }


def _loop(job):
    corner, target, loop, pad = job
    folder = FOLDER / f"{loop}_{corner.name}_{pad * 1e12:g}p"
    return job, loop_figures(ngspice.run(loop_deck(corner, target, loop, pad, folder), folder))


def _ramp(job):
    corner, target, ramp = job
    folder = FOLDER / f"ramp_{corner.name}_{ramp * 1e6:g}us"
    header = slicebench.header_file(corner, folder)
    text, devices = ramp_deck(corner, target, ramp, header, folder)
    ngspice.run(text, folder)
    waves = raw.read(folder / "ramp.raw")
    return job, ramp_figures(waves, devices, target, dict(corner.params)["vcc"], ramp)


def write(path, loops, ramps):
    lines = ["# generated by python -m ufpadskew.sim.biasstudy (make bias-study) on schematics/ufp_bias.spice;",
             "# loop gains with ideal loads at the slice's levels, cold starts with the slice's schematic", ""]
    for (corner, _, loop, pad), found in loops:
        lines += ["[[loop]]", f'loop = "{loop}"', f'corner = "{corner.name}"', f"rref_pad_pf = {pad * 1e12:g}",
                  f"phase_margin_deg = {found['phase_margin_deg']:.1f}",
                  f"unity_mhz = {found['f_unity'] / 1e6:.2f}", f"dc_gain_db = {found['dc_gain_db']:.1f}", ""]
    for (corner, _, ramp), found in ramps:
        lines += ["[[ramp]]", f'corner = "{corner.name}"', f"ramp_us = {ramp * 1e6:g}",
                  f"slice_vce_max_v = {found['slice_vce_max_v']:.4f}",
                  f'slice_vce_device = "{found["slice_vce_device"]}"',
                  f"vcc2_error_after_ramp_mv = {found['vcc2_error_after_ramp_mv']:.1f}",
                  f"iaux_over_share_max = {found['iaux_over_share_max']:.3f}", ""]
    Path(path).write_text("\n".join(lines))


def study(out):
    targets = levels.read()
    corners = ngspice.corners()
    loop_jobs = [(corner, targets[corner.name], loop, pad) for loop in LOOPS for pad in PADS[loop]
                 for corner in corners]
    ramp_jobs = [(corner, targets[corner.name], ramp) for ramp in RAMPS for corner in corners
                 if corner.process in RAMP_PROCESSES]
    with ThreadPoolExecutor(WORKERS) as pool:
        loops = list(pool.map(_loop, loop_jobs))
        ramps = list(pool.map(_ramp, ramp_jobs))
    for (corner, _, loop, pad), found in loops:
        print(f"{loop} {corner.name} {pad * 1e12:g} pF: phase margin {found['phase_margin_deg']:.1f} deg "
              f"at {found['f_unity'] / 1e6:.2f} MHz")
    for (corner, _, ramp), found in ramps:
        print(f"ramp {ramp * 1e6:g} us {corner.name}: slice V_CE {found['slice_vce_max_v']:.3f} V on "
              f"{found['slice_vce_device']}, VCC2 {found['vcc2_error_after_ramp_mv']:.1f} mV after the ramp, "
              f"IAUX/IBIAS {found['iaux_over_share_max']:.2f} x its share")
    write(out, loops, ramps)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.sim.biasstudy")
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)
    try:
        return study(arguments.out)
    except (StudyError, levels.LevelsError, ngspice.SpiceError, raw.RawError, vce.VceError,
            netlist.NetlistError, slicebench.BenchError) as error:
        print(f"bias-study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
