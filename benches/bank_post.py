import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew import bank, post  # noqa: E402


def figures(text):
    capacitances = bank.parse(text)
    return {
        "lsb_step_ff": f"{bank.lsb_step(capacitances):.4f}",
        "least_step_ff": f"{min(bank.steps(capacitances)):.4f}",
        "bank_monotonic": bank.monotonic(capacitances),
    }


if __name__ == "__main__":
    sys.exit(post.run("bank_post", figures))
