import klayout.db as kdb
import pytest

from ufpadskew.devices import Canvas, rsil, rsil_row
from ufpadskew.devices.grid import rule
from ufpadskew.devices.rsil import RsilMargins
from ufpadskew.rules import TABLE, Rules, default
from ufpadskew.sim.currents import contacts as current_contacts

RULES = default()
GRID = rule(RULES, "grid")
AREA = 1000 ** 2


def dbu(name):
    return rule(RULES, name)


def boxes(region):
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.bottom, box.left))


def encloses(outer, inner, distance):
    return (not inner.is_empty() and (inner - outer).is_empty()
            and outer.enclosing_check(inner, distance).is_empty())


def contact_rows(canvas, unit):
    found = boxes(canvas.region("Cont"))
    return ([box for box in found if box.top <= unit.body.bottom],
            [box for box in found if box.bottom >= unit.body.top])


def planted(tmp_path, old, new):
    text = TABLE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "table.toml"
    path.write_text(text.replace(old, new))
    return Rules(path)


def replaced(**values):
    rules = Rules()
    for name, value in values.items():
        (rules.devices if name in rules.devices else rules.rules)[name] = value
    return rules


@pytest.fixture(scope="module")
def unit():
    canvas = Canvas("rsil")
    return canvas, rsil(canvas, 0, 0, 2000, 13240)


# body and layers

def test_body_is_drawn_size(unit):
    canvas, found = unit
    core = canvas.region("PolyRes") & canvas.region("RES") & canvas.region("EXTBlock")
    assert boxes(core) == [kdb.Box(0, 0, 2000, 13240)] == [found.body]
    heads = canvas.region("GatPoly")
    assert (heads & canvas.region("RES")).is_empty()
    assert len(boxes(heads.interacting(core))) == 2
    for layer in ("pSD", "nSD.block", "SalBlock", "Activ"):
        assert canvas.region(layer).is_empty(), layer


def test_extension_block(unit):
    canvas, found = unit
    poly = canvas.region("GatPoly") + canvas.region("PolyRes")
    assert encloses(canvas.region("EXTBlock"), poly, dbu("Rsil.e"))
    assert not encloses(canvas.region("EXTBlock"), poly, dbu("Rsil.e") + GRID)
    assert boxes(canvas.region("EXTBlock")) == [found.block]


# heads

def test_six_square_contacts_across_two_um(unit):
    canvas, found = unit
    low, high = contact_rows(canvas, found)
    assert len(low) == len(high) == 6 == current_contacts(2.0, RULES)
    assert {(box.width(), box.height()) for box in low + high} == {(dbu("Cnt.a"), dbu("Cnt.a"))}
    assert {found.body.bottom - box.top for box in low} == {dbu("Rsil.b")}
    assert {box.bottom - found.body.top for box in high} == {dbu("Rsil.b")}
    assert encloses(canvas.region("GatPoly"), canvas.region("Cont"), dbu("Cnt.d"))
    assert canvas.region("Cont").space_check(dbu("Cnt.b")).is_empty()


@pytest.mark.parametrize("width, count", [(500, 1), (2000, 6), (2335, 6), (2340, 7), (5000, 14)])
def test_contacts_across_the_head(width, count):
    canvas = Canvas("rsil")
    found = rsil(canvas, 0, 0, width, 1000)
    low, high = contact_rows(canvas, found)
    assert len(low) == len(high) == count == current_contacts(width / 1000, RULES)
    assert {(box.width(), box.height()) for box in low + high} == {(dbu("Cnt.a"), dbu("Cnt.a"))}


def test_heads(unit):
    canvas, found = unit
    contacts = canvas.region("Cont")
    for head in (found.low, found.high):
        assert encloses(kdb.Region(head), contacts.interacting(kdb.Region(head)), dbu("M1.c1"))
        assert (kdb.Region(head) - canvas.region("GatPoly")).is_empty()
    assert found.low.top < found.body.bottom < found.body.top < found.high.bottom


# limits

def test_least_size():
    least = max(dbu("Rsil.a"), dbu("rsil_minW")), max(dbu("Rsil.f"), dbu("rsil_minL"))
    found = rsil(Canvas("rsil"), 0, 0, *least)
    assert found.low.area() >= RULES["M1.d"] * AREA
    with pytest.raises(ValueError, match="under Rsil.a"):
        rsil(Canvas("rsil"), 0, 0, least[0] - GRID, 2000)
    with pytest.raises(ValueError, match="under Rsil.f"):
        rsil(Canvas("rsil"), 0, 0, 2000, least[1] - GRID)


