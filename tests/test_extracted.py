import os
import subprocess
import sys
from pathlib import Path

import pytest

from ufpadskew.sim import levels, netlist, ngspice, slicebench, vce
from ufpadskew.sim.slicebench import BenchError
from ufpadskew.sim.vce import Hbt, Peak, VceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYP = "typ_1p20V_3p30V_25C"
SLOW = "slow_1p08V_3p00V_125C"
MAGIC = CASES / "extracted_magic.spice"
KPEX = CASES / "extracted_kpex.spice"
PORTS = slicebench.PORTS["ufp_doubler"]

# the first unit by name of Q2 and of Q1, and the nets M and E1, in each form
STACKS = {
    MAGIC: ("x1.x0", "x1.m", "x1.x1", "x1.e1"),
    KPEX: ("x1.x$2", "x1.\\$12", "x1.x$1", "x1.\\$4"),
}


def _devices(path, cell="ufp_doubler"):
    return vce.hbts(netlist.read(path), cell, "x1", slicebench.PORTS[cell])


def _stack(path, cell="ufp_doubler"):
    found = slicebench.slice_stack(cell, path, _devices(path, cell))
    return found.upper.name, found.middle, found.lower.name, found.emitter


# every npn13G2 of a flat netlist

@pytest.mark.parametrize("path, names", [
    (MAGIC, [f"x1.x{index}" for index in range(8)]),
    (KPEX, [f"x1.x${index}" for index in range(1, 9)]),
])
def test_every_npn13g2_of_a_flat_netlist_is_found(path, names):
    devices = _devices(path)
    assert sorted(device.name for device in devices) == sorted(names)
    assert all(device.thermal == f"{device.name}.t" for device in devices)
    follower = next(device for device in devices if device.base == "a_n")
    assert follower.collector == "iovdd"
    reference = next(device for device in devices if device.collector == "ibias")
    assert (reference.base, reference.emitter) == ("ibias", "0")


def test_model_name_in_any_case():
    text = (".subckt ufp_doubler A OUT iovss\nXa OUT A m iovss NPN13G2 nx=1\nXb m A iovss iovss Npn13g2 nx=1\n"
            "Xc OUT A m iovss npn13g2x nx=1\n.ends\n")
    found = vce.hbts(netlist.parse(text), "ufp_doubler", "x1", ("a", "out", "0"))
    assert [(device.name, device.collector, device.emitter) for device in found] == [
        ("x1.xa", "out", "x1.m"), ("x1.xb", "x1.m", "0")]


# Q1, Q2, M and E1 from the topology

@pytest.mark.parametrize("path", [MAGIC, KPEX])
def test_stack_of_a_flat_netlist(path):
    assert _stack(path) == STACKS[path]


@pytest.mark.parametrize("cell", ["ufp_doubler", "ufp_cascode"])
def test_stack_of_the_schematics_is_what_the_names_say(tmp_path, cell):
    cells = slicebench.schematic_cells(tmp_path, (ROOT / "schematics/ufp_capbank3.spice",
                                                  ROOT / f"schematics/{cell}.spice"))
    assert _stack(cells, cell) == ("x1.xq2", "x1.m", "x1.xq1", "x1.e1")


@pytest.mark.parametrize("path", [MAGIC, KPEX])
def test_stack_pick_in_both_orders(path):
    devices = _devices(path)
    out = vce.joined(netlist.read(path), "ufp_doubler", PORTS, "OUT")
    assert vce.stack(devices, out) == vce.stack(devices[::-1], out)
    assert vce.stack(devices, out).upper.name == STACKS[path][0]


@pytest.mark.parametrize("case, message", [
    ("extracted_no_out_collector.spice", r"no npn13G2 has its collector on OUT \(out\)"),
    ("extracted_emitters_apart.spice", r"units of Q2 \(x1.x0, x1.x2\) have their emitters on x1.m, x1.m_2"),
    ("extracted_no_lower.spice", r"no npn13G2 has its collector on M \(x1.\\\$12\)"),
])
def test_broken_stack_fails(case, message):
    with pytest.raises(VceError, match=message):
        _stack(CASES / case)


def test_lower_emitters_apart_fail():
    devices = [Hbt("x1.xa", "out", "x1.b", "x1.m", "x1.xa.t"), Hbt("x1.xb", "x1.m", "x1.a2", "x1.e1", "x1.xb.t"),
               Hbt("x1.xc", "x1.m", "x1.a2", "x1.e2", "x1.xc.t")]
    with pytest.raises(VceError, match="units of Q1"):
        vce.stack(devices, "out")
    with pytest.raises(VceError, match="units of Q1"):
        vce.stack(devices[::-1], "out")


