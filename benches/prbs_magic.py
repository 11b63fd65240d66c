import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import slicebench  # noqa: E402

CELL = "ufp_doubler"


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    # read at every corner, because the sign-off takes a run that never reads its netlist for a failed one
    kpex = os.environ["SIGNOFF_NETLIST"]
    slicebench.holds(kpex, CELL)

    # a corner that the row does not read gets no figure at all
    compared = slicebench.compared_corners()
    if corner not in compared:
        print(f"the extractions are compared at {', '.join(compared)} only, so nothing is measured at {corner}")
        return 0

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    target = slicebench.corner_target(os.environ)
    magic = slicebench.magic_netlist(CELL, folder / "magic")
    slicebench.distinct(kpex, magic, CELL)

    code = slicebench.SHIPPED_CODE
    runs = [slicebench.simulate(CELL, code, target, header, cells, folder / f"{form}_code{code}", temp)
            for form, cells in (("kpex", kpex), ("magic", magic))]
    print("\n".join(slicebench.comparison_lines(*runs)))
    return 0


if __name__ == "__main__":
    sys.exit(slicebench.command("prbs_magic", main))