@pytest.mark.parametrize("values, width, length", [
    ({"Rsil.a": 0.6}, 600, 500),
    ({"rsil_minW": 0.6}, 600, 500),
    ({"Rsil.f": 0.7}, 500, 700),
    ({"rsil_minL": 0.7}, 500, 700),
])
def test_least_takes_the_greater_rule(values, width, length):
    margins = RsilMargins.of(replaced(**values))
    assert (margins.least_width, margins.least_length) == (width, length)


@pytest.mark.parametrize("arguments, error, message", [
    ((0, 0, 2001, 13240), ValueError, "width = 2001 is off the 5 database-unit grid"),
    ((0, 0, 2000, 13243), ValueError, "length = 13243 is off"),
    ((3, 0, 2000, 13240), ValueError, "x = 3 is off"),
    ((0, 0, 2000.0, 13240), TypeError, "width = 2000.0 must be a whole number"),
    ((0, 0, 2000, True), TypeError, "length = True must be a whole number"),
])
def test_off_grid_refused(arguments, error, message):
    with pytest.raises(error, match=message):
        rsil(Canvas("rsil"), *arguments)


def test_rule_table_without_an_rsil_rule(tmp_path):
    rules = planted(tmp_path, '"Rsil.b" = { value = 0.12, section = "6.2 Rsil" }\n', "")
    with pytest.raises(KeyError, match="Rsil.b"):
        rsil(Canvas("rsil", rules), 0, 0, 2000, 13240)


def test_rule_table_without_the_res_layer(tmp_path):
    rules = planted(tmp_path, '"RES" = { gds = [24, 0], section = "2 Layer Table" }\n', "")
    with pytest.raises(KeyError, match="layer RES"):
        rsil(Canvas("rsil", rules), 0, 0, 2000, 13240)


# unit rows

@pytest.mark.parametrize("count", [1, 5, 50])
def test_row_at_the_least_spacing(count):
    canvas = Canvas("row")
    units = rsil_row(canvas, 0, 0, 2000, 13240, count)
    assert len(units) == count
    assert [unit.body.left for unit in units] == [index * (2000 + 180) for index in range(count)]
    assert {(unit.body.width(), unit.body.height()) for unit in units} == {(2000, 13240)}
    assert len(boxes(canvas.region("Cont"))) == 12 * count
    poly = canvas.region("GatPoly") + canvas.region("PolyRes")
    metal = canvas.region("Metal1")
    assert len(boxes(poly)) == count
    assert poly.space_check(dbu("Gat.b")).is_empty()
    assert metal.space_check(dbu("M1.b")).is_empty()
    assert canvas.region("RES").separation_check(canvas.region("Cont"), dbu("Rsil.b")).is_empty()
    if count > 1:
        assert not poly.space_check(dbu("Gat.b") + GRID).is_empty()
        assert not metal.space_check(dbu("M1.b") + GRID).is_empty()
        assert [unit.low for unit in units] == sorted((unit.low for unit in units), key=lambda box: box.left)


@pytest.mark.parametrize("values, space", [
    ({"Gat.b": 0.2}, 200),
    ({"rsil_minPS": 0.2}, 200),
    ({"M1.b": 0.2}, 200),
    ({"Gat.b": 0.21, "M1.b": 0.2}, 210),
    ({"Gat.b": 0.2, "M1.b": 0.21}, 210),
])
def test_row_space_takes_the_greatest_rule(values, space):
    rules = replaced(**values)
    assert RsilMargins.of(rules).unit_space == space
    units = rsil_row(Canvas("row", rules), 0, 0, 2000, 13240, 2)
    assert units[1].body.left - units[0].body.right == space


@pytest.mark.parametrize("count", [0, -1, 2.0, True, None])
def test_row_count_refused(count):
    with pytest.raises(ValueError, match="rsil row"):
        rsil_row(Canvas("row"), 0, 0, 2000, 13240, count)


def test_row_off_grid_width_refused():
    with pytest.raises(ValueError, match="off the 5 database-unit grid"):
        rsil_row(Canvas("row"), 0, 0, 2002, 13240, 5)
