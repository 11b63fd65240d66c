import math
import re
from pathlib import Path

import numpy as np
import pytest

from ufpadskew.sim import biasbench, levels, netlist, ngspice, prbs, raw, slicebench
from ufpadskew.sim.biasbench import BiasBenchError
from ufpadskew.kit import kit_root

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BIAS = ROOT / "schematics" / "ufp_bias.spice"
TARGET = biasbench.Target(vcc2_v=2.74, ibias_a=1.0e-3, iaux_a=0.7e-3, i_c3_a=3.9e-3, e3_v=1.6,
                          a1_high_v=2.5, a1_low_v=2.1)
EPSILON_0 = 8.8541878128e-12


def waves(**vectors):
    names = list(vectors)
    return raw.Waves(Path("synthetic.raw"), "synthetic", "Transient Analysis", names,
                     np.column_stack([np.asarray(vectors[name], dtype=float) for name in names]))


def steady(vcc2=2.74, ibias=1.0e-3, iaux=0.7e-3, points=501, stop=biasbench.START):
    time = np.linspace(0.0, stop, points)
    return waves(time=time, vcc2=np.full(points, vcc2), **{"i(vmib)": np.full(points, ibias),
                                                             "i(vmia)": np.full(points, iaux)})


# targets

def test_target_takes_the_level_table():
    found = biasbench.target_of(levels.read()["typ_1p20V_3p30V_25C"])
    assert found.a1_high_v > found.a1_low_v
    assert 0 < found.share < 1


def test_target_without_a_figure_fails():
    corner = dict(levels.read()["typ_1p20V_3p30V_25C"])
    del corner["iaux_a"]
    with pytest.raises(BiasBenchError, match="lacks"):
        biasbench.target_of(corner)


def test_target_not_positive_fails():
    corner = dict(levels.read()["typ_1p20V_3p30V_25C"], ibias_a=0.0)
    with pytest.raises(BiasBenchError, match="not positive"):
        biasbench.target_of(corner)


# loads taken from the slice

def test_load_devices_come_from_the_slice():
    lines = biasbench.load_lines()
    assert len(lines) == len(biasbench.LOAD)
    rh = next(line for line in lines if line.startswith("xl_xrhn "))
    assert rh.split()[1:3] == ["vcc2", "b_n"]
    assert not any("selft" in line for line in lines)


def test_every_hbt_thermal_node_starts_at_zero_rise():
    lines = biasbench.thermal_lines(slicebench.BIAS)
    assert ".nodeset v(x1.xq1_0.t)=0" in lines and ".nodeset v(xl_xq3n.t)=0" in lines
    assert len(lines) == 48 + 6


def test_slice_without_its_rh_pair_fails():
    with pytest.raises(BiasBenchError, match="no XRH"):
        biasbench.load_lines(CASES / "bias_slice_no_rh.spice")


def test_garbled_slice_fails():
    with pytest.raises(BiasBenchError, match="cannot read"):
        biasbench.load_lines(CASES / "bias_slice_no_ends.spice")


def test_missing_slice_fails():
    with pytest.raises(BiasBenchError, match="cannot read"):
        biasbench.load_lines(CASES / "no_such_slice.spice")


# settled figures

@pytest.mark.parametrize("ibias, sign", [(1.02e-3, 1.0), (0.97e-3, -1.0)])
def test_ibias_error_keeps_its_sign_and_its_magnitude(ibias, sign):
    found = biasbench.settled(steady(ibias=ibias), TARGET)
    assert math.copysign(1.0, found["ibias_signed_error_pct"]) == sign
    assert found["ibias_error_pct"] == pytest.approx(abs(found["ibias_signed_error_pct"]))
    assert found["ibias_error_pct"] == pytest.approx(abs(ibias / 1e-3 - 1) * 100)


@pytest.mark.parametrize("vcc2", [2.71, 2.77])
def test_vcc2_static_error_is_a_magnitude(vcc2):
    found = biasbench.settled(steady(vcc2=vcc2), TARGET)
    assert found["vcc2_static_error_mv"] == pytest.approx(30.0)


