import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from ufpadskew.sim import netlist, pole
from ufpadskew.sim.pole import PoleError
from ufpadskew.sim.vce import Hbt, Stack

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PS = 1e-12
TWO_PI = 2 * math.pi
# the paper's output stage: gains, poles at 7.6 and 9.6 GHz and z_x at 180 MHz
A1 = -80.0
A2 = 2.5
TAU_PI1 = 1 / (TWO_PI * 7.6e9)
TAU_PI3 = 1 / (TWO_PI * 9.6e9)
TAU_X = 1 / (TWO_PI * 180e6)
TAU_H = 1 / (TWO_PI * 4.5e9)


def binary_taus():
    """delays on powers of two, so that midpoints between codes are exact"""
    return {code: 2.0 ** -36 + code * 2.0 ** -38 for code in pole.CODES}


def model(**changes):
    values = dict(r_h=22.0, c_h={code: (1.2 + 0.1 * code) * PS for code in pole.CODES}, g_m1=3.2, g_m3=2.4,
                  tau_pi1=21 * PS, tau_pi3=16.5 * PS, c_x=2.5 * PS)
    values.update(changes)
    return pole.Model(**values)


# the predicted code

def test_nearest_code_inside_the_range():
    taus = binary_taus()
    quarter = 2.0 ** -40
    assert pole.predicted_code(taus, taus[3] + quarter) == 3
    assert pole.predicted_code(taus, taus[4] - quarter) == 4
    assert pole.predicted_code(taus, taus[0]) == 0
    assert pole.predicted_code(taus, taus[7]) == 7


@pytest.mark.parametrize("lower", range(7))
def test_exact_tie_goes_to_the_lower_code(lower):
    taus = binary_taus()
    assert pole.predicted_code(taus, (taus[lower] + taus[lower + 1]) / 2) == lower


def test_decimal_tie_goes_to_the_lower_code():
    taus = {code: (10 + 3.4 * code) * PS for code in pole.CODES}
    assert pole.predicted_code(taus, 18.5 * PS) == 2


@pytest.mark.parametrize("steps, code", [(-1.3, -1), (-2.8, -3), (1.3, 8), (2.8, 10), (-0.3, 0), (0.3, 7)])
def test_target_outside_the_range(steps, code):
    taus = binary_taus()
    mean = 2.0 ** -38
    end = taus[0] if steps < 0 else taus[7]
    assert pole.predicted_code(taus, end + steps * mean) == code


def test_uneven_steps_outside_the_range_use_the_mean_step():
    taus = {code: (10 + 2 * code) * PS for code in pole.CODES}
    taus[1] = 10.5 * PS
    # the mean step is 2 ps whatever code 1 does
    assert pole.predicted_code(taus, 4.2 * PS) == -3


@pytest.mark.parametrize("taus, target", [
    ({code: (10 + code) * PS for code in range(7)}, 12 * PS),
    ({code: (10 - code) * PS for code in pole.CODES}, 8 * PS),
    ({code: (10 + code) * PS for code in pole.CODES}, 0.0),
    ({**{code: (10 + code) * PS for code in pole.CODES}, 2: float("nan")}, 12 * PS),
])
def test_bad_delays_refused(taus, target):
    with pytest.raises(PoleError):
        pole.predicted_code(taus, target)


# the model

def test_target_delay():
    found = model()
    expected = 2.4 * 22.0 * 2.5 * PS * 21 * PS / (3.2 * 16.5 * PS)
    assert found.target() == pytest.approx(expected, rel=1e-12)
    swapped = model(g_m1=2.4, g_m3=3.2)
    assert swapped.target() == pytest.approx(3.2 * 22.0 * 2.5 * PS * 21 * PS / (2.4 * 16.5 * PS), rel=1e-12)
    assert swapped.target() != pytest.approx(found.target(), rel=0.1)
    assert model(tau_pi1=16.5 * PS, tau_pi3=21 * PS).target() < found.target()


def test_target_is_where_the_second_zero_goes_to_infinity():
    found = model()
    r_l, r_o1 = 25.0, 350.0
    a1 = -found.g_m1 * r_l
    a2 = found.g_m3 * found.r_h * r_l / r_o1
    coefficients = pole.numerator(a1, a2, found.tau_pi1, found.tau_pi3, found.target(), r_o1 * found.c_x)
    assert coefficients[2] == pytest.approx(0.0, abs=1e-12 * abs(a2 * r_o1 * found.c_x * found.tau_pi1))


