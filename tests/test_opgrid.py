import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import slice_hand
from ufpadskew.sim import levels, ngspice, opgrid, raw, slicebench, vce
from ufpadskew.sim.opgrid import GridError, Point

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
LIMIT = 1.6
FLOOR = 0.4
FIGURES = {"vcc2_v": 2.74, "ibias_ma": 1.06, "iaux_ma": 0.75, "supply_ma": 70.7, "vce_max_v": 1.28,
           "vce_on_min_v": 0.61}


def point(vce=1.28, temp=25.0, state="on", converged=True, device="x1.xq2n", floor=0.61):
    figures = dict(FIGURES, vce_max_v=vce, vce_on_min_v=floor) if converged else {}
    return Point("tt", temp, 3.3, state, converged, figures, device if converged else "",
                 error="" if converged else "doAnalyses: OP:  Timestep too small",
                 method=opgrid.METHODS[0] if converged else "", floor_device="x1.xq2" if converged else "")


@pytest.fixture(scope="module")
def committed():
    return opgrid.read()


@pytest.fixture(scope="module")
def typical_corner():
    return next(corner for corner in ngspice.corners() if corner.process == "tt")


# judging

def test_just_past_the_limit_is_a_miss():
    found = opgrid.misses([point(LIMIT + 1e-4), point(LIMIT, temp=85.0), point(LIMIT - 1e-4, temp=105.0)], LIMIT,
                          FLOOR)
    assert found == ["tt 25 C 3.3 V on: x1.xq2n at 1.600 V"]


def test_just_under_the_floor_is_a_miss():
    found = opgrid.misses([point(floor=FLOOR - 1e-4), point(floor=FLOOR, temp=85.0),
                           point(floor=FLOOR + 1e-4, temp=105.0)], LIMIT, FLOOR)
    assert found == ["tt 25 C 3.3 V on: x1.xq2 on at 0.400 V"]


def test_a_point_past_both_bounds_gives_both_misses():
    found = opgrid.misses([point(LIMIT + 0.01, floor=FLOOR - 0.01)], LIMIT, FLOOR)
    assert found == ["tt 25 C 3.3 V on: x1.xq2n at 1.610 V", "tt 25 C 3.3 V on: x1.xq2 on at 0.390 V"]


