import re
from pathlib import Path

import klayout.db as kdb
import pytest

from ufpadskew.devices import Canvas
from ufpadskew.kit import kit_root
from ufpadskew.sim import ngspice, nodeb
from ufpadskew.sim.nodeb import NodeError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MAGIC_EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"


def circuit(case):
    return nodeb.read(CASES / f"{case}.spice")


def typical():
    return next(corner for corner in ngspice.corners() if corner.name.startswith("typ_"))


def holds(text):
    """net -> DC level of every held net of a deck"""
    return {words[1]: words[4] for words in (line.split() for line in text.splitlines())
            if words and words[0].startswith("vhold")}


# node B from the netlist

def test_finds_node_b():
    assert nodeb.node_b(circuit("nodeb_slice")) == r"\$5"


@pytest.mark.parametrize("case, message", [
    ("nodeb_no_q2", "no npn13G2 has its collector on OUT"),
    ("nodeb_bases_apart", r"disagree on their base: X\$157 on \\\$5, X\$158 on \\\$6"),
])
def test_node_b_refused(case, message):
    with pytest.raises(NodeError, match=message):
        nodeb.node_b(circuit(case))


@pytest.mark.parametrize("case, message", [
    ("nodeb_garbled_value", "line 21 has capacitance 'ten', not a number"),
    ("nodeb_short_device", "line 17 gives npn13g2 3 nets, not 4"),
    ("nodeb_no_ends", "has no .ends"),
])
def test_garbled_netlist_refused(case, message):
    with pytest.raises(NodeError, match=message):
        circuit(case)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(NodeError, match="cannot read the kpex netlist"):
        nodeb.read(tmp_path / "none.spice")


def test_wiring_on_node_b():
    assert nodeb.wiring_ff(circuit("nodeb_slice"), r"\$5") == pytest.approx(31.0)


def test_bank_settings():
    assert nodeb.bench_settings(nodeb.BENCH.read_text()) == (2.4, 5e9)


# the deck

def test_deck_drives_the_code():
    slice_ = circuit("nodeb_slice")
    text = nodeb.deck(slice_, r"\$5", 4, 5e9, 2.4)
    assert "npn13G2" not in text and text.count("cap_cmim") == 3
    assert r"vnodeb \$5 0 dc 2.4 ac 1" in text
    held = holds(text)
    assert (held["B2"], held["B1"], held["B0"]) == ("{vcc}", "0", "0")
    assert held["iovss"] == "0" and held[r"\$4"] == held["VCC2"] == held["OUT"] == "2.4"
    assert not {r"\$5", r"\$I180", r"\$I181", r"\$I182"} & set(held)
    # nets that only the removed devices reach are left out
    assert not {r"\$30", r"\$44"} & set(held)


def test_deck_without_bank_refused():
    with pytest.raises(NodeError, match="no cap_cmim hangs from"):
        nodeb.deck(circuit("nodeb_no_bank"), r"\$5", 0, 5e9, 2.4)


def test_swapped_code_fails(tmp_path):
    """the slice at code 7 against the bank's figure at code 0, and the other way"""
    slice_, bank = circuit("nodeb_slice"), circuit("nodeb_bank_only")
    corner = typical()
    measured, alone = {}, {}
    for code in (0, 7):
        measured[code] = nodeb.measure(nodeb.deck(slice_, r"\$5", code, 5e9, 2.4), corner, tmp_path / f"slice{code}")
        alone[code] = nodeb.measure(nodeb.deck(bank, r"\$5", code, 5e9, 2.4), corner, tmp_path / f"bank{code}")
    rh = nodeb.measure(nodeb.resistor_deck(slice_, r"\$5", 5e9, 2.4), corner, tmp_path / "rh")
    assert 1.0 < rh < 5.0
    assert alone[7] - alone[0] > 200
    for code in (0, 7):
        assert nodeb.judge(measured[code], alone[code], 31.0, rh)[2]
    assert not nodeb.judge(measured[7], alone[0], 31.0, rh)[2]
    assert not nodeb.judge(measured[0], alone[7], 31.0, rh)[2]


