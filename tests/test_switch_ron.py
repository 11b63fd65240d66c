from pathlib import Path

import pytest

from ufpadskew.sim import ngspice
from ufpadskew.cells.capbank3 import Design

ROOT = Path(__file__).resolve().parent.parent


def probe(tmp_path, corner):
    """switch figures at a locked corner, named by its first word, gate at the corner's vcc"""
    locked = next(found for found in ngspice.corners() if found.name.startswith(f"{corner}_"))
    deck = ngspice.compose((ROOT / "benches/switch_ron.sp").read_text(), locked)
    figures = ngspice.printed(ngspice.run(deck, tmp_path))
    assert {"ron_width_ohm_um", "drain_ff_per_um"} <= set(figures)
    return figures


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
