import klayout.db as kdb
import pytest

from ufpadskew.cells import bias, parts
from ufpadskew.devices import Canvas, dantenna, dpantenna, rppd, rsil
from ufpadskew.devices.grid import rule, to_dbu
from ufpadskew.rules import default

RULES = default()
MARGINS = bias.Margins.of(RULES)
GRID = MARGINS.grid


def names(canvas):
    return sorted(cell.name for cell in canvas.layout.each_cell())


def shapes(canvas, layer):
    return sorted((polygon.bbox() for polygon in canvas.region(layer).each()), key=lambda box: (box.left, box.bottom))


# grid and cuts

@pytest.mark.parametrize("value, up, snapped", [
    (1001, True, 1005), (1001, False, 1000), (1005, True, 1005), (1005, False, 1005), (-1001, False, -1005),
    (-1001, True, -1000),
])
def test_snap(value, up, snapped):
    assert parts.snap(value, GRID, up=up) == snapped


def test_cuts_fill_the_box():
    canvas = Canvas("cuts")
    box = kdb.Box(0, 0, 2000, 1000)
    found = parts.cuts(canvas, MARGINS, "Via2", box)
    cuts = canvas.region("Via2")
    assert cuts.count() > 1
    assert cuts.space_check(MARGINS.via_space["Via2"]).is_empty()
    assert cuts.bbox() == found
    assert kdb.Region(box).enclosing_check(cuts, MARGINS.via_enclosure["Via2"]).is_empty()


def test_via_pad():
    canvas = Canvas("pad")
    upper = parts.via_pad(canvas, MARGINS, "Via1", "Metal1", "Metal2", 1000, 2000)
    half, size = MARGINS.pad // 2, MARGINS.via["Via1"] // 2
    assert upper == kdb.Box(1000 - half, 2000 - half, 1000 + half, 2000 + half)
    assert shapes(canvas, "Metal1") == shapes(canvas, "Metal2") == [upper]
    assert shapes(canvas, "Via1") == [kdb.Box(1000 - size, 2000 - size, 1000 + size, 2000 + size)]


@pytest.mark.parametrize("metals, cuts", [
    (("Metal2", "Metal3", "Metal4"), ("Via2", "Via3", "Via4")),
    (("Metal2", "Metal3"), ("Via2", "Via3")),
])
def test_stack_cuts_each_metal_to_the_one_above(metals, cuts):
    canvas = Canvas("stack")
    box = kdb.Box(0, 0, 1640, 1640)
    parts.stack(canvas, MARGINS, box, metals)
    for layer in metals:
        assert shapes(canvas, layer) == [box]
    for cut in ("Via2", "Via3", "Via4"):
        assert canvas.region(cut).is_empty() == (cut not in cuts), cut


# subcells and placement

def test_subcell_takes_the_prefix():
    top = Canvas("top")
    part = parts.subcell(top, "XA1.XM3", prefix="ufp_doubler")
    assert part.cell.name == "ufp_doubler_XA1_XM3"
    assert part.layout is top.layout and part.rules is top.rules


def test_subcell_without_a_prefix_fails():
    with pytest.raises(TypeError, match="prefix"):
        parts.subcell(Canvas("top"), "XR1")


def test_placed_moves_its_box_and_pins():
    top = Canvas("top")
    part = parts.resistor(top, bias.Resistor("XR1", 2, 10, "A", "B"), prefix="cell")
    before = part.box
    part.place(top, 5000, 7000)
    assert (part.box.left, part.box.bottom) == (5000, 7000)
    assert part.box.width() == before.width() and part.box.height() == before.height()
    assert all(box.inside(part.box) for _, _, box in part.pins)
    (instance,) = list(top.cell.each_inst())
    assert instance.bbox() == part.box


def test_row_keeps_device_space():
    top = Canvas("top")
    placed = [parts.resistor(top, bias.Resistor(f"XR{index}", 2, 4 + index, "A", "B"), prefix="cell")
              for index in range(3)]
    right = parts.row(top, MARGINS, placed, 1000, 2000)
    assert [part.box.left for part in placed] == [1000] + [part.box.right + MARGINS.device_space
                                                             for part in placed[:-1]]
    assert {part.box.bottom for part in placed} == {2000}
    assert right == placed[-1].box.right


# devices

@pytest.mark.parametrize("drawer, layer", [(rppd, "SalBlock"), (rsil, "RES")])
def test_resistor_drawer(drawer, layer):
    top = Canvas("top")
    part = parts.resistor(top, bias.Resistor("XRH", 2, 13.24, "VB", "B"), drawer, prefix="ufp_doubler")
    assert part.canvas.cell.name == "ufp_doubler_XRH"
    assert not part.canvas.region(layer).is_empty()
    body = part.canvas.region("PolyRes").bbox()
    assert (body.width(), body.height()) == (to_dbu(2), to_dbu(13.24))
    (low_net, _, low), (high_net, _, high) = part.pins
    assert (low_net, high_net) == ("VB", "B")
    assert low.top < body.bottom < body.top < high.bottom


@pytest.mark.parametrize("drawer", [dantenna, dpantenna])
def test_diode_size(drawer):
    top = Canvas("top")
    part = parts.diode(top, "XD.0", drawer, 4.5, 1.26, "A", "K", prefix="cell")
    assert part.canvas.cell.name == "cell_XD_0"
    anode, cathode = (box for _, _, box in part.pins)
    assert [net for net, _, _ in part.pins] == ["A", "K"]
    assert anode != cathode
    diode = part.canvas.region("Recog.diode").bbox()
    dov = rule(RULES, f"{drawer.__name__}_dov")
    assert (diode.width() - 2 * dov, diode.height() - 2 * dov) == (4500, 1260)


@pytest.mark.parametrize("kind, supply", [("p", "iovdd"), ("n", "iovss")])
def test_mos_pins(kind, supply):
    top = Canvas("top")
    spec = bias.Mos("XM1", kind, 4, 1, 2, "D", "G", "S")
    part = parts.mos(top, MARGINS, spec, prefix="ufp_doubler")
    assert part.canvas.cell.name == "ufp_doubler_XM1"
    assert sorted((net, layer) for net, layer, _ in part.pins) == \
        sorted([(supply, "Metal1"), ("D", "Metal2"), ("S", "Metal2"), ("G", "Metal1")])


def test_bias_binds_its_own_prefix():
    top = Canvas("top")
    bias.mos(top, MARGINS, bias.Mos("XM1", "n", 4, 1, 2, "D", "G", "iovss"))
    bias.resistor(top, bias.Resistor("XR1", 2, 4, "A", "B"))
    bias.diode(top, "XD.0", dantenna, *bias.DIODE_SIZE, "A", "K")
    assert names(top) == ["top", "ufp_bias_XD_0", "ufp_bias_XM1", "ufp_bias_XR1"]