def test_step_is_a_seventh_of_the_range():
    found = model()
    assert found.step() == pytest.approx(22.0 * 0.7 * PS / 7, rel=1e-12)
    # a dead LSB makes every odd code equal the even one below it, so code 7 loses one LSB
    c_h = {code: found.c_h[code & ~1] for code in pole.CODES}
    dead = model(c_h=c_h)
    assert dead.steps()[0] == 0.0
    assert dead.step() == pytest.approx(found.step() * 6 / 7, rel=1e-12)
    # b0 and b2 swapped keeps the range, and the step with it
    swapped = model(c_h={code: found.c_h[(code & 2) | (code >> 2 & 1) | (code & 1) << 2] for code in pole.CODES})
    assert swapped.step() == pytest.approx(found.step(), rel=1e-12)


def test_falling_range_refused():
    c_h = {code: (2.0 - 0.1 * code) * PS for code in pole.CODES}
    with pytest.raises(PoleError, match="does not rise"):
        model(c_h=c_h).step()


@pytest.mark.parametrize("changes", [
    {"c_h": {code: 1e-12 for code in range(7)}},
    {"c_h": {code: 1e-12 for code in range(9)}},
    {"c_h": {**{code: 1e-12 for code in pole.CODES}, 4: 0.0}},
    {"c_h": [1e-12] * 8},
    {"r_h": 0.0},
    {"g_m1": -3.2},
    {"g_m3": float("nan")},
    {"tau_pi1": 0.0},
    {"tau_pi3": "16.5p"},
    {"c_x": -2.5e-12},
])
def test_bad_model_refused(changes):
    with pytest.raises(PoleError):
        model(**changes)


# the paper's numbers

def test_input_poles_of_the_paper():
    first = pole.pole_time(3.0 * PS, 5.0, 2.0, 1e9)
    assert first == pytest.approx(21 * PS, rel=1e-3)
    assert 1 / (TWO_PI * first) == pytest.approx(7.6e9, rel=0.01)
    third = pole.pole_time(1.5 * PS, 8.0, 3.0, 1e9)
    assert 1 / (TWO_PI * third) == pytest.approx(9.6e9, rel=0.01)
    # r_pi in parallel lowers the time constant
    assert pole.pole_time(3.0 * PS, 5.0, 2.0, 7.0) == pytest.approx(10.5 * PS)


@pytest.mark.parametrize("values", [(0.0, 5.0, 2.0, 1e9), (3e-12, -5.0, 2.0, 1e9), (3e-12, 5.0, 2.0, float("inf"))])
def test_bad_pole_values_refused(values):
    with pytest.raises(PoleError):
        pole.pole_time(*values)


def test_second_zero_leaves_at_the_papers_delay():
    tau_h = -A2 * TAU_X * TAU_PI1 / (A1 * TAU_PI3)
    assert tau_h == pytest.approx(34.9 * PS, rel=0.01)
    scale = abs(A2 * TAU_X * TAU_PI1)
    assert pole.numerator(A1, A2, TAU_PI1, TAU_PI3, tau_h, TAU_X)[2] == pytest.approx(0.0, abs=1e-12 * scale)
    # a right half plane zero below that delay and two left half plane zeros above it
    assert max(pole.zeros(A1, A2, TAU_PI1, TAU_PI3, 0.9 * tau_h, TAU_X)) > 0
    assert max(pole.zeros(A1, A2, TAU_PI1, TAU_PI3, 1.1 * tau_h, TAU_X)) < 0


def test_zeros_at_the_papers_optimum():
    first, second = pole.zeros(A1, A2, TAU_PI1, TAU_PI3, TAU_H, TAU_X)
    assert -first / TWO_PI == pytest.approx(6.6e9, rel=0.01)
    assert sorted((first, second)) == pytest.approx(sorted(np.roots(pole.numerator(
        A1, A2, TAU_PI1, TAU_PI3, TAU_H, TAU_X)[::-1]).real), rel=1e-9)
    # the second zero sits close to infinity, so the rounding of the paper's figures moves it a lot
    assert 0.25e12 < -second / TWO_PI < 0.6e12


def test_second_zero_from_the_papers_parts():
    tau_pi1 = pole.pole_time(3.0 * PS, 7.0, 1e-9, 1e9)
    tau_pi3 = pole.pole_time(1.5 * PS, 11.0, 1e-9, 1e9)
    first, second = pole.zeros(A1, A2, tau_pi1, tau_pi3, TAU_H, 350.0 * 2.5 * PS)
    assert -first / TWO_PI == pytest.approx(6.57e9, rel=0.01)
    assert -second / TWO_PI == pytest.approx(0.4e12, rel=0.02)


