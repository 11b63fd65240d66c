import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ufpadskew import kit
from ufpadskew.cells import capbank3
from ufpadskew.devices import cmim_capacitance
from ufpadskew.kit import IoKit, Rail
from ufpadskew.rules import default

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "schematics" / "ufp_capbank3.spice"
RULES = default()
GRID = RULES["grid"]
DESIGN = capbank3.Design()
TOLERANCE = 0.005


def tau_ps(capacitance_ff, fingers, finger_um):
    return DESIGN.ron_width_ohm_um / (fingers * finger_um) * capacitance_ff * 1e-3


def dbu(value):
    return int(round(value / 0.001))


def ring(*spans, width=80.0, layer="Metal5"):
    """pad ring of the given width with Metal5 rails over the given y spans"""
    return IoKit(1.0, 180.0, width, 180.0, tuple(Rail("iovss", layer, y0, y1) for y0, y1 in spans))


def gap_of(height):
    return ring((0.0, 100.0), (100.0 + height, 180.0))


@pytest.fixture(scope="module")
def io():
    return kit.io_kit()


@pytest.fixture(scope="module")
def planned(io):
    return capbank3.plan(RULES, io)


@pytest.fixture(scope="module")
def units(planned):
    return {unit.bit: unit for unit in planned["units"]}


@pytest.fixture(scope="module")
def drawn(io):
    canvas, _ = capbank3.draw(io=io)
    return canvas


@pytest.fixture(scope="module")
def band_in_cell(io, drawn):
    """y span of the ring band in the cell's own coordinates"""
    low, high = capbank3.band(io)
    top = drawn.region("prBoundary").bbox().top * drawn.layout.dbu
    return round(top - (high - low), 6), round(top, 6)


# plan on the kit

def test_three_binary_units(units):
    assert sorted(units) == ["B0", "B1", "B2"]
    assert [units[bit].weight for bit in ("B2", "B1", "B0")] == [4, 2, 1]


def test_capacitance_is_drawn_mim(units):
    for unit in units.values():
        assert unit.capacitance_ff == pytest.approx(cmim_capacitance(RULES, unit.mim.width, unit.mim.height))


@pytest.mark.parametrize("bit, ratio", [("B1", 2), ("B2", 4)])
def test_binary_ratio(units, bit, ratio):
    measured = units[bit].capacitance_ff / units["B0"].capacitance_ff
    assert abs(measured / ratio - 1) <= TOLERANCE, measured


def test_lsb_near_target(planned, units):
    lsb = planned["lsb_ff"]
    for unit in units.values():
        assert unit.capacitance_ff <= lsb * unit.weight
        assert abs(unit.capacitance_ff / (lsb * unit.weight) - 1) <= TOLERANCE


@pytest.mark.parametrize("bit", capbank3.BITS)
def test_switch_meets_tau(units, bit):
    unit = units[bit]
    assert tau_ps(unit.capacitance_ff, unit.fingers, unit.finger_um) <= DESIGN.tau_ps


@pytest.mark.parametrize("bit", capbank3.BITS)
def test_switch_one_finger_fewer_misses_tau(units, bit):
    unit = units[bit]
    assert tau_ps(unit.capacitance_ff, unit.fingers - 1, unit.finger_um) > DESIGN.tau_ps


@pytest.mark.parametrize("bit", capbank3.BITS)
def test_switch_finger_is_least(units, bit):
    unit = units[bit]
    assert tau_ps(unit.capacitance_ff, unit.fingers, unit.finger_um - GRID) > DESIGN.tau_ps


@pytest.mark.parametrize("bit", capbank3.BITS)
def test_switch_fingers_scale_with_weight(units, bit):
    unit = units[bit]
    assert unit.fingers == DESIGN.fingers_lsb * unit.weight
    assert unit.switch_width_um == pytest.approx(unit.fingers * unit.finger_um)
    assert RULES["nmosHV_minW"] <= unit.finger_um <= RULES["nmosHV_maxW"]


# the drawn cell in the band

def test_planned_plates_in_band(io, planned):
    low, high = capbank3.band(io)
    for unit in planned["units"]:
        plate = unit.mim.grow(RULES["MIM.c"])
        assert plate.y0 >= RULES["Mn.f"] - 1e-9
        assert plate.y1 <= high - low - RULES["Mn.f"] + 1e-9


@pytest.mark.parametrize("layer, rule", [
    ("Metal3", "Mn.f"), ("Metal4", "Mn.f"), ("Metal5", "Mn.f"), ("TopMetal1", "TM1.b"),
])
def test_drawn_metal_in_band(drawn, band_in_cell, layer, rule):
    low, high = band_in_cell
    box = drawn.region(layer).bbox()
    assert not drawn.region(layer).is_empty()
    assert box.bottom >= dbu(low + RULES[rule])
    assert box.top <= dbu(high - RULES[rule])


def test_drawn_plates_spaced(drawn):
    plates = drawn.region("Metal5").merged()
    assert len(list(plates.each())) == 4
    assert plates.space_check(dbu(RULES["Mn.f"])).is_empty()
    assert not plates.space_check(dbu(RULES["Mn.f"] + GRID)).is_empty()


def test_drawn_mim_is_plan(drawn, planned, band_in_cell):
    low, _ = band_in_cell
    found = sorted((box.left, box.bottom, box.right, box.top)
                   for box in (polygon.bbox() for polygon in drawn.region("MIM").each()))
    expected = sorted((dbu(unit.mim.x0), dbu(low + unit.mim.y0), dbu(unit.mim.x1), dbu(low + unit.mim.y1))
                      for unit in planned["units"])
    assert found == expected
    assert all(polygon.is_box() for polygon in drawn.region("MIM").each())


