import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_every_patch_is_listed_as_a_fault():
    config = tomllib.loads((ROOT / "signoff/pad.toml").read_text())
    listed = {ROOT / fault["patch"] for fault in config["fault"]}
    assert PATCHES and set(PATCHES) == listed


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_this_tree(patch):
    if shutil.which("patch") is None:
        raise RuntimeError("patch is not on PATH")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
