import dataclasses
import shutil
from pathlib import Path

import pytest

import slice_hand
from ufpadskew.sim import levels, netlist, ngspice, raw, slicebench, vce, vcestep
from ufpadskew.sim.slicebench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYP = "typ_1p20V_3p30V_25C"
BITS = 32
CODE = 4
SUPPLY_PCT = 0.5
SECOND = ["let upper_vce = v(out) - v(x1.m)", "let upper_max = vecmax(upper_vce)", "print upper_max",
          "let rise_tail = vecmax(v(x1.xqt1.t))", "print rise_tail"]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """a short PRBS7 run of the slice's schematic at the typical corner, middle code"""
    corner = next(item for item in ngspice.corners() if item.name == TYP)
    folder = tmp_path_factory.mktemp("prbs")
    header = slicebench.header_file(corner, folder)
    cells = slicebench.schematic_cells(folder)
    target = levels.read()[TYP]
    run = slicebench.simulate("ufp_doubler", CODE, target, header, cells, folder, corner.temp, count=BITS,
                              extra=SECOND)
    return run, target, ngspice.printed(run.log)


def _static(target):
    rows = {row.name: row for row in levels.table_rows(target, levels.limits())}
    swing = target["off"]["OUT"] - target["on"]["OUT"]
    return rows, swing


def test_share_against_the_level_calculation(typical):
    run, target, _ = typical
    _, swing = _static(target)
    for key, (collector, emitter) in (("share_lower_pct", ("M", "E1")), ("share_upper_pct", ("OUT", "M"))):
        swings = [target[state][collector] - target[state][emitter] for state in ("off", "on")]
        static = (swings[0] - swings[1]) / swing * 100
        assert run.figures[key] == pytest.approx(static, abs=2.0), key
        # a swapped state gives the negative share, a factor of 2 twice or half of it
        assert abs(run.figures[key] + static) > 20 and abs(run.figures[key] - 2 * static) > 20


def test_swing_and_floor_against_the_level_calculation(typical):
    run, target, _ = typical
    rows, swing = _static(target)
    assert run.figures["swing_v"] == pytest.approx(swing, abs=0.015)
    least = min(row.vce[state] for row in rows.values() for state in ("on", "off")
                if levels.conducting(row, state))
    assert run.figures["vce_on_min_v"] == pytest.approx(least, abs=0.020)


def test_greatest_vce_against_ngspice_in_the_same_run(typical):
    run, _, printed = typical
    upper = next(peak for peak in run.peaks if peak.device.name == "x1.xq2")
    assert upper.vce == pytest.approx(printed["upper_max"], abs=5e-4)


def test_thermal_rise_of_the_tail_against_the_model_cards_rth(typical):
    run, target, printed = typical
    # ten npn13G2 of five emitters share the tail's power, each with rth = 3260 * (4 / 5) ** 0.9 K/W
    power = target["i_tail_a"] * (target["on"]["E1"] - target["on"]["ET1"]) / 10
    assert printed["rise_tail"] == pytest.approx(power * 3260 * (4 / 5) ** 0.9, rel=0.05)
    assert run.figures["thermal_rise_k"] >= printed["rise_tail"]


