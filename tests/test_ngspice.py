from pathlib import Path

import pytest

from ufpadskew.sim import ngspice
from ufpadskew.kit import KitError
from ufpadskew.sim.ngspice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# corners of the locked limits

def test_locked_corners():
    typ, slow, fast = ngspice.corners()
    assert (typ.name, typ.process, typ.temp, typ.vdd, typ.res) == ("typ_1p20V_3p30V_25C", "tt", 25.0, 1.2, "typ")
    assert (slow.process, slow.res, slow.cap, slow.hbt, slow.params) == ("ss", "wcs", "wcs", "wcs", (("vcc", 3.0),))
    assert (fast.process, fast.temp, fast.res) == ("ff", -40.0, "bcs")


def test_header_of_slow_corner():
    slow = ngspice.corners()[1]
    lines = ngspice.header(slow)
    sections = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert sections == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert ".temp 125" in lines and ".param vdd=1.08" in lines and ".param vcc=3" in lines
    for line in lines:
        if line.startswith(".lib"):
            assert Path(line.split()[1]).is_file(), line


def test_header_of_unknown_kit_fails():
    with pytest.raises(KitError):
        ngspice.header(ngspice.corners()[0], kit="nokit")


@pytest.mark.parametrize("case, message", [
    ("limits_corner_process", "process 'typical'"),
    ("limits_corner_no_temp", "no usable temp"),
    ("limits_corner_res", "res 'high'"),
    ("limits_corner_param_text", "params that are not numbers"),
    ("limits_no_corner", r"no \[\[corner\]\]"),
    ("fringe_config_garbled", "not a valid limits file"),
    ("absent", "cannot read the limits"),
])
def test_garbled_corners(case, message):
    path = CASES / f"{case}.toml"
    with pytest.raises(SpiceError, match=message):
        ngspice.corners(path)


# decks

def test_compose_puts_models_after_title():
    text = ngspice.compose("* title\nv1 a 0 1\n.end\n", ngspice.corners()[0], ["/tmp/cell.spice"])
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1].startswith(".lib") and lines[1].endswith("mos_tt")
    assert lines.index(".include /tmp/cell.spice") < lines.index("v1 a 0 1")


@pytest.mark.parametrize("deck", ["", ".param a=1\n.end\n", "\nv1 a 0 1\n"])
def test_compose_without_title_fails(deck):
    with pytest.raises(SpiceError, match="no title line"):
        ngspice.compose(deck, ngspice.corners()[0])


@pytest.mark.parametrize("case, message", [
    ("deck_error", "ngspice exited with 1"),
    ("deck_no_vector", "vector c_code0_ff is not available"),
])
def test_run_of_a_broken_deck_fails(tmp_path, case, message):
    deck = ngspice.compose((CASES / f"{case}.sp").read_text(), ngspice.corners()[0])
    with pytest.raises(SpiceError, match=message):
        ngspice.run(deck, tmp_path)
    assert (tmp_path / "run.log").is_file()


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        ngspice.run("* title\n.end\n", tmp_path / "run")


# printed figures

def test_printed():
    log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nc_code0_ff = 1.7744e+02\nbank_tau_ps = 1.3\n"
    assert ngspice.printed(log) == {"c_code0_ff": 177.44, "bank_tau_ps": 1.3}


@pytest.mark.parametrize("log, message", [
    ("a = 1\na = 2\n", "a printed twice"),
    ("a = nan\n", "not a number"),
    ("a = 1.2.3\n", "unreadable figure"),
    ("No. of Data Rows : 1\n", "no figure printed"),
    ("", "no figure printed"),
])
def test_printed_garbled(log, message):
    with pytest.raises(SpiceError, match=message):
        ngspice.printed(log)