def test_netlist_without_port_out_fails():
    cells = netlist.parse(".subckt ufp_doubler A Y iovss\nXa Y A m iovss npn13g2\n.ends\n")
    with pytest.raises(VceError, match="has no port OUT"):
        vce.joined(cells, "ufp_doubler", ("a", "out", "0"), "OUT")
    with pytest.raises(VceError, match="the bench joins 2"):
        vce.joined(netlist.parse(".subckt ufp_doubler A OUT iovss\n.ends\n"), "ufp_doubler", ("a", "out"), "OUT")
    with pytest.raises(VceError, match="no subckt ufp_cascode"):
        vce.joined(cells, "ufp_cascode", ("a", "out", "0"), "OUT")


def test_garbled_or_missing_netlist_fails():
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        _devices(CASES / "extracted_garbled.spice")
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        _devices(CASES / "extracted_absent.spice")


def test_both_flat_forms_run_the_bench_alike(tmp_path):
    # a short run of each hand-made form: the saved nets, thermal nodes and the stack must reach the figures
    corner = next(item for item in ngspice.corners() if item.name == TYP)
    target = levels.read()[TYP]
    runs = {}
    for path in (MAGIC, KPEX):
        folder = tmp_path / path.stem
        header = slicebench.header_file(corner, folder)
        runs[path] = slicebench.simulate("ufp_doubler", slicebench.SHIPPED_CODE, target, header, path, folder,
                                         corner.temp, count=16)
    magic, kpex = runs[MAGIC], runs[KPEX]
    for key in ("swing_v", "share_lower_pct", "share_upper_pct", "vce_on_min_v", "thermal_rise_k"):
        assert kpex.figures[key] == pytest.approx(magic.figures[key], rel=1e-4), key
    assert kpex.supply_ma == pytest.approx(magic.supply_ma, rel=1e-4)
    assert vce.greatest(kpex.peaks).vce == pytest.approx(vce.greatest(magic.peaks).vce, rel=1e-4)
    assert magic.figures["swing_v"] > 0.01


# Magic's netlist in the prbs_magic bench

def _aged(tmp_path, netlist_age, layout_age):
    path, layout = tmp_path / "ufp_doubler.spice", tmp_path / "ufp_doubler.gds"
    for item, age in ((path, netlist_age), (layout, layout_age)):
        if age is not None:
            item.write_text("")
            os.utime(item, ns=(1_700_000_000_000_000_000 - age, 1_700_000_000_000_000_000 - age))
    return path, layout


def test_netlist_newer_than_its_layout_is_taken(tmp_path):
    path, layout = _aged(tmp_path, 1_000, 2_000)
    assert slicebench.fresh(path, layout) == path
    path, layout = _aged(tmp_path, 0, 0)
    assert slicebench.fresh(path, layout) == path


@pytest.mark.parametrize("netlist_age, layout_age, message", [
    (2_000, 1_000, "older than"),
    (None, 1_000, "no extracted netlist"),
    (1_000, None, "no layout"),
])
def test_stale_or_missing_netlist_is_refused(tmp_path, netlist_age, layout_age, message):
    path, layout = _aged(tmp_path, netlist_age, layout_age)
    with pytest.raises(BenchError, match=message):
        slicebench.fresh(path, layout)


def test_magic_netlist_of_a_drawn_cell(extracted_bank, tmp_path):
    # the configuration sets the bank's extracted netlist through [vars], as the slice's must be
    path = slicebench.magic_netlist("ufp_capbank3", tmp_path, config=CASES / "extracted_pad.toml")
    assert path == tmp_path / "ufp_capbank3.spice"
    assert netlist.read(path)["ufp_capbank3"].ports == netlist.read(extracted_bank)["ufp_capbank3"].ports


@pytest.mark.parametrize("cell, config, message", [
    ("ufp_absent", CASES / "extracted_pad.toml", "signoff extract of ufp_absent failed"),
    ("ufp_capbank3", CASES / "extracted_pad_literal.toml", "ufp_capbank3_pex: .vars. has no such entry"),
    ("ufp_capbank3", CASES / "extracted_pad_unused.toml", "is not Magic's netlist"),
])
def test_project_netlist_in_place_of_magics_fails(extracted_bank, tmp_path, cell, config, message):
    with pytest.raises(BenchError, match=message):
        slicebench.magic_netlist(cell, tmp_path, config=config)


def test_same_netlist_twice_is_refused():
    slicebench.distinct(KPEX, MAGIC, "ufp_doubler")
    with pytest.raises(BenchError, match="hold the same ufp_doubler"):
        slicebench.distinct(MAGIC, MAGIC, "ufp_doubler")
    with pytest.raises(BenchError, match="no subckt ufp_cascode"):
        slicebench.distinct(KPEX, MAGIC, "ufp_cascode")


