import math
import re
from pathlib import Path

import pytest

from ufpadskew.rules import TABLE, Rules
from ufpadskew.sim import currents, levels, ngspice
from ufpadskew.sim.currents import CurrentsError, Figure, Resistor

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "schematics" / "ufp_doubler.spice"
TARGETS = ROOT / "benches" / "levels.toml"
LIMITS = ROOT / "signoff" / "pad.limits.toml"
TYP = "typ_1p20V_3p30V_25C"
RULES = Rules()


def resistor(name="XRH", model="rppd", width=30.0, units=1.0, share=None, limit="IMRPPD"):
    return Resistor(name, model, ("VCC2", "B", "iovss"), {"w": f"{width:g}u", "l": "13.59u"}, units, width,
                    width if share is None else share, RULES.current(limit))


def planted(tmp_path, source, old, new, name=None):
    text = Path(source).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / (name or Path(source).name)
    path.write_text(text.replace(old, new))
    return path


def only_rh(tmp_path, width, length):
    path = tmp_path / f"rh_{width}.spice"
    path.write_text("* R_h alone\n.subckt ufp_doubler VCC2 B iovss\n"
                    f"XRH VCC2 B iovss rppd w={width} l={length}\n.ends ufp_doubler\n")
    return path


# the limit

@pytest.mark.parametrize("scale, past", [(1 + 1e-6, True), (1 - 1e-6, False), (1.0, False)])
def test_rppd_just_past_its_limit_fails(scale, past):
    # 1.2 mA/um over a 30 um R_h is 36 mA
    figure = Figure(resistor(), TYP, "on", 36e-3 * scale)
    assert figure.past is past
    assert currents.past([figure]) == (["XRH"] if past else [])


@pytest.mark.parametrize("scale, past", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_rsil_just_past_its_contact_limit_fails(scale, past):
    # 0.3 mA a contact, three contacts a head and 50 units is 45 mA
    tail = resistor("XRE1", "rsil", width=1.0, units=50.0, share=3, limit="JMAXCNT")
    figure = Figure(tail, TYP, "on", 45e-3 * scale)
    assert figure.past is past
    assert figure.density == pytest.approx(0.3 * scale, rel=1e-12)


def test_current_of_either_sign_is_held():
    assert Figure(resistor(), TYP, "on", -40e-3).past
    assert Figure(resistor(), TYP, "on", 0.0).margin == math.inf


# worst and greatest

def test_worst_resistor_in_both_orders():
    wide = Figure(resistor("XRT", width=100.0), TYP, "on", 30e-3)
    narrow = Figure(resistor("XRF2", width=1.0), TYP, "on", 1e-3)
    assert currents.worst([wide, narrow]) is narrow
    assert currents.worst([narrow, wide]) is narrow
    with pytest.raises(CurrentsError, match="no resistor"):
        currents.worst([])


def test_greatest_current_of_a_resistor_in_both_orders():
    rh = resistor()
    low = Figure(rh, "slow_1p08V_3p00V_125C", "on", 3e-3)
    high = Figure(rh, "fast_1p32V_3p60V_m40C", "off", -5e-3)
    other = Figure(resistor("XRHN"), TYP, "on", 4e-3)
    assert currents.greatest([low, high, other]) == [high, other]
    assert currents.greatest([other, high, low]) == [other, high]


# contacts across an rsil head

@pytest.mark.parametrize("width, count", [(1.0, 3), (0.98, 3), (0.975, 2), (1.32, 4), (1.315, 3), (0.5, 1)])
def test_contacts_against_the_kit(width, count):
    # (w - 2 Cnt.d + Cnt.b) / (Cnt.a + Cnt.b) with 0.07, 0.18 and 0.16 um
    assert currents.contacts(width, RULES) == count
    assert currents.kit_contacts(width) == count


def test_no_contact_fits():
    with pytest.raises(CurrentsError, match="no contact fits"):
        currents.contacts(0.295, RULES)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the kit's rsil PCell"),
    ("consize = techparams['Cnt_a']\n", "no longer sets epsilon"),
    ("epsilon = 0.001\nconsize = techparams['Cnt_z']\n", "sets consize = techparams\\['Cnt_z'\\], which cannot be"),
])
def test_unreadable_kit_pcell_fails(tmp_path, monkeypatch, text, message):
    path = tmp_path / "rsil_code.py"
    if text is not None:
        path.write_text(text)
    # an absolute path takes the place of the kit's own under PDK_ROOT
    monkeypatch.setattr(currents, "RSIL_CODE", path)
    with pytest.raises(CurrentsError, match=message):
        currents.kit_contacts(1.0)


