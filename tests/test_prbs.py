import re
import shutil
import subprocess

import numpy as np
import pytest

from ufpadskew.sim import prbs, raw
from ufpadskew.sim.prbs import PatternError

FIRST_BITS = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1]


def _recurrence(count, seed):
    found = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(found) < count:
        found.append(found[-7] ^ found[-6])
    return found[:count]


def _points(text):
    """name, nodes and (femtoseconds, level) pairs of a written PWL source"""
    lines = text.split("\n")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line) <= 200 for line in lines)
    joined = " ".join([lines[0], *(line[2:] for line in lines[1:])])
    match = re.fullmatch(r"(\S+) (\S+) (\S+) PWL\((.*)\)", joined)
    assert match, joined
    words = match[4].split()
    assert len(words) % 2 == 0
    times = [round(float(word.removesuffix("p")) * 1000) for word in words[0::2]]
    assert all(word.endswith("p") for word in words[0::2])
    return match[1], match[2], match[3], list(zip(times, words[1::2]))


# sequence

def test_period_is_127():
    sequence = prbs.bits(3 * 127)
    assert sequence[:127] == sequence[127:254] == sequence[254:]
    assert all(sequence[:127] != sequence[shift:shift + 127] for shift in range(1, 127))
    assert prbs.period() == 127
    assert {prbs.period(seed) for seed in range(1, 128)} == {127}


def test_first_bits_from_all_ones():
    assert prbs.bits(20) == FIRST_BITS
    assert prbs.bits(7, seed=0x7F) == [1] * 7


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x40, 0x55, 0x2A])
def test_bits_follow_the_recurrence(seed):
    assert prbs.bits(300, seed) == _recurrence(300, seed)


def test_runs_and_balance_of_a_period():
    sequence = prbs.bits(127)
    assert prbs.runs(sequence) == (7, 6)
    assert sum(sequence) == 64
    assert prbs.runs([0, 1, 1, 0, 0, 0, 1]) == (2, 3)


@pytest.mark.parametrize("seed", [0, 128, -1, 0x100, True, 1.0, "0x7f", None])
def test_bad_seed_is_refused(seed):
    with pytest.raises(PatternError, match="seed"):
        prbs.bits(10, seed)
    with pytest.raises(PatternError, match="seed"):
        prbs.period(seed)


@pytest.mark.parametrize("count", [0, -3, 2.5, True])
def test_bad_count_is_refused(count):
    with pytest.raises(PatternError, match="bit count"):
        prbs.bits(count)


# waveform

def test_pwl_corners():
    assert prbs.pwl([1, 1, 0, 1], 10e9, 1.2, 0.0, edge=20e-12) == [
        (0.0, 1.2), (2e-10, 1.2), (2.2e-10, 0.0), (3e-10, 0.0), (3.2e-10, 1.2)]


def test_pwl_with_delay_and_expressions():
    assert prbs.pwl([0, 0, 1, 1, 1, 0], 5e9, "{vhi}", "{vlo}", edge=30e-12, delay=50e-12) == [
        (0.0, "{vlo}"), (4.5e-10, "{vlo}"), (4.8e-10, "{vhi}"), (1.05e-9, "{vhi}"), (1.08e-9, "{vlo}")]


def test_pwl_without_transition_holds_its_level():
    assert prbs.pwl([0, 0, 0], 10e9, 1.2, 0.0) == [(0.0, 0.0)]


@pytest.mark.parametrize("rate, edge, message", [
    (10e9, 0.0, "edge 0 s"),
    (10e9, -5e-12, "edge -5e-12 s"),
    (10e9, 100e-12, "not shorter than a bit"),
    (10e9, 150e-12, "not shorter than a bit"),
    (0.0, 20e-12, "rate 0 is not positive"),
    (-10e9, 20e-12, "not positive"),
])
def test_bad_timing_is_refused(rate, edge, message):
    with pytest.raises(PatternError, match=message):
        prbs.pwl([1, 0, 1], rate, 1.2, 0.0, edge=edge)


@pytest.mark.parametrize("pattern, high", [
    ([], 1.2), ([1, 2], 1.2), ([1, True], 1.2), ([0, 1], "vdd 2"), ([0, 1], ""), ([0, 1], "{vdd\n}"), ([0, 1], float("nan")),
])
def test_bad_pattern_or_level_is_refused(pattern, high):
    with pytest.raises(PatternError):
        prbs.pwl(pattern, 10e9, high, 0.0)