def test_zero_at_infinity():
    # powers of two, so that the s^2 coefficient is exactly zero
    values = (-2.0, 1.0, 2.0 ** -40, 2.0 ** -36, 2.0 ** -35, 2.0 ** -30)
    c0, c1, c2 = pole.numerator(*values)
    assert c2 == 0.0
    first, second = pole.zeros(*values)
    assert second is None
    assert c0 + c1 * first == pytest.approx(0.0, abs=1e-12)


# roles of the slice's devices

def hbt(name, collector, base, emitter):
    return Hbt(name, collector, base, emitter, f"{name}.t")


def devices(leave_out=()):
    found = [hbt("x1.x0", "x1.out", "x1.b", "x1.m"),
             hbt("x1.x1", "x1.m", "x1.a2", "x1.e1"),
             hbt("x1.x3", "x1.m", "x1.a2", "x1.e1"),
             hbt("x1.x5", "iovdd", "x1.a1", "x1.a2"),
             hbt("x1.x8", "x1.b", "x1.a3", "x1.e3"),
             hbt("x1.x9", "iovdd", "x1.a4", "x1.a3")]
    return [item for item in found if item.name not in leave_out]


def stack():
    found = devices()
    return Stack(found[0], found[1], "x1.m", "x1.e1")


def names(items):
    return [item.name for item in items]


def test_roles():
    found = pole.roles(devices(), stack())
    assert names(found.q1) == ["x1.x1", "x1.x3"]
    assert names(found.q2) == ["x1.x0"]
    assert names(found.q3) == ["x1.x8"]
    assert names(found.f1) == ["x1.x9"]
    assert names(found.f2) == ["x1.x5"]
    assert (found.middle, found.node_b) == ("x1.m", "x1.b")


@pytest.mark.parametrize("leave_out, message", [
    ("x1.x8", "no Q3"),
    ("x1.x9", "no emitter follower"),
    ("x1.x5", "no emitter follower"),
])
def test_missing_role_refused(leave_out, message):
    with pytest.raises(PoleError, match=message):
        pole.roles(devices([leave_out]), stack())


def test_units_on_two_bases_refused():
    found = devices() + [hbt("x1.x4", "x1.m", "x1.a9", "x1.e1")]
    with pytest.raises(PoleError, match="units of Q1 disagree"):
        pole.roles(found, stack())


def test_op_lines_print_every_unit():
    lines = pole.op_lines(pole.roles(devices(), stack()))
    assert len([line for line in lines if line.startswith("print")]) == 6 * len(pole.OP_VALUES)
    assert "print @q.x1.x3.qnpn13g2[cbcp]" in lines
    assert lines.count("echo rbx_q3") == 1
    assert lines[lines.index("echo rbx_q1") + 1] == "showmod q.x1.x1.qnpn13g2 : rbx"


# values from the operating point

def op_log():
    return (CASES / "codes_op.txt").read_text()


def test_device_values_sum_the_units():
    sums = pole.device_values(op_log(), pole.roles(devices(), stack()))
    assert sums["q1"]["gm"] == pytest.approx(0.22)
    assert sums["q1"]["cbe"] == pytest.approx(4.2e-13)
    # rbx + 1/gx of each unit, in parallel
    assert sums["q1"]["rb"] == pytest.approx(3.8)
    assert sums["q3"]["rb"] == pytest.approx(15.2)
    assert sums["f1"]["rb"] == pytest.approx(21.8)
    assert sums["q2"]["gm"] == pytest.approx(0.21)


