import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import levels, slicebench  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = os.environ["SIGNOFF_NETLIST"]
    target = slicebench.corner_target(os.environ)
    limit = levels.limits().vce_max
    added = slicebench.step_margin(cells)
    supply = slicebench.predicted_supply(target, os.environ["SIGNOFF_HEADER"], folder / "supply")

    for code in slicebench.CODES:
        run = slicebench.simulate("ufp_doubler", code, target, os.environ["SIGNOFF_HEADER"], cells,
                                  folder / f"code{code}", float(os.environ["SIGNOFF_TEMP"]))
        # every device's peak where the crossing dips show most
        every = os.environ.get("SIGNOFF_PROCESS") == "ff" and code in (0, 7)
        print("\n".join(slicebench.prbs_lines(run, added, limit, supply, every)))
    return 0


if __name__ == "__main__":
    sys.exit(slicebench.command("prbs", main))
