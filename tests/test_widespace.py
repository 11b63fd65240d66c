import klayout.db as kdb
import pytest

from ufpadskew import widespace
from ufpadskew.devices import npn13g2
from ufpadskew.devices.grid import rule
from ufpadskew.rules import default
from ufpadskew.widespace import Limit, WideSpaceError, check_cell, gaps

RULES = default()
M1E = next(limit for limit in widespace.limits(RULES) if limit.rule == "M1.e")
MNE = next(limit for limit in widespace.limits(RULES) if limit.rule == "Mn.e" and limit.layer == "Metal2")


def region(*boxes):
    return kdb.Region([kdb.Box(*box) for box in boxes])


def beside(width=305, space=215, run=1005, thin=160):
    """a line width wide and 3 um long, and a thin one space to its right, beside it over run"""
    return region((0, 0, width, 3000), (width + space, 1000, width + space + thin, 1000 + run))


# limits

def test_limits_from_the_table():
    assert (M1E.space, M1E.width, M1E.run) == (220, 300, 1000)
    assert (MNE.space, MNE.width, MNE.run) == (240, 390, 1000)
    assert [limit.layer for limit in widespace.limits(RULES)].count("Metal5") == 2


def test_gap_just_past_every_limit():
    found = gaps(beside(), M1E)
    assert [(gap.space, gap.run) for gap in found] == [(215, 1005)]


@pytest.mark.parametrize("case", [dict(space=220), dict(run=1000), dict(width=300)])
def test_at_each_limit_no_gap(case):
    assert gaps(beside(**case), M1E) == []


def test_two_lines_both_at_the_width_no_gap():
    assert gaps(beside(width=300, thin=300), M1E) == []


def test_thin_line_on_the_left():
    found = gaps(region((0, 1000, 160, 2005), (375, 0, 680, 3000)), M1E)
    assert [(gap.space, gap.run) for gap in found] == [(215, 1005)]


def test_lines_across():
    found = gaps(region((0, 0, 3000, 305), (1000, 520, 2005, 680)), M1E)
    assert [(gap.space, gap.run) for gap in found] == [(215, 1005)]


def test_notch_of_one_polygon():
    # a U whose left arm is wide: the notch between the arms is the gap
    u_shape = region((0, 0, 400, 2000), (0, 0, 800, 200), (600, 0, 800, 2000))
    found = gaps(u_shape, M1E)
    assert [(gap.space, gap.run) for gap in found] == [(200, 1800)]


# a jog in the thin line splits the run

@pytest.mark.parametrize("first, second", [(180, 200), (200, 180)])
def test_jog_joins_the_run_and_keeps_the_least_space(first, second):
    lines = region((0, 0, 305, 3000), (305 + first, 0, 305 + first + 160, 600),
                   (305 + second, 600, 305 + second + 160, 1200))
    found = gaps(lines, M1E)
    assert [(gap.space, gap.run) for gap in found] == [(180, 1200)]


def test_two_short_lines_end_to_end_no_gap():
    lines = region((0, 0, 305, 3000), (485, 0, 645, 600), (485, 800, 645, 1400))
    assert gaps(lines, M1E) == []


def test_diagonal_lines():
    wide = kdb.Path([kdb.Point(0, 0), kdb.Point(3000, 3000)], 400).polygon()
    # the centre lines lie 2 shift / sqrt(2) apart, and the half widths take 0.28 um of that
    shift = 335
    thin = kdb.Path([kdb.Point(shift, -shift), kdb.Point(3000 + shift, 3000 - shift)], 160).polygon()
    found = gaps(kdb.Region([wide, thin]), M1E)
    assert len(found) == 1
    assert found[0].space == pytest.approx(shift * 2 ** 0.5 - 280, abs=2)
    assert found[0].run == pytest.approx(3000 * 2 ** 0.5, abs=2)


def test_metaln_width():
    assert [(gap.space, gap.run) for gap in gaps(beside(width=395, space=235), MNE)] == [(235, 1005)]
    assert gaps(beside(width=390, space=235), MNE) == []


def test_odd_width_is_refused():
    class Table(dict):
        pass
    table = Table({"M1.e": 0.22, "M1.e.w": 0.305, "M1.e.cr": 1.0})
    with pytest.raises(WideSpaceError, match="no whole half"):
        Limit.of(table, "M1.e", "Metal1")