def test_drawn_switch_channels(drawn, planned):
    channels = [polygon.bbox() for polygon in (drawn.region("GatPoly") & drawn.region("Activ")).each()]
    assert len(channels) == sum(unit.fingers for unit in planned["units"])
    finger = planned["units"][0].finger_um
    assert {box.height() for box in channels} == {dbu(finger)}


def gate_reached(canvas, name):
    """fingers of the gate that the Metal2 pin labelled name reaches through Via1, Metal1 and Cont"""
    index = canvas.layer_index("Metal2.text")
    points = [kdb.Point(shape.text.x, shape.text.y) for shape in canvas.cell.shapes(index).each()
              if shape.is_text() and shape.text.string == name]
    assert len(points) == 1, name
    probe = kdb.Region(kdb.Box(points[0], points[0]).enlarged(1, 1))
    pin = canvas.region("Metal2").merged().interacting(probe)
    vias = canvas.region("Via1").interacting(pin)
    metal = canvas.region("Metal1").merged().interacting(vias)
    contacts = canvas.region("Cont").interacting(metal)
    poly = canvas.region("GatPoly").merged().interacting(contacts)
    return (poly & canvas.region("Activ")).count()


@pytest.mark.parametrize("bit", capbank3.BITS)
def test_gate_pin_reaches_own_switch(drawn, units, bit):
    assert gate_reached(drawn, bit) == units[bit].fingers


# schematic against the plan

def spice_number(text):
    match = re.fullmatch(r"([-+\d.eE]+)u", text)
    assert match, f"{text} is not a length in um"
    return float(match.group(1))


def schematic():
    lines = SCHEMATIC.read_text().splitlines()
    caps, switches = {}, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        options = dict(word.split("=", 1) for word in words if "=" in word)
        if words[0].upper().startswith("XC") and words[3] == "cap_cmim":
            caps[words[2]] = (spice_number(options["w"]), spice_number(options["l"]))
        elif words[0].upper().startswith("XM") and words[5] == "sg13_hv_nmos":
            switches[words[2]] = (words[1], spice_number(options["w"]), int(options["ng"]),
                                  spice_number(options["l"]))
    return caps, switches


@pytest.mark.parametrize("bit", capbank3.BITS)
def test_schematic_matches_plan(units, bit):
    caps, switches = schematic()
    assert len(caps) == len(switches) == 3
    unit = units[bit]
    bottom, width, fingers, length = switches[bit]
    assert caps[bottom] == pytest.approx((unit.mim.width, unit.mim.height), abs=1e-9)
    assert width == pytest.approx(unit.fingers * unit.finger_um, abs=1e-9)
    assert fingers == unit.fingers
    assert length == pytest.approx(RULES["nmosHV_minL"])


# band and plan on made-up rings

@pytest.mark.parametrize("spans", [
    [(0.0, 180.0)],
    [(0.0, 90.0), (90.0, 180.0)],
    [(10.0, 170.0)],
    [(0.0, 170.0)],
])
def test_band_without_gap(spans):
    with pytest.raises(kit.KitError, match="no Metal5 and TopMetal1 gap"):
        capbank3.band(ring(*spans))


@pytest.mark.parametrize("spans, expected", [
    ([(0.0, 20.0), (30.0, 40.0), (60.0, 180.0)], (40.0, 60.0)),
    ([(0.0, 20.0), (40.0, 50.0), (60.0, 180.0)], (20.0, 40.0)),
    ([(0.0, 20.0), (30.0, 40.0), (50.0, 180.0)], (20.0, 30.0)),
])
def test_band_picks_widest(spans, expected):
    assert capbank3.band(ring(*spans)) == expected


def test_band_ignores_other_layers():
    io = IoKit(1.0, 180.0, 80.0, 180.0, (
        Rail("iovss", "Metal5", 0.0, 100.0), Rail("iovss", "Metal5", 107.0, 180.0),
        Rail("iovss", "Metal3", 100.0, 180.0)))
    assert capbank3.band(io) == (100.0, 107.0)


def test_band_of_kit(io):
    assert capbank3.band(io) == (119.0, 126.0)


@pytest.mark.parametrize("height", [
    2.0,
    RULES["MIM.a"] + 2 * (RULES["Mn.f"] + RULES["MIM.c"]) - GRID,
    2 * RULES["TM1.b"] + RULES["TM1.a"] - GRID,
])
def test_plan_band_too_small(height):
    with pytest.raises(ValueError):
        capbank3.plan(RULES, gap_of(height))


def test_draw_band_too_small():
    # the top plate must be TM1.a wide and hold a TopVia1 with TV1.d around it
    height = 2 * RULES["TM1.b"] + max(RULES["TM1.a"], RULES["TV1.a"] + 2 * RULES["TV1.d"])
    with pytest.raises(ValueError, match="the band holds no bank"):
        capbank3.draw(io=gap_of(round(height - GRID, 6)))
    canvas, planned = capbank3.draw(io=gap_of(round(height, 6)))
    assert len(list(canvas.region("MIM").each())) == 3
    assert all(unit.mim.height >= RULES["MIM.a"] for unit in planned["units"])


def test_plan_cell_too_narrow():
    with pytest.raises(ValueError, match="the band holds no bank"):
        capbank3.plan(RULES, ring((0.0, 100.0), (107.0, 180.0), width=10.0))
