import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import bank, post  # noqa: E402


def figures(text):
    return {"mirror_diff_pct": f"{bank.mirror_difference(bank.parse_pairs(text)):.4f}"}


if __name__ == "__main__":
    sys.exit(post.run("ring_post", figures))