# the bound

@pytest.mark.parametrize("c_b, within", [(79.9, False), (80.1, True), (124.9, True), (125.1, False)])
def test_bound(c_b, within):
    expected, ratio, met = nodeb.judge(c_b, 90.0, 7.0, 3.0)
    assert expected == pytest.approx(100.0) and ratio == pytest.approx(c_b / 100) and met is within


def test_bound_catches_a_halved_or_doubled_node():
    for factor in (0.5, 2.0):
        assert not nodeb.judge(factor * 517.5, 482.5, 32.4, 2.6)[2]


def test_judge_refuses_nothing():
    with pytest.raises(NodeError):
        nodeb.judge(0.0, 100.0, 0.0, 0.0)


# the hand estimate

def node_canvas(pins_apart=False, bank=True):
    top = Canvas("slice")
    if bank:
        part = Canvas(nodeb.BANK, layout=top.layout)
        part.rect("Metal2", 0, 0, 10, 2)
        top.cell.insert(kdb.CellInstArray(part.cell.cell_index(), kdb.Trans(0, 0)))
    top.rect("Metal2", 8, 0, 20, 2)
    top.rect("Metal1", 18, 0, 19, 10)
    top.rect("Via1", 18.4, 0.5, 18.59, 0.69)
    # another net beside it
    top.rect("Metal1", 30, 0, 31, 5)
    pins = [("B", "Metal1", kdb.Box(18000, 9000, 19000, 10000)), ("other", "Metal1", kdb.Box(30000, 0, 31000, 1000))]
    if pins_apart:
        pins.append(("B", "Metal1", kdb.Box(30000, 4000, 31000, 5000)))
    return top, pins


def test_drawn_node():
    canvas, pins = node_canvas()
    figures = nodeb.drawn_node(canvas, pins)
    assert figures["Metal1"] == pytest.approx((10.0, 22.0))
    # the edges on the bank's own metal are not outline
    assert figures["Metal2"] == pytest.approx((20.0, 22.0))
    assert figures["Metal3"] == figures["Metal4"] == (0.0, 0.0)
    expected = (10 * 35.015 + 22 * 39.585 + 20 * 18.180 + 22 * 34.798) * 1e-3
    assert nodeb.hand_ff(figures) == pytest.approx(expected)


@pytest.mark.parametrize("apart, bank, message", [
    (True, True, "drawn in 2 pieces"),
    (False, False, "holds no instance of ufp_capbank3"),
])
def test_drawn_node_refused(apart, bank, message):
    canvas, pins = node_canvas(apart, bank)
    with pytest.raises(NodeError, match=message):
        nodeb.drawn_node(canvas, pins)


def test_hand_refuses_unknown_metal():
    with pytest.raises(NodeError, match="no substrate capacitance for TopMetal1"):
        nodeb.hand_ff({"TopMetal1": (1.0, 4.0)})


def test_substrate_values_match_kit():
    """each metal's nominal overlap and side overlap to pwell in the kit's Magic extraction rules"""
    text = (kit_root("ihp-sg13g2") / MAGIC_EXTRACT).read_text()
    nominal = text.split("\nvariants ()\n", 1)[1].split("\nvariants", 1)[0]
    for layer, values in nodeb.SUBSTRATE.items():
        metal = layer.lower().removeprefix("metal")
        found = []
        for kind in ("defaultoverlap", "defaultsideoverlap"):
            match = re.search(rf"^\s*{kind}\s+allm{metal}\s+metal{metal}\s+pwell\s+well\s+(\S+)", nominal, re.M)
            assert match, (layer, kind)
            found.append(float(match.group(1)))
        assert tuple(found) == values, layer
