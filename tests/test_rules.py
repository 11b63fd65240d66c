import json
import math
import re
import shutil
import subprocess

import pytest

from ufpadskew.kit import kit_root
from ufpadskew.rules import TABLE, RuleTableError, Rules

TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
SPECIFICATION = "libs.doc/doc/SG13G2_os_process_spec.pdf"
TOLERANCE = 1e-9

# a section of the layout rules, by number and title
SECTION = re.compile(r"\d+(?:\.\d+)* \S.*")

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


# citation form

def miscited(rules):
    names = [name for name in [*rules.rules, *rules.layers]
             if not SECTION.fullmatch(rules.entries[name]["section"])]
    names += [name for name in rules.devices
              if rules.entries[name]["section"] != f"technology parameter file, {name}"]
    names += [name for name, template in rules.templates.items() if not SECTION.fullmatch(template.section)]
    names += [name for name, current in rules.currents.items() if not SECTION.fullmatch(current.section)]
    return names


def test_citation_form(rules):
    assert miscited(rules) == []


@pytest.mark.parametrize("old, new, entry", [
    ('section = "7.2.2 Additional Rules for Subtrate and NWell Ties" }\n"LU.b"', 'section = "7.2.2" }\n"LU.b"', "LU.a"),
    ('"Metal5" = { gds = [67, 0], section = "2 Layer Table" }', '"Metal5" = { gds = [67, 0], section = "page 5" }', "Metal5"),
    ('section = "technology parameter file, cmim_caspec"', 'section = "technology parameter file, cmim_cpspec"', "cmim_caspec"),
    ('section = "6.1 keeps', 'section = "keeps', "npn13G2"),
])
def test_planted_citation(tmp_path, old, new, entry):
    assert miscited(Rules(planted(tmp_path, old, new))) == [entry]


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
    ('"JMAXCNT" = { value = 0.3, ', '"JMAXCNT" = { ', "current JMAXCNT has no value"),
    ('"JMAXCNT" = { value = 0.3,', '"JMAXCNT" = { value = "0.3",', "current JMAXCNT has no usable value"),
    ('"JMAXCNT" = { value = 0.3,', '"JMAXCNT" = { value = true,', "current JMAXCNT has no usable value"),
    ('"JMAXCNT" = { value = 0.3,', '"JMAXCNT" = { value = 0.0,', "current JMAXCNT has no usable value"),
    ('"JMAXCNT" = { value = 0.3,', '"JMAXCNT" = { value = nan,', "current JMAXCNT has no usable value"),
    ('"IMRPPD" = { value = 1.2, unit = "mA/um",', '"IMRPPD" = { value = 1.2, unit = "A/um",',
     "current IMRPPD has unit 'A/um', which is not one of"),
    ('"IMRPPD" = { value = 1.2, unit = "mA/um",', '"IMRPPD" = { value = 1.2, unit = "mA/µm",', "current IMRPPD has unit"),
    ('"IMRPPD" = { value = 1.2, unit = "mA/um", ', '"IMRPPD" = { value = 1.2, ', "current IMRPPD has no unit"),
    ('document = "SG13G2 Process Specification", section = "2.8 Rppd"', 'section = "2.8 Rppd"',
     "current IMRPPD has no document"),
    ('section = "2.8 Rppd", condition = "11 years at 105 C"', 'section = " ", condition = "11 years at 105 C"',
     "current IMRPPD has no section"),
    ('section = "2.9 Rhigh", condition = "11 years at 105 C" }', 'section = "2.9 Rhigh" }', "current IMRHIGH has no condition"),
    ('width = { min = 0.16, max = 0.36 }', 'width = { min = 0.16 }', "current IMAXM1 width needs min and max, or over"),
    ('width = { min = 0.16, max = 0.36 }', 'width = { min = 0.36, max = 0.16 }', "current IMAXM1 width runs from 0.36 down"),
    ('width = { min = 0.16, max = 0.36 }', 'width = { min = 0.16, max = "0.36" }', "current IMAXM1 width max is not a length"),
    ('width = { over = 0.36 }', 'width = { over = 0.36, max = 1.0 }', "current JMAXM1 width needs min and max, or over"),
    ('width = { over = 0.36 }', 'widths = { over = 0.36 }', "current JMAXM1 has unknown key widths"),
    ("[current]", "[currents]", r"group \[current\] is missing"),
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


# current limits

def test_current_lookup(rules):
    contact = rules.current("JMAXCNT")
    assert (contact.value, contact.unit, contact.width) == (0.3, "mA/Cnt", None)
    assert contact.document == "SG13G2 Process Specification"
    assert rules.current("IMAXM1").width == (0.16, 0.36, True)
    assert rules.current("JMAXM1").width == (0.36, math.inf, False)
    assert rules.current("IMRPPD").section == "2.8 Rppd"
    with pytest.raises(KeyError, match="current JMAXM9"):
        rules.current("JMAXM9")


# current limits against the text of the process specification

def specification_text(path):
    tool = shutil.which("pdftotext")
    if tool is None:
        raise RuntimeError("pdftotext is not on PATH (Debian package poppler-utils), so the specification cannot be read")
    run = subprocess.run([tool, "-layout", str(path), "-"], capture_output=True, text=True, timeout=60)
    if run.returncode != 0 or not run.stdout.strip():
        raise RuntimeError(f"pdftotext could not read {path}: {run.stderr.strip()}")
    return run.stdout