def test_a_point_with_no_operating_point_is_a_miss():
    found = opgrid.misses([point(converged=False), point(1.2, temp=85.0)], LIMIT, FLOOR)
    assert found == ["tt 25 C 3.3 V on: no operating point (doAnalyses: OP:  Timestep too small)"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_greatest_in_either_order(order):
    points = [point(1.31, temp=85.0), point(1.42, temp=105.0), point(converged=False, temp=125.0)][::order]
    assert opgrid.worst(points).temp == 105.0


def _operating_point(vces):
    names = ["vcc2", "i(vmib)", "i(vmia)", "i(vio)"] + [f"c{k}" for k in range(len(vces))]
    values = [2.74, 1.06e-3, 0.75e-3, -70.7e-3] + list(vces)
    return raw.Waves(Path("op.raw"), "t", "Operating Point", names, np.array([values]))


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_device_in_either_order(order):
    devices = [vce.Hbt(name, f"c{k}", "b", "0", f"{name}.t") for k, name in enumerate(["x1.xq1", "x1.xq2"])]
    figures, device = opgrid.measure(_operating_point([1.2, 1.3][::order]), devices)
    assert (figures["vce_max_v"], device) == (1.3, "x1.xq2" if order == 1 else "x1.xq1")
    figures, device = opgrid.measure(_operating_point([1.3, 1.3]), devices[::order])
    assert (figures["vce_max_v"], device) == (1.3, "x1.xq1")
    assert (figures["ibias_ma"], figures["supply_ma"]) == (pytest.approx(1.06), pytest.approx(70.7))


def _pair(on, off, temp=25.0):
    """both states of one point, each device given as (V_BE, V_CE)"""
    return [replace(point(temp=temp, state=state), static=tuple((name, *values) for name, values in devices.items()))
            for state, devices in (("on", on), ("off", off))]


def test_floor_takes_conducting_devices_alone():
    # xq1 is off in the off state, 0.2 V under its on-state V_BE, so its low V_CE there does not count
    on, off = opgrid.floors(_pair({"x1.xq1": (0.90, 0.55), "x1.xqt1": (0.80, 0.70)},
                                  {"x1.xq1": (0.70, 0.30), "x1.xqt1": (0.80, 0.69)}))
    assert (on.figures["vce_on_min_v"], on.floor_device) == (0.55, "x1.xq1")
    assert (off.figures["vce_on_min_v"], off.floor_device) == (0.69, "x1.xqt1")


def test_floor_counts_a_device_within_three_thermal_voltages():
    thermal = vce.BOLTZMANN_OVER_Q * (125.0 + vce.KELVIN)
    inside, outside = 0.90 - 2.9 * thermal, 0.90 - 3.1 * thermal
    for base_emitter, expected in ((inside, 0.30), (outside, 0.70)):
        _, off = opgrid.floors(_pair({"x1.xq1": (0.90, 0.55), "x1.xqt1": (0.80, 0.70)},
                                     {"x1.xq1": (base_emitter, 0.30), "x1.xqt1": (0.80, 0.70)}, temp=125.0))
        assert off.figures["vce_on_min_v"] == expected


@pytest.mark.parametrize("order", [1, -1])
def test_floor_takes_the_least_in_either_order(order):
    devices = [("x1.xq1", (0.9, 0.52)), ("x1.xq2", (0.9, 0.47))][::order]
    on, _ = opgrid.floors(_pair(dict(devices), dict(devices)))
    assert (on.figures["vce_on_min_v"], on.floor_device) == (0.47, "x1.xq2")


def test_floor_with_the_other_state_missing_takes_its_own_state():
    on = replace(point(), static=(("x1.xq1", 0.7, 0.30), ("x1.xqt1", 0.8, 0.70)))
    found = opgrid.floors([on, point(state="off", converged=False)])
    assert found[0].figures["vce_on_min_v"] == 0.30
    assert not found[1].converged


def test_floor_without_device_figures_fails():
    with pytest.raises(GridError, match="no V_BE and V_CE"):
        opgrid.floors([point(), point(state="off")])


def test_worst_of_no_converged_point_fails():
    with pytest.raises(GridError, match="no point of the grid converged"):
        opgrid.worst([point(converged=False)])


# inputs and starts

def test_inputs_keep_their_levels_against_iovdd():
    target = {"on": {"A": 2.9, "A_N": 3.3, "iovdd": 3.3}}
    assert opgrid.inputs(target, "on", 3.0) == ["va a 0 dc 2.6", "van a_n 0 dc 3"]


def test_nodesets_leave_out_inner_nodes_and_currents():
    waves = raw.Waves(Path("op.raw"), "t", "Operating Point",
                      ["v(x1.b)", "v(n.x2.xm1.nsg13_hv_pmos#bi)", "i(vio)", "v(x1.xq3.t)"],
                      np.array([[2.26, 1.0, -0.07, 5.5]]))
    assert slicebench.nodesets(waves) == [".nodeset v(x1.b)=2.26", ".nodeset v(x1.xq3.t)=5.5"]


def test_reason_is_the_line_where_ngspice_gave_up(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "doAnalyses: OP:  Timestep too small; trouble with x2.xq1_0\n")
    assert opgrid.reason(log) == "doAnalyses: OP:  Timestep too small; trouble with x2.xq1_0"
    assert opgrid.reason(tmp_path / "none.log") == ""


def _sweep(temps, names=("temp-sweep", "v(x1.b)")):
    data = np.array([[temp, 2.0 + temp / 1e3] for temp in temps]).reshape(len(temps), 2)
    return raw.Waves(Path("op.raw"), "t", "operating point", list(names), data)


def _fails(message):
    def method():
        raise GridError(message)
    return method


def test_a_point_that_both_starts_miss_is_found_by_the_sweep():
    found = opgrid.first_found(zip(opgrid.METHODS, [_fails("Timestep too small"), _fails("Timestep too small"),
                                                    lambda: "swept"]))
    assert found == ("swept", "temperature sweep from 25 C",
                     ["thermal nodesets: Timestep too small", "nodesets from 25 C: Timestep too small"])


def test_a_point_that_every_method_misses_names_each():
    waves, method, errors = opgrid.first_found(zip(opgrid.METHODS, [_fails("a"), _fails("b"), _fails("c")]))
    assert (waves, method) == (None, "")
    assert errors == ["thermal nodesets: a", "nodesets from 25 C: b", "temperature sweep from 25 C: c"]


def test_the_first_method_that_finds_one_is_taken():
    assert opgrid.first_found(zip(opgrid.METHODS, [lambda: "direct", _fails("b"), lambda: "swept"]))[:2] == (
        "direct", "thermal nodesets")


@pytest.mark.parametrize("temp, line", [(125.0, "dc temp 25 125 5"), (-40.0, "dc temp 25 -40 -5"),
                                        (25.0, "dc temp 25 25 5")])
def test_sweep_runs_from_25_c_toward_the_point(temp, line):
    text = opgrid.sweep_deck("* t", "header.spice", ["r1 a 0 1k"], temp)
    assert line in text.splitlines()


def test_sweep_gives_its_last_row_alone():
    waves = opgrid.last_point(_sweep([25.0, 75.0, 125.0]), 125.0)
    assert waves.data.tolist() == [[125.0, 2.125]]
    assert float(waves.vector("x1.b")[0]) == 2.125


@pytest.mark.parametrize("waves, message", [
    (_sweep([25.0, 75.0, 120.0]), "the sweep ends at 120 C, not 125 C"),
    (_sweep([]), "not a sweep of the temperature"),
    (_sweep([125.0], names=("v(x1.a)", "v(x1.b)")), "not a sweep of the temperature"),
])
def test_short_or_other_plot_is_no_operating_point(waves, message):
    with pytest.raises(GridError, match=re.escape(message)):
        opgrid.last_point(waves, 125.0)


def test_sweep_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda text, folder: "")
    with pytest.raises(GridError, match="op.raw"):
        opgrid.swept(["r1 a 0 1k"], tmp_path / "header.spice", 125.0, tmp_path)


