import dataclasses
from pathlib import Path

import klayout.db as kdb
import pytest

from ufpadskew import kit
from ufpadskew.sim import netlist
from ufpadskew.cells import bias
from ufpadskew.devices import Canvas
from ufpadskew.devices.grid import to_dbu
from ufpadskew.lef import pins_of
from ufpadskew.rules import TABLE, RuleTableError, Rules, default

RULES = default()
CONTINUOUS = ("Metal3", "Metal4", "TopMetal2")
SCHEMATIC = Path(__file__).resolve().parents[1] / "schematics" / "ufp_bias.spice"


@pytest.fixture(scope="module")
def io():
    return kit.io_kit()


@pytest.fixture(scope="module")
def drawn(io):
    canvas, info = bias.draw(io=io)
    return canvas, info


@pytest.fixture(scope="module")
def boundary(drawn):
    canvas, _ = drawn
    return canvas.region("prBoundary").bbox()


@pytest.fixture(scope="module")
def pins(drawn):
    canvas, _ = drawn
    return pins_of(canvas)


# size

def test_height_is_io_cell(io, boundary):
    assert boundary.bottom == 0
    assert boundary.height() == to_dbu(io.cell_height)


def test_width_whole_sites(io, boundary, drawn):
    site = to_dbu(io.site_width)
    assert boundary.left == 0
    assert boundary.width() % site == 0
    assert boundary.width() <= to_dbu(240)
    assert drawn[1]["width_um"] * 1000 == boundary.width()


def test_all_metal_inside(drawn, boundary):
    canvas, _ = drawn
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert boundary.contains(canvas.region(layer).bbox().p1)
        assert boundary.contains(canvas.region(layer).bbox().p2)


# ports

def test_every_port_labelled(pins):
    assert set(pins) == set(bias.PORTS)


@pytest.mark.parametrize("net", sorted(bias.EDGE_PINS))
def test_edge_pin_at_right_edge(pins, boundary, net):
    shapes = pins[net]
    assert [metal for metal, _ in shapes] == ["Metal2"]
    box = shapes[0][1].bbox()
    assert box.right == boundary.right
    assert box.bottom < to_dbu(bias.EDGE_PINS[net]) < box.top


def test_rref_at_pad_edge(pins, boundary):
    shapes = pins["RREF"]
    assert [metal for metal, _ in shapes] == ["Metal2"]
    assert shapes[0][1].bbox().bottom == boundary.bottom


@pytest.mark.parametrize("net", ["iovdd", "iovss", "vdd", "vss"])
def test_rail_labelled_on_metal3(pins, io, boundary, net):
    shapes = pins[net]
    assert {metal for metal, _ in shapes} == {"Metal3"}
    spans = [(to_dbu(rail.y0), to_dbu(rail.y1)) for rail in io.rails if rail.net == net and rail.layer == "Metal3"]
    for _, polygon in shapes:
        box = polygon.bbox()
        assert (box.left, box.right) == (boundary.left, boundary.right)
        assert (box.bottom, box.top) in spans


# rails

@pytest.mark.parametrize("layer", CONTINUOUS)
def test_rails_continuous(drawn, io, boundary, layer):
    canvas, _ = drawn
    metal = canvas.region(layer)
    rails = [rail for rail in io.rails if rail.layer == layer]
    assert rails
    for rail in rails:
        band = kdb.Region(kdb.Box(0, to_dbu(rail.y0), boundary.right, to_dbu(rail.y1)))
        assert (band - metal).is_empty(), f"{rail.net} on {layer} is broken"


@pytest.mark.parametrize("layer", ["Metal5", "TopMetal1"])
def test_upper_rails_cut_only_over_capacitors(drawn, io, boundary, layer):
    canvas, _ = drawn
    metal = canvas.region(layer)
    plates = canvas.region("MIM")
    for rail in io.rails:
        if rail.layer != layer:
            continue
        band = kdb.Region(kdb.Box(0, to_dbu(rail.y0), boundary.right, to_dbu(rail.y1)))
        missing = band - metal
        if not missing.is_empty():
            reach = max(bias.Margins.of(RULES).top_metal_space, bias.Margins.of(RULES).wide_space)
            assert not missing.interacting(plates.sized(reach + to_dbu(RULES["MIM.c"]) + 1)).is_empty()


def test_core_rails_whole_on_every_layer(drawn, io, boundary):
    canvas, _ = drawn
    for rail in io.rails:
        if rail.net in ("vdd", "vss"):
            band = kdb.Region(kdb.Box(0, to_dbu(rail.y0), boundary.right, to_dbu(rail.y1)))
            assert (band - canvas.region(rail.layer)).is_empty(), f"{rail.net} on {rail.layer} is broken"


# devices

def test_hbt_instances(drawn):
    canvas, _ = drawn
    counts = {}
    for instance in canvas.cell.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    assert counts["npn13G2_Nx1"] == 16
    assert counts["npn13G2_Nx10"] == 32


def test_mim_sizes(drawn):
    canvas, _ = drawn
    sides = sorted((box.width(), box.height()) for box in (polygon.bbox() for polygon in canvas.region("MIM").each()))
    assert sides == [(32000, 32000), (32000, 32000), (37000, 37000), (37000, 37000)]


def schematic_devices(prefix="", nets=None, cell="ufp_bias"):
    """(name, instance, top-level nets) for every primitive of the flattened schematic"""
    cells = netlist.read(SCHEMATIC)
    nets = nets or {}
    for instance in cells[cell].instances:
        mapped = tuple(nets.get(net, f"{prefix}{net}") for net in instance.nets)
        inner = cells.get(instance.model.lower())
        if inner is None:
            yield f"{prefix}{instance.name}", instance, mapped
        else:
            yield from schematic_devices(f"{prefix}{instance.name}.", dict(zip(inner.ports, mapped)),
                                         instance.model.lower())


