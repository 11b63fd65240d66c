import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import biasbench, slicebench  # noqa: E402


def main():
    target = biasbench.target_of(slicebench.corner_target(os.environ))
    # a mismatch sample needs the settled currents only, so it ends before the pattern
    pattern = not os.environ.get("SIGNOFF_SEED")
    figures = biasbench.simulate(target, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VCC"]),
                                 float(os.environ["SIGNOFF_VDD"]), pattern=pattern)
    print("\n".join(biasbench.lines(figures, pattern)))
    return 0


if __name__ == "__main__":
    sys.exit(slicebench.command("bias", main))
