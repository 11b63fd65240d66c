import klayout.db as kdb
import pytest

from ufpadskew.devices import (METALS, Box, Canvas, cap_cmim, cmim_capacitance, nmos_hv, pin_label,
                               ptap_strip, via_stack)
from ufpadskew.devices.label import TEXT_LAYERS
from ufpadskew.rules import default

RULES = default()
GRID = RULES["grid"]

# cut: lower and upper metal, and their enclosure rules
CUTS = {
    "Via1": ("Metal1", "Metal2", "V1.c1", "Mn.c1"),
    "Via2": ("Metal2", "Metal3", "Vn.c1", "Mn.c1"),
    "Via3": ("Metal3", "Metal4", "Vn.c1", "Mn.c1"),
    "Via4": ("Metal4", "Metal5", "Vn.c1", "Mn.c1"),
    "TopVia1": ("Metal5", "TopMetal1", "TV1.c", "TV1.d"),
}


def dbu(value):
    return int(round(value / 0.001))


def encloses(outer, inner, distance):
    """inner lies inside outer with at least distance (um) to every outer edge"""
    return (not inner.is_empty() and (inner - outer).is_empty()
            and outer.enclosing_check(inner, dbu(distance)).is_empty())


def boxes(region):
    return sorted(polygon.bbox() for polygon in region.each())


def test_enclosure_check_fails_when_short():
    outer = kdb.Region(kdb.Box(0, 0, 1000, 1000))
    assert encloses(outer, kdb.Region(kdb.Box(100, 100, 900, 900)), 0.1)
    assert not encloses(outer, kdb.Region(kdb.Box(100, 100, 905, 900)), 0.1)
    assert not encloses(outer, kdb.Region(kdb.Box(1100, 100, 1200, 900)), 0.1)


# cap_cmim

@pytest.fixture(scope="module")
def cmim():
    canvas = Canvas("cmim")
    cap_cmim(canvas, Box(0.0, 0.0, 10.0, 5.0))
    return canvas


def test_cmim_bottom_plate(cmim):
    mim = cmim.region("MIM")
    assert encloses(cmim.region("Metal5"), mim, RULES["MIM.c"])
    assert not encloses(cmim.region("Metal5"), mim, RULES["MIM.c"] + GRID)


def test_cmim_cuts_in_mim(cmim):
    assert encloses(cmim.region("MIM"), cmim.region("Vmim"), RULES["MIM.d"])


def test_cmim_cuts_in_top_plate(cmim):
    assert encloses(cmim.region("TopMetal1"), cmim.region("Vmim"), RULES["TV1.d"])


def test_cmim_cut_size(cmim):
    cuts = boxes(cmim.region("Vmim"))
    assert len(cuts) > 1
    assert {(box.width(), box.height()) for box in cuts} == {(dbu(RULES["TV1.a"]), dbu(RULES["TV1.a"]))}
    assert cmim.region("Vmim").space_check(dbu(RULES["TV1.b"])).is_empty()


def test_cmim_narrow_top_plate():
    canvas = Canvas("cmim")
    mim = Box(0.0, 0.0, 10.0, 5.0)
    cap_cmim(canvas, mim, top_plate=Box(-0.06, 1.0, 10.06, 4.0))
    cuts = canvas.region("Vmim")
    assert encloses(canvas.region("TopMetal1"), cuts, RULES["TV1.d"])
    assert encloses(canvas.region("MIM"), cuts, RULES["MIM.d"])


def test_cmim_capacitance():
    assert cmim_capacitance(RULES, 10.0, 5.0) == pytest.approx(1.5 * 50 + 0.04 * 30)
    assert cmim_capacitance(RULES, 10.0, 5.0) == pytest.approx(76.2)
    assert cmim_capacitance(RULES, 5.0, 10.0) == pytest.approx(76.2)


@pytest.mark.parametrize("width, height", [
    (RULES["MIM.a"] - GRID, 5.0),
    (5.0, RULES["MIM.a"] - GRID),
    (RULES["MIM.a"], RULES["MIM.a"]),
    (75.0, 75.005),
])
def test_cmim_too_small_or_large(width, height):
    with pytest.raises(ValueError, match="MIM"):
        cap_cmim(Canvas("cmim"), Box(0.0, 0.0, width, height))


@pytest.mark.parametrize("width, height", [
    (RULES["MIM.a"], 5.0),
    (RULES["MIM.a"], RULES["MIM.a"] + GRID),
    (75.0, 75.0),
])
def test_cmim_at_limits(width, height):
    canvas = Canvas("cmim")
    cap_cmim(canvas, Box(0.0, 0.0, width, height))
    assert encloses(canvas.region("MIM"), canvas.region("Vmim"), RULES["MIM.d"])


# nmos_hv

@pytest.fixture(scope="module")
def nmos():
    canvas = Canvas("nmos")
    mos = nmos_hv(canvas, 0.0, 0.0, 2.0, 3)
    return canvas, mos


def channels(canvas):
    return boxes(canvas.region("GatPoly") & canvas.region("Activ"))


def test_nmos_gate_length(nmos):
    canvas, _ = nmos
    assert {box.width() for box in channels(canvas)} == {dbu(RULES["nmosHV_minL"])}


def test_nmos_fingers_and_width(nmos):
    canvas, mos = nmos
    assert len(channels(canvas)) == len(mos.gates) == 3
    assert {box.height() for box in channels(canvas)} == {dbu(2.0)}
    assert len(mos.columns) == 4


def test_nmos_oxide_over_activ(nmos):
    canvas, _ = nmos
    assert encloses(canvas.region("ThickGateOx"), canvas.region("Activ"), RULES["TGO.a"])


