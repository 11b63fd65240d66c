import klayout.db as kdb
import pytest

from ufpadskew.devices import Canvas, dantenna, dpantenna, ntap_strip, pmos_hv, rppd
from ufpadskew.devices.antenna import DiodeMargins
from ufpadskew.devices.grid import rule, to_dbu, to_um
from ufpadskew.devices.pmos import PmosMargins
from ufpadskew.devices.ties import TieMargins
from ufpadskew.rules import default

RULES = default()
GRID = rule(RULES, "grid")
AREA = 1000 ** 2


def dbu(name):
    return rule(RULES, name)


def encloses(outer, inner, distance):
    """inner lies inside outer with at least distance (dbu) to every outer edge"""
    return (not inner.is_empty() and (inner - outer).is_empty()
            and outer.enclosing_check(inner, distance).is_empty())


def apart(first, second, distance):
    """first and second keep at least distance (dbu) and do not overlap"""
    return (first & second).is_empty() and first.separation_check(second, distance).is_empty()


def boxes(region):
    return sorted(polygon.bbox() for polygon in region.each())


# units

def test_to_dbu_and_back():
    assert to_dbu(0.16) == 160
    assert to_dbu(27.78) == 27780
    box = to_um(kdb.Box(-1235, 0, 10000, 27780))
    assert (box.x0, box.y0, box.x1, box.y1) == (-1.235, 0.0, 10.0, 27.78)


# pmos_hv

@pytest.fixture(scope="module")
def pmos():
    canvas = Canvas("pmos")
    mos = pmos_hv(canvas, 0, 0, 2500, 4, length=1000)
    return canvas, mos


def channels(canvas):
    return canvas.region("GatPoly") & canvas.region("Activ")


def test_pmos_channels(pmos):
    canvas, mos = pmos
    found = boxes(channels(canvas))
    assert len(found) == len(mos.gates) == 4
    assert {(box.width(), box.height()) for box in found} == {(1000, 2500)}


def test_pmos_sources_on_even_columns(pmos):
    _, mos = pmos
    assert len(mos.columns) == 5
    assert mos.sources == [mos.columns[0], mos.columns[2], mos.columns[4]]
    assert mos.drains == [mos.columns[1], mos.columns[3]]


def test_pmos_implant_over_gates(pmos):
    canvas, _ = pmos
    implant = canvas.region("pSD")
    assert encloses(implant, channels(canvas), dbu("pSD.i1"))
    assert not encloses(implant, channels(canvas), dbu("pSD.i1") + GRID)


def test_pmos_implant_over_p_activ(pmos):
    canvas, mos = pmos
    assert encloses(canvas.region("pSD"), kdb.Region(mos.activ), dbu("pSD.c"))


def test_pmos_tie_outside_implant(pmos):
    canvas, mos = pmos
    tie = canvas.region("Activ").interacting(kdb.Region(mos.tie))
    assert apart(canvas.region("pSD"), tie, dbu("pSD.d1"))
    assert not canvas.region("pSD").separation_check(tie, dbu("pSD.d1") + GRID).is_empty()
    assert apart(canvas.region("GatPoly"), tie, dbu("Gat.d"))


def test_pmos_well(pmos):
    canvas, mos = pmos
    well = canvas.region("NWell")
    tie = canvas.region("Activ").interacting(kdb.Region(mos.tie))
    assert encloses(well, kdb.Region(mos.activ), dbu("NW.c1"))
    assert encloses(well, tie, dbu("NW.e1"))
    assert not encloses(well, tie, dbu("NW.e1") + GRID)


def test_pmos_oxide(pmos):
    canvas, _ = pmos
    oxide = canvas.region("ThickGateOx")
    assert (oxide ^ canvas.region("NWell")).is_empty()
    assert encloses(oxide, canvas.region("Activ"), dbu("TGO.a"))
    assert encloses(oxide, canvas.region("GatPoly"), dbu("TGO.c"))


