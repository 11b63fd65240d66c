import math
import re
from pathlib import Path

import numpy as np
import pytest

from ufpadskew.sim import levels, ngspice, raw, slicebench, statics, vce
from ufpadskew.sim.statics import StaticsError

ROOT = Path(__file__).resolve().parent.parent
GOOD = {"swing_v": 1.30, "share_q1_pct": 48.0, "share_q2_pct": 52.0, "vce_on_min_v": 0.60, "vce_max_v": 1.40}
Q1 = vce.Hbt("x1.xq1", "m", "a2", "e1", "x1.xq1.t")
Q2 = vce.Hbt("x1.xq2", "out", "b", "m", "x1.xq2.t")
QT1 = vce.Hbt("x1.xqt1", "e1", "l1", "0", "x1.xqt1.t")
STACK = vce.Stack(Q2, Q1, "m", "e1")


@pytest.fixture(scope="module")
def bounds():
    return statics.bounds()


# the locked rows' bounds

def test_bounds_are_the_locked_rows(bounds):
    found = {bound.row: (bound.least, bound.greatest) for bound in bounds}
    assert found == {"swing": (1.2, math.inf), "share_q1": (40, 60), "share_q2": (40, 60),
                     "vce_on_min": (0.4, math.inf), "vce_max": (-math.inf, 1.6)}


def test_inside_every_bound_misses_nothing(bounds):
    assert statics.misses(GOOD, bounds) == []


@pytest.mark.parametrize("figure, value, row", [
    ("swing_v", 1.2 - 1e-4, "swing"),
    ("share_q1_pct", 40 - 1e-3, "share_q1"),
    ("share_q1_pct", 60 + 1e-3, "share_q1"),
    ("share_q2_pct", 40 - 1e-3, "share_q2"),
    ("share_q2_pct", 60 + 1e-3, "share_q2"),
    ("vce_on_min_v", 0.4 - 1e-4, "vce_on_min"),
    ("vce_max_v", 1.6 + 1e-4, "vce_max"),
])
def test_just_past_each_bound_is_a_miss(bounds, figure, value, row):
    found = statics.misses(dict(GOOD, **{figure: value}), bounds)
    assert len(found) == 1 and found[0].startswith(f"{row}: {figure}")


@pytest.mark.parametrize("figure, value", [("swing_v", 1.2), ("share_q1_pct", 40), ("share_q2_pct", 60),
                                           ("vce_on_min_v", 0.4), ("vce_max_v", 1.6)])
def test_on_a_bound_is_no_miss(bounds, figure, value):
    assert statics.misses(dict(GOOD, **{figure: value}), bounds) == []


@pytest.mark.parametrize("value", [None, float("nan"), "1.3", True])
def test_missing_or_unusable_figure_fails(bounds, value):
    figures = dict(GOOD, swing_v=value)
    if value is None:
        del figures["swing_v"]
    with pytest.raises(StaticsError, match="no usable swing_v"):
        statics.misses(figures, bounds)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('name = "share_q2"', 'name = "share_q2_old"'), "0 spec rows share_q2"),
    (lambda text: re.sub(r'(name = "swing"\n[^\[]*?)min = 1\.2', r'\1min = "1.2"', text), "min of spec row swing"),
    (lambda text: text.replace("[[spec]]", "[[spec]", 1), "not a valid limits file"),
])
def test_garbled_limits_fail(tmp_path, change, message):
    path = tmp_path / "limits.toml"
    path.write_text(change(ngspice.LIMITS.read_text()))
    with pytest.raises(StaticsError, match=re.escape(message)):
        statics.bounds(path)


# the figures of both states

def _waves(on, off, names=("out", "m", "e1", "b", "a2", "l1", "i(vio)")):
    """both states as the bench joins them, the on state first"""
    data = np.array([[0.0, *on], [1.0, *off]])
    return raw.Waves(Path("both"), "t", "operating points", ["time", *names, "x1.xq1.t", "x1.xq2.t", "x1.xqt1.t"],
                     np.hstack([data, np.zeros((2, 3))]))


ON = [1.99, 1.37, 0.77, 2.26, 1.65, 0.80, -0.070]
OFF = [3.29, 2.01, 0.78, 2.74, 1.10, 0.80, -0.071]


def test_swing_shares_and_supply():
    found = statics.measure(_waves(ON, OFF), [Q1, Q2, QT1], STACK, "out", 25.0)
    assert found.figures["swing_v"] == pytest.approx(1.30)
    assert found.figures["share_q1_pct"] == pytest.approx(100 * ((2.01 - 0.78) - (1.37 - 0.77)) / 1.30)
    assert found.figures["share_q2_pct"] == pytest.approx(100 * ((3.29 - 2.01) - (1.99 - 1.37)) / 1.30)
    assert found.supply_ma == pytest.approx({"on": 70.0, "off": 71.0})


