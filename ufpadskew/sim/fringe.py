# The sign-off simulates Magic's netlist with pre_layout=0 on every MOS,
# which drops the sg13_hv nmos model's outer fringe, and Magic extracts no
# gate-to-diffusion capacitance in its place. The bank bench is run here on
# the same netlist with pre_layout=1 and held to the same rows.
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import files
from . import bank, ngspice
from .bank import BankError
from ..kit import KitError
from .ngspice import SpiceError

ROOT = Path(__file__).resolve().parents[2]
CELL = "ufp_capbank3"
BENCH = ROOT / "benches" / "bank.sp"
CONFIG = ROOT / "signoff" / "pad.toml"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
OUT = ROOT / "build" / "fringe"
MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)", re.I)
FLAG = re.compile(r"^pre_layout=(\S*)$", re.I)


class FringeError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None

    def margin(self, value):
        """distance inside the row's bounds; negative when the value misses"""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


def keep_fringe(text):
    """the netlist with pre_layout=0 turned to 1 on every MOS"""
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("+"):
            raise FringeError(f"line {number} continues an element, and continued lines are not read")

    lines = []
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in "Xx" and MOS.fullmatch(fields[5]):
            flags = [field for field in fields[6:] if FLAG.match(field)]
            if flags != ["pre_layout=0"]:
                raise FringeError(f"line {number} is a MOS without exactly one pre_layout=0: {line.strip()!r}")
            line = re.sub(r"\bpre_layout=0\b", "pre_layout=1", line)
            count += 1
        elif any(MOS.fullmatch(field) for field in fields):
            raise FringeError(f"line {number} names a MOS model in a form that is not read: {line.strip()!r}")
        lines.append(line)
    if count == 0:
        raise FringeError("the netlist holds no MOS")
    return "\n".join(lines) + "\n"


def rows(config=CONFIG, bench="bank"):
    """the [[spec]] rows of a configuration whose figure its bench prints"""
    config = Path(config)
    table = files.toml(config, "configuration", FringeError)
    found = []
    for spec in table.get("spec", []):
        figure = spec.get("figure", "")
        if not figure.startswith(f"{bench}."):
            continue
        bounds = [spec.get(key) for key in ("min", "max")]
        if all(bound is None for bound in bounds) or any(
                bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float)))
                for bound in bounds):
            raise FringeError(f"{config}: row {spec.get('name')} has no usable min or max")
        found.append(Row(spec["name"], figure.split(".", 1)[1], *bounds))
    if not found:
        raise FringeError(f"{config}: no row reads a figure of the {bench} bench")
    return found


def judge(figures, rows):
    """each row's worst corner: (row, corner, value, met)"""
    verdicts = []
    for row in rows:
        worst = None
        for corner, printed in figures.items():
            if row.figure not in printed:
                raise FringeError(f"row {row.name}: the bench printed no {row.figure} at {corner}")
            value = printed[row.figure]
            if worst is None or row.margin(value) < row.margin(worst[1]):
                worst = (corner, value)
        if worst is None:
            raise FringeError(f"row {row.name}: no corner was run")
        verdicts.append((row, *worst, row.margin(worst[1]) >= 0))
    return verdicts


def bench(netlist, corner, folder):
    """figures of the bank bench at one corner, on the given netlist"""
    deck = ngspice.compose(BENCH.read_text(), corner, [Path(netlist).resolve()])
    log = ngspice.run(deck, folder)
    try:
        return {**ngspice.printed(log), **bank.derived(log)}
    except BankError as error:
        raise FringeError(f"{folder}: {error}") from None


def report(figures, verdicts):
    codes = " ".join(f"{f'code {code}':>8}" for code in bank.CODES)
    lines = ["capacitance at node B in fF, pre_layout=1 on every MOS",
             f"{'corner':<24}{codes}  lsb step  least step  tau (ps)"]
    for corner, printed in figures.items():
        values = " ".join(f"{printed[f'c_code{code}_ff']:8.1f}" for code in bank.CODES)
        lines.append(f"{corner:<24}{values}  {printed['lsb_step_ff']:8.1f}  {printed['least_step_ff']:10.1f}"
                     f"  {printed['bank_tau_ps']:8.3f}")
    lines.append("")
    for row, corner, value, met in verdicts:
        bounds = " and ".join(text for text in (
            f"at least {row.low:g}" if row.low is not None else "",
            f"at most {row.high:g}" if row.high is not None else "") if text)
        lines.append(f"{'met' if met else 'MISSED':<7}{row.name}: worst {value:g} at {corner} ({bounds})")
    return "\n".join(lines) + "\n"


def table(figures):
    rows = ["corner,figure,value"]
    for corner, printed in figures.items():
        rows.extend(f"{corner},{name},{value:.6g}" for name, value in printed.items())
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ufpadskew.sim.fringe")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED,
                        help="Magic's netlist of the bank, as signoff extract writes it")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--config", type=Path, default=CONFIG, help="the configuration whose bank rows are held")
    args = parser.parse_args(argv)

    try:
        try:
            text = args.netlist.read_text()
        except OSError as error:
            raise FringeError(f"{args.netlist}: cannot read the netlist ({error.strerror}); "
                              "run signoff extract signoff/pad.toml ufp_capbank3 first") from None
        args.out.mkdir(parents=True, exist_ok=True)
        netlist = args.out / f"{CELL}.spice"
        netlist.write_text(f"* {CELL}: {args.netlist} with pre_layout=1 on every MOS, "
                           f"written by ufpadskew.sim.fringe\n" + keep_fringe(text))
        limits = rows(args.config)
        figures = {corner.name: bench(netlist, corner, args.out / "bank" / corner.name)
                   for corner in ngspice.corners()}
        verdicts = judge(figures, limits)
    except (FringeError, SpiceError, KitError) as error:
        print(f"fringe: {error}", file=sys.stderr)
        return 1

    text = report(figures, verdicts)
    (args.out / "report.txt").write_text(text)
    (args.out / "figures.csv").write_text(table(figures))
    print(text, end="")
    missed = [row.name for row, _, _, met in verdicts if not met]
    if missed:
        print(f"fringe: missed {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
