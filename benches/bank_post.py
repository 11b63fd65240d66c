import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import bank, post  # noqa: E402


def figures(text):
    found = bank.derived(text)
    return {name: value if name == "bank_monotonic" else f"{value:.4f}" for name, value in found.items()}


if __name__ == "__main__":
    sys.exit(post.run("bank_post", figures))