def test_supply_current_against_the_level_calculation(typical, tmp_path):
    # ufp_bias feeds the slice from iovdd, so I_C3 and the bias cell's own current join the slice's
    run, target, _ = typical
    corner = next(item for item in ngspice.corners() if item.name == TYP)
    own = slice_hand.bias_own_ma(corner, target, tmp_path / "own")
    assert 0.5 < own < 3.0
    sides = {state: slice_hand.slice_side_ma(target, state) for state in ("on", "off")}
    hand = (sides["on"] + sides["off"]) / 2 + target["i_c3_a"] * 1e3 + own
    assert run.supply_ma == pytest.approx(hand, rel=SUPPLY_PCT / 100)

    # the bench's own prediction and the figure it prints from this run
    supply = slicebench.predicted_supply(target, slicebench.header_file(corner, tmp_path / "level"), tmp_path / "level")
    assert supply.total_ma == pytest.approx(hand, rel=0.002)
    assert supply.bias_ma == pytest.approx(own, rel=0.001)
    printed = ngspice.printed("\n".join(line for line in slicebench.prbs_lines(run, 0.0, 1.6, supply)
                                        if not line.startswith(("code", " "))))
    assert printed["supply_level_ma"] == pytest.approx(hand, rel=0.002)
    assert abs(printed["supply_error_pct"]) < SUPPLY_PCT

    # the main tail, I_C3, the references or the bias cell left out, or a factor of 2, lies past the tolerance
    parts = (target["i_tail_a"] * 1e3, target["i_c3_a"] * 1e3, 1e3 * (target["ibias_a"] + target["iaux_a"]), own)
    for wrong in [hand - part for part in parts] + [2 * hand, hand / 2]:
        assert abs(run.supply_ma - wrong) > 2 * SUPPLY_PCT / 100 * hand
    # the slice is differential, so the two states draw the same current and an exchange of them moves nothing
    assert abs(sides["on"] - sides["off"]) < 0.1 * SUPPLY_PCT / 100 * hand


@pytest.mark.parametrize("measured, sign", [(71.0, 1), (70.0, -1)])
def test_supply_error_keeps_its_sign(measured, sign):
    supply = slicebench.Supply(56.0, 11.0, 2.0, 1.5)
    assert supply.total_ma == pytest.approx(70.5)
    assert supply.error_pct(measured) == pytest.approx(sign * 0.5 / 70.5 * 100)


def test_unusable_supply_figures_fail(tmp_path):
    with pytest.raises(BenchError, match="not a number"):
        slicebench.Supply(56.0, 11.0, 2.0, 1.5).error_pct(float("nan"))
    target = levels.read()[TYP]
    header = tmp_path / "header.spice"
    without = {key: value for key, value in target.items() if key != "i_c3_a"}
    with pytest.raises(BenchError, match="no usable i_c3_a"):
        slicebench.supply_deck(without, header)
    missing = dict(target, on={key: value for key, value in target["on"].items() if key != "A1"})
    with pytest.raises(BenchError, match="no usable level of A1 in the on state"):
        slicebench.supply_deck(missing, header)


def test_crossing_dip_against_the_level_calculation(typical):
    run, target, _ = typical
    assert run.dip_e1_v == pytest.approx(target["dip_e1_v"], rel=0.35)


# the step study

def _study(tmp_path, **changes):
    text = (ROOT / "benches/vce_step.toml").read_text()
    for key, value in changes.items():
        lines = [line for line in text.splitlines() if not line.startswith(f"{key} =")]
        if value is not None:
            lines.insert(3, f"{key} = {value}")
        text = "\n".join(lines) + "\n"
    path = tmp_path / "vce_step.toml"
    path.write_text(text)
    return path


def test_step_margin_of_the_committed_study():
    # the study runs on the klayout-pex netlist that the build writes, which make test builds first
    added = slicebench.step_margin(vcestep.extracted())
    study = slicebench.study()
    assert added == pytest.approx(max(0.0, study["vce_fine_v"] - study["vce_coarse_v"]))
    assert study["corner"] in [corner.name for corner in ngspice.corners()]
    assert study["code"] in slicebench.CODES


def test_study_of_another_netlist_is_refused(tmp_path):
    cells = tmp_path / "cells.spice"
    shutil.copy(CASES / "levels_no_bleed.spice", cells)
    with open(cells, "a") as handle:
        handle.write((ROOT / "schematics/ufp_capbank3.spice").read_text())
    with pytest.raises(BenchError, match="another netlist"):
        slicebench.step_margin(cells)


def test_digest_ignores_case_spacing_and_order():
    first = ".subckt a x\nR1 x 0 1\n.ends\n.subckt b y\nR2 y 0 2\n.ends\n"
    second = "* c\n.SUBCKT B  y\nr2 y 0 2\n.ends b\n.subckt a x\nR1 x 0 1\n.ends\n"
    assert netlist.digest(first) == netlist.digest(second)
    assert netlist.digest(first) != netlist.digest(first.replace("R2 y 0 2", "R2 y 0 3"))


