import os
import sys
from pathlib import Path

from .bank import BankError


def run(name, figures):
    """post script body: figures(text of SIGNOFF_DIR/run.log) gives name -> printed value"""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        printed = figures((Path(folder) / "run.log").read_text())
    except (OSError, BankError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in printed.items():
        print(f"{figure} = {value}")
    return 0
