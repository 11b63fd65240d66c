from pathlib import Path

import pytest

from ufpadskew.sim import netlist, seam

ROOT = Path(__file__).resolve().parent.parent


def found(a_on, a_off, b_on, b_off):
    out = {("a", "on"): a_on, ("a", "off"): a_off, ("b", "on"): b_on, ("b", "off"): b_off}
    return seam.Seam(out, {"a": a_off - a_on, "b": b_off - b_on})


def test_nets_follow_the_array_schematic():
    cell = netlist.read(ROOT / "schematics/ufp_doubler_ring2.spice")["ufp_doubler_ring2"]
    bench = seam.nets("on")
    assert len(bench) == len(cell.ports)
    for port, net in zip(cell.ports, bench):
        if port in ("iovss", "vss"):
            assert net == "0"
        elif port in ("iovdd", "vdd"):
            assert net == port
        else:
            name, slice_ = port.lower().rsplit("_", 1)
            assert net == f"{name}_{slice_}_on"


def test_equal_slices_match():
    assert found(2.0, 3.3, 2.0, 3.3).diff_pct == 0


@pytest.mark.parametrize("a_on, b_on", [(2.0, 2.0131), (2.0131, 2.0)])
def test_a_difference_just_past_one_percent_in_either_order(a_on, b_on):
    figure = found(a_on, 3.3, b_on, 3.3).diff_pct
    assert 1.0 < figure < 1.02


@pytest.mark.parametrize("a_off, b_off", [(3.3, 3.287), (3.287, 3.3)])
def test_the_off_state_counts_in_either_order(a_off, b_off):
    assert found(2.0, a_off, 2.0, b_off).diff_pct == pytest.approx(100 * 0.013 / 1.287)


def test_the_lesser_swing_is_the_base():
    # the greatest difference over the lesser swing, so that a short swing cannot hide a mismatch
    figure = found(2.0, 3.3, 2.1, 3.3).diff_pct
    assert figure == pytest.approx(100 * 0.1 / 1.2)


@pytest.mark.parametrize("b_off", [2.0, 1.9])
def test_no_swing_fails(b_off):
    with pytest.raises(seam.SeamError):
        found(2.0, 3.3, 2.0, b_off).diff_pct


def test_lines_print_every_figure():
    text = "\n".join(seam.lines(found(2.0, 3.3, 2.0, 3.3)))
    assert "seam_swing_a_v = 1.300000" in text
    assert "seam_swing_b_v = 1.300000" in text
    assert "seam_diff_pct = 0.0000" in text


def test_a_missing_output_vector_fails(tmp_path, monkeypatch):
    class Waves:
        def vector(self, name):
            raise seam.SeamError(f"no vector {name}")

    monkeypatch.setattr(seam.ngspice, "run", lambda text, folder: "")
    monkeypatch.setattr(seam.raw, "read", lambda path, plot: Waves())
    monkeypatch.setattr(seam, "body", lambda target, cells: [])
    with pytest.raises(seam.SeamError):
        seam.measure({}, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_a_garbled_output_fails(tmp_path, monkeypatch):
    class Waves:
        def vector(self, name):
            return [float("nan")]

    monkeypatch.setattr(seam.ngspice, "run", lambda text, folder: "")
    monkeypatch.setattr(seam.raw, "read", lambda path, plot: Waves())
    monkeypatch.setattr(seam, "body", lambda target, cells: [])
    with pytest.raises(seam.SeamError):
        seam.measure({}, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