@pytest.mark.parametrize("changes, message", [
    ({"added_v": "0.5"}, "fine less the coarse"),
    ({"digest": None}, "has no digest"),
    ({"vce_fine_v": "'high'"}, "not a number"),
])
def test_garbled_study_fails(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        slicebench.study(_study(tmp_path, **changes))


def test_missing_study_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the step study"):
        slicebench.study(tmp_path / "absent.toml")


def test_step_pick_in_both_orders():
    from ufpadskew.sim import vcestep
    device = vce.Hbt("x1.xq2", "out", "x1.b", "x1.m", "x1.xq2.t")
    low = ("typ", 0, vce.Peak(device, 1.51, 1e-9))
    high = ("fast", 0, vce.Peak(device, 1.53, 1e-9))
    assert vcestep.pick([low, high])[0] == "fast"
    assert vcestep.pick([high, low])[0] == "fast"
    with pytest.raises(BenchError):
        vcestep.pick([])


def test_bench_refuses_a_code_outside_the_bank():
    target = levels.read()[TYP]
    with pytest.raises(BenchError, match="outside 0..7"):
        slicebench.deck("ufp_doubler", 8, target, "header.spice", slicebench.SCHEMATICS[1])
    with pytest.raises(raw.RawError):
        raw.read(CASES / "absent.raw")


# bias inputs absent, late or out of proportion

def _bias_deck(target, state, ibias, iaux, vcc2_shift, devices):
    a, a_n = ("{vcc-0.4}", "{vcc}") if state == "on" else ("{vcc}", "{vcc-0.4}")
    lines = ["* ufp_doubler DC with its bias inputs scaled", "vdd vdd 0 dc {vdd}", "vio iovdd 0 dc {vcc}",
             f"vcc2 vcc2 0 dc {target['vcc2_v'] + vcc2_shift!r}", f"ibias iovdd ibias dc {target['ibias_a'] * ibias!r}",
             f"iaux iovdd iaux dc {target['iaux_a'] * iaux!r}", f"va a 0 dc {a}", f"van a_n 0 dc {a_n}",
             "rload out iovdd 50", "vb2 b2 0 0", "vb1 b1 0 0", "vb0 b0 0 0",
             f"x1 {' '.join(slicebench.PORTS['ufp_doubler'])} ufp_doubler", ".control", "set num_threads=1", "op"]
    for index, device in enumerate(devices):
        lines += [f"let vce_{index} = v({device.collector}) - v({device.emitter})", f"print vce_{index}"]
    return "\n".join(lines + [".endc", ".end"])


def _greatest_static(tmp_path, ibias, iaux, vcc2_shift=0.0):
    cells = netlist.read(*slicebench.SCHEMATICS)
    devices = vce.hbts(cells, "ufp_doubler", "x1", slicebench.PORTS["ufp_doubler"])
    committed = levels.read()
    found = []
    for corner in ngspice.corners():
        for state in ("on", "off"):
            text = ngspice.compose(_bias_deck(committed[corner.name], state, ibias, iaux, vcc2_shift, devices),
                                   corner, list(slicebench.SCHEMATICS))
            printed = ngspice.printed(ngspice.run(text, tmp_path / f"{corner.name}_{state}"))
            found += [(printed[f"vce_{index}"], device.name, corner.name, state)
                      for index, device in enumerate(devices)]
    return max(found)


@pytest.mark.parametrize("ibias, iaux", [(0.0, 0.0), (0.01, 0.01), (0.3, 0.3), (1.0, 0.0), (1.0, 0.3)])
def test_absent_or_low_bias_keeps_every_vce_under_the_limit(tmp_path, ibias, iaux):
    greatest = _greatest_static(tmp_path, ibias, iaux)
    assert greatest[0] < levels.limits().vce_max - 0.1, greatest


@pytest.mark.xfail(strict=True, reason="listed miss: IAUX ahead of IBIAS is the bias cell's to prevent, "
                                       "signoff/pending case:bias_sequence")
def test_iaux_ahead_of_ibias(tmp_path):
    assert _greatest_static(tmp_path, 0.1, 1.0)[0] < levels.limits().vce_max


@pytest.mark.xfail(strict=True, reason="listed miss: VCC2 far under its target is the bias cell's to prevent, "
                                       "signoff/pending case:bias_sequence")
def test_vcc2_far_under_its_target(tmp_path):
    assert _greatest_static(tmp_path, 1.0, 1.0, -0.35)[0] < levels.limits().vce_max


def test_cascode_top_share_against_a_hand_estimate(tmp_path):
    # with Q2's base held at B_on, M moves only by Q2's V_BE step between its on and its bleed current
    corner = next(item for item in ngspice.corners() if item.name == TYP)
    header = slicebench.header_file(corner, tmp_path)
    cells = slicebench.schematic_cells(tmp_path, (ROOT / "schematics/ufp_capbank3.spice",
                                                  ROOT / "schematics/ufp_cascode.spice"))
    target = levels.read()[TYP]
    run = slicebench.simulate("ufp_cascode", CODE, target, header, cells, tmp_path, corner.temp, count=BITS)
    step = (target["on"]["B"] - target["on"]["M"]) - (target["off"]["B"] - target["off"]["M"])
    hand = (1 - step / target["swing_v"]) * 100
    assert run.figures["share_upper_pct"] == pytest.approx(hand, abs=3.0)
    assert run.figures["share_upper_pct"] + run.figures["share_lower_pct"] == pytest.approx(100, abs=2.0)


# a start from 25 C where ngspice finds no operating point

def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 125\n.param vcc=3\n")
    moved = slicebench.header_at(header, 25, tmp_path / "start")
    assert moved.read_text() == "* corner\n.temp 25\n.param vcc=3\n"
    header.write_text("* corner\n.param vcc=3\n")
    with pytest.raises(BenchError, match="sets no .temp"):
        slicebench.header_at(header, 25, tmp_path / "start")


def test_bench_starts_again_from_25_c_only_where_no_operating_point_was_found(tmp_path, monkeypatch):
    corner = next(item for item in ngspice.corners() if item.name == TYP)
    header = slicebench.header_file(corner, tmp_path)
    cells = slicebench.schematic_cells(tmp_path)
    target = levels.read()[TYP]
    decks = []
    log = {"text": "Error: some other failure\n"}
    run = ngspice.run

    def failing_once(text, folder, *args):
        decks.append(text)
        if len(decks) == 1:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / "run.log").write_text(log["text"])
            raise ngspice.SpiceError("ngspice exited with 1")
        return run(text, folder, *args)

    monkeypatch.setattr(ngspice, "run", failing_once)
    with pytest.raises(ngspice.SpiceError):
        slicebench.simulate("ufp_doubler", CODE, target, header, cells, tmp_path / "other", corner.temp, count=BITS)
    assert len(decks) == 1

    decks.clear()
    log["text"] = slicebench.NO_OP + " successfully.\n"
    found = slicebench.simulate("ufp_doubler", CODE, target, header, cells, tmp_path / "none", corner.temp,
                                count=BITS)
    assert [".temp 25" in (tmp_path / "none" / "start" / "header.spice").read_text(), len(decks)] == [True, 3]
    assert "op\n" in decks[1] and ".nodeset v(x1.b)=" in decks[2] and "tran " in decks[2]
    assert 1.2 < found.figures["swing_v"] < 1.4


def test_bench_finds_its_operating_point_at_85_c(tmp_path):
    # the typical process at 85 C and 3.3 V at code 0, where ngspice found no operating point with the
    # thermal nodesets alone on the committed schematic
    corner = next(item for item in ngspice.corners() if item.name == TYP)
    moved = dataclasses.replace(corner, temp=85.0)
    header = slicebench.header_file(moved, tmp_path)
    found = slicebench.simulate("ufp_doubler", 0, levels.read()[TYP], header, slicebench.schematic_cells(tmp_path),
                                tmp_path, moved.temp, count=BITS)
    assert 1.2 < found.figures["swing_v"] < 1.4