def test_sweep_ends_on_the_operating_point(tmp_path):
    # the IBIAS reference at the fast corner at 125 C, where ngspice's own operating point converges
    corner = replace(next(corner for corner in ngspice.corners() if corner.process == "ff"), temp=125.0)
    header = slicebench.header_file(corner, tmp_path)
    body = (ROOT / "tests" / "cases" / "opgrid_reference.spice").read_text().splitlines()[1:]
    direct = opgrid.solve(slicebench.op_deck("* reference", header, body), tmp_path / "direct")
    swept = opgrid.swept(body, header, 125.0, tmp_path / "sweep")
    for node in ("nr1", "er1", "ibias"):
        assert float(swept.vector(node)[0]) == pytest.approx(float(direct.vector(node)[0]), abs=1e-4), node
    assert float(swept.vector("xqr1.t")[0]) == pytest.approx(float(direct.vector("xqr1.t")[0]), abs=0.02)
    assert float(swept.vector("xqr1.t")[0]) > 5.0


# the grid file

def test_committed_grid_holds_every_point(committed):
    points, limit, floor, _ = committed
    assert floor == levels.limits().floor_row
    assert len(points) == 3 * len(opgrid.TEMPS) * len(opgrid.SUPPLIES) * len(opgrid.STATES)
    assert limit == levels.limits().vce_max


def test_written_grid_reads_back(tmp_path, typical_corner):
    points = [Point("tt", temp, vcc, state, True, dict(FIGURES), "x1.xq2n", method=opgrid.METHODS[0])
              for temp in opgrid.TEMPS for vcc in opgrid.SUPPLIES for state in opgrid.STATES]
    points = [replace(item, floor_device="x1.xq2") for item in points]
    points[5] = Point("tt", points[5].temp, points[5].vcc, points[5].state, False, {},
                      error='no "operating" point')
    points[6] = replace(points[6], method=opgrid.METHODS[2])
    opgrid.write(points, LIMIT, FLOOR, "0123", tmp_path / "grid.toml")
    assert opgrid.read(tmp_path / "grid.toml", [typical_corner]) == (points, LIMIT, FLOOR, "0123")


def test_committed_grid_ran_on_the_committed_schematics(committed, tmp_path):
    assert committed[3] == slicebench.digest(slicebench.schematic_cells(tmp_path)), "run make op-grid"


def _without_first_point(text):
    blocks = text.split("[[point]]")
    return "[[point]]".join([blocks[0], *blocks[2:]])


