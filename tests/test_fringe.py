import subprocess
import sys
from pathlib import Path

import pytest

from ufpadskew.sim import fringe
from ufpadskew.sim.fringe import FringeError, Row

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def read(case):
    return (CASES / f"{case}.spice").read_text()


# the netlist with the fringe kept

def test_keep_fringe():
    text = fringe.keep_fringe(read("fringe_magic"))
    assert text.count("pre_layout=1") == 2 and "pre_layout=0" not in text
    assert text.splitlines()[4] == "X14 B bot0 cap_cmim l=4.6u w=9.615u"
    assert len(text.splitlines()) == len(read("fringe_magic").splitlines())


@pytest.mark.parametrize("case, message", [
    ("fringe_flag_missing", "line 4 is a MOS without exactly one pre_layout=0"),
    ("fringe_flag_set", "line 3 is a MOS without exactly one pre_layout=0"),
    ("fringe_flag_twice", "line 3 is a MOS without exactly one pre_layout=0"),
    ("fringe_continued", "line 4 continues an element"),
    ("fringe_no_mos", "holds no MOS"),
    ("fringe_other_form", "line 3 names a MOS model in a form that is not read"),
])
def test_keep_fringe_refuses(case, message):
    with pytest.raises(FringeError, match=message):
        fringe.keep_fringe(read(case))


# rows of the configuration

def test_rows_of_pad():
    found = {row.name: row for row in fringe.rows()}
    assert found == {
        "bank_monotonic": Row("bank_monotonic", "bank_monotonic", 1, None),
        "bank_tau": Row("bank_tau", "bank_tau_ps", None, 2.5),
    }


@pytest.mark.parametrize("case, message", [
    ("fringe_config_no_bounds", "row bank_monotonic has no usable min or max"),
    ("fringe_config_text_bound", "row bank_tau has no usable min or max"),
    ("fringe_config_no_bank", "no row reads a figure of the bank bench"),
    ("fringe_config_garbled", "not a valid configuration"),
    ("absent", "cannot read the configuration"),
])
def test_rows_refuse(case, message):
    with pytest.raises(FringeError, match=message):
        fringe.rows(CASES / f"{case}.toml")


# judging the rows

TAU = Row("bank_tau", "bank_tau_ps", None, 2.5)
MONOTONIC = Row("bank_monotonic", "bank_monotonic", 1, None)
BAND = Row("band", "x", 1.0, 2.0)


@pytest.mark.parametrize("row, value, met", [
    (TAU, 2.5, True), (TAU, 2.5001, False), (TAU, -1.0, True),
    (MONOTONIC, 1, True), (MONOTONIC, 0, False), (MONOTONIC, 0.9999, False),
    (BAND, 1.0, True), (BAND, 2.0, True), (BAND, 0.9999, False), (BAND, 2.0001, False),
])
def test_limit(row, value, met):
    (_, _, _, verdict), = fringe.judge({"typ": {row.figure: value}}, [row])
    assert verdict is met


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    values = {"slow": {"bank_tau_ps": 2.2, "bank_monotonic": 1}, "fast": {"bank_tau_ps": 0.9, "bank_monotonic": 0}}
    figures = {corner: values[corner] for corner in order}
    tau, monotonic = fringe.judge(figures, [TAU, MONOTONIC])
    assert tau[1:] == ("slow", 2.2, True)
    assert monotonic[1:] == ("fast", 0, False)


def test_worst_of_a_band_in_either_order():
    for order in (("low", "high"), ("high", "low")):
        values = {"low": {"x": 1.05}, "high": {"x": 1.9}}
        (_, corner, value, met), = fringe.judge({name: values[name] for name in order}, [BAND])
        assert (corner, value, met) == ("low", 1.05, True)


def test_missing_figure_fails():
    with pytest.raises(FringeError, match="printed no bank_tau_ps at slow"):
        fringe.judge({"typ": {"bank_tau_ps": 1.3}, "slow": {}}, [TAU])


def test_no_corner_fails():
    with pytest.raises(FringeError, match="no corner was run"):
        fringe.judge({}, [TAU])


# the whole bench

def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "ufpadskew.sim.fringe", "--netlist", str(tmp_path / "absent.spice"),
                          "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "cannot read the netlist" in run.stderr


def test_garbled_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "ufpadskew.sim.fringe", "--netlist", str(CASES / "fringe_flag_set.spice"),
                          "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "without exactly one pre_layout=0" in run.stderr


def test_row_just_missed_fails(tmp_path, extracted_bank):
    # bank_tau is about 2.20 ps at the slow corner, so a bar of 2.2 ps is just missed
    run = subprocess.run([sys.executable, "-m", "ufpadskew.sim.fringe", "--netlist", str(extracted_bank),
                          "--out", str(tmp_path / "out"), "--config", str(CASES / "fringe_config_tight.toml")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "missed bank_tau" in run.stderr
    assert "met    bank_monotonic" in run.stdout
    assert "MISSED bank_tau: worst 2.20" in run.stdout
