from pathlib import Path

import pytest

from ufpadskew.sim import levels, ngspice
from ufpadskew.sim.levels import Device, LevelsError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = levels.limits()
AGREEMENT = 0.020


def device(name, on, off, role="main", emitter="E1"):
    return Device(name, "M", emitter, role, {"on": on, "off": off})


# errors of the device table

def test_static_vce_just_past_its_target_is_an_error():
    assert levels.judge([device("XQ1", 0.6, levels.TARGET - 1e-4)], LIMITS, {}) == []
    errors = levels.judge([device("XQ1", 0.6, levels.TARGET + 1e-4)], LIMITS, {})
    assert len(errors) == 1 and "XQ1 off" in errors[0] and "target" in errors[0]


def test_upper_device_has_its_own_target():
    between = (levels.TARGET + levels.TARGET_UPPER) / 2
    assert levels.judge([device("XQ2", 0.6, between, emitter="M")], LIMITS, {}) == []
    assert levels.judge([device("XQ1", 0.6, between)], LIMITS, {}) != []
    assert levels.judge([device("XQ2", 0.6, levels.TARGET_UPPER + 1e-4, emitter="M")], LIMITS, {}) != []


def test_on_state_vce_just_under_the_floor_is_an_error():
    assert levels.judge([device("XQ1", levels.FLOOR + 1e-4, 1.2)], LIMITS, {}) == []
    errors = levels.judge([device("XQ1", levels.FLOOR - 1e-4, 1.2)], LIMITS, {})
    assert len(errors) == 1 and "XQ1 on" in errors[0] and "floor" in errors[0]


def test_floor_holds_a_partner_in_the_off_state_and_a_follower_in_both():
    assert levels.judge([device("XQ1N", 1.2, levels.FLOOR - 1e-4, role="partner")], LIMITS, {}) != []
    assert levels.judge([device("XQ1N", levels.FLOOR - 1e-4, 1.2, role="partner")], LIMITS, {}) == []
    assert len(levels.judge([device("XF1", levels.FLOOR - 1e-4, levels.FLOOR - 1e-4, role="always",
                                    emitter="A1")], LIMITS, {})) == 2


def test_crossing_dip_is_added_to_the_off_state():
    dip = {"dip_e1_v": 0.30}
    assert levels.judge([device("XQ1", 0.6, 1.30)], LIMITS, dip) == []
    errors = levels.judge([device("XQ1", 0.6, 1.31)], LIMITS, dip)
    assert len(errors) == 1 and "crossing dip" in errors[0]
    # the dip of E1 does not reach a device whose emitter is M
    assert levels.judge([device("XQ2", 0.6, 1.31, emitter="M")], LIMITS, dip) == []


def test_worst_device_in_both_orders():
    first, second = device("XQ1", 0.6, 1.30), device("XQ3", 0.7, 1.32, emitter="E3")
    assert levels.worst([first, second])[:2] == ("XQ3", "off")
    assert levels.worst([second, first])[:2] == ("XQ3", "off")
    assert levels.worst([device("XF1", 1.33, 0.9, role="always"), first])[:2] == ("XF1", "on")
    with pytest.raises(LevelsError):
        levels.worst([])


def test_stacks_and_q3_take_vcc2_at_its_tolerance():
    committed = levels.read()
    for name, entry in committed.items():
        rows = {row.name: row for row in levels.table_rows(entry, LIMITS)}
        assert rows["XQ3"].vce["off"] == pytest.approx(entry["off"]["B"] - entry["off"]["E3"] + 0.030)
        assert rows["XQ3N"].vce["on"] == pytest.approx(entry["on"]["B_N"] - entry["on"]["E3"] + 0.030)
        assert rows["XQ1"].vce["off"] == pytest.approx(entry["off"]["M"] - entry["off"]["E1"] + 0.030)
        assert rows["XQ2"].vce["off"] == pytest.approx(entry["off"]["OUT"] - entry["off"]["M"] + 0.030)
        assert rows["XQ1"].vce["on"] == pytest.approx(entry["on"]["M"] - entry["on"]["E1"])
        assert rows["XQT1"].vce["on"] == pytest.approx(entry["on"]["E1"] - entry["on"]["ET1"])


# inputs

@pytest.mark.parametrize("case, message", [
    ("absent", "cannot read the limits"),
    ("fringe_config_garbled", "not a valid limits file"),
    ("levels_no_vce_row", "no spec row vce_max"),
    ("levels_text_bound", "vce_on_min has no usable min"),
    ("levels_vcc2_in_volts", "not in mV"),
])
def test_missing_or_garbled_limits_fail(case, message):
    with pytest.raises(LevelsError, match=message):
        levels.limits(CASES / f"{case}.toml")


