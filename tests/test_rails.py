import math
from pathlib import Path

import numpy as np
import pytest

from ufpadskew import kpex
from ufpadskew.sim import levels, ngspice, raw, rails, slicebench, vce
from ufpadskew.sim.slicebench import BenchError, Rails

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYP = "typ_1p20V_3p30V_25C"
FAST = "fast_1p32V_3p60V_m40C"
BITS = 32
HAND_PCT = 5.0


def waves(**vectors):
    names = list(vectors)
    return raw.Waves(Path("synthetic.raw"), "synthetic", "Transient Analysis", names,
                     np.column_stack([np.asarray(vectors[name], dtype=float) for name in names]))


def hbt(name):
    return vce.Hbt(name, "c", "b", "e", f"{name}.t")


# the path itself

@pytest.mark.parametrize("arguments, message", [
    ((0.0,), "positive inductance"),
    ((-1e-9,), "positive inductance"),
    ((1e-9, -1e-12), "negative"),
    ((1e-9, 0.0, 0.0), "resistor across"),
    ((math.nan,), "not a finite number"),
    ((1e-9, math.inf), "not a finite number"),
    ((True,), "not a finite number"),
    (("1n",), "not a finite number"),
])
def test_unusable_path_is_refused(arguments, message):
    with pytest.raises(BenchError, match=message):
        Rails(*arguments)


def test_path_text_names_both_rails_and_the_decoupling():
    assert rails.PATH.text.startswith("0.5 nH with 1000 ohm across on each of iovdd and iovss, 100 pF decoupling")
    assert "no decoupling" in rails.UNDECOUPLED.text


def _circuit(code, path):
    target = levels.read()[TYP]
    return slicebench.circuit("ufp_doubler", code, target, slicebench.SCHEMATICS[1], [], path)[0]


def test_circuit_behind_the_path():
    lines = _circuit(5, Rails(0.5e-9, 100e-12))
    for line in ("vio supply board dc {vcc}", "lio supply iovdd 5e-10", "rlio supply iovdd 1000", "lis board 0 5e-10",
                 "rlis board 0 1000", "cdecouple iovdd 0 1e-10", "vterm term board dc {vcc}", "rload out term 50",
                 "cpad out 0 1.5e-13", "cdiodes out 0 9.7e-14", "rref rref board 9100", "cref rref 0 2e-12",
                 "vb2 b2 iovdd dc 0", "vb1 b1 0 dc 0", "vb0 b0 iovdd dc 0", "vdd vdd board dc {vdd}"):
        assert line in lines
    assert "x2 vcc2 ibias_b iaux_b rref iovdd 0 vdd board ufp_bias" in lines
    assert any(line.startswith("x1 ") and line.endswith(" iovdd 0 vdd board ufp_doubler") for line in lines)
    assert not any(line.startswith("cdecouple") for line in _circuit(5, Rails(1e-9)))


def test_circuit_without_the_path_is_the_prbs_benchs():
    lines = _circuit(5, None)
    for line in ("vio iovdd 0 dc {vcc}", "rload out iovdd 50", "cpad out 0 1.5e-13", "rref rref 0 9100",
                 "cref rref 0 2e-12", "vb2 b2 0 dc {vcc * 1}", "vb1 b1 0 dc {vcc * 0}", "vdd vdd 0 dc {vdd}"):
        assert line in lines
    assert any(line.startswith("x1 ") and line.endswith(" iovdd 0 vdd 0 ufp_doubler") for line in lines)
    assert not any(line.split()[0] in ("lio", "lis", "vterm", "cdecouple") for line in lines)


def test_inputs_follow_the_chips_iovdd():
    target = levels.read()[TYP]
    text = slicebench.deck("ufp_doubler", 0, target, "header.spice", slicebench.SCHEMATICS[1], count=8,
                           rails=Rails(1e-9))[0]
    high = f"{{{target['off']['A']!r} - vcc}}"
    assert "Vin_p a iovdd PWL(0p " + high in text
    assert "Vin_n a_n iovdd PWL(" in text
    saved = {word for line in text.splitlines() if line.startswith(".save") for word in line.split()[1:]}
    assert {"iovdd", "board", "i(vio)"} <= saved


def test_cell_without_vss_is_refused():
    cells = slicebench.netlist.parse(".subckt one a b iovss\nR1 a b 1\n.ends\n")
    with pytest.raises(BenchError, match="no vss port"):
        slicebench.on_board(cells, "one", ("a", "b", "0"), Rails(1e-9))
    assert slicebench.on_board(cells, "one", ("a", "b", "0"), None) == ("a", "b", "0")


