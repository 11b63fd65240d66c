import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.bank import BankError, mirror_difference, parse_pairs  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ring_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        pairs = parse_pairs((Path(folder) / "run.log").read_text())
        difference = mirror_difference(pairs)
    except (OSError, BankError) as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    print(f"mirror_diff_pct = {difference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