def test_floor_leaves_out_a_device_while_it_is_off():
    # A is 0.2 V under its greatest V_BE in the on state, so its 0.30 V there does not count
    first = vce.Hbt("x1.xa", "ca", "ba", "0", "x1.xa.t")
    second = vce.Hbt("x1.xb", "cb", "bb", "0", "x1.xb.t")
    names = ("out", "ca", "ba", "cb", "bb", "i(vio)")
    waves = raw.Waves(Path("both"), "t", "operating points", ["time", *names, "x1.xa.t", "x1.xb.t"],
                      np.array([[0.0, 1.0, 0.30, 0.70, 0.50, 0.90, -0.07, 0.0, 0.0],
                                [1.0, 2.3, 0.95, 0.90, 0.45, 0.90, -0.07, 0.0, 0.0]]))
    found = statics.measure(waves, [first, second], vce.Stack(second, first, "cb", "0"), "out", 25.0)
    assert (found.figures["vce_on_min_v"], found.vce_on_min_device) == (pytest.approx(0.45), "x1.xb")


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_and_least_in_either_order(order):
    devices = [Q1, Q2, QT1][::order]
    found = statics.measure(_waves(ON, OFF), devices, STACK, "out", 25.0)
    assert (found.figures["vce_max_v"], found.vce_max_device) == (pytest.approx(1.28), "x1.xq2")
    assert (found.figures["vce_on_min_v"], found.vce_on_min_device) == (pytest.approx(0.60), "x1.xq1")


def test_swapped_states_fail():
    with pytest.raises(vce.VceError, match="OUT does not follow the input"):
        statics.measure(_waves(OFF, ON), [Q1, Q2, QT1], STACK, "out", 25.0)


def test_unusable_supply_fails():
    with pytest.raises(StaticsError, match="iovdd current"):
        statics.measure(_waves(ON[:-1] + [float("nan")], OFF), [Q1, Q2, QT1], STACK, "out", 25.0)


def _write_op(path, names, values):
    lines = ["Title: t", "Date: today", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:", *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)),
             "Values:", " 0\t" + "\n\t".join(str(value) for value in values)]
    path.write_text("\n".join(lines) + "\n")


def test_both_states_join_in_order(tmp_path):
    _write_op(tmp_path / "on.raw", ["v(out)", "v(m)"], [1.99, 1.38])
    _write_op(tmp_path / "off.raw", ["v(out)", "v(m)"], [3.29, 2.01])
    waves = statics.both_states(tmp_path)
    assert waves.vector("time").tolist() == [0.0, 1.0]
    assert waves.vector("out").tolist() == [1.99, 3.29]


def test_a_missing_state_fails(tmp_path):
    _write_op(tmp_path / "on.raw", ["v(out)"], [1.99])
    with pytest.raises(raw.RawError, match="off.raw"):
        statics.both_states(tmp_path)


def test_a_garbled_state_fails(tmp_path):
    _write_op(tmp_path / "on.raw", ["v(out)"], [1.99])
    (tmp_path / "off.raw").write_text("Title: t\nDate: x\nPlotname: Operating Point\nFlags: real\n"
                                      "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(out)\tvoltage\nValues:\n")
    with pytest.raises(raw.RawError):
        statics.both_states(tmp_path)


def test_states_with_other_vectors_fail(tmp_path):
    _write_op(tmp_path / "on.raw", ["v(out)", "v(m)"], [1.99, 1.38])
    _write_op(tmp_path / "off.raw", ["v(out)", "v(b)"], [3.29, 2.74])
    with pytest.raises(StaticsError, match="different vectors"):
        statics.both_states(tmp_path)


# the deck

def test_deck_alters_the_inputs_to_the_off_state(tmp_path):
    corner = next(corner for corner in ngspice.corners() if corner.process == "tt")
    target = levels.read()[corner.name]
    text, _, _ = statics.deck(target, 3.3, "header.spice", slicebench.schematic_cells(tmp_path))
    lines = text.splitlines()
    off = target["off"]
    assert f"alter va dc = {off['A']:.6g}" in lines
    assert f"alter van dc = {off['A_N']:.6g}" in lines
    assert [line for line in lines if line in ("op", "write on.raw", "write off.raw")] == [
        "op", "write on.raw", "op", "write off.raw"]


# against a switched run of the same sample

SWITCHED = {"swing_v": 1.30, "share_lower_pct": 48.0, "share_upper_pct": 52.0, "vce_on_min_v": 0.60}


def test_equal_figures_agree():
    assert all(item.holds for item in statics.agreement(GOOD, SWITCHED))


@pytest.mark.parametrize("figure, value", [("swing_v", 1.30 * 1.021), ("swing_v", 1.30 * 0.979),
                                           ("share_q1_pct", 49.51), ("share_q2_pct", 50.49),
                                           ("vce_on_min_v", 0.621), ("vce_on_min_v", 0.579)])
def test_just_past_each_agreement_bound(figure, value):
    found = {item.figure: item.holds for item in statics.agreement(dict(GOOD, **{figure: value}), SWITCHED)}
    assert not found[figure]
    assert sum(not holds for holds in found.values()) == 1


def test_a_factor_of_two_in_swing_is_caught():
    found = {item.figure: item.holds for item in statics.agreement(dict(GOOD, swing_v=2.6), SWITCHED)}
    assert not found["swing_v"]


def test_swapped_shares_are_caught():
    swapped = dict(GOOD, share_q1_pct=52.0, share_q2_pct=48.0)
    found = {item.figure: item.holds for item in statics.agreement(swapped, SWITCHED)}
    assert not found["share_q1_pct"] and not found["share_q2_pct"]


@pytest.mark.parametrize("static, switched", [
    ({k: v for k, v in GOOD.items() if k != "share_q2_pct"}, SWITCHED),
    (GOOD, dict(SWITCHED, vce_on_min_v=float("nan"))),
    (GOOD, dict(SWITCHED, swing_v=0.0)),
])
def test_missing_or_unusable_comparison_fails(static, switched):
    with pytest.raises(StaticsError):
        statics.agreement(static, switched)
