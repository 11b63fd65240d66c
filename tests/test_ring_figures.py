import os
import subprocess
import sys
from pathlib import Path

import pytest

from ufpadskew.sim.bank import BankError, mirror_difference, parse_pairs

ROOT = Path(__file__).resolve().parent.parent
GOOD = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
c_a_code0_ff = 1.8804e+02
c_b_code0_ff = 1.8804e+02
c_a_code7_ff = 4.8888e+02
c_b_code7_ff = 4.8888e+02
"""


def test_parse_good_log():
    assert parse_pairs(GOOD) == {0: (188.04, 188.04), 7: (488.88, 488.88)}


def test_equal_slices_give_zero():
    assert mirror_difference(parse_pairs(GOOD)) == 0


@pytest.mark.parametrize("pairs", [
    {0: (100.0, 104.0), 7: (400.0, 402.0)},
    {0: (100.0, 101.0), 7: (400.0, 416.0)},
    {0: (104.0, 100.0), 7: (402.0, 400.0)},
    {0: (101.0, 100.0), 7: (416.0, 400.0)},
    {7: (400.0, 402.0), 0: (100.0, 104.0)},
])
def test_greatest_difference_found_in_any_order(pairs):
    # 4 of a 102 mean and 16 of a 408 mean are the same share
    assert mirror_difference(pairs) == pytest.approx(400 / 102, rel=1e-9)


def test_greatest_difference_is_not_the_last():
    assert mirror_difference({0: (100.0, 110.0), 7: (400.0, 401.0)}) == pytest.approx(1000 / 105)
    assert mirror_difference({0: (100.0, 100.5), 7: (400.0, 440.0)}) == pytest.approx(4000 / 420)


def test_difference_just_either_side_of_one_percent():
    assert mirror_difference({0: (100.0, 101.0)}) < 1
    assert mirror_difference({0: (100.0, 101.02)}) > 1


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("c_b_code7_ff = 4.8888e+02\n", ""),
    GOOD + "c_a_code0_ff = 1.8804e+02\n",
    GOOD.replace("4.8888e+02\n", "4.88.88\n", 1),
    GOOD.replace("1.8804e+02", "nan", 1),
    GOOD.replace("1.8804e+02", "-1.8804e+02", 1),
])
def test_garbled_log_fails(text):
    with pytest.raises(BankError):
        parse_pairs(text)


def test_no_pairs_fails():
    with pytest.raises(BankError):
        mirror_difference({})


def run_post(tmp_path, text=None, env_dir=True):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, "benches/ring_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_difference(tmp_path):
    run = run_post(tmp_path, GOOD)
    assert run.returncode == 0
    assert run.stdout.strip() == "mirror_diff_pct = 0.0000"


@pytest.mark.parametrize("text", [None, "", GOOD.replace("c_b_code0_ff", "c_b_code0_pf")])
def test_post_fails_without_figures(tmp_path, text):
    assert run_post(tmp_path, text).returncode != 0


def test_post_fails_without_folder(tmp_path):
    assert run_post(tmp_path, GOOD, env_dir=False).returncode != 0
