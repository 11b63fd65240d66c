import json
import math
import re

import pytest

from ufpadskew.kit import kit_root
from ufpadskew.rules import TABLE, RuleTableError, Rules

TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
TOLERANCE = 1e-9

# spice suffixes, read without regard to case
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
FROM_SI = {"fF/um2": 1e3, "fF/um": 1e9, "um": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)


def si_value(text):
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = NUMBER.fullmatch(text.strip()) if isinstance(text, str) else None
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * PREFIXES.get((match.group(2) or "").lower(), 1.0)


def convert(text, unit):
    if unit not in FROM_SI:
        raise ValueError(f"unit {unit!r} has no conversion from SI")
    return si_value(text) * FROM_SI[unit]


def cites(entry):
    section = entry.get("section") if isinstance(entry, dict) else None
    return isinstance(section, str) and bool(section.strip())


def tech_params(kit):
    return json.loads((kit_root(kit) / TECH_JSON).read_text())["techParams"]


def json_key(rules, tech, name):
    if name in rules.devices:
        return name if name in tech else None
    keys = {key.lower(): key for key in tech}
    return keys.get(name.replace(".", "_").lower())


def uncompared(rules, tech):
    return [name for name in [*rules.rules, *rules.devices] if json_key(rules, tech, name) is None]


def compare(rules, tech):
    mismatches = []
    for name in [*rules.rules, *rules.devices]:
        key = json_key(rules, tech, name)
        if key is None:
            if not cites(rules.entries[name]):
                mismatches.append((name, "absent from the json and cites no section"))
            continue
        try:
            if name in rules.devices:
                expected = convert(tech[key], rules.entries[name].get("unit"))
            else:
                expected = float_only(tech[key])
        except ValueError as error:
            mismatches.append((name, f"json {key} is unusable ({error})"))
            continue
        if not math.isclose(rules[name], expected, rel_tol=TOLERANCE, abs_tol=0.0):
            mismatches.append((name, f"table {rules[name]!r}, json {key} {expected!r}"))

    for name in rules.layers:
        if not cites(rules.entries[name]):
            mismatches.append((name, "layer cites no section"))
    return mismatches


def float_only(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{value!r} is not a number")
    return float(value)


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def tech(rules):
    return tech_params(rules.document["kit"])


def planted(tmp_path, old, new):
    text = TABLE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sg13g2.toml"
    path.write_text(text.replace(old, new))
    return path


# table against the kit

def test_table_matches_kit(rules, tech):
    assert compare(rules, tech) == []
    assert uncompared(rules, tech) == ["LU.d1"]


def test_layers_match_kit(rules):
    text = (kit_root(rules.document["kit"]) / LAYER_PROPERTIES).read_text()
    sources = dict(re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text))
    for name, (layer, datatype) in rules.layers.items():
        purpose = name if "." in name else f"{name}.drawing"
        assert sources.get(purpose) == f"{layer}/{datatype}", name


@pytest.mark.parametrize("old, new, entry", [
    ('"MIM.c" = { value = 0.60,', '"MIM.c" = { value = 0.61,', "MIM.c"),
    ('"cmim_caspec" = { value = 1.5,', '"cmim_caspec" = { value = 1.51,', "cmim_caspec"),
    ('value = 0.04, unit = "fF/um",', 'value = 0.04, unit = "fF/um2",', "cmim_cpspec"),
    ('"nmosHV_minL" = { value = 0.45, unit = "um"', '"nmosHV_minL" = { value = 0.45, unit = "nm"', "nmosHV_minL"),
    ('"nmosHV_maxW" = { value = 10.0,', '"nmosHV_maxW" = { value = 9.99,', "nmosHV_maxW"),
    # one whole grid step off the kit: on the grid, so only the kit comparison sees it
    ('"Cnt.a" = { value = 0.16,', '"Cnt.a" = { value = 0.165,', "Cnt.a"),
])
def test_planted_value(tmp_path, tech, old, new, entry):
    mismatches = compare(Rules(planted(tmp_path, old, new)), tech)
    assert [name for name, _ in mismatches] == [entry]


