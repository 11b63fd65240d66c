import shutil
import subprocess
from pathlib import Path

import pytest

from ufpadskew import build

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def extracted_bank():
    """path of Magic's netlist of the built bank, as the sign-off extracts it"""
    if shutil.which("signoff") is None:
        raise RuntimeError("signoff is not on PATH, so the bank cannot be extracted")
    build.build(["ufp_capbank3"], ROOT / "build")
    run = subprocess.run(["signoff", "extract", "signoff/pad.toml", "ufp_capbank3"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return ROOT / "build/extracted/ufp_capbank3.spice"