def plain(line):
    # the document writes micro as U+00B5 and as U+03BC, and its condition as "@105°C"
    for old, new in (("\u00b5", "u"), ("\u03bc", "u"), ("\u2026", "..."), ("°C", " C"), ("@", " at ")):
        line = line.replace(old, new)
    return " ".join(line.split())


def section_lines(text, cited):
    """the lines of a numbered section, from its heading to the next one, or None where it has no heading"""
    lines = text.splitlines()
    # headings stand at the start of a line; the contents list has dot leaders, so it never matches
    starts = [index for index, line in enumerate(lines) if plain(line) == cited and not line[:1].isspace()]
    if not starts:
        return None
    found = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"\d+(?:\.\d+)*\s+[A-Z]", line):
            break
        found.append(plain(line))
    return found


def width_text(width):
    if width is None:
        return None
    least, most, held = width
    return f"w = {least:g} ... {most:g} um" if held else f"w > {least:g} um"


def unfound(rules, text):
    """current entries whose name, unit, value, width, condition or document the cited section does not hold"""
    title = next((plain(line) for line in text.splitlines() if line.strip()), "")
    missing = []
    for name, current in rules.currents.items():
        lines = section_lines(text, current.section)
        if lines is None or not title.startswith(current.document) or current.condition not in " ".join(lines):
            missing.append(name)
            continue
        rows = [line.split() for line in lines if name in line.split()]
        if len(rows) != 1:
            missing.append(name)
            continue
        words = rows[0]
        after = words[words.index(name) + 1:]
        try:
            value = float(after[1])
        except (IndexError, ValueError):
            value = None
        row = " ".join(words)
        widths = re.findall(r"w [=>] [^u]*um", row)
        if after[:1] != [current.unit] or value != current.value or widths != ([width_text(current.width)]
                                                                                 if current.width else []):
            missing.append(name)
    return missing


@pytest.fixture(scope="module")
def specification(rules):
    return specification_text(kit_root(rules.document["kit"]) / SPECIFICATION)


def test_currents_match_the_specification(rules, specification):
    assert rules.currents
    assert unfound(rules, specification) == []


def test_rsil_is_limited_by_its_contacts(specification):
    # the rsil check of ufpadskew.sim.currents rests on this sentence
    assert "Max. Current Density is limited by contacts" in " ".join(section_lines(specification, "2.7 Rsil"))


@pytest.mark.parametrize("old, new, entry", [
    ('"JMAXCNT" = { value = 0.3,', '"JMAXCNT" = { value = 0.6,', "JMAXCNT"),
    ('"JMAXCNT" = { value = 0.3,', '"JMAXCNT" = { value = 0.15,', "JMAXCNT"),
    ('"JMAXVIA1" = { value = 0.4, unit = "mA/Via"', '"JMAXVIA1" = { value = 0.4, unit = "mA/Cnt"', "JMAXVIA1"),
    ('"JMAXM6" = { value = 15.0,', '"JMAXM6" = { value = 16.0,', "JMAXM6"),
    ('"IMRPPD" = { value = 1.2, unit = "mA/um", document = "SG13G2 Process Specification", section = "2.8 Rppd"',
     '"IMRPPD" = { value = 1.2, unit = "mA/um", document = "SG13G2 Process Specification", section = "2.9 Rhigh"', "IMRPPD"),
    ('"IMRPPD" = { value = 1.2, unit = "mA/um", document = "SG13G2 Process Specification"',
     '"IMRPPD" = { value = 1.2, unit = "mA/um", document = "SG13G2 Layout Rules"', "IMRPPD"),
    ('width = { min = 0.16, max = 0.36 }', 'width = { min = 0.16, max = 0.3 }', "IMAXM1"),
    ('"JMAXM1" = { value = 1.0, unit = "mA/um", width = { over = 0.36 }', '"JMAXM1" = { value = 1.0, unit = "mA/um"', "JMAXM1"),
    ('"JMAXM7" = { value = 16.0, unit = "mA/um",', '"JMAXM7" = { value = 16.0, unit = "mA/um", width = { over = 0.3 },', "JMAXM7"),
    ('section = "2.9 Rhigh", condition = "11 years at 105 C"', 'section = "2.9 Rhigh", condition = "10 years at 105 C"', "IMRHIGH"),
    ('"JMAXTVIA2" = {', '"JMAXTVIA3" = {', "JMAXTVIA3"),
])
def test_planted_current_is_not_found(tmp_path, specification, old, new, entry):
    assert unfound(Rules(planted(tmp_path, old, new)), specification) == [entry]


def test_garbled_specification_text_finds_nothing(rules, specification):
    assert unfound(rules, "") == list(rules.currents)
    assert unfound(rules, specification.replace("2.15 Maximum Current Densities", "2.15 Maximum Currents")) \
        == [name for name, current in rules.currents.items() if current.section.startswith("2.15")]


def test_pdftotext_missing_fails(tmp_path, monkeypatch, rules):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="pdftotext is not on PATH"):
        specification_text(kit_root(rules.document["kit"]) / SPECIFICATION)


def test_unreadable_specification_fails(tmp_path):
    path = tmp_path / "garbled.pdf"
    path.write_text("%PDF-1.4 not a document")
    with pytest.raises(RuntimeError, match="pdftotext could not read"):
        specification_text(path)
