import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import levels, rails, slicebench  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    target = slicebench.corner_target(os.environ)
    limit = levels.limits().vce_max

    # ufp_bias as drawn, which behind the path gives a higher V_CE than its schematic
    bias_cells = rails.bias_netlist(folder / "bias")
    code, added = rails.case(corner, cells, bias_cells)

    run = slicebench.simulate(rails.CELL, code, target, os.environ["SIGNOFF_HEADER"], cells, folder / f"code{code}",
                              float(os.environ["SIGNOFF_TEMP"]), rails=rails.PATH, bias_cells=bias_cells)
    print("\n".join(rails.case_lines(run, rails.PATH, added, limit)))
    return 0


if __name__ == "__main__":
    sys.exit(slicebench.command("prbs_rails", main))