@pytest.mark.parametrize("change, message", [
    (_without_first_point, "1 points missing, the first tt -40 C 3 V on"),
    (lambda text: text.replace("[[point]]", "[[point]", 1), "not a valid operating point grid"),
    (lambda text: re.sub(r"vcc2_v = [\d.]+", 'vcc2_v = "2.7"', text, count=1), "vcc2_v is not a number"),
    (lambda text: text.replace('method = "thermal nodesets"', 'method = "guess"', 1), "method 'guess'"),
    (lambda text: text.replace("converged = true", "converged = 1", 1), "converged is not true or false"),
    (lambda text: text.replace("limit_v = 1.6", ""), "limit_v is not a number"),
    (lambda text: text.replace("floor_v = 0.4", ""), "floor_v is not a number"),
    (lambda text: re.sub(r'floor_device = ".*"', "", text, count=1), "no device named"),
    (lambda text: re.sub(r"vce_on_min_v = [\d.]+", "", text, count=1), "vce_on_min_v is not a number"),
    (lambda text: re.sub(r'digest = ".*"', "", text), "no digest of the netlists"),
    (lambda text: text + text[text.index("[[point]]"):text.index("[[point]]", text.index("[[point]]") + 1)],
     "a point is given twice"),
])
def test_garbled_or_short_grid_fails(tmp_path, change, message):
    path = tmp_path / "grid.toml"
    path.write_text(change(opgrid.GRID.read_text()))
    with pytest.raises(GridError, match=re.escape(message)):
        opgrid.read(path)


def test_missing_grid_fails(tmp_path):
    with pytest.raises(GridError, match="run make op-grid"):
        opgrid.read(tmp_path / "none.toml")


# against the level calculation at the locked corners

def _locked_points(committed, corner):
    points = committed[0]
    vcc = dict(corner.params)["vcc"]
    return [opgrid.point_at(points, corner.process, corner.temp, vcc, state) for state in opgrid.STATES]


def _matches(found, target):
    return (abs(found.figures["vcc2_v"] - target["vcc2_v"]) < 0.030
            and abs(found.figures["ibias_ma"] / (1e3 * target["ibias_a"]) - 1) < 0.02)


@pytest.mark.xfail(strict=True, reason="listed miss (case:ibias_tc): at the fast corner IBIAS is 2.7 % over the level "
                   "calculation's target since the slice's tail degeneration was shortened to fit its frame")
def test_locked_corners_against_the_level_calculation(committed):
    # VCC2 within its 30 mV tolerance and IBIAS within 2 %, which no other corner's targets meet
    targets = levels.read()
    for corner in ngspice.corners():
        for found in _locked_points(committed, corner):
            assert _matches(found, targets[corner.name]), (corner.name, found.figures)
            others = [name for name in targets if name != corner.name and _matches(found, targets[name])]
            assert not others, (corner.name, others)


def test_greatest_static_vce_against_the_level_calculation(committed):
    # the level table's V_CE of the same device and state, which takes VCC2 30 mV high
    targets = levels.read()
    limits = levels.limits()
    for corner in ngspice.corners():
        rows = {row.name.lower(): row for row in levels.table_rows(targets[corner.name], limits)}
        for found in _locked_points(committed, corner):
            row = rows[found.vce_device.split(".")[-1]]
            assert found.figures["vce_max_v"] == pytest.approx(row.vce[found.state], abs=0.05), found.label
            other = "off" if found.state == "on" else "on"
            assert abs(found.figures["vce_max_v"] - row.vce[other]) > 0.05, found.label


def test_supply_current_against_the_level_calculation(committed, typical_corner, tmp_path):
    # the slice's own current from the level calculation, I_C3 and ufp_bias's own current
    target = levels.read()[typical_corner.name]
    own = slice_hand.bias_own_ma(typical_corner, target, tmp_path)
    for found in _locked_points(committed, typical_corner):
        hand = slice_hand.slice_side_ma(target, found.state) + 1e3 * target["i_c3_a"] + own
        assert found.figures["supply_ma"] == pytest.approx(hand, rel=0.03), found.state
        assert found.figures["iaux_ma"] == pytest.approx(1e3 * target["iaux_a"], rel=0.03)


# the pending list

def test_pending_names_every_miss(committed):
    points, limit, floor, _ = committed
    found = opgrid.misses(points, limit, floor)
    rows = [line for line in PENDING.read_text().splitlines() if line.startswith("case:op_grid ")]
    if not found:
        assert not rows, "case:op_grid is listed but the grid has no miss"
        return
    assert len(rows) == 1
    for miss in found:
        assert miss.split(":")[0] in rows[0], miss