def metres(value):
    return to_dbu(value * 1e6)


def test_transistors_match_schematic():
    expected = {}
    for name, instance, nets in schematic_devices():
        if instance.model in ("sg13_hv_pmos", "sg13_hv_nmos"):
            kind = "p" if instance.model.endswith("pmos") else "n"
            assert nets[3] == {"p": "iovdd", "n": "iovss"}[kind]
            copies = round(instance.number("m", 1))
            expected[name] = (kind, metres(instance.number("w")) * copies, metres(instance.number("l")),
                              round(instance.number("ng", 1)) * copies, nets[:3])
    grid = bias.Margins.of(RULES).grid
    drawn = {}
    for spec in (spec for specs in bias.PMOS_ROWS + bias.NMOS_ROWS for spec in specs):
        # XMDEC is drawn in two parts
        name = spec.name.removesuffix(".a").removesuffix(".b")
        finger = bias.snap(round(to_dbu(spec.width) / spec.fingers), grid)
        _, width, _, fingers, _ = drawn.get(name, (None, 0, None, 0, None))
        drawn[name] = (spec.kind, width + finger * spec.fingers, to_dbu(spec.length), fingers + spec.fingers,
                       (spec.drain, spec.gate, spec.source))
    assert drawn == expected


def test_passives_match_schematic():
    expected = {"rppd": {}, "cap_cmim": {}}
    for name, instance, nets in schematic_devices():
        if instance.model == "rppd":
            assert nets[2] == "iovss"
            expected["rppd"][name] = (metres(instance.number("w")), metres(instance.number("l")), frozenset(nets[:2]))
        elif instance.model == "cap_cmim":
            expected["cap_cmim"][name] = (metres(instance.number("w")), metres(instance.number("l")), nets)
        elif instance.model in ("dantenna", "dpantenna"):
            assert round(instance.number("m")) == bias.DIODES
    resistors = [spec for column in bias.RESISTOR_COLUMNS for spec, _ in column] + list(bias.ZEROS.values())
    assert {spec.name: (to_dbu(spec.width), to_dbu(spec.length), frozenset((spec.low, spec.high)))
            for spec in resistors} == expected["rppd"]
    assert {name: (to_dbu(side), to_dbu(side), (top, bottom)) for name, side, top, bottom in bias.CAPS} == \
        expected["cap_cmim"]


def test_zero_resistor_under_its_capacitor(drawn):
    canvas, _ = drawn
    boxes = {instance.cell.name: instance.bbox() for instance in canvas.cell.each_inst()}
    for name, spec in bias.ZEROS.items():
        cap = boxes[f"{bias.NAME}_{name.replace('.', '_')}"]
        assert boxes[f"{bias.NAME}_{spec.name.replace('.', '_')}"].inside(cap)


# margins

def test_latchup_limit_one_step_past():
    spec = next(spec for spec in bias.PMOS_ROWS[1] if spec.name == "XMO")
    margins = bias.Margins.of(RULES)
    reach = drawn_reach(spec)
    assert reach <= margins.latchup["p"]
    bias.mos(Canvas("at_limit"), dataclasses.replace(margins, latchup={"p": reach, "n": reach}), spec)
    past = dataclasses.replace(margins, latchup={"p": reach - margins.grid, "n": reach})
    with pytest.raises(ValueError, match="LU.a"):
        bias.mos(Canvas("past"), past, spec)


def drawn_reach(spec):
    canvas = Canvas("reach")
    loose = dataclasses.replace(bias.Margins.of(RULES), latchup={"p": 10 ** 9, "n": 10 ** 9})
    bias.mos(canvas, loose, spec)
    cell = canvas.layout.cell(f"{bias.NAME}_{spec.name}")
    activ = kdb.Region(cell.begin_shapes_rec(canvas.layer_index("Activ"))).merged()
    pieces = sorted((polygon.bbox() for polygon in activ.each()), key=lambda box: box.bottom)
    tie, device = pieces[0], pieces[-1]
    return device.top - tie.top


# bad inputs

def test_rule_table_without_latchup_rule(tmp_path, io):
    text = "\n".join(line for line in TABLE.read_text().splitlines() if not line.startswith('"LU.a"'))
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(KeyError, match="LU.a"):
        bias.draw(rules=Rules(path), io=io)


def test_garbled_rule_table(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(TABLE.read_text().replace('"TGO.e" = { value = 0.86', '"TGO.e" = { value = "wide"'))
    with pytest.raises(RuleTableError, match="TGO.e"):
        Rules(path)


def test_resistor_under_the_landings(io, monkeypatch):
    columns = [list(column) for column in bias.RESISTOR_COLUMNS]
    spec, _ = columns[0][1]
    columns[0][1] = (spec, 112.0)
    monkeypatch.setattr(bias, "RESISTOR_COLUMNS", columns)
    with pytest.raises(ValueError, match="landings"):
        bias.draw(io=io)


def test_ring_without_iovss_on_metal3(io):
    rails = tuple(rail for rail in io.rails if not (rail.net == "iovss" and rail.layer == "Metal3"))
    with pytest.raises(kit.KitError, match="iovss"):
        bias.draw(io=dataclasses.replace(io, rails=rails))


def test_ring_too_low_for_the_npn_rows(io):
    rails = tuple(dataclasses.replace(rail, y1=rail.y0 + 3.0) if rail.net == "iovss" and rail.layer == "Metal3"
                  else rail for rail in io.rails)
    with pytest.raises(ValueError, match="npn rows"):
        bias.draw(io=dataclasses.replace(io, rails=rails))
