import re
from pathlib import Path

import pytest

from ufpadskew.kit import IoKit, KitError, Rail, core_site, io_kit, kit_root, rail_gaps

CASES = Path(__file__).resolve().parent / "cases"
IO_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
CORE_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SIZE = r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;"


def block(text, keyword, name):
    match = re.search(rf"^\s*{keyword}\s+{name}\s*\n(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S)
    assert match, f"{keyword} {name} not found"
    return match.group(1)


def size(text):
    match = re.search(SIZE, text)
    assert match
    return float(match.group(1)), float(match.group(2))


# values read from the kit

@pytest.fixture(scope="module")
def io():
    return io_kit()


@pytest.fixture(scope="module")
def io_text():
    return (kit_root() / IO_LEF).read_text()


def test_io_site(io, io_text):
    assert (io.site_width, io.site_height) == size(block(io_text, "SITE", "sg13g2_ioSite"))
    assert (io.site_width, io.site_height) == (1.0, 180.0)


def test_pad_cell(io, io_text):
    assert (io.cell_width, io.cell_height) == (80.0, 180.0)
    pads = re.findall(r"^MACRO (sg13g2_IOPad\w+)$", io_text, re.M)
    assert "sg13g2_IOPadIn" in pads and "sg13g2_IOPadOut30mA" in pads
    for pad in pads:
        assert size(block(io_text, "MACRO", pad)) == (io.cell_width, io.cell_height), pad


def test_rails_match_filler(io, io_text):
    filler = block(io_text, "MACRO", "sg13g2_Filler10000")
    expected = set()
    for net, body in re.findall(r"^\s*PIN (\w+)\s*\n(.*?)^\s*END \1\s*$", filler, re.M | re.S):
        if not re.search(r"USE (POWER|GROUND) ;", body):
            continue
        for layer, y0, y1 in re.findall(r"LAYER (\w+) ;\s*RECT \S+ (\S+) \S+ (\S+) ;", body):
            expected.add((net, layer, float(y0), float(y1)))

    found = {(rail.net, rail.layer, rail.y0, rail.y1) for rail in io.rails}
    assert found == expected
    assert len(io.rails) == len(found)
    assert {rail.net for rail in io.rails} == {"iovdd", "iovss", "vdd", "vss"}
    assert Rail("vdd", "Metal5", 140.0, 158.0) in io.rails
    assert Rail("iovss", "TopMetal1", 126.0, 134.0) in io.rails


def test_rail_gaps_of_kit(io):
    gaps = rail_gaps(io)
    for gap in [(60.0, 66.0), (119.0, 126.0), (134.0, 140.0)]:
        assert gap in gaps
    assert gaps == sorted(gaps)
    for low, high in gaps:
        assert 0.0 <= low < high <= io.cell_height
        for rail in io.rails:
            if rail.layer in ("Metal5", "TopMetal1"):
                assert rail.y1 <= low or rail.y0 >= high, (rail, low, high)


def test_core_site():
    text = (kit_root() / CORE_LEF).read_text()
    assert core_site() == size(block(text, "SITE", "CoreSite"))
    assert core_site() == (0.48, 3.78)


# small LEF files

def test_small_lef():
    io = io_kit(lef=CASES / "kit_small.lef")
    assert (io.site_width, io.site_height, io.cell_width, io.cell_height) == (1.0, 180.0, 80.0, 180.0)
    assert io.rails == (
        Rail("iovss", "Metal5", 10.0, 30.0),
        Rail("vdd", "Metal3", 40.0, 170.0),
        Rail("vdd", "TopMetal1", 100.0, 100.005),
    )
    assert rail_gaps(io) == [(0.0, 10.0), (30.0, 100.0), (100.005, 180.0)]
    assert rail_gaps(io, ("Metal3",)) == [(0.0, 40.0), (170.0, 180.0)]


def test_small_core_lef():
    assert core_site(lef=CASES / "kit_core.lef") == (0.48, 3.78)


@pytest.mark.parametrize("case, message", [
    ("kit_size_letter", r"line 55: expected numbers, found '80.000 18O.000'"),
    ("kit_rect_letter", r"line 32: expected numbers, found '0.000 100.000 1.000 1OO.005'"),
    ("kit_no_site", r"SITE sg13g2_ioSite is missing"),
    ("kit_site_no_size", r"SITE sg13g2_ioSite is missing or has no SIZE"),
    ("kit_pad_no_size", r"MACRO sg13g2_IOPadOut30mA has no SIZE"),
    ("kit_flat_rail", r"line 32: rail vdd on TopMetal1 runs from y 100.0 to 100.0"),
    ("kit_inverted_rail", r"line 32: rail vdd on TopMetal1 runs from y 100.0 to 99.995"),
    ("kit_wide_first_pad", r"pad cells disagree in size \(sg13g2_IOPadIn 80.005 x 180.0, sg13g2_IOPadOut30mA 80.0 x"),
    ("kit_wide_second_pad", r"pad cells disagree in size \(sg13g2_IOPadIn 80.0 x 180.0, sg13g2_IOPadOut30mA 80.005 x"),
    ("kit_second_filler", r"rails of sg13g2_Filler400 differ from those of sg13g2_Filler200"),
    ("kit_unclosed_macro", r"line 64: END LIBRARY does not close MACRO sg13g2_IOPadOut30mA"),
    ("kit_truncated", r"line 59: MACRO sg13g2_IOPadOut30mA is never closed by END"),
    ("kit_wrong_end", r"END vss does not close PIN vdd"),
    ("kit_open_rect", r"RECT must have four coordinates"),
    ("kit_port_outside_pin", r"line 43: PORT must stand alone inside a PIN"),
    ("kit_core", r"SITE sg13g2_ioSite is missing"),
])
def test_garbled_io_lef(case, message):
    path = CASES / f"{case}.lef"
    with pytest.raises(KitError, match=message) as error:
        io_kit(lef=path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("case, message", [
    ("kit_core_comma", r"line 11: expected numbers, found '0.48 3,78'"),
    ("kit_small", r"SITE CoreSite is missing"),
])
def test_garbled_core_lef(case, message):
    path = CASES / f"{case}.lef"
    with pytest.raises(KitError, match=message) as error:
        core_site(lef=path)
    assert str(path) in str(error.value)


def test_missing_lef(tmp_path):
    path = tmp_path / "absent.lef"
    for reader in (io_kit, core_site):
        with pytest.raises(KitError, match="cannot read the LEF file") as error:
            reader(lef=path)
        assert str(path) in str(error.value)


def test_kit_without_lef(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sg13g2_io.lef: cannot read"):
        io_kit()
    with pytest.raises(KitError, match="sg13g2_stdcell.lef: cannot read"):
        core_site()


# kit root

def test_unknown_kit():
    with pytest.raises(KitError, match="kit nokit is not installed"):
        kit_root("nokit")
    with pytest.raises(KitError, match="kit nokit"):
        io_kit("nokit")
    with pytest.raises(KitError, match="kit nokit"):
        core_site("nokit")


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_unset(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_root()


# gaps between rails

RAILS = (
    Rail("iovss", "Metal5", 0.0, 10.0),
    Rail("iovdd", "TopMetal1", 5.0, 20.0),
    Rail("iovdd", "Metal3", 20.0, 50.0),
    Rail("vdd", "Metal5", 50.0, 60.0),
    Rail("vss", "Metal5", 60.0, 70.0),
    Rail("vss", "TopMetal1", 170.0, 185.0),
)


@pytest.mark.parametrize("rails", [RAILS, RAILS[::-1]])
def test_rail_gaps_order(rails):
    io = IoKit(1.0, 180.0, 80.0, 180.0, rails)
    assert rail_gaps(io) == [(20.0, 50.0), (70.0, 170.0)]
    assert rail_gaps(io, ("Metal3",)) == [(0.0, 20.0), (50.0, 180.0)]
    assert rail_gaps(io, ("TopMetal1", "Metal5")) == rail_gaps(io, ("Metal5", "TopMetal1"))


def test_rail_gaps_edges():
    assert rail_gaps(IoKit(1.0, 180.0, 80.0, 180.0, ())) == [(0.0, 180.0)]
    thin = IoKit(1.0, 180.0, 80.0, 180.0, (Rail("vdd", "Metal5", 0.005, 179.995),))
    assert rail_gaps(thin) == [(0.0, 0.005), (179.995, 180.0)]
    assert rail_gaps(thin, ("Metal4",)) == [(0.0, 180.0)]
    full = IoKit(1.0, 180.0, 80.0, 180.0, (Rail("vdd", "Metal5", 0.0, 180.0),))
    assert rail_gaps(full) == []
