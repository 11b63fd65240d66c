import os
import subprocess
import sys
from itertools import accumulate
from pathlib import Path

import pytest

from ufpadskew.sim.bank import BankError, lsb_step, monotonic, parse, steps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "bank_post.py"

TYP = [177.67456471, 220.58586903, 265.31017175, 307.61043077,
       353.39106305, 396.30012360, 440.39481578, 482.69504340]
LSB = 43.5744
EPSILON = 1e-6


def read(case):
    return (CASES / f"{case}.txt").read_text()


def bank(code_steps, start=177.0):
    return list(accumulate(code_steps, initial=start))


# parsing the bench log

def test_parse_typ_log():
    assert parse(read("bank_typ")) == pytest.approx(TYP, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("bank_missing_code", r"no capacitance printed for code 5$"),
    ("bank_code_twice", r"c_code6_ff printed twice"),
    ("bank_nan", r"bad capacitance: 'c_code3_ff = nan'"),
    ("bank_two_points", r"unreadable capacitance: 'c_code3_ff = 1.2.3'"),
    ("bank_code8", r"no such code 8"),
    ("bank_empty", r"no capacitance printed for code 0, 1, 2, 3, 4, 5, 6, 7"),
])
def test_parse_garbled_log(case, message):
    with pytest.raises(BankError, match=message):
        parse(read(case))


def test_parse_empty_text():
    with pytest.raises(BankError, match="no capacitance printed"):
        parse("")


# monotonic figure

def test_clean_bank():
    assert monotonic(TYP) == 1
    assert monotonic(bank([LSB] * 7)) == 1


def test_lsb_step_is_seventh_of_range():
    assert lsb_step(TYP) == pytest.approx((TYP[7] - TYP[0]) / 7)
    assert lsb_step(TYP) == pytest.approx(LSB, abs=1e-4)


# one step x among six steps of 1: the bar is (x + 6) / 14, so x meets it from 6/13 up
@pytest.mark.parametrize("position", [0, 3, 6])
def test_step_at_half_lsb(position):
    limit = 6 / 13
    for step, expected in [(limit - EPSILON, 0), (limit + EPSILON, 1)]:
        code_steps = [1.0] * 7
        code_steps[position] = step
        assert monotonic(bank(code_steps)) == expected, (position, step)


def test_dead_lsb():
    assert monotonic(parse(read("bank_b0_gate_cut"))) == 0


def test_dead_lsb_pairs_equal():
    capacitances = [177.0 + 87.0 * (code // 2) for code in range(8)]
    assert monotonic(capacitances) == 0


def test_b0_b2_swapped():
    assert monotonic(parse(read("bank_b0_b2_swapped"))) == 0
    assert monotonic([TYP[int(f"{code:03b}"[::-1], 2)] for code in range(8)]) == 0


@pytest.mark.parametrize("code_steps, least, expected", [
    ([30.0, 45.0, 44.0, 43.0, 44.0, 45.0, 40.0], 30.0, 1),
    ([40.0, 45.0, 44.0, 43.0, 44.0, 45.0, 30.0], 30.0, 1),
    ([10.0, 50.0, 50.0, 50.0, 50.0, 50.0, 20.0], 10.0, 0),
    ([20.0, 50.0, 50.0, 50.0, 50.0, 50.0, 10.0], 10.0, 0),
])
def test_least_step_first_or_last(code_steps, least, expected):
    capacitances = bank(code_steps)
    assert min(steps(capacitances)) == pytest.approx(least)
    assert monotonic(capacitances) == expected


@pytest.mark.parametrize("count", [0, 7, 9])
def test_wrong_length(count):
    with pytest.raises(BankError, match=f"{count} capacitances, not 8"):
        monotonic([177.0 + LSB * code for code in range(count)])


@pytest.mark.parametrize("capacitances", [
    [200.0] * 8,
    TYP[::-1],
    [200.0] * 7 + [199.0],
    [201.0] + [200.0] * 7,
])
def test_flat_or_falling_bank(capacitances):
    assert monotonic(capacitances) == 0


# bank_post as the sign-off runs it

def post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def with_log(tmp_path, case):
    (tmp_path / "run.log").write_text(read(case))
    return tmp_path


def test_post_typ(tmp_path):
    result = post(with_log(tmp_path, "bank_typ"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "lsb_step_ff = 43.5744",
        "least_step_ff = 42.3002",
        "bank_monotonic = 1",
    ]


@pytest.mark.parametrize("case", ["bank_b0_gate_cut", "bank_b0_b2_swapped"])
def test_post_faulty_bank(tmp_path, case):
    result = post(with_log(tmp_path, case))
    assert result.returncode == 0, result.stderr
    assert "bank_monotonic = 0" in result.stdout.splitlines()


def test_post_missing_log(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr
    assert "bank_monotonic" not in result.stdout


@pytest.mark.parametrize("case", ["bank_two_points", "bank_missing_code", "bank_empty"])
def test_post_garbled_log(tmp_path, case):
    result = post(with_log(tmp_path, case))
    assert result.returncode != 0
    assert result.stderr.startswith("bank_post: ")
    assert "bank_monotonic" not in result.stdout


@pytest.mark.parametrize("folder", [None, ""])
def test_post_without_signoff_dir(folder):
    result = post(folder)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("value", ["0", "-2.6531017175e+02"])
def test_parse_refuses_a_capacitance_that_is_not_positive(value):
    text = read("bank_typ").replace("2.6531017175e+02", value)
    with pytest.raises(BankError, match="bad capacitance: 'c_code2_ff"):
        parse(text)