def test_locked_limits_are_read():
    assert (LIMITS.vce_max, LIMITS.floor_row, LIMITS.swing_row, LIMITS.vcc2_tolerance) == (1.6, 0.4, 1.2, 0.030)


@pytest.mark.parametrize("case, message", [
    ("levels_swapped_nets", "XQ2 joins"),
    ("levels_unequal_pair", "XQ1 and XQ1N differ"),
    ("levels_no_bleed", "has no instance XRBL"),
    ("absent", "cannot read"),
])
def test_schematic_that_the_equations_do_not_fit_fails(case, message):
    with pytest.raises((LevelsError, levels.netlist.NetlistError), match=message):
        levels.design(CASES / f"{case}.spice")


def test_garbled_levels_file_fails():
    with pytest.raises(LevelsError, match="not a valid levels file"):
        levels.read(CASES / "fringe_config_garbled.toml")
    with pytest.raises(LevelsError, match="has no vcc2_v"):
        levels.read(CASES / "levels_no_vcc2.toml")
    with pytest.raises(LevelsError, match="run make levels"):
        levels.read(CASES / "absent.toml")


# the second simulation: a DC run of the whole schematic at the committed targets

def _dc_deck(entry):
    deck = ["* ufp_doubler DC in both static states", "vdd vdd 0 dc {vdd}"]
    for state, (a, a_n) in (("on", ("{vcc-0.4}", "{vcc}")), ("off", ("{vcc}", "{vcc-0.4}"))):
        deck += [f"vio_{state} io_{state} 0 dc {{vcc}}", f"vc2_{state} vc2_{state} 0 dc {entry['vcc2_v']!r}",
                 f"ib_{state} io_{state} ib_{state} dc {entry['ibias_a']!r}",
                 f"ia_{state} io_{state} ia_{state} dc {entry['iaux_a']!r}",
                 f"va_{state} a_{state} 0 dc {a}", f"van_{state} an_{state} 0 dc {a_n}",
                 f"rl_{state} out_{state} io_{state} 50",
                 f"x_{state} a_{state} an_{state} out_{state} 0 0 0 vc2_{state} ib_{state} ia_{state} io_{state} "
                 f"0 vdd 0 ufp_doubler"]
    deck += [".control", "set num_threads=1", "op"]
    ports = {"A": "a", "A_N": "an", "OUT": "out", "VCC2": "vc2", "IBIAS": "ib", "IAUX": "ia", "iovdd": "io"}
    for state in ("on", "off"):
        for node in levels.NODES:
            if node == "iovss":
                vector = "0"
            elif node in ports:
                vector = f"v({ports[node]}_{state})"
            else:
                vector = f"v(x_{state}.{node.lower()})"
            deck += [f"let {state}_{node.lower()} = {vector}", f"print {state}_{node.lower()}"]
    deck += ["let rise_qt1 = v(x_on.xqt1.t)", "print rise_qt1", ".endc", ".end"]
    return "\n".join(deck)


@pytest.fixture(scope="module")
def dc_runs(tmp_path_factory):
    committed = levels.read()
    found = {}
    for corner in ngspice.corners():
        text = ngspice.compose(_dc_deck(committed[corner.name]), corner,
                               [ROOT / "schematics/ufp_capbank3.spice", ROOT / "schematics/ufp_doubler.spice"])
        found[corner.name] = ngspice.printed(ngspice.run(text, tmp_path_factory.mktemp(corner.name)))
    return committed, found


def test_levels_agree_with_a_dc_run_of_the_schematic(dc_runs):
    committed, found = dc_runs
    for name, printed in found.items():
        for state in ("on", "off"):
            for node in levels.NODES:
                difference = printed[f"{state}_{node.lower()}"] - committed[name][state][node]
                assert abs(difference) < AGREEMENT, f"{name} {state} {node}: {difference * 1e3:+.1f} mV"


def test_dc_run_would_see_a_swapped_state(dc_runs):
    committed, found = dc_runs
    for name, printed in found.items():
        assert abs(printed["on_out"] - committed[name]["off"]["OUT"]) > 10 * AGREEMENT
        assert abs(printed["off_m"] - committed[name]["on"]["M"]) > 10 * AGREEMENT


def test_thermal_node_against_the_model_cards_rth(dc_runs):
    # one npn13G2 with Nx=5 has rth = 3260 * (4 / 5) ** 0.9 K/W, and m=10 shares the tail's power
    committed, found = dc_runs
    entry = committed["typ_1p20V_3p30V_25C"]
    power = entry["i_tail_a"] * (entry["on"]["E1"] - entry["on"]["ET1"]) / 10
    rth = 3260 * (4 / 5) ** 0.9
    assert found["typ_1p20V_3p30V_25C"]["rise_qt1"] == pytest.approx(power * rth, rel=0.05)
