import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import seam, slicebench  # noqa: E402


def main():
    target = slicebench.corner_target(os.environ)
    found = seam.measure(target, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         Path(os.environ["SIGNOFF_DIR"]))
    print("\n".join(seam.lines(found)))
    return 0


if __name__ == "__main__":
    sys.exit(slicebench.command("seam", main))