# ufp_bias's fingers

FINGERS = """.subckt fingers d s g
X1 d g s vss sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=1u l=1u
X2 s g d vss sg13_hv_pmos ad=3p pd=4u as=1p ps=2u w=1u l=1u
X3 s g d vss sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=1u l=1u
X4 s g d vss npn13G2 Nx=1
X5 s g d vss npn13G2 Nx=1
.ends
"""


def test_fingers_of_one_device_merge_whichever_way_they_face():
    merged = [line for line in kpex.merge_parallel(rails.facing(FINGERS)).splitlines() if line.startswith("X")]
    assert "X1 d g s vss sg13_hv_pmos ad=1p as=3p l=1u pd=2u ps=4u w=1u m=2" in merged
    assert "X3 d g s vss sg13_hv_pmos ad=3p as=1p l=1u pd=4u ps=2u w=1u m=1" in merged
    assert [line.split()[0] for line in merged] == ["X1", "X3", "X4", "X5"]


def test_mos_line_without_parameters_fails():
    with pytest.raises(BenchError, match="no parameter"):
        rails.facing("X1 d g s vss sg13_hv_nmos w\n")


# the rails' bounce

def test_bounce_is_peak_to_peak_after_the_lead_in():
    time = np.array([0.0, 100e-12, 250e-12, 300e-12, 400e-12])
    assert slicebench.bounce_v(waves(time=time, iovdd=[5.0, 3.3, 3.5, 3.0, 3.3])) == pytest.approx(3.5 - 3.0)
    assert slicebench.bounce_v(waves(time=time, iovdd=[5.0, 3.3, 3.0, 3.5, 3.3])) == pytest.approx(3.5 - 3.0)


def test_unusable_rails_fail():
    time = np.array([0.0, 300e-12])
    with pytest.raises(raw.RawError):
        slicebench.bounce_v(waves(time=time, iovss=[0.0, 0.0]))
    with pytest.raises(BenchError, match="no usable rail"):
        slicebench.bounce_v(waves(time=time, iovdd=[3.3, math.nan]))
    with pytest.raises(BenchError, match="no usable rail"):
        slicebench.bounce_v(waves(time=np.array([0.0, 100e-12]), iovdd=[3.3, 3.3]))


def test_bounce_of_a_current_step_against_a_hand_calculation(tmp_path):
    """a step of current drawn between the rails rings at the path's impedance sqrt(2 L / C)"""
    path = Rails(0.5e-9, 100e-12)
    step = 10e-3
    corner = next(item for item in ngspice.corners() if item.name == TYP)
    text = "\n".join(["* current step behind the supply path", *ngspice.header(corner), *path.lines(),
                      f"iload iovdd 0 pwl(0 0 50p 0 60p {step:g})", "cchip iovdd 0 1p",
                      ".control", "set filetype=binary", "tran 1p 3n 0 1p", "write rails.raw", ".endc", ".end"])
    ngspice.run(text + "\n", tmp_path)
    found = slicebench.bounce_v(raw.read(tmp_path / "rails.raw"), start=0.0)
    hand = 2 * step * math.sqrt(2 * path.inductance / (path.decoupling + 1e-12))
    assert found == pytest.approx(hand, rel=HAND_PCT / 100)


# the stored study

def _study(tmp_path, worst=((TYP, 0), (FAST, 7)), **changes):
    values = {"digest": '"abc"', "path": f'"{rails.PATH.text}"', "inductance_nh": "0.5", "decoupling_pf": "100",
              "vce_coarse_v": "1.53", "vce_fine_v": "1.531", "added_v": "0.001", **changes}
    lines = [f"{key} = {value}" for key, value in values.items() if value is not None]
    lines += [f'[[worst]]\ncorner = "{corner}"\ncode = {code}\nvce_v = 1.5' for corner, code in worst]
    path = tmp_path / "study.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_case_takes_the_corners_worst_code(tmp_path, monkeypatch):
    monkeypatch.setattr(slicebench, "digest", lambda cells, bias_cells: "abc")
    path = _study(tmp_path)
    assert rails.case(FAST, "cells", "bias", path) == (7, pytest.approx(0.001))
    assert rails.case(TYP, "cells", "bias", path) == (0, pytest.approx(0.001))
    with pytest.raises(BenchError, match="0 worst codes"):
        rails.case("slow_1p08V_3p00V_125C", "cells", "bias", path)
    with pytest.raises(BenchError, match="2 worst codes"):
        rails.case(FAST, "cells", "bias", _study(tmp_path, worst=[(FAST, 0), (FAST, 7)]))