# values within a part per billion are off the grid, so they are set after reading
@pytest.mark.parametrize("name, value, mismatch", [
    ("Mn.c1", 0.05 * (1 + 3 * TOLERANCE), True),
    ("TV1.d", 0.42 * (1 - 3 * TOLERANCE), True),
    ("M1.c", 1e-12, True),
    ("Mn.c1", 0.05 * (1 + TOLERANCE / 10), False),
    ("TV1.d", 0.42 * (1 - TOLERANCE / 10), False),
])
def test_kit_tolerance(tech, name, value, mismatch):
    rules = Rules()
    rules.rules[name] = value
    assert [found for found, _ in compare(rules, tech)] == ([name] if mismatch else [])


# off the kit's grid

@pytest.mark.parametrize("old, new, message", [
    ('"Cnt.a" = { value = 0.16,', '"Cnt.a" = { value = 0.163,', r"entry Cnt.a = 0.163 um is off the kit's grid of 0.005 um .*0.16 and 0.165"),
    ('"Cnt.a" = { value = 0.16,', '"Cnt.a" = { value = 0.1625,', r"entry Cnt.a = 0.1625 um is off .*0.16 and 0.165"),
    ('"Cnt.a" = { value = 0.16,', '"Cnt.a" = { value = 0.161,', r"entry Cnt.a = 0.161 um is off"),
    ('"Cnt.a" = { value = 0.16,', '"Cnt.a" = { value = 0.1575,', r"entry Cnt.a = 0.1575 um is off .*0.155 and 0.16"),
    ('"MIM.c" = { value = 0.60,', '"MIM.c" = { value = 0.6000001,', r"entry MIM.c = 0.6000001 um is off"),
    ('"nmosHV_minW" = { value = 0.30,', '"nmosHV_minW" = { value = 0.3025,', r"entry nmosHV_minW = 0.3025 um is off"),
    ('"Act.d" = { value = 0.122,', '"Act.d" = { value = 0.1220125,', r"entry Act.d = 0.1220125 um2 is off the kit's grid of 0.000025 um2"),
    ('"Act.d" = { value = 0.122, unit = "um2",', '"Act.d" = { value = 0.122,', r"entry Act.d = 0.122 um is off"),
    ('"MIM.g" = { value = 5625.0, unit = "um2",', '"MIM.g" = { value = 5625.0, unit = "um3",', r"rule MIM.g has unit 'um3'"),
    ('"grid" = { value = 0.005,', '"grid" = { value = 0.0,', "rule grid is missing or zero"),
    ('"grid" = { value = 0.005,', '"grid_size" = { value = 0.005,', "rule grid is missing or zero"),
])
def test_off_grid_refused(tmp_path, old, new, message):
    path = planted(tmp_path, old, new)
    with pytest.raises(RuleTableError, match=message) as error:
        Rules(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("old, new", [
    ('"Act.d" = { value = 0.122,', '"Act.d" = { value = 0.122025,'),
    ('"MIM.c" = { value = 0.60,', '"MIM.c" = { value = 0.595,'),
    ('"cmim_caspec" = { value = 1.5,', '"cmim_caspec" = { value = 1.5001,'),
])
def test_on_grid_read(tmp_path, old, new):
    Rules(planted(tmp_path, old, new))


def test_unusable_json_value(rules, tech):
    broken = dict(tech, Act_a="No value", cmim_caspec="1.5x")
    mismatches = compare(rules, broken)
    assert [name for name, _ in mismatches] == ["Act.a", "cmim_caspec"]


def test_absent_entry_needs_section(tmp_path, tech):
    rules = Rules(planted(tmp_path, '"LU.d1" = { value = 6.0,', '"LU.x9" = { value = 6.0,'))
    assert compare(rules, tech) == []
    assert uncompared(rules, tech) == ["LU.x9"]

    rules.entries["LU.x9"] = {"value": 6.0}
    rules.entries["Metal5"] = {"gds": [67, 0], "section": " "}
    mismatches = compare(rules, tech)
    assert [name for name, _ in mismatches] == ["LU.x9", "Metal5"]


def test_layers_cite_sections(rules):
    for name in rules.layers:
        assert cites(rules.entries[name]), name


# missing or garbled table

@pytest.mark.parametrize("old, new, message", [
    ('"MIM.c" = { value = 0.60, section = "6.11 MIM" }', '"MIM.c" = { value = 0.60, section = "6.11 MIM"', "not a valid rule table"),
    ('"MIM.c" = { value = 0.60,', '"MIM.c" = { value = "0.6O",', "entry MIM.c has no usable value"),
    ('"MIM.c" = { value = 0.60,', '"MIM.c" = { value = -0.60,', "entry MIM.c has no usable value"),
    ('"TGO.a" = { value = 0.27, section = "5.7 ThickGateOxide" }', '"TGO.a" = { value = 0.27 }', "entry TGO.a cites no section"),
    ('"Metal5" = { gds = [67, 0], section = "2 Layer Table" }', '"Metal5" = { gds = [67, 0] }', "entry Metal5 cites no section"),
    ('"Metal5" = { gds = [67, 0],', '"Metal5" = { gds = [67],', "layer Metal5 needs gds"),
    ('value = 0.04, unit = "fF/um",', 'value = 0.04,', "device figure cmim_cpspec has no unit"),
    ("[layers]", "[layer]", r"group \[layers\] is missing"),
])
def test_garbled_table(tmp_path, old, new, message):
    path = planted(tmp_path, old, new)
    with pytest.raises(RuleTableError, match=message) as error:
        Rules(path)
    assert str(path) in str(error.value)


def test_missing_table(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(RuleTableError, match="cannot read the rule table") as error:
        Rules(path)
    assert str(path) in str(error.value)


# converter

@pytest.mark.parametrize("text, unit, value", [
    ("1.5m", "fF/um2", 1.5),
    ("40p", "fF/um", 0.04),
    ("0.45u", "um", 0.45),
    ("10u", "um", 10.0),
    ("1m", "um", 1000.0),
    ("0.99u", "um", 0.99),
    (2.5e-6, "um", 2.5),
])
def test_convert(text, unit, value):
    assert math.isclose(convert(text, unit), value, rel_tol=1e-12)


@pytest.mark.parametrize("text, value", [
    ("2e3", 2000.0), ("4.5e-6", 4.5e-6), ("1000.0", 1000.0), (".5", 0.5), ("3", 3.0),
    ("1meg", 1e6), ("1M", 1e-3), ("1MEG", 1e6), ("7f", 7e-15), ("1n", 1e-9), ("2k", 2000.0), (4, 4.0),
])
def test_si_value(text, value):
    assert math.isclose(si_value(text), value, rel_tol=1e-12)


@pytest.mark.parametrize("text", ["1.5x", "", "u", "No value", "1.5 m", "1e", None, True, [1.0]])
def test_si_value_garbled(text):
    with pytest.raises(ValueError):
        si_value(text)


def test_convert_unknown_unit():
    with pytest.raises(ValueError, match="unit 'pF'"):
        convert("1p", "pF")


# lookups

def test_snap(rules):
    assert rules["grid"] == 0.005
    assert rules.snap(0.1234) == 0.125
    assert rules.snap(0.1234, up=False) == 0.12
    assert rules.snap(0.125) == rules.snap(0.125, up=False) == 0.125
    assert rules.snap(3 * 0.005) == rules.snap(3 * 0.005, up=False) == 0.015
    assert rules.snap(0.125 + 1e-4) == 0.13
    assert rules.snap(0.125 + 1e-4, up=False) == 0.125
    assert rules.snap(0.125 - 1e-4) == 0.125
    assert rules.snap(0.125 - 1e-4, up=False) == 0.12
    assert rules.snap(-0.0012, up=False) == -0.005


def test_lookup(rules):
    assert rules["MIM.c"] == 0.6
    assert rules["cmim_caspec"] == 1.5
    assert rules.layer("Metal5") == (67, 0)
    assert rules.layer("TopMetal1.text") == (126, 25)
    with pytest.raises(KeyError, match="layer Metal9"):
        rules.layer("Metal9")
    with pytest.raises(KeyError, match="rule Mn.z"):
        rules["Mn.z"]