def test_nmos_oxide_over_gates(nmos):
    canvas, _ = nmos
    assert encloses(canvas.region("ThickGateOx"), canvas.region("GatPoly"), RULES["TGO.c"])


def test_nmos_contacts(nmos):
    canvas, _ = nmos
    contacts = canvas.region("Cont")
    size = dbu(RULES["Cnt.a"])
    assert {(box.width(), box.height()) for box in boxes(contacts)} == {(size, size)}
    assert contacts.space_check(dbu(RULES["Cnt.b"])).is_empty()
    assert not contacts.space_check(dbu(RULES["Cnt.b"] + GRID)).is_empty()


@pytest.mark.parametrize("width, fingers", [(0.3, 1), (10.0, 2), (7.965, 9)])
def test_nmos_sizes(width, fingers):
    canvas = Canvas("nmos")
    nmos_hv(canvas, 0.0, 0.0, width, fingers)
    found = channels(canvas)
    assert len(found) == fingers
    assert {box.height() for box in found} == {dbu(width)}


@pytest.mark.parametrize("width", [RULES["nmosHV_minW"] - GRID, RULES["nmosHV_maxW"] + GRID])
def test_nmos_width_outside_range(width):
    with pytest.raises(ValueError, match="outside the sg13_hv nmos range"):
        nmos_hv(Canvas("nmos"), 0.0, 0.0, width, 2)


def test_nmos_without_fingers():
    with pytest.raises(ValueError, match="needs a finger"):
        nmos_hv(Canvas("nmos"), 0.0, 0.0, 2.0, 0)


# via_stack

@pytest.fixture(scope="module")
def stack():
    canvas = Canvas("stack")
    via_stack(canvas, Box(0.0, 0.0, 2.0, 2.0), "Metal1", "TopMetal1")
    return canvas


@pytest.mark.parametrize("cut", list(CUTS))
def test_via_stack_enclosure(stack, cut):
    lower, upper, lower_rule, upper_rule = CUTS[cut]
    cuts = stack.region(cut)
    assert encloses(stack.region(lower), cuts, RULES[lower_rule])
    assert encloses(stack.region(upper), cuts, RULES[upper_rule])


def test_via_stack_partial():
    canvas = Canvas("stack")
    via_stack(canvas, Box(0.0, 0.0, 1.0, 1.0), "Metal2", "Metal4")
    for layer in ("Metal1", "Via1", "Via4", "Metal5", "TopVia1", "TopMetal1"):
        assert canvas.region(layer).is_empty(), layer
    for layer in ("Metal2", "Via2", "Metal3", "Via3", "Metal4"):
        assert not canvas.region(layer).is_empty(), layer


@pytest.mark.parametrize("bottom, top, side", [
    ("Metal1", "Metal2", RULES["V1.a"] + 2 * RULES["V1.c1"] - GRID),
    ("Metal2", "Metal3", RULES["Vn.a"] + 2 * RULES["Vn.c1"] - GRID),
    ("Metal5", "TopMetal1", RULES["TV1.a"] + 2 * RULES["TV1.d"] - GRID),
])
def test_via_stack_no_room(bottom, top, side):
    with pytest.raises(ValueError, match="no room"):
        via_stack(Canvas("stack"), Box(0.0, 0.0, side, 2.0), bottom, top)


@pytest.mark.parametrize("bottom, top, side", [
    ("Metal1", "Metal2", RULES["V1.a"] + 2 * RULES["V1.c1"]),
    ("Metal2", "Metal3", RULES["Vn.a"] + 2 * RULES["Vn.c1"]),
    ("Metal5", "TopMetal1", RULES["TV1.a"] + 2 * RULES["TV1.d"]),
])
def test_via_stack_just_fits(bottom, top, side):
    canvas = Canvas("stack")
    via_stack(canvas, Box(0.0, 0.0, side, 2.0), bottom, top)
    cut = {"Metal1": "Via1", "Metal2": "Via2", "Metal5": "TopVia1"}[bottom]
    assert len(boxes(canvas.region(cut))) >= 1


def test_via_stack_downwards():
    with pytest.raises(ValueError, match="from Metal3 down to Metal2"):
        via_stack(Canvas("stack"), Box(0.0, 0.0, 1.0, 1.0), "Metal3", "Metal2")


# ptap_strip

def test_ptap_implant():
    canvas = Canvas("tap")
    ptap_strip(canvas, 0.0, 5.0, 0.0)
    assert encloses(canvas.region("pSD"), canvas.region("Activ"), RULES["pSD.c1"])


def test_ptap_contacts():
    canvas = Canvas("tap")
    ptap_strip(canvas, 0.0, 5.0, 0.0, 0.6)
    contacts = canvas.region("Cont")
    assert len(boxes(contacts)) > 1
    assert encloses(canvas.region("Activ"), contacts, RULES["Cnt.c"])
    assert encloses(canvas.region("Metal1"), contacts, 0.0)


# pin_label

@pytest.mark.parametrize("metal", METALS)
def test_pin_label_layer(metal):
    canvas = Canvas("label")
    box = canvas.rect(metal, 1.0, 2.0, 3.0, 3.0)
    pin_label(canvas, metal, "pin", box)
    number, datatype = RULES.layer(metal)
    index = canvas.layout.find_layer(number, 25)
    assert index is not None
    texts = [shape.text for shape in canvas.cell.shapes(index).each() if shape.is_text()]
    assert [(text.string, text.x, text.y) for text in texts] == [("pin", dbu(2.0), dbu(2.5))]
    assert RULES.layer(TEXT_LAYERS[metal]) == (number, 25)
    assert datatype == 0