def test_pmos_contacts(pmos):
    canvas, mos = pmos
    contacts = canvas.region("Cont")
    assert {(box.width(), box.height()) for box in boxes(contacts)} == {(dbu("Cnt.a"), dbu("Cnt.a"))}
    assert contacts.space_check(dbu("Cnt.b")).is_empty()
    gate_contacts = contacts.interacting(kdb.Region(mos.gate_bar))
    assert len(boxes(gate_contacts)) == 4
    assert apart(gate_contacts, canvas.region("Activ"), dbu("Cnt.e"))
    assert encloses(canvas.region("GatPoly"), gate_contacts, dbu("Cnt.d"))


def test_pmos_metal(pmos):
    canvas, _ = pmos
    metal = canvas.region("Metal1")
    assert metal.space_check(dbu("M1.b")).is_empty()
    assert all(polygon.area() >= RULES["M1.d"] * AREA for polygon in metal.each())


@pytest.mark.parametrize("width, fingers, column_metal", [(300, 1, None), (300, 3, 290), (10000, 1, None)])
def test_pmos_narrow_and_wide(width, fingers, column_metal):
    canvas = Canvas("pmos")
    mos = pmos_hv(canvas, 0, 0, width, fingers, column_metal=column_metal)
    assert {(box.width(), box.height()) for box in boxes(channels(canvas))} == {(dbu("pmosHV_minL"), width)}
    metal = canvas.region("Metal1")
    assert metal.space_check(dbu("M1.b")).is_empty()
    assert all(polygon.area() >= RULES["M1.d"] * AREA for polygon in metal.each())
    assert encloses(canvas.region("pSD"), channels(canvas), dbu("pSD.i1"))
    assert len(mos.columns) == fingers + 1


def test_pmos_column_metal_height_just_meets_area():
    margins = PmosMargins.of(RULES)
    width = dbu("Cnt.a")
    height = margins.metal_height(width)
    assert height * width >= RULES["M1.d"] * AREA
    assert (height - GRID) * width < RULES["M1.d"] * AREA
    assert height % GRID == 0


def test_pmos_least_length():
    canvas = Canvas("pmos")
    pmos_hv(canvas, 0, 0, 1000, 1, length=dbu("pmosHV_minL"))
    with pytest.raises(ValueError, match="under pmosHV_minL"):
        pmos_hv(Canvas("pmos"), 0, 0, 1000, 1, length=dbu("pmosHV_minL") - GRID)


@pytest.mark.parametrize("width", [dbu("pmosHV_minW") - GRID, dbu("pmosHV_maxW") + GRID])
def test_pmos_width_outside_range(width):
    with pytest.raises(ValueError, match="outside the sg13_hv pmos range"):
        pmos_hv(Canvas("pmos"), 0, 0, width, 2)


def test_pmos_units():
    with pytest.raises(TypeError, match="database units"):
        pmos_hv(Canvas("pmos"), 0, 0, 2.5, 2)
    with pytest.raises(ValueError, match="off the 5 database-unit grid"):
        pmos_hv(Canvas("pmos"), 0, 0, 2502, 2)
    with pytest.raises(ValueError, match="needs a finger"):
        pmos_hv(Canvas("pmos"), 0, 0, 2500, 0)


# rppd

@pytest.fixture(scope="module")
def resistor():
    canvas = Canvas("rppd")
    return canvas, rppd(canvas, 0, 0, 1000, 10000)


def test_rppd_body_is_drawn_size(resistor):
    canvas, found = resistor
    core = canvas.region("PolyRes") & canvas.region("SalBlock") & canvas.region("pSD") & canvas.region("EXTBlock")
    assert boxes(core) == [kdb.Box(0, 0, 1000, 10000)] == [found.body]
    # the heads are GatPoly that meets the body at its ends, so the extracted l is the body's
    heads = canvas.region("GatPoly")
    assert (heads & canvas.region("SalBlock")).is_empty()
    assert len(boxes(heads.interacting(core))) == 2


