import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import files, kpex
from . import levels, ngspice, slicebench, vce, vcestep

STUDY = slicebench.ROOT / "benches" / "rails_study.toml"
FOLDER = slicebench.ROOT / "build" / "rails_study"
CELL = "ufp_doubler"
BIAS_CELL = "ufp_bias"
PATH = slicebench.Rails(0.5e-9, 100e-12)
UNDECOUPLED = slicebench.Rails(1e-9)
BOUND_INDUCTANCES = (0.25e-9, 0.5e-9)
BOUND_DECOUPLINGS = (100e-12, 200e-12, 500e-12, 1e-9)
WORKERS = 8
NUMBERS = ("inductance_nh", "decoupling_pf", "vce_coarse_v", "vce_fine_v", "added_v")
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
FACING = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def facing(text):
    """every MOS line with its drain and source in name order, its areas and perimeters following them,
    and its parameters in name order, so that the fingers of one device read alike"""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        continued = index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")
        if continued or len(words) < 6 or not words[0].upper().startswith("X") or words[5].lower() not in MOS:
            found.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        pairs = [word.partition("=") for word in words[6:]]
        if any(not sign for _, sign, _ in pairs):
            raise slicebench.BenchError(f"a MOS line with a word that is no parameter: {line}")
        if source < drain:
            drain, source = source, drain
            pairs = [(FACING.get(key.lower(), key), sign, value) for key, sign, value in pairs]
        params = sorted(f"{key.lower()}={value}" for key, _, value in pairs)
        found.append(" ".join([words[0], drain, gate, source, bulk, words[5], *params]))
    return "\n".join(found) + "\n"


def bias_netlist(folder):
    """Magic's netlist of the drawn ufp_bias, extracted by the sign-off into folder, with its parallel
    fingers written as one line each

    Magic's netlist gives wires no resistance, so the fingers of a device are exactly in parallel, and
    its 286 MOS lines as extracted make a run behind the supply path longer for the same figures.
    """
    extracted = slicebench.magic_netlist(BIAS_CELL, folder, pex=False)
    merged = Path(folder) / f"{BIAS_CELL}_merged.spice"
    merged.write_text(kpex.merge_parallel(facing(extracted.read_text())))
    return merged


def _number(found, key, path):
    value = found.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise slicebench.BenchError(f"{path}: {key} of the supply path study is not a number")
    return float(value)


def study(path=STUDY):
    """the stored study: digest, path, the worst code of each corner and the step difference"""
    found = files.toml(path, "supply path study", slicebench.BenchError, "; run make rails-study")
    for key in ("digest", "path", "worst"):
        if key not in found:
            raise slicebench.BenchError(f"{path}: the supply path study has no {key}")
    for key in NUMBERS:
        _number(found, key, path)
    slicebench.step_difference(found, path)
    worst = found["worst"]
    if not isinstance(worst, list) or not all(isinstance(item, dict) for item in worst):
        raise slicebench.BenchError(f"{path}: worst is not a table of corners")
    for item in worst:
        if not isinstance(item.get("corner"), str) or item.get("code") not in slicebench.CODES:
            raise slicebench.BenchError(f"{path}: a worst entry without a corner or with a code outside "
                                        f"{', '.join(map(str, slicebench.CODES))}")
    return found


def case(corner, cells, bias_cells, path=STUDY, rails=PATH):
    """the code and the step difference of the corner's run behind the supply path, refused when the study
    ran on other netlists or another supply path"""
    found = study(path)
    if found["digest"] != slicebench.digest(cells, bias_cells):
        raise slicebench.BenchError(f"the supply path study in {path} ran on another netlist; run make rails-study")
    if found["path"] != rails.text:
        raise slicebench.BenchError(f"the supply path study in {path} ran with {found['path']}, not {rails.text}; "
                                    f"run make rails-study")
    codes = [item["code"] for item in found["worst"] if item["corner"] == corner]
    if len(codes) != 1:
        raise slicebench.BenchError(f"{path}: {len(codes)} worst codes for corner {corner}, not one")
    return codes[0], float(found["added_v"])


def worst_codes(results):
    """the run with the greatest V_CE of each corner, in the corners' order"""
    if not results:
        raise slicebench.BenchError("no run to pick the worst codes from")
    corners = list(dict.fromkeys(corner for corner, _, _ in results))
    return [vcestep.pick([item for item in results if item[0] == corner]) for corner in corners]


def case_lines(run, rails, added, limit, shown=3):
    """the prbs_rails bench's report of its run: text lines, then one 'name = value' line a figure"""
    worst = vce.greatest(run.peaks)
    lines = [f"code {run.code} behind {rails.text}: greatest V_CE {worst.vce:.6f} V on {worst.device.name} "
             f"at {worst.time * 1e12:.1f} ps, rails {run.bounce_v:.4f} V peak to peak"]
    for peak in sorted(run.peaks, key=lambda item: -item.vce)[:shown]:
        lines.append(f"  {peak.device.name} peak {peak.vce:.4f} V at {peak.time * 1e12:.1f} ps, "
                     f"margin {limit - peak.vce - added:.4f} V to {limit:g} V with the study's {added:.4f} V")
    return lines + [f"rails_code = {run.code}",
                    f"vce_max_raw_v = {worst.vce:.6f}",
                    f"vce_step_added_v = {added:.6f}",
                    f"vce_max_v = {worst.vce + added:.6f}",
                    f"bounce_v = {run.bounce_v:.6f}",
                    *slicebench.run_lines(run)]


