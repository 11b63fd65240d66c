import sys
from collections import Counter

import klayout.db as kdb
import pytest

from ufpadskew.devices import npn13g2
from ufpadskew.kit import kit_root
from ufpadskew.rules import TABLE, RuleTableError, Rules

KIT_PYTHON = "libs.tech/klayout/python"
KIT_API = "libs.tech/klayout/python/pycell4klayout-api/source/python"
KIT_LIBRARY = "SG13_dev"
EMITTERS = range(1, 11)


def planted(tmp_path, old, new):
    text = TABLE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sg13g2.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def kit_library():
    """the kit's PCell library, loaded from the kit's own python folder"""
    root = kit_root()
    folders = [str(root / KIT_PYTHON), str(root / KIT_API)]
    sys.path[:0] = folders
    try:
        import sg13g2_pycell_lib  # noqa: F401
        library = kdb.Library.library_by_name(KIT_LIBRARY)
        assert library is not None, f"the kit's python folder registered no {KIT_LIBRARY} library"
        assert "npn13G2" in library.layout().pcell_names(), "the kit's library has no npn13G2 PCell"
        yield library
    finally:
        for folder in folders:
            sys.path.remove(folder)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def kit_npn(layout, nx):
    pcell = layout.create_cell("npn13G2", KIT_LIBRARY, {"Nx": nx})
    assert pcell is not None, f"the kit's PCell gave no npn13G2 with Nx = {nx}"
    cell = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
    cell.flatten(True)
    return cell


def contents(cell):
    """merged polygons and the texts of a cell, by GDS layer and datatype"""
    layout = cell.layout()
    regions = {}
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = regions.setdefault(key, kdb.Region())
        region += kdb.Region(cell.begin_shapes_rec(index))
        found = texts.setdefault(key, Counter())
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                found[(text.string, str(text.trans), text.size, text.font,
                       int(text.halign), int(text.valign))] += 1
            shapes.next()
    return regions, texts


def differences(cell, reference):
    regions, texts = contents(cell)
    expected_regions, expected_texts = contents(reference)
    found = []
    for key in sorted(set(regions) | set(expected_regions)):
        xor = regions.get(key, kdb.Region()) ^ expected_regions.get(key, kdb.Region())
        if not xor.is_empty():
            found.append((key, f"{xor.count()} polygons differ, first {next(iter(xor.each()))}"))
    for key in sorted(set(texts) | set(expected_texts)):
        ours = texts.get(key, Counter())
        theirs = expected_texts.get(key, Counter())
        if ours != theirs:
            found.append((key, f"texts only here {sorted(ours - theirs)}, only in the kit {sorted(theirs - ours)}"))
    return found


# template against the kit's PCell

@pytest.mark.parametrize("nx", EMITTERS)
def test_template_matches_kit(kit_library, nx):
    layout = new_layout()
    reference = kit_npn(layout, nx)
    device = npn13g2(layout, nx)
    assert device.cell.name == f"npn13G2_Nx{nx}"
    assert differences(device.cell, reference) == []


@pytest.mark.parametrize("nx", [1, 2, 10])
def test_terminals_are_kit_pins(kit_library, nx):
    layout = new_layout()
    regions, _ = contents(kit_npn(layout, nx))
    device = npn13g2(layout, nx)
    assert sorted(device.terminals) == ["B", "C", "E"]
    assert {name: terminal.metal for name, terminal in device.terminals.items()} == {
        "C": "Metal1", "B": "Metal1", "E": "Metal2"}
    metal1 = kdb.Region(device.terminals["C"].box) + kdb.Region(device.terminals["B"].box)
    assert (metal1 ^ regions[(8, 2)]).is_empty()
    assert (kdb.Region(device.terminals["E"].box) ^ regions[(10, 2)]).is_empty()
    for terminal in device.terminals.values():
        assert (kdb.Region(terminal.box) - regions[(8, 0) if terminal.metal == "Metal1" else (10, 0)]).is_empty()


# the pin's own label moves with its box
@pytest.mark.parametrize("old, new, layers", [
    ('{ layer = "EmWind", box = [-0.035, -0.45, 0.035, 0.45]', '{ layer = "EmWind", box = [-0.03, -0.45, 0.04, 0.45]',
     [(33, 0)]),
    ('{ layer = "TRANS", polygon = [[-2.45, -2.43],', '{ layer = "TRANS", polygon = [[-2.45, -2.435],', [(26, 0)]),
    ('text = "npn13G2", at = [0.015, 2.31]', 'text = "npn13G2", at = [0.016, 2.31]', [(63, 0)]),
    ('{ name = "E", layer = "Metal2.pin", box = [-0.745,', '{ name = "E", layer = "Metal2.pin", box = [-0.75,',
     [(10, 2), (63, 0)]),
])
def test_comparison_sees_one_step(kit_library, tmp_path, old, new, layers):
    rules = Rules(planted(tmp_path, old, new))
    for nx in (1, 4):
        layout = new_layout()
        reference = kit_npn(layout, nx)
        found = differences(npn13g2(layout, nx, rules).cell, reference)
        assert [key for key, _ in found] == layers


