import re
import subprocess
from pathlib import Path

import pytest

from ufpadskew import kit
from ufpadskew.sim import fringe, handcalc, ngspice
from ufpadskew.rules import default

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = "typ_1p20V_3p30V_25C"
TOLERANCE = 0.05
TAU_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def extracted(extracted_bank):
    return extracted_bank.read_text()


@pytest.fixture(scope="module")
def benches(extracted, tmp_path_factory):
    """bank figures at the typical corner: the sign-off's netlist (pre_layout 0)
    and the fringe bench's (pre_layout 1)"""
    run = subprocess.run(["signoff", "sim", "signoff/pad.toml", "bank", "--corner", CORNER],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    line = next((l for l in run.stdout.splitlines() if l.startswith(f"bank {CORNER}:")), None)
    assert line, run.stdout
    signed = {name: float(value) for name, value in re.findall(r"(\w+)=([-0-9.eE+]+)", line)}

    folder = tmp_path_factory.mktemp("fringe")
    netlist = folder / "ufp_capbank3.spice"
    netlist.write_text(fringe.keep_fringe(extracted))
    corner = next(corner for corner in ngspice.corners() if corner.name == CORNER)
    kept = fringe.bench(netlist, corner, folder / "run")
    return {0: signed, 1: kept}


@pytest.fixture(scope="module")
def units():
    """(mim_ff, drain_ff) by bit, for pre_layout 0 and 1"""
    rules = default()
    mims = handcalc.drawn_mims(ROOT / "build/gds/ufp_capbank3.gds", "ufp_capbank3", rules)
    switches = handcalc.schematic_switches((ROOT / "schematics/ufp_capbank3.spice").read_text())
    assert len(mims) == 3 and set(switches) == {"B0", "B1", "B2"}
    # largest unit on B2, as designed
    order = {2: mims[0], 1: mims[1], 0: mims[2]}
    return {pre_layout: {bit: (handcalc.mim_ff(rules, *order[bit]),
                               handcalc.drain_ff(rules, switches[f"B{bit}"], pre_layout=pre_layout))
                         for bit in (0, 1, 2)}
            for pre_layout in (0, 1)}


@pytest.fixture(scope="module")
def wiring(extracted):
    return handcalc.extracted_wiring(extracted)


def error(units, wiring, bench, code):
    return handcalc.relative_error(handcalc.bank_code_ff(code, units, wiring), bench[f"c_code{code}_ff"])


# hand calculation against both benches

@pytest.mark.parametrize("pre_layout", [0, 1])
@pytest.mark.parametrize("code", [0, 4])
def test_hand_within_tolerance_of_bench(benches, units, wiring, pre_layout, code):
    assert error(units[pre_layout], wiring, benches[pre_layout], code) <= TOLERANCE


@pytest.mark.parametrize("hand, bench", [(1, 0), (0, 1)])
def test_hand_check_would_see_fringe_in_the_wrong_sense(benches, units, wiring, hand, bench):
    assert error(units[hand], wiring, benches[bench], 0) > TOLERANCE


@pytest.mark.parametrize("pre_layout", [0, 1])
@pytest.mark.parametrize("code", [0, 4])
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_hand_check_would_see_factor_of_two(benches, units, wiring, pre_layout, code, scale):
    scaled = {bit: (scale * mim, drain) for bit, (mim, drain) in units[pre_layout].items()}
    assert error(scaled, wiring, benches[pre_layout], code) > TOLERANCE


@pytest.mark.parametrize("pre_layout", [0, 1])
def test_hand_check_would_see_doubled_drain(benches, units, wiring, pre_layout):
    doubled = {bit: (mim, 2 * drain) for bit, (mim, drain) in units[pre_layout].items()}
    assert error(doubled, wiring, benches[pre_layout], 0) > TOLERANCE


@pytest.mark.parametrize("pre_layout", [0, 1])
def test_hand_check_would_see_swapped_bits(benches, units, wiring, pre_layout):
    swapped = {0: units[pre_layout][2], 1: units[pre_layout][1], 2: units[pre_layout][0]}
    assert error(swapped, wiring, benches[pre_layout], 4) > TOLERANCE


@pytest.mark.parametrize("pre_layout", [0, 1])
def test_switch_time_constant_against_probe(benches, pre_layout):
    # R_on W of one sg13_hv nmos at the typical corner from benches/switch_ron.sp
    # times the drawn bank, against the bench's all-on time constant
    ron_width = 1386.0
    switches = handcalc.schematic_switches((ROOT / "schematics/ufp_capbank3.spice").read_text())
    width = sum(switch.width_um for switch in switches.values())
    bench = benches[pre_layout]
    tau_ps = ron_width / width * bench["c_code7_ff"] * 1e-3
    assert handcalc.relative_error(tau_ps, bench["bank_tau_ps"]) <= TAU_TOLERANCE


def test_fringe_raises_code_0_and_leaves_code_7(benches):
    assert benches[1]["c_code0_ff"] > 1.1 * benches[0]["c_code0_ff"]
    assert benches[1]["c_code7_ff"] == pytest.approx(benches[0]["c_code7_ff"], rel=0.005)


@pytest.mark.parametrize("pre_layout, low, high", [(0, 0.25, 0.35), (1, 0.35, 0.45)])
def test_off_unit_keeps_about_a_third(units, pre_layout, low, high):
    for mim, drain in units[pre_layout].values():
        assert low < handcalc.series_ff(mim, drain) / mim < high


# the fringe term against a second simulation

@pytest.fixture(scope="module")
def drain_steps(tmp_path_factory):
    corner = next(corner for corner in ngspice.corners() if corner.name == CORNER)
    deck = ngspice.compose((ROOT / "benches/drain_fringe.sp").read_text(), corner)
    return ngspice.printed(ngspice.run(deck, tmp_path_factory.mktemp("drain")))


def test_fringe_of_one_finger_against_model(drain_steps):
    finger = handcalc.Switch("B2", 7.965, 1)
    rules = default()
    hand = handcalc.drain_ff(rules, finger, pre_layout=1) - handcalc.drain_ff(rules, finger, pre_layout=0)
    assert handcalc.relative_error(hand, drain_steps["finger_step_ff"]) <= 0.10
    for wrong in (2 * hand, hand / 2):
        assert handcalc.relative_error(wrong, drain_steps["finger_step_ff"]) > 0.10


def test_schematic_device_gets_one_fingers_fringe(drain_steps):
    # the card divides cfrw by ng, so 36 fingers in one device gain about a
    # quarter of what 36 extracted fingers gain
    assert drain_steps["device_step_ff"] < 0.5 * 36 * drain_steps["finger_step_ff"]


# inputs that must fail

def test_code_out_of_range_fails(units):
    with pytest.raises(handcalc.HandError):
        handcalc.bank_code_ff(8, units[0])
    with pytest.raises(handcalc.HandError):
        handcalc.bank_code_ff(-1, units[0])


def test_pre_layout_out_of_range_fails():
    with pytest.raises(handcalc.HandError, match="pre_layout is 2"):
        handcalc.drain_ff(default(), handcalc.Switch("B0", 7.965, 1), pre_layout=2)


def test_relative_error_just_past_tolerance():
    assert handcalc.relative_error(105.0, 100.0) == pytest.approx(0.05)
    assert handcalc.relative_error(105.01, 100.0) > TOLERANCE
    assert handcalc.relative_error(94.99, 100.0) > TOLERANCE
    assert handcalc.relative_error(95.01, 100.0) <= TOLERANCE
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


# wiring of an extracted netlist

def test_wiring_of_small_netlist():
    wiring = handcalc.extracted_wiring((CASES / "wiring_small.spice").read_text())
    assert wiring.node == pytest.approx(6.0 + 0.5)
    assert wiring.top == pytest.approx({0: 1.0, 2: 3.0})
    assert wiring.bottom == pytest.approx({0: 10.0 + 2.0, 2: 30.0})


@pytest.mark.parametrize("case, message", [
    ("wiring_no_switch", "no sg13_hv_nmos switch"),
    ("wiring_no_capacitor", "no capacitor reaches node B"),
    ("wiring_garbled_value", r"'4\.9x' is not a number"),
    ("wiring_two_plates", "bit 0 switches two bottom plates"),
    ("wiring_short_capacitor", "capacitor line not read"),
])
def test_wiring_garbled(case, message):
    with pytest.raises(handcalc.HandError, match=message):
        handcalc.extracted_wiring((CASES / f"{case}.spice").read_text())


@pytest.mark.parametrize("text, farads", [("4.879e-17", 4.879e-17), ("4.9f", 4.9e-15), ("1p", 1e-12), ("2", 2.0)])
def test_spice_number(text, farads):
    assert handcalc.spice_number(text) == pytest.approx(farads)


# model values against the kit's card

def hv_nmos_card():
    text = (kit.kit_root() / "libs.tech/ngspice/models/sg13g2_moshv_parm.lib").read_text()
    start = text.index(".model sg13g2_hv_nmos_psp ")
    end = text.index(".model", start + 1)
    return dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", text[start:end]))


def leading(expression):
    return float(re.match(r"'?\s*([-+0-9.eE]+)", expression).group(1))


def test_model_values_match_card():
    card = hv_nmos_card()
    for name in ("cjorbot", "cjorsti", "cjorgat", "toxovo", "dwq"):
        assert leading(card[name]) == handcalc.HV_NMOS[name], name
    lov, cut = re.fullmatch(r"'([-+0-9.eE]+) -\(\(1-pre_layout\)\*([-+0-9.eE]+) \)'", card["lov"]).groups()
    assert (float(lov), float(cut)) == (handcalc.HV_NMOS["lov"], handcalc.HV_NMOS["lov_cut"])
    cfrw, = re.fullmatch(r"'pre_layout \* ([-+0-9.eE]+)/ng'", card["cfrw"]).groups()
    assert float(cfrw) == handcalc.HV_NMOS["cfrw"]
