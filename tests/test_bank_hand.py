import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ufpadskew import build, handcalc
from ufpadskew.rules import default

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ_1p20V_3p30V_25C"
CODE = 4
TOLERANCE = 0.10


@pytest.fixture(scope="module")
def bench():
    """figures of the bank bench at the typical corner, on the extracted layout"""
    if shutil.which("signoff") is None:
        raise RuntimeError("signoff is not on PATH, so the bank bench cannot run")
    build.build(["ufp_capbank3"], ROOT / "build")
    run = subprocess.run(["signoff", "sim", "signoff/pad.toml", "bank", "--corner", CORNER],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    line = next((l for l in run.stdout.splitlines() if l.startswith(f"bank {CORNER}:")), None)
    assert line, run.stdout
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-0-9.eE+]+)", line)}


@pytest.fixture(scope="module")
def units():
    rules = default()
    mims = handcalc.drawn_mims(ROOT / "build/gds/ufp_capbank3.gds", "ufp_capbank3", rules)
    switches = handcalc.schematic_switches((ROOT / "schematics/ufp_capbank3.spice").read_text())
    assert len(mims) == 3 and set(switches) == {"B0", "B1", "B2"}
    # largest unit on B2, as designed
    order = {2: mims[0], 1: mims[1], 0: mims[2]}
    return {bit: (handcalc.mim_ff(rules, *order[bit]), handcalc.drain_ff(rules, switches[f"B{bit}"]))
            for bit in (0, 1, 2)}


def test_code_4_within_ten_percent_of_bench(bench, units):
    hand = handcalc.bank_code_ff(CODE, units)
    assert handcalc.relative_error(hand, bench[f"c_code{CODE}_ff"]) <= TOLERANCE


def test_hand_check_would_see_factor_of_two(bench, units):
    doubled = {bit: (2 * mim, drain) for bit, (mim, drain) in units.items()}
    assert handcalc.relative_error(handcalc.bank_code_ff(CODE, doubled), bench[f"c_code{CODE}_ff"]) > TOLERANCE
    halved = {bit: (mim / 2, drain) for bit, (mim, drain) in units.items()}
    assert handcalc.relative_error(handcalc.bank_code_ff(CODE, halved), bench[f"c_code{CODE}_ff"]) > TOLERANCE


def test_hand_check_would_see_swapped_bits(bench, units):
    swapped = {0: units[2], 1: units[1], 2: units[0]}
    assert handcalc.relative_error(handcalc.bank_code_ff(CODE, swapped), bench[f"c_code{CODE}_ff"]) > TOLERANCE


def test_switch_time_constant_against_probe(bench):
    # R_on W of one sg13_hv nmos at the typical corner from benches/switch_ron.sp
    # times the drawn bank, against the bench's all-on time constant
    ron_width = 1386.0
    switches = handcalc.schematic_switches((ROOT / "schematics/ufp_capbank3.spice").read_text())
    width = sum(switch.width_um for switch in switches.values())
    tau_ps = ron_width / width * bench["c_code7_ff"] * 1e-3
    assert handcalc.relative_error(tau_ps, bench["bank_tau_ps"]) <= TOLERANCE


def test_off_unit_keeps_about_a_third(units):
    for mim, drain in units.values():
        assert 0.25 < handcalc.series_ff(mim, drain) / mim < 0.40


def test_code_out_of_range_fails(units):
    with pytest.raises(handcalc.HandError):
        handcalc.bank_code_ff(8, units)
    with pytest.raises(handcalc.HandError):
        handcalc.bank_code_ff(-1, units)


def test_relative_error_just_past_tolerance():
    assert handcalc.relative_error(110.0, 100.0) == pytest.approx(0.10)
    assert handcalc.relative_error(110.01, 100.0) > TOLERANCE
    assert handcalc.relative_error(89.99, 100.0) > TOLERANCE
    assert handcalc.relative_error(90.01, 100.0) <= TOLERANCE
    with pytest.raises(handcalc.HandError):
        handcalc.relative_error(1.0, 0.0)


def test_switch_without_size_fails():
    with pytest.raises(handcalc.HandError):
        handcalc.schematic_switches("XM0 bot0 B0 iovss iovss sg13_hv_nmos l=0.45u\n")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(handcalc.HandError):
        handcalc.drawn_mims(tmp_path / "absent.gds", "ufp_capbank3")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_mims_come_largest_first_in_either_drawn_order(tmp_path, order):
    from ufpadskew.devices import Box, Canvas
    canvas = Canvas("probe")
    for scale in order:
        canvas.box("MIM", Box(10.0 * scale, 0.0, 10.0 * scale + 4.0 * scale, 2.0))
    canvas.write(tmp_path / "probe.gds")
    assert handcalc.drawn_mims(tmp_path / "probe.gds", "probe") == [(8.0, 2.0), (4.0, 2.0)]