def test_path_values():
    values = pole.path_values(pole.device_values(op_log(), pole.roles(devices(), stack())))
    assert values["g_m1"] == pytest.approx(0.22)
    assert values["g_m3"] == pytest.approx(0.09)
    assert values["tau_pi1"] == pytest.approx(4.4e-13 / (1 / (1 / 0.05 + 3.8) + 2.2e-3), rel=1e-9)
    assert values["tau_pi3"] == pytest.approx(1.89e-13 / (1 / (1 / 0.04 + 15.2) + 0.9e-3), rel=1e-9)
    assert values["c_x_devices"] == pytest.approx(2 * 10e-15 + 420e-15, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("@q.x1.x3.qnpn13g2[gx] = 5.000000e-01\n", "", r"no @q.x1.x3.qnpn13g2\[gx\]"),
    ("[cbcx] = 1.000000e-15", "[cbcx] = 1.0000e-1S", "printed @q.x1.x1.qnpn13g2\\[cbcx\\] as '1.0000e-1S'"),
    ("rbx_q3\n", "", "no rbx of q3"),
    ("rbx                11.2", "rbx                11,2", "no rbx of q3"),
    ("rbx                16.8", "rbx                0", "rbx of f1"),
])
def test_bad_log_refused(old, new, message):
    text = op_log()
    assert old in text
    with pytest.raises(PoleError, match=message):
        pole.device_values(text.replace(old, new, 1), pole.roles(devices(), stack()))


# decks of the passive elements

def small_slice():
    return netlist.read(CASES / "codes_small_slice.spice")["ufp_doubler"]


def held(text):
    return {words[1]: words[4] for words in (line.split() for line in text.splitlines())
            if words and words[0].startswith("vhold")}


@pytest.mark.parametrize("code, bits", [(5, ("{vcc}", "0", "{vcc}")), (2, ("0", "{vcc}", "0"))])
def test_passive_deck(code, bits):
    text = pole.passive_deck(small_slice(), "B", code, 5e9, 2.3, "* node B of the slice")
    lines = text.splitlines()
    assert lines[0] == "* node B of the slice"
    assert "npn13g2" not in text
    assert "vdrive B 0 dc 2.3 ac 1" in lines
    nets = held(text)
    assert set(nets) == {"B2", "B1", "B0", "VCC2", "iovss", "M", "E1", "OUT"}
    assert (nets["B2"], nets["B1"], nets["B0"]) == bits
    assert nets["iovss"] == "0" and nets["VCC2"] == nets["M"] == nets["OUT"] == "2.3"
    mos = [line for line in lines if "sg13_hv_nmos" in line]
    assert len(mos) == 3 and all("pre_layout=1" in line and "pre_layout=0" not in line for line in mos)
    assert text.count("cap_cmim") == 2 and "C1 bot2 iovss 0.22f" in lines
    assert "ac lin 1 5e+09 5e+09" in lines and lines[-1] == ".end"


def test_passive_deck_of_node_m_holds_the_bank():
    nets = held(pole.passive_deck(small_slice(), "M", 0, 5e9, 1.1, "* node M of the slice"))
    assert "M" not in nets
    assert {"B", "bot1", "bot2"} <= set(nets)
    assert (nets["B2"], nets["B1"], nets["B0"]) == ("0", "0", "0")


@pytest.mark.parametrize("node, code, message", [("B", 8, "code 8"), ("B", -1, "code -1"), ("A", 0, "touches A")])
def test_passive_deck_refused(node, code, message):
    with pytest.raises(PoleError, match=message):
        pole.passive_deck(small_slice(), node, code, 5e9, 2.3, "* node B of the slice")


def test_resistor_deck():
    text = pole.resistor_deck(small_slice(), "B", "VCC2", 3.3, 3.2, "* R_h of the slice")
    lines = text.splitlines()
    assert lines[0] == "* R_h of the slice"
    assert [line.split()[0] for line in lines if "rppd" in line] == ["X2"]
    assert {"vnode B 0 dc 3.2", "vsupply VCC2 0 dc 3.3", "vsub iovss 0 dc 0"} <= set(lines)


def test_resistor_deck_refuses_a_slice_without_r_h():
    found = small_slice()
    stripped = dataclasses.replace(found, instances=tuple(item for item in found.instances if item.name != "X2"))
    with pytest.raises(PoleError, match="no resistor joins B and VCC2"):
        pole.resistor_deck(stripped, "B", "VCC2", 3.3, 3.2, "* R_h of the slice")


def test_passive_deck_holds_a_cut_gate_at_ground():
    text = (CASES / "codes_small_slice.spice").read_text()
    line = next(line for line in text.splitlines() if "sg13_hv_nmos" in line and " B0 " in line)
    cut = netlist.parse(text.replace(line, line.replace(" B0 ", " b0cut ")))["ufp_doubler"]
    nets = held(pole.passive_deck(cut, "B", 7, 5e9, 2.3, "* node B of the slice"))
    # the gate floats to ground in the benches, so the cut switch is off at every code, not on at B's level
    assert nets["b0cut"] == "0"
    assert nets["B2"] == nets["B1"] == "{vcc}"