def test_settled_figures_average_the_window_only():
    time = np.linspace(0.0, biasbench.START, 1001)
    ibias = np.where(time < biasbench.START - biasbench.WINDOW, 5e-3, 1.01e-3)
    found = biasbench.settled(waves(time=time, vcc2=np.full(time.size, 2.74),
                                    **{"i(vmib)": ibias, "i(vmia)": np.full(time.size, 0.7e-3)}), TARGET)
    assert found["ibias_signed_error_pct"] == pytest.approx(1.0, abs=0.05)


def test_missing_current_fails():
    time = np.linspace(0.0, biasbench.START, 11)
    with pytest.raises(BiasBenchError, match="i\\(vmia\\)"):
        biasbench.settled(waves(time=time, vcc2=np.full(11, 2.74), **{"i(vmib)": np.full(11, 1e-3)}), TARGET)


def test_not_a_number_fails():
    run = steady()
    run.data[3, run.names.index("vcc2")] = np.nan
    with pytest.raises(BiasBenchError, match="no usable"):
        biasbench.settled(run, TARGET)


def test_run_that_ends_early_fails():
    with pytest.raises(BiasBenchError, match="window"):
        biasbench.settled(steady(stop=biasbench.START / 10), TARGET)


# the longest run and VCC2 over the pattern

@pytest.mark.parametrize("bits, found", [([1, 1, 0, 0, 0], (2, 3)), ([0, 0, 0, 1, 1], (0, 3)),
                                         ([1, 0, 0, 1, 1], (1, 2))])
def test_longest_run_in_both_orders_and_the_first_of_a_tie(bits, found):
    assert biasbench.longest_run(bits) == found


def test_prbs7_longest_run_is_seven_ones():
    bits = prbs.bits(127)
    first, length = biasbench.longest_run(bits)
    assert length == 7 and bits[first] == 1


def test_empty_pattern_fails():
    with pytest.raises(BiasBenchError):
        biasbench.longest_run([])


def pattern_waves(level, dip_at, dip, bump_at, bump, bits):
    """VCC2 at level with a dip and a bump, each a 50 ps wide triangle"""
    time = np.arange(0.0, biasbench.START + (len(bits) + 2) / biasbench.RATE, 5e-12)
    vcc2 = np.full(time.size, level)
    for centre, height in ((dip_at, -dip), (bump_at, bump)):
        vcc2 += height * np.clip(1 - np.abs(time - centre) / 50e-12, 0, None)
    return waves(time=time, vcc2=vcc2)


@pytest.mark.parametrize("dip, bump", [(0.010, 0.025), (0.025, 0.010)])
def test_vcc2_error_takes_the_larger_of_a_dip_and_a_bump(dip, bump):
    bits = [0, 1, 1, 1, 0, 1, 0, 0]
    first, length = biasbench.longest_run(bits)
    inside = biasbench.START + (first + 1.5) / biasbench.RATE
    outside = biasbench.START + 6.5 / biasbench.RATE
    found = biasbench.pattern_run(pattern_waves(2.74, inside, dip, outside, bump, bits), TARGET, bits)
    assert found["vcc2_error_mv"] == pytest.approx(1e3 * max(dip, bump), rel=1e-6)
    assert found["vcc2_droop_mv"] == pytest.approx(1e3 * dip, rel=1e-6)