def test_rppd_contacts_exactly_rppd_c_from_salblock(resistor):
    canvas, _ = resistor
    contacts, block = canvas.region("Cont"), canvas.region("SalBlock")
    (salblock,) = boxes(block)
    found = boxes(contacts)
    assert len(found) == 6
    assert {min(abs(box.bottom - salblock.top), abs(salblock.bottom - box.top)) for box in found} == {dbu("Rppd.c")}
    assert apart(contacts, block, dbu("Rppd.c"))


def test_rppd_implants(resistor):
    canvas, _ = resistor
    poly = canvas.region("GatPoly") + canvas.region("PolyRes")
    assert encloses(canvas.region("pSD"), poly, dbu("Rppd.b"))
    assert not encloses(canvas.region("pSD"), poly, dbu("Rppd.b") + GRID)
    assert encloses(canvas.region("EXTBlock"), poly, dbu("Rppd.d"))
    assert encloses(canvas.region("GatPoly"), canvas.region("Cont"), dbu("Cnt.d"))


def test_rppd_salblock_past_body_sides(resistor):
    canvas, found = resistor
    block = boxes(canvas.region("SalBlock"))
    assert block == [kdb.Box(-dbu("Sal.c"), 0, found.body.right + dbu("Sal.c"), found.body.top)]


def test_rppd_heads(resistor):
    canvas, found = resistor
    contacts = canvas.region("Cont")
    for head in (found.low, found.high):
        assert encloses(kdb.Region(head), contacts.interacting(kdb.Region(head)), dbu("M1.c1"))
    assert found.low.top < found.body.bottom < found.body.top < found.high.bottom


def test_rppd_least():
    canvas = Canvas("rppd")
    found = rppd(canvas, 0, 0, dbu("Rppd.a"), dbu("Rppd.e"))
    assert found.low.area() >= RULES["M1.d"] * AREA
    with pytest.raises(ValueError, match="under Rppd.a"):
        rppd(Canvas("rppd"), 0, 0, dbu("Rppd.a") - GRID, 2000)
    with pytest.raises(ValueError, match="under Rppd.e"):
        rppd(Canvas("rppd"), 0, 0, 1000, dbu("Rppd.e") - GRID)


# dantenna and dpantenna

@pytest.mark.parametrize("drawer, model", [(dantenna, "dantenna"), (dpantenna, "dpantenna")])
def test_diode_marker_and_contacts(drawer, model):
    canvas = Canvas(model)
    found = drawer(canvas, 0, 0, 780, 780)
    diode = kdb.Region(found.activ)
    marker = canvas.region("Recog.diode")
    assert encloses(marker, diode, dbu(f"{model}_dov"))
    assert not encloses(marker, diode, dbu(f"{model}_dov") + GRID)
    assert (canvas.region("Activ").interacting(kdb.Region(found.tie)) & marker).is_empty()
    contacts = canvas.region("Cont") & diode
    assert encloses(diode, contacts, dbu("Cnt.c"))
    metal = found.cathode if model == "dantenna" else found.anode
    assert encloses(kdb.Region(metal), contacts, dbu("M1.c1"))
    assert canvas.region("Metal1").space_check(dbu("M1.b")).is_empty()


def test_dantenna_n_activ_and_substrate_tie():
    canvas = Canvas("dantenna")
    found = dantenna(canvas, 0, 0, 780, 780)
    implant = canvas.region("pSD")
    assert (implant & kdb.Region(found.activ)).is_empty()
    assert apart(implant, kdb.Region(found.activ), dbu("pSD.d"))
    assert encloses(implant, kdb.Region(found.tie), dbu("pSD.c1"))
    assert canvas.region("NWell").is_empty()
    assert found.anode.top < found.cathode.bottom


