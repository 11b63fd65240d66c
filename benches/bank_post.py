import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.bank import BankError, lsb_step, monotonic, parse, steps  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bank_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        capacitances = parse((Path(folder) / "run.log").read_text())
    except (OSError, BankError) as error:
        print(f"bank_post: {error}", file=sys.stderr)
        return 1
    print(f"lsb_step_ff = {lsb_step(capacitances):.4f}")
    print(f"least_step_ff = {min(steps(capacitances)):.4f}")
    print(f"bank_monotonic = {monotonic(capacitances)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