# corners of the comparison

def test_compared_at_the_rows_corners():
    assert slicebench.compared_corners() == [TYP]
    assert slicebench.compared_corners(CASES / "extracted_limits_every_corner.toml") == [
        corner.name for corner in ngspice.corners()]


@pytest.mark.parametrize("case, message", [
    ("extracted_limits_text_corners.toml", "not a list of names"),
    ("extracted_limits_no_row.toml", "0 spec rows extraction_agreement"),
    ("extracted_absent.toml", "cannot read the limits"),
])
def test_garbled_corners_of_the_row_fail(case, message):
    with pytest.raises(BenchError, match=message):
        slicebench.compared_corners(CASES / case)


def _bench(folder, corner, cells):
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_HEADER=str(folder / "absent.spice"), SIGNOFF_TEMP="125")
    return subprocess.run([sys.executable, "benches/prbs_magic.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_bench_prints_no_figure_at_a_corner_the_row_does_not_read(tmp_path):
    done = _bench(tmp_path, SLOW, KPEX)
    assert done.returncode == 0, done.stderr
    assert "nothing is measured" in done.stdout
    assert " = " not in done.stdout and list(tmp_path.iterdir()) == []


def test_bench_without_the_slice_fails_at_any_corner(tmp_path):
    # the sign-off takes a command that never reads its netlist for one that did not run on it
    for corner in (SLOW, TYP):
        done = _bench(tmp_path, corner, CASES / "extracted_absent.spice")
        assert done.returncode != 0 and "cannot read the netlist" in done.stderr
        done = _bench(tmp_path, corner, ROOT / "schematics/ufp_capbank3.spice")
        assert done.returncode != 0 and "no subckt ufp_doubler" in done.stderr


# the figure of the extraction_agreement row

@pytest.mark.parametrize("kpex, magic", [(1.50, 1.56), (1.56, 1.50)])
def test_vce_difference_in_both_orders(kpex, magic):
    assert slicebench.vce_difference_pct(kpex, magic) == pytest.approx(100 * 0.06 / kpex)
    assert slicebench.vce_difference_pct(kpex, magic) > 0


def test_vce_difference_just_past_the_row():
    assert slicebench.vce_difference_pct(1.4, 1.4 * 1.15 + 1e-5) > 15
    assert slicebench.vce_difference_pct(1.4, 1.4 * 0.85 - 1e-5) > 15
    assert slicebench.vce_difference_pct(1.4, 1.4 * 1.15 - 1e-5) <= 15
    assert slicebench.vce_difference_pct(1.4, 1.4) == 0


@pytest.mark.parametrize("kpex, magic", [(0.0, 1.5), (-1.5, 1.5), (float("nan"), 1.5), (1.5, float("inf"))])
def test_vce_difference_of_unusable_figures_fails(kpex, magic):
    with pytest.raises(BenchError, match="no V_CE difference"):
        slicebench.vce_difference_pct(kpex, magic)


def _run(peaks):
    figures = {"share_lower_pct": 49.0, "share_upper_pct": 51.0, "swing_v": 1.3, "vce_on_min_v": 0.6,
               "vce_on_min_device": "x1.x1", "thermal_rise_k": 16.0, "thermal_rise_device": "x1.x2"}
    found = [Peak(Hbt(name, "c", "b", "e", f"{name}.t"), value, 1e-9) for name, value in peaks]
    return slicebench.Run("ufp_doubler", slicebench.SHIPPED_CODE, 1e-12, found, figures, 70.5, 0.12)


@pytest.mark.parametrize("order", [1, -1])
def test_comparison_takes_the_greatest_of_each_run(order):
    kpex = _run([("x1.x$1", 1.40), ("x1.x$2", 1.52)][::order])
    magic = _run([("x1.x0", 1.61), ("x1.x1", 1.45)][::order])
    lines = slicebench.comparison_lines(kpex, magic)
    printed = ngspice.printed("\n".join(lines))
    assert printed["kpex_vce_max_raw_v"] == pytest.approx(1.52)
    assert printed["magic_vce_max_raw_v"] == pytest.approx(1.61)
    assert printed["vce_max_diff_pct"] == pytest.approx(100 * 0.09 / 1.52, abs=1e-4)
    assert printed["kpex_share_q2_pct"] == printed["magic_share_q2_pct"] == 51.0
    assert not [name for name in printed if not name.startswith(("kpex_", "magic_")) and name != "vce_max_diff_pct"]
