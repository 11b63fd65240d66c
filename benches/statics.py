import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import slicebench, statics  # noqa: E402


def main():
    target = slicebench.corner_target(os.environ)
    found = statics.simulate(target, float(os.environ["SIGNOFF_VCC"]), os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                             float(os.environ["SIGNOFF_TEMP"]))
    print("\n".join(statics.lines(found)))
    for miss in statics.misses(found.figures, statics.bounds()):
        print(f"past a row's bound: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(slicebench.command("statics", main))
