import re
from pathlib import Path

import pytest

from ufpadskew import lef
from ufpadskew.cells import capbank3
from ufpadskew.devices import Box, Canvas, pin_label
from ufpadskew.lef import LefError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lef" / "ufp_capbank3.lef"
PORTS = {"A": ("INPUT", "SIGNAL"), "vss": ("INOUT", "GROUND")}


def block(text, keyword, name):
    match = re.search(rf"^\s*{keyword} {name}\n(.*?)^\s*END {name}$", text, re.M | re.S)
    assert match, f"{keyword} {name} not found"
    return match.group(1)


@pytest.fixture(scope="module")
def drawn():
    canvas, _ = capbank3.draw()
    return canvas


@pytest.fixture(scope="module")
def written(drawn, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "ufp_capbank3.lef"
    lef.write(drawn, path, capbank3.PORTS)
    return path


@pytest.fixture(scope="module")
def macro(written):
    return block(written.read_text(), "MACRO", "ufp_capbank3")


def small(boundary=True):
    canvas = Canvas("small")
    pin_label(canvas, "Metal2", "A", canvas.rect("Metal2", 1.0, 1.0, 2.0, 1.5))
    pin_label(canvas, "Metal1", "vss", canvas.rect("Metal1", 0.0, 0.0, 4.0, 0.4))
    canvas.rect("Metal3", 0.5, 2.0, 3.0, 2.5)
    if boundary:
        canvas.rect("prBoundary", 0.0, 0.0, 4.0, 3.0)
    return canvas


# abstract of ufp_capbank3

def test_class_block(macro):
    assert re.search(r"^\s*CLASS BLOCK ;$", macro, re.M)


def test_size_is_boundary(drawn, macro):
    box = drawn.region("prBoundary").bbox()
    dbu = drawn.layout.dbu
    match = re.search(r"^\s*SIZE (\S+) BY (\S+) ;$", macro, re.M)
    assert match
    assert (float(match.group(1)), float(match.group(2))) == pytest.approx((box.width() * dbu, box.height() * dbu))
    assert (box.left, box.bottom) == (0, 0)


@pytest.mark.parametrize("port", list(capbank3.PORTS))
def test_port_pin(macro, port):
    direction, use = capbank3.PORTS[port]
    pin = block(macro, "PIN", port)
    assert re.search(rf"^\s*DIRECTION {direction} ;$", pin, re.M)
    assert re.search(rf"^\s*USE {use} ;$", pin, re.M)
    layers = re.findall(r"^\s*LAYER (\S+) ;$", pin, re.M)
    assert layers == ["Metal2"]
    assert re.search(r"^\s*(RECT|POLYGON) ", pin, re.M)


def test_no_other_pins(macro):
    assert re.findall(r"^\s*PIN (\S+)$", macro, re.M) == list(capbank3.PORTS)


def test_obstruction(macro):
    match = re.search(r"^\s*OBS\n(.*?)^\s*END$", macro, re.M | re.S)
    assert match
    assert re.findall(r"^\s*LAYER (\S+) ;$", match.group(1), re.M)
    assert re.search(r"^\s*(RECT|POLYGON) ", match.group(1), re.M)


def test_committed_lef_is_current(written):
    assert COMMITTED.read_bytes() == written.read_bytes()


# small canvases

def test_small_cell(tmp_path):
    path = tmp_path / "small.lef"
    lef.write(small(), path, PORTS)
    text = path.read_text()
    assert "SIZE 4.000 BY 3.000 ;" in text
    assert "LAYER Metal2 ;\n        RECT 1.000 1.000 2.000 1.500 ;" in block(text, "PIN", "A")
    assert "LAYER Metal1 ;\n        RECT 0.000 0.000 4.000 0.400 ;" in block(text, "PIN", "vss")
    assert "LAYER Metal3 ;\n      RECT 0.500 2.000 3.000 2.500 ;" in text


def test_port_without_label(tmp_path):
    with pytest.raises(LefError, match=r"ports without a label \['B'\]"):
        lef.write(small(), tmp_path / "small.lef", {**PORTS, "B": ("INPUT", "SIGNAL")})


def test_label_off_metal(tmp_path):
    canvas = small()
    canvas.text("Metal2.text", "B", 2.005, 1.25)
    with pytest.raises(LefError, match="label B on Metal2 lies on no Metal2 shape"):
        lef.write(canvas, tmp_path / "small.lef", {**PORTS, "B": ("INPUT", "SIGNAL")})


def test_label_on_metal_edge(tmp_path):
    canvas = small()
    canvas.text("Metal2.text", "B", 2.0, 1.25)
    lef.write(canvas, tmp_path / "small.lef", {**PORTS, "B": ("INPUT", "SIGNAL")})
    assert "PIN B\n" in (tmp_path / "small.lef").read_text()


def test_label_on_other_metal(tmp_path):
    canvas = small()
    canvas.text("Metal3.text", "B", 1.5, 1.25)
    with pytest.raises(LefError, match="label B on Metal3 lies on no Metal3 shape"):
        lef.write(canvas, tmp_path / "small.lef", {**PORTS, "B": ("INPUT", "SIGNAL")})


def test_label_without_port(tmp_path):
    canvas = small()
    pin_label(canvas, "Metal3", "spare", Box(0.5, 2.0, 3.0, 2.5))
    with pytest.raises(LefError, match=r"labels without a port \['spare'\]"):
        lef.write(canvas, tmp_path / "small.lef", PORTS)


def test_no_boundary(tmp_path):
    with pytest.raises(LefError, match="small has no prBoundary"):
        lef.write(small(boundary=False), tmp_path / "small.lef", PORTS)
    assert not (tmp_path / "small.lef").exists()


def test_boundary_off_origin(tmp_path):
    canvas = small(boundary=False)
    canvas.rect("prBoundary", 0.005, 0.0, 4.0, 3.0)
    with pytest.raises(LefError, match="boundary does not start at the origin"):
        lef.write(canvas, tmp_path / "small.lef", PORTS)