def test_rule_table_apart_from_the_kit_fails(tmp_path):
    rules = Rules(planted(tmp_path, TABLE, '"Cnt.b" = { value = 0.18,', '"Cnt.b" = { value = 0.20,'))
    with pytest.raises(CurrentsError, match="XRE1: 5 contacts fit across 2 um by the rule table, 6 by the kit"):
        currents.resistors(SCHEMATIC, rules)


# the schematic

def test_every_resistor_of_the_slice_is_read():
    found = {item.name: item for item in currents.resistors(SCHEMATIC)}
    assert sorted(found) == sorted(["XRF1", "XRF1N", "XRF2", "XRF2N", "XRT", "XRBL", "XRBLN", "XRK1", "XRD", "XRH",
                                    "XRHN", "XRE1", "XRK3", "XRE3", "XRR1", "XRL1", "XRR3", "XRL3"])
    assert (found["XRE1"].units, found["XRE1"].share, found["XRE1"].limit.name) == (50.0, 6, "JMAXCNT")
    assert (found["XRH"].units, found["XRH"].share, found["XRH"].limit.name) == (1.0, 10.0, "IMRPPD")


@pytest.mark.parametrize("old, new, message", [
    ("XRH VCC2 B iovss rppd w=10u l=4.355u", "XRH VCC2 B iovss rppd l=4.355u", "XRH has no w"),
    ("XRH VCC2 B iovss rppd w=10u l=4.355u", "XRH VCC2 B iovss rppd w=u l=4.355u", "XRH w 'u' is not a number"),
    ("XRH VCC2 B iovss rppd w=10u l=4.355u", "XRH VCC2 B iovss rppd w=0 l=4.355u", "XRH has w = 0 um"),
    ("XRH VCC2 B iovss rppd w=10u l=4.355u", "XRH VCC2 B rppd w=10u l=4.355u", "XRH has 2 nets"),
    ("XRH VCC2 B iovss rppd w=10u l=4.355u", "XRH VCC2 B iovss rppd w=10u l=4.355u\nR1 B iovss 1k", "R1 is an ideal"),
    (".subckt ufp_doubler ", ".subckt ufp_tripler ", "no subckt ufp_doubler"),
])
def test_unusable_resistor_fails(tmp_path, old, new, message):
    with pytest.raises(CurrentsError, match=message):
        currents.resistors(planted(tmp_path, SCHEMATIC, old, new))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(levels.netlist.NetlistError, match="cannot read the netlist"):
        currents.resistors(tmp_path / "absent.spice")


# the temperature of the check

def test_check_temperature():
    assert currents.check_temperature(LIMITS) == (150.0, 125.0, 25.0)


@pytest.mark.parametrize("old, new, total", [
    ("temp = 25\n", "temp = 130\n", 155.0),
    ("temp = -40\n", "temp = 140\n", 165.0),
])
def test_hottest_corner_first_or_last(tmp_path, old, new, total):
    assert currents.check_temperature(planted(tmp_path, LIMITS, old, new))[0] == total


@pytest.mark.parametrize("old, new, message", [
    ('name = "thermal_rise"', 'name = "thermal_rise_k"', "0 spec rows thermal_rise"),
    ("max = 25\n", 'max = "25"\n', "thermal_rise has no usable max"),
    ('max = 25\nunit = "K"', 'max = 25\nunit = "C"', "thermal_rise has no usable max in K"),
])
def test_unusable_thermal_rise_fails(tmp_path, old, new, message):
    with pytest.raises(CurrentsError, match=message):
        currents.check_temperature(planted(tmp_path, LIMITS, old, new))


# currents at the level targets

@pytest.fixture(scope="module")
def slice_figures(tmp_path_factory):
    return currents.simulate(currents.resistors(SCHEMATIC), TARGETS, LIMITS, tmp_path_factory.mktemp("currents"))


def figure_of(figures, name, corner, state):
    found = [item for item in figures if (item.resistor.name, item.corner, item.state) == (name, corner, state)]
    assert len(found) == 1
    return found[0]


def test_every_resistor_corner_and_state_is_run(slice_figures):
    assert len(slice_figures) == 18 * 3 * 2