def test_droop_is_negative_when_vcc2_rises_in_the_run():
    bits = [0, 1, 1, 1, 0]
    first, _ = biasbench.longest_run(bits)
    start = biasbench.START + first / biasbench.RATE
    time = np.arange(0.0, biasbench.START + 7 / biasbench.RATE, 5e-12)
    vcc2 = 2.74 + 0.02 * np.clip((time - start) / 300e-12, 0, 1)
    found = biasbench.pattern_run(waves(time=time, vcc2=vcc2), TARGET, bits)
    assert found["vcc2_droop_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["vcc2_error_mv"] == pytest.approx(20.0)


def test_printed_figures_need_every_name():
    figures = dict.fromkeys(biasbench.SETTLED, 1.0)
    assert len(biasbench.lines(figures, pattern=False)) == len(biasbench.SETTLED)
    with pytest.raises(BiasBenchError, match="vcc2_droop_mv"):
        biasbench.lines(figures, pattern=True)


# the bench against hand figures at the typical corner

def typical():
    corner = next(item for item in ngspice.corners() if item.process == "tt")
    return corner, biasbench.target_of(levels.read()[corner.name])


def rppd_sheet():
    text = (kit_root() / ngspice.MODELS / "models" / "cornerRES.lib").read_text()
    block = text[text.index(".LIB res_typ"):]
    return float(re.search(r"rsh_rppd\s*=\s*([\d.]+)", block).group(1))


def test_ibias_against_the_reference_voltage_and_both_resistors(tmp_path):
    corner, target = typical()
    header = slicebench.header_file(corner, tmp_path)
    biasbench.simulate(target, header, BIAS, tmp_path, dict(corner.params)["vcc"], corner.vdd, pattern=False)
    run = raw.read(tmp_path / "bias.raw")
    inside = run.vector("time") >= biasbench.START - biasbench.WINDOW
    reference = float(np.mean(run.vector("rref")[inside]))
    ibias = float(np.mean(run.vector("i(vmib)")[inside]))

    cell = netlist.read(BIAS)["ufp_bias"]
    resistor = cell.instance("XRON")
    on_chip = rppd_sheet() * resistor.number("l") / resistor.number("w")
    mirror = cell.instance("XMB").number("w") / cell.instance("XMA").number("w")
    hand = reference * (1 / on_chip + 1 / biasbench.RREF) * mirror
    assert 0.85 < reference < 1.4
    assert ibias == pytest.approx(hand, rel=0.03)


def decoupling_farads():
    cell = netlist.read(BIAS)["ufp_bias"]
    device = cell.instance("XMDEC")
    text = (kit_root() / ngspice.MODELS / "models" / "sg13g2_moshv_parm.lib").read_text()
    oxide = float(re.search(r"toxo\s*=\s*'([\d.eE+-]+)\*sg13g2_hv_nmos_toxo'", text).group(1))
    area = device.number("w") * device.number("l") * device.number("m", 1)
    return 3.9 * EPSILON_0 / oxide * area


def test_droop_of_a_current_step_against_the_decoupling(tmp_path):
    # the replica R_h returned to iovdd: VCC2 then carries I_C3 only while the run holds B's side on
    corner, target = typical()
    header = slicebench.header_file(corner, tmp_path)
    load = [line.replace("xl_xrhn vcc2 ", "xl_xrhn iovdd ") for line in biasbench.load_lines()]
    figures = biasbench.simulate(target, header, BIAS, tmp_path, dict(corner.params)["vcc"], corner.vdd,
                                 load=load, step=5e-12)
    _, length = biasbench.longest_run(prbs.bits(biasbench.BITS))
    assert length == 7
    hand = 1e3 * target.i_c3_a * length / biasbench.RATE / decoupling_farads()
    assert 0.6 * hand < figures["vcc2_droop_mv"] < 1.1 * hand


def test_breakpoints_are_fine_over_the_longest_run_and_coarse_after():
    pattern = [0] + prbs.bits(biasbench.BITS)
    stop = biasbench.START + (len(pattern) + 2) / biasbench.RATE
    times = np.array(biasbench.breakpoints(pattern, stop))
    first, length = biasbench.longest_run(pattern)
    run_end = biasbench.START + (first + length) / biasbench.RATE
    inside = times <= run_end
    assert np.all(np.diff(times[inside]) <= biasbench.STEP * 1.001)
    assert np.max(np.diff(times)) <= biasbench.PATTERN_STEP * 1.001
    assert times[0] == pytest.approx(biasbench.START) and times[-1] >= stop
    assert np.all(np.diff(times) > 0)


def test_bench_error_fails_the_command_on_one_line(capsys):
    def body():
        raise BiasBenchError("no figure")
    assert slicebench.command("bias", body) == 1
    assert capsys.readouterr().err.strip() == "bias: no figure"