# drawing

def test_drawn_once():
    layout = new_layout()
    first = npn13g2(layout, 3)
    second = npn13g2(layout, 3)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert [cell.name for cell in layout.each_cell()] == ["npn13G2_Nx3"]


@pytest.mark.parametrize("nx", [0, 11, 2.0, True])
def test_emitter_count_refused(nx):
    with pytest.raises(ValueError, match="npn13G2 takes 1 to 10 emitters"):
        npn13g2(new_layout(), nx)


def test_database_unit_refused():
    layout = kdb.Layout()
    layout.dbu = 0.0005
    with pytest.raises(ValueError, match="database units"):
        npn13g2(layout, 1)


def test_placed_terminals():
    device = npn13g2(new_layout(), 2)
    moved = device.placed(kdb.Trans(1000, -500))
    assert moved["E"].box == device.terminals["E"].box.moved(1000, -500)
    assert moved["E"].metal == "Metal2"


# template loader

@pytest.mark.parametrize("old, new, message", [
    ('"EmWind" = { gds = [33, 0], section = "2 Layer Table" }\n', "",
     r"template npn13G2 shape 1 names layer 'EmWind', which is not in \[layers\]"),
    ('"TEXT" = { gds = [63, 0], section = "2 Layer Table" }\n', "",
     r"template npn13G2 names layer 'TEXT', which is not in \[layers\]"),
    ('box = [-0.035, -0.45, 0.035, 0.45]', 'box = [-0.035, -0.45, 0.035]', r"shape 1 box needs \[x0, y0, x1, y1\]"),
    ('box = [-0.035, -0.45, 0.035, 0.45]', 'box = [-0.035, -0.45, "0.035", 0.45]', "shape 1 box value '0.035' is not a number"),
    ('box = [-0.035, -0.45, 0.035, 0.45]', 'box = [0.035, -0.45, -0.035, 0.45]', "shape 1 box .* is empty"),
    ('box = [-0.035, -0.45, 0.035, 0.45]', 'box = [-0.035, -0.45, 0.0375, 0.45]', "shape 1 box value 0.0375 um is off the grid"),
    ('{ layer = "EmWind", box = [-0.035, -0.45, 0.035, 0.45], place = "emitter" }',
     '{ layer = "EmWind", box = [-0.035, -0.45, 0.035, 0.45], place = "each" }', "shape 1 place 'each' is not one of"),
    ('{ layer = "EmWind", box = [-0.035, -0.45, 0.035, 0.45], place = "emitter" }',
     '{ layer = "EmWind", box = [-0.035, -0.45, 0.035, 0.45] }', "shape 1 has no place"),
    ('{ layer = "Metal2", box = [-0.925, -0.785, 0.925, 0.77], place = "stretch" }',
     '{ layer = "Metal2", box = [-0.925, -0.785, 0.0, 0.77], place = "stretch" }', "shape 20 has a vertex on the first emitter's centre line"),
    ('at = [-1.977, -2.546]', 'at = [-1.9775, -2.546]', "text 3 point value -1.9775 um is off the database unit"),
    ('text = "Ae={nx}*1*0.07*0.90"', 'text = "Ae={n}*1*0.07*0.90"', r"text 3 text is empty or names a field other than \{nx\}"),
    ('{ name = "C", layer = "Metal1.pin", box = [-0.925, 1.02, 0.925, 1.46], nx = [2, 10] },\n', "",
     "has 0 pins C at nx = 2, not one"),
    ('{ name = "B", layer = "Metal1.pin", box', '{ name = "B", layer = "Metal1", box', "pin 3 layer Metal1 is not a pin layer"),
    ('nx = [1, 10]\nstep = 1.85', 'nx = [1, 10]\nstep = -1.85', "template npn13G2 step must be positive"),
    ('nx = [1, 10]\nstep = 1.85', 'nx = [10, 1]\nstep = 1.85', r"template npn13G2 nx must be \[least, most\]"),
])
def test_garbled_template(tmp_path, old, new, message):
    path = planted(tmp_path, old, new)
    with pytest.raises(RuleTableError, match=message) as error:
        Rules(path)
    assert str(path) in str(error.value)


def test_template_without_section(tmp_path):
    text = TABLE.read_text()
    start = text.index("[templates.npn13G2]\n") + len("[templates.npn13G2]\n")
    assert text[start:].startswith("section = ")
    end = text.index("\n", start) + 1
    path = tmp_path / "sg13g2.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(RuleTableError, match="template npn13G2 has no section"):
        Rules(path)

    path.write_text(text[:start] + 'section = " "\n' + text[end:])
    with pytest.raises(RuleTableError, match="template npn13G2 cites no section"):
        Rules(path)


def test_template_missing(tmp_path):
    text = TABLE.read_text()
    path = tmp_path / "sg13g2.toml"
    path.write_text(text.replace("[templates.npn13G2]", "[templates.npn13G2L]"))
    rules = Rules(path)
    with pytest.raises(RuleTableError, match="template npn13G2 is missing") as error:
        npn13g2(new_layout(), 1, rules)
    assert str(path) in str(error.value)