# the study

def _job(job):
    corner, code, rails, target, header, cells, bias_cells, folder, step = job
    run = slicebench.simulate(CELL, code, target, header, cells, folder, corner.temp, step=step, rails=rails,
                              bias_cells=bias_cells)
    return corner, code, rails, vce.greatest(run.peaks), run.bounce_v


def _name(rails):
    return f"{rails.inductance * 1e9:g}nH_{rails.decoupling * 1e12:g}pF"


def _row(corner, code, rails, peak, bounce):
    return (f'[[run]]\ncorner = "{corner.name}"\ncode = {code}\ninductance_nh = {rails.inductance * 1e9:g}\n'
            f"decoupling_pf = {rails.decoupling * 1e12:g}\nvce_v = {peak.vce:.6f}\n"
            f'device = "{peak.device.name}"\nbounce_v = {bounce:.6f}')


def write(out, text_digest, worst, coarse, fine, results):
    added = max(0.0, round(fine.vce, 6) - round(coarse[2].vce, 6))
    lines = ["# generated by python -m ufpadskew.sim.rails (make rails-study) on the slice's klayout-pex netlist",
             "# with Magic's netlist of ufp_bias; the prbs_rails bench refuses it when a netlist or the path differs",
             "", f'digest = "{text_digest}"', f'path = "{PATH.text}"',
             f"inductance_nh = {PATH.inductance * 1e9:g}", f"decoupling_pf = {PATH.decoupling * 1e12:g}",
             f'corner = "{coarse[0].name}"', f"code = {coarse[1]}",
             f"step_coarse_ps = {slicebench.STEP * 1e12:g}", f"step_fine_ps = {slicebench.FINE_STEP * 1e12:g}",
             f"vce_coarse_v = {coarse[2].vce:.6f}", f"vce_fine_v = {fine.vce:.6f}", f'device_fine = "{fine.device.name}"',
             f"added_v = {added:.6f}", "", "# the greatest V_CE of each corner behind the path"]
    for corner, code, peak in worst:
        lines.append(f'[[worst]]\ncorner = "{corner.name}"\ncode = {code}\nvce_v = {peak.vce:.6f}\n'
                     f'device = "{peak.device.name}"')
    lines += ["", "# every run: the path at every corner and code, other paths at the worst corner and code,",
              f"# and {UNDECOUPLED.text} at every corner and code"]
    lines += [_row(*found) for found in results]
    Path(out).write_text("\n".join(lines) + "\n")


def run_study(out, workers, folder=FOLDER):
    targets = levels.read()
    cells = vcestep.extracted()
    bias_cells = bias_netlist(folder / "bias")
    text_digest = slicebench.digest(cells, bias_cells)
    headers = {}
    for corner in ngspice.corners():
        if corner.name not in targets:
            raise levels.LevelsError(f"no levels for corner {corner.name}; run make levels")
        headers[corner.name] = slicebench.header_file(corner, folder / corner.name)

    def jobs(corners, codes, paths, step=slicebench.STEP, tag=""):
        return [(corner, code, rails, targets[corner.name], headers[corner.name], cells, bias_cells,
                 folder / corner.name / f"code{code}_{_name(rails)}{tag}", step)
                for corner in corners for code in codes for rails in paths]

    with ThreadPoolExecutor(workers) as pool:
        chosen = list(pool.map(_job, jobs(ngspice.corners(), slicebench.CODES, (PATH, UNDECOUPLED))))
        worst = worst_codes([(corner, code, peak) for corner, code, rails, peak, _ in chosen if rails == PATH])
        coarse = vcestep.pick(worst)
        bounds = [slicebench.Rails(inductance, decoupling) for inductance in BOUND_INDUCTANCES
                  for decoupling in BOUND_DECOUPLINGS]
        others = jobs([coarse[0]], [coarse[1]], [rails for rails in bounds if rails != PATH])
        fine_job = jobs([coarse[0]], [coarse[1]], [PATH], slicebench.FINE_STEP, "_fine")
        found = list(pool.map(_job, fine_job + others))
    fine = found[0][3]
    rows = chosen + found[1:]
    for corner, code, rails, peak, bounce in rows:
        print(f"{corner.name} code {code} behind {rails.text}: {peak.vce:.4f} V on {peak.device.name}, "
              f"rails {bounce:.4f} V")
    print(f"fine step at {coarse[0].name} code {coarse[1]}: {coarse[2].vce:.4f} V at 1 ps, {fine.vce:.4f} V at "
          f"0.25 ps")
    write(out, text_digest, worst, coarse, fine, rows)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ufpadskew.sim.rails")
    parser.add_argument("--out", default=str(STUDY))
    parser.add_argument("--jobs", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    return slicebench.command("rails-study", lambda: run_study(arguments.out, arguments.jobs))


if __name__ == "__main__":
    sys.exit(main())