def test_study_of_another_netlist_or_path_is_refused(tmp_path, monkeypatch):
    path = _study(tmp_path)
    monkeypatch.setattr(slicebench, "digest", lambda cells, bias_cells: "abd")
    with pytest.raises(BenchError, match="another netlist"):
        rails.case(FAST, "cells", "bias", path)
    monkeypatch.setattr(slicebench, "digest", lambda cells, bias_cells: "abc")
    with pytest.raises(BenchError, match="not 1 nH"):
        rails.case(FAST, "cells", "bias", path, Rails(1e-9, 100e-12))


@pytest.mark.parametrize("changes, message", [
    ({"added_v": "0.5"}, "fine less the coarse"),
    ({"digest": None}, "has no digest"),
    ({"vce_fine_v": "'high'"}, "not a number"),
    ({"decoupling_pf": "true"}, "not a number"),
    ({"worst": []}, "has no worst"),
    ({"worst": [(FAST, 3)]}, "code outside"),
])
def test_garbled_study_fails(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        rails.study(_study(tmp_path, **changes))


def test_missing_or_unreadable_study_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the supply path study"):
        rails.study(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("digest = \n")
    with pytest.raises(BenchError, match="not a valid"):
        rails.study(tmp_path / "bad.toml")


def test_worst_code_of_each_corner_in_both_orders():
    low, high = vce.Peak(hbt("x1.xq2"), 1.51, 1e-9), vce.Peak(hbt("x1.xq1"), 1.56, 2e-9)
    runs = [("typ", 0, low), ("typ", 7, high), ("fast", 4, high), ("fast", 0, low)]
    assert [(corner, code) for corner, code, _ in rails.worst_codes(runs)] == [("typ", 7), ("fast", 4)]
    assert [(corner, code) for corner, code, _ in rails.worst_codes(runs[::-1])] == [("fast", 4), ("typ", 7)]
    with pytest.raises(BenchError):
        rails.worst_codes([])


def test_case_lines_add_the_study_to_the_greatest_peak():
    run = slicebench.Run("ufp_doubler", 7, 1e-12, [vce.Peak(hbt("x1.xq2"), 1.52, 1e-9), vce.Peak(hbt("x1.xq1"), 1.55, 2e-9)],
                         {"share_lower_pct": 49.0, "share_upper_pct": 51.0, "swing_v": 1.33, "vce_on_min_v": 0.6,
                          "thermal_rise_k": 17.0}, 65.0, 0.01, bounce_v=0.08)
    printed = ngspice.printed("\n".join(rails.case_lines(run, rails.PATH, 0.002, 1.6)))
    assert printed["vce_max_raw_v"] == pytest.approx(1.55)
    assert printed["vce_max_v"] == pytest.approx(1.552)
    assert printed["rails_code"] == 7
    assert printed["bounce_v"] == pytest.approx(0.08)


# a second simulation: a vanishing path is the prbs bench's own circuit

@pytest.fixture(scope="module")
def both(tmp_path_factory):
    corner = next(item for item in ngspice.corners() if item.name == TYP)
    folder = tmp_path_factory.mktemp("rails")
    header = slicebench.header_file(corner, folder)
    cells = slicebench.schematic_cells(folder)
    target = levels.read()[TYP]
    return [slicebench.simulate("ufp_doubler", 0, target, header, cells, folder / name, corner.temp, count=BITS,
                                rails=path)
            for name, path in (("ideal", None), ("vanishing", Rails(1e-15)), ("path", rails.PATH))]


def test_vanishing_path_gives_the_prbs_benchs_figures(both):
    ideal, vanishing, _ = both
    assert vce.greatest(vanishing.peaks).vce == pytest.approx(vce.greatest(ideal.peaks).vce, abs=1e-3)
    assert vanishing.figures["swing_v"] == pytest.approx(ideal.figures["swing_v"], rel=1e-3)
    assert vanishing.bounce_v < 1e-3


def test_load_current_leaves_iovdd_behind_the_path(both):
    ideal, _, behind = both
    assert 0.02 < behind.bounce_v < 0.5
    load_ma = 1e3 * float(np.mean(3.3 - ideal.waves.vector("out"))) / slicebench.LOAD
    assert ideal.supply_ma - behind.supply_ma == pytest.approx(load_ma, rel=0.05)