# the kit's shielded form against the npn13G2 strap that ufp_bias once drew at M1.b

def strap_beside_emitter(space):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ufp_case")
    device = npn13g2(layout, 1, RULES)
    top.insert(kdb.CellInstArray(device.cell.cell_index(), kdb.Trans()))
    emitter = next(shape for shape in RULES.template("npn13G2").shapes
                   if shape.layer == "Metal1" and shape.place == "emitter")
    collector, base = device.terminals["C"].box, device.terminals["B"].box
    metal1 = layout.layer(*RULES.layer("Metal1"))
    top.shapes(metal1).insert(kdb.Box(collector.left, base.bottom, emitter.points[0][0] - space, collector.top))
    # a region of the layout's shapes reads them lazily, so it is copied before the layout goes
    return layout, top, kdb.Region(top.begin_shapes_rec(metal1)).merged()


def test_strap_at_m1b_against_a_hand_calculation():
    # the emitter's Metal1 is 0.70 x 1.555 um and the strap keeps M1.b from it
    _, _, metal = strap_beside_emitter(rule(RULES, "M1.b"))
    found = gaps(metal, M1E)
    assert [(gap.space, gap.run) for gap in found] == [(180, 1555)]


def test_strap_at_m1e_is_clean():
    _, _, metal = strap_beside_emitter(rule(RULES, "M1.e"))
    assert gaps(metal, M1E) == []


def shielded(metal):
    """the kit deck's form of M1.e: the metal against its own wide part, shielded"""
    metal = metal.merged()
    wide = metal.sized(-150).sized(150)
    return metal.separation_check(wide, 220, False, kdb.Region.Euclidian, None, 1001, None, True).count()


def test_the_shielded_form_misses_two_wide_lines():
    _, _, metal = strap_beside_emitter(rule(RULES, "M1.b"))
    assert shielded(metal) == 0
    assert shielded(beside(width=400, thin=700)) == 0
    assert len(gaps(metal, M1E)) == len(gaps(beside(width=400, thin=700), M1E)) == 1


def test_the_shielded_form_finds_a_thin_line_beside_a_wide_one():
    assert shielded(beside()) > 0


# files

def write(tmp_path, space, name="ufp_bias"):
    layout, top, _ = strap_beside_emitter(space)
    top.name = name
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_check_cell_finds_the_strap(tmp_path):
    found = check_cell(write(tmp_path, rule(RULES, "M1.b")), "ufp_bias")
    assert [(gap.rule, gap.layer, gap.space) for gap in found] == [("M1.e", "Metal1", 180)]


def test_missing_layout(tmp_path):
    with pytest.raises(WideSpaceError, match="no such layout"):
        check_cell(tmp_path / "ufp_bias.gds", "ufp_bias")


def test_garbled_layout(tmp_path):
    path = tmp_path / "ufp_bias.gds"
    path.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(WideSpaceError, match="not a readable layout"):
        check_cell(path, "ufp_bias")


def test_missing_cell(tmp_path):
    with pytest.raises(WideSpaceError, match="no cell ufp_bias"):
        check_cell(write(tmp_path, rule(RULES, "M1.e"), name="other"), "ufp_bias")


def test_cell_without_metal(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("ufp_bias")
    top.shapes(layout.layer(*RULES.layer("Activ"))).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "ufp_bias.gds"
    layout.write(str(path))
    with pytest.raises(WideSpaceError, match="holds no metal"):
        check_cell(path, "ufp_bias")


def test_command_fails_on_a_gap(tmp_path, capsys):
    write(tmp_path, rule(RULES, "M1.b"))
    assert widespace.main(["--gds", str(tmp_path), "ufp_bias"]) == 1
    out = capsys.readouterr().out
    assert "ufp_bias M1.e on Metal1, 0.180 um over a run of 1.555 um" in out
    assert out.splitlines()[-1] == "wide-line spaces: FAIL"


def test_command_passes_a_clean_cell(tmp_path, capsys):
    write(tmp_path, rule(RULES, "M1.e"))
    assert widespace.main(["--gds", str(tmp_path), "ufp_bias"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "wide-line spaces: pass"


def test_command_fails_on_a_missing_layout(tmp_path, capsys):
    assert widespace.main(["--gds", str(tmp_path), "ufp_bias"]) == 1
    assert "ufp_bias: cannot check" in capsys.readouterr().out