def test_source_line():
    assert prbs.source("dq", "pad", "0", [1, 1, 0, 1], 10e9, 1.2, 0.0) == (
        "Vdq pad 0 PWL(0p 1.2 200p 1.2 220p 0 300p 0 320p 1.2)")


def test_braced_expression_keeps_its_spaces():
    assert prbs.source("a", "x", "0", [0, 1], 10e9, "{vdd / 2}", 0) == "Va x 0 PWL(0p 0 100p 0 120p {vdd / 2})"


def test_split_source_keeps_every_point():
    sequence = prbs.bits(127)
    text = prbs.source("dq", "pad", "vss", sequence, 12.5e9, "{vhi}", 0.05, edge=17.5e-12, delay=33.33e-12)
    name, plus, minus, points = _points(text)
    assert text.count("\n") >= 5
    assert (name, plus, minus) == ("Vdq", "pad", "vss")
    expected = prbs.pwl(sequence, 12.5e9, "{vhi}", 0.05, edge=17.5e-12, delay=33.33e-12)
    assert points == [(round(time * 1e15), level if isinstance(level, str) else "0.05") for time, level in expected]


def test_differential_complement_is_inverse():
    sequence = prbs.bits(127, seed=0x35)
    true, complement = prbs.differential("dq", "pad_p", "pad_n", sequence, 10e9, 1.2, 0.3)
    true_name, true_plus, true_minus, true_points = _points(true)
    complement_name, complement_plus, complement_minus, complement_points = _points(complement)
    assert (true_name, true_plus, true_minus) == ("Vdq_p", "pad_p", "0")
    assert (complement_name, complement_plus, complement_minus) == ("Vdq_n", "pad_n", "0")

    swapped = {"1.2": "0.3", "0.3": "1.2"}
    assert [time for time, _ in true_points] == [time for time, _ in complement_points]
    assert [swapped[level] for _, level in true_points] == [level for _, level in complement_points]
    assert sequence[0] == 0 and (true_points[0][1], complement_points[0][1]) == ("0.3", "1.2")


# sample instants

def test_settled_after_three_equal_bits():
    pattern = [1, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 1]
    found = prbs.settled(pattern, 1e9)
    assert [bit for _, bit in found] == [0, 1, 1]
    assert [time for time, _ in found] == pytest.approx([4.9e-9, 10.9e-9, 11.9e-9], abs=1e-18)

    later = prbs.settled(pattern, 1e9, delay=2e-9, run=2, at=0.5)
    assert [bit for _, bit in later] == [1, 0, 0, 1, 1, 1, 1]
    assert [time for time, _ in later] == pytest.approx(
        [nanoseconds * 1e-9 for nanoseconds in (3.5, 5.5, 6.5, 8.5, 11.5, 12.5, 13.5)], abs=1e-18)


@pytest.mark.parametrize("run, at", [(0, 0.9), (1.5, 0.9), (3, 1.5), (3, -0.1)])
def test_bad_sample_rule_is_refused(run, at):
    with pytest.raises(PatternError):
        prbs.settled([1, 1, 1, 1], 1e9, run=run, at=at)


# in ngspice

def test_sources_play_the_pattern_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    sequence = prbs.bits(127)
    rate = 10e9
    lines = prbs.differential("dq", "p", "n", sequence, rate, "{vhi}", 0.2, edge=25e-12, delay=40e-12)
    deck = "\n".join([
        "* prbs7 into two loads",
        ".param vhi=1.1",
        *lines,
        "rp p 0 1k",
        "rn n 0 1k",
        ".control",
        "set filetype=binary",
        "tran 5p 12.8n",
        "write out.raw v(p) v(n)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    waves = raw.read(tmp_path / "out.raw")
    time, true, complement = waves.vector("time"), waves.vector("p"), waves.vector("n")
    assert true + complement == pytest.approx(np.full_like(time, 1.3), abs=1e-9)

    instants = prbs.settled(sequence, rate, delay=40e-12)
    assert len(instants) > 25
    sampled = np.interp([instant for instant, _ in instants], time, true)
    assert sampled == pytest.approx([1.1 if bit else 0.2 for _, bit in instants], abs=1e-9)