def test_dpantenna_well_and_tie():
    canvas = Canvas("dpantenna")
    found = dpantenna(canvas, 0, 0, 780, 780)
    well, implant = canvas.region("NWell"), canvas.region("pSD")
    assert encloses(well, kdb.Region(found.activ), dbu("NW.c"))
    assert encloses(well, kdb.Region(found.tie), dbu("NW.e"))
    assert not encloses(well, kdb.Region(found.tie), dbu("NW.e") + GRID)
    assert encloses(implant, kdb.Region(found.activ), dbu("pSD.c"))
    assert apart(implant, kdb.Region(found.tie), dbu("pSD.d1"))
    assert boxes(well) == [found.well]


def test_diode_contact_array_rows_at_cnt_b1():
    canvas = Canvas("dantenna")
    found = dantenna(canvas, 0, 0, 3000, 3000)
    contacts = canvas.region("Cont") & kdb.Region(found.activ)
    assert contacts.space_check(dbu("Cnt.b")).is_empty()
    rows = sorted({box.bottom for box in boxes(contacts)})
    columns = sorted({box.left for box in boxes(contacts)})
    assert len(rows) > 4 and len(columns) > 4
    assert {upper - lower for lower, upper in zip(rows, rows[1:])} == {dbu("Cnt.a") + dbu("Cnt.b1")}
    assert {right - left for left, right in zip(columns, columns[1:])} == {dbu("Cnt.a") + dbu("Cnt.b")}


@pytest.mark.parametrize("drawer, model", [(dantenna, "dantenna"), (dpantenna, "dpantenna")])
def test_diode_least_size(drawer, model):
    margins = DiodeMargins.of(RULES, model)
    canvas = Canvas(model)
    found = drawer(canvas, 0, 0, margins.least_width, margins.least_length)
    metal = found.cathode if model == "dantenna" else found.anode
    # one contact, so Metal1 grows past its endcap until M1.d holds, and no further
    assert metal.area() >= RULES["M1.d"] * AREA
    assert metal.enlarged(-GRID, -GRID).area() < RULES["M1.d"] * AREA
    with pytest.raises(ValueError, match=f"under {model}_minW"):
        drawer(Canvas(model), 0, 0, margins.least_width - GRID, margins.least_length)


def test_substrate_tie_grows_to_its_least_length():
    margins = TieMargins.of(RULES)
    least = margins.least_length(margins.height, implant=True)
    grown = (least + 2 * margins.implant) * (margins.height + 2 * margins.implant)
    shorter = (least - GRID + 2 * margins.implant) * (margins.height + 2 * margins.implant)
    assert grown >= RULES["pSD.k"] * AREA > shorter
    canvas = Canvas("dantenna")
    found = dantenna(canvas, 0, 0, dbu("dantenna_minW"), dbu("dantenna_minL"))
    assert found.tie.width() == least > found.activ.width()
    assert all(polygon.area() >= RULES["pSD.k"] * AREA for polygon in canvas.region("pSD").each())


def test_diode_without_tie():
    canvas = Canvas("dpantenna")
    found = dpantenna(canvas, 0, 0, 780, 780, tie=False)
    assert found.cathode is None
    assert boxes(canvas.region("NWell")) == [found.activ.enlarged(dbu("NW.c"), dbu("NW.c"))]
    found = dantenna(Canvas("dantenna"), 0, 0, 780, 780, tie=False)
    assert found.anode is None


# ntap_strip

def test_ntap_strip():
    canvas = Canvas("ntap")
    tie = ntap_strip(canvas, 0, 5000, 0)
    assert canvas.region("pSD").is_empty()
    contacts = canvas.region("Cont")
    assert len(boxes(contacts)) > 1
    assert encloses(kdb.Region(tie.activ), contacts, dbu("Cnt.c"))
    assert encloses(kdb.Region(tie.metal), contacts, 0)


def test_ntap_strip_least_length():
    margins = TieMargins.of(RULES)
    least = margins.least_length(margins.height)
    assert least * margins.height >= RULES["Act.d"] * AREA > (least - GRID) * margins.height
    ntap_strip(Canvas("ntap"), 0, least, 0)
    with pytest.raises(ValueError, match="under"):
        ntap_strip(Canvas("ntap"), 0, least - GRID, 0)
