import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ufpadskew import kit
from ufpadskew.cells.capbank3 import Design

ROOT = Path(__file__).resolve().parent.parent

# corner: model library section, temperature, gate voltage (the corner's vcc)
CORNERS = {
    "typ": ("mos_tt", 25, 3.3),
    "slow": ("mos_ss", 125, 3.0),
}


def probe(tmp_path, corner):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    section, temp, vgate = CORNERS[corner]
    models = kit.kit_root() / "libs.tech/ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    deck = (ROOT / "benches/switch_ron.sp").read_text().splitlines()
    deck[1:1] = [f".lib cornerMOShv.lib {section}", f".temp {temp}"]
    text = "\n".join(deck).replace(".param vgate=3.3", f".param vgate={vgate}")
    (tmp_path / "run.sp").write_text(text + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^(\w+)\s*=\s*([-0-9.eE+]+)\s*$", run.stdout, re.M))
    assert {"ron_width_ohm_um", "drain_ff_per_um"} <= set(found), run.stdout
    return {name: float(value) for name, value in found.items()}


def test_slow_corner_matches_design(tmp_path):
    figures = probe(tmp_path, "slow")
    assert figures["ron_width_ohm_um"] == pytest.approx(Design().ron_width_ohm_um, rel=0.01)


def test_typical_corner_matches_hand_check(tmp_path):
    figures = probe(tmp_path, "typ")
    assert figures["ron_width_ohm_um"] == pytest.approx(1386.0, rel=0.01)


def test_slow_corner_is_the_worse(tmp_path):
    slow = probe(tmp_path, "slow")["ron_width_ohm_um"]
    (tmp_path / "typ").mkdir()
    typ = probe(tmp_path / "typ", "typ")["ron_width_ohm_um"]
    assert slow > 1.3 * typ