def test_rh_against_ohms_law(slice_figures):
    entry = levels.read(TARGETS)[TYP]
    expected = (entry["on"]["VCC2"] - entry["on"]["B"]) / entry["r_h_ohm"]
    figure = figure_of(slice_figures, "XRH", TYP, "on")
    assert figure.current == pytest.approx(expected, rel=0.01)
    assert figure.density == pytest.approx(expected * 1e3 / 10, rel=0.01)
    assert figure.margin == pytest.approx(1.2 / (expected * 1e3 / 10), rel=0.01)


def test_tail_degeneration_against_the_tail_current(slice_figures):
    # the emitter current of QT1 over 50 units and the six contacts of a 2 um head, with alpha near 0.995
    entry = levels.read(TARGETS)[TYP]
    expected = entry["i_tail_a"] / 0.995 / 50 / 6 * 1e3
    figure = figure_of(slice_figures, "XRE1", TYP, "on")
    assert figure.density == pytest.approx(expected, rel=0.02)
    assert figure.margin == pytest.approx(0.3 / expected, rel=0.02)


def test_slice_table_names_each_resistor_once(slice_figures):
    rows = currents.greatest(slice_figures)
    assert [row.resistor.name for row in rows] == [item.name for item in currents.resistors(SCHEMATIC)]
    lines = currents.table(rows)
    assert len(lines) == 1 + len(rows)
    assert all(("  past" in line) == row.past for line, row in zip(lines[1:], rows))


# the levels file

def test_missing_levels_file_fails(tmp_path):
    with pytest.raises(levels.LevelsError, match="cannot read the levels"):
        currents.simulate(currents.resistors(SCHEMATIC), tmp_path / "absent.toml", LIMITS, tmp_path)


# the first lines of B (typ, on) and of VCC2's target in the committed file
B_LINE = re.search(r"^B = .*\n", TARGETS.read_text(), re.M).group(0)
VCC2_LINE = re.search(r"^vcc2_v = .*\n", TARGETS.read_text(), re.M).group(0)


@pytest.mark.parametrize("old, new, error, message", [
    (B_LINE, 'B = "2.26418"\n', CurrentsError, f"corner {TYP} state on has no usable level of B"),
    (B_LINE, "", CurrentsError, f"corner {TYP} state on has no usable level of B"),
    (B_LINE, "B = nan\n", CurrentsError, f"corner {TYP} state on has no usable level of B"),
    (B_LINE, "B = 2.26.418\n", levels.LevelsError, "not a valid levels file"),
    (VCC2_LINE, "", levels.LevelsError, "has no vcc2_v"),
])
def test_garbled_levels_file_fails(tmp_path, old, new, error, message):
    path = planted(tmp_path, TARGETS, old, new)
    with pytest.raises(error, match=message):
        currents.simulate(currents.resistors(SCHEMATIC), path, LIMITS, tmp_path / "runs")


def test_levels_file_without_a_corner_fails(tmp_path):
    path = tmp_path / "levels.toml"
    path.write_text(TARGETS.read_text().replace("[fast_1p32V_3p60V_m40C", "[fast_1p32V_3p60V_0C"))
    with pytest.raises(CurrentsError, match="no levels of corner fast_1p32V_3p60V_m40C"):
        currents.simulate(currents.resistors(SCHEMATIC), path, LIMITS, tmp_path / "runs")


# the command

def test_command_passes_a_wide_rh(tmp_path, capsys):
    status = currents.main(["--schematic", str(only_rh(tmp_path, "30u", "13.59u")), "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr().out
    assert status == 0
    assert "check temperature 150 C" in out and "stated for 11 years at 105 C" in out


def test_command_fails_a_narrow_rh_by_name(tmp_path, capsys):
    # an R_h of the same squares at 2 um carries about 1.8 mA/um at the fast corner
    status = currents.main(["--schematic", str(only_rh(tmp_path, "2u", "0.906u")), "--folder", str(tmp_path / "runs")])
    assert status == 1
    assert "past their limit: XRH" in capsys.readouterr().err


def test_command_fails_on_a_missing_levels_file(tmp_path, capsys):
    status = currents.main(["--levels", str(tmp_path / "absent.toml"), "--folder", str(tmp_path / "runs")])
    assert status == 1
    assert "cannot read the levels" in capsys.readouterr().err


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(ngspice.SpiceError, match="ngspice is not on PATH"):
        currents.simulate(currents.resistors(SCHEMATIC), TARGETS, LIMITS, tmp_path)
