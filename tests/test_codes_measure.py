import numpy as np
import pytest

from ufpadskew.sim import codes, edges

PS = 1e-12
RATE = 10e9
LEAD = 200e-12
PATTERN = list(codes.PATTERN)
WIDTH = 30 * PS
DELAY = 20 * PS


class Waves:
    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


def cosine(time, start):
    phase = np.clip((time - start) / WIDTH, 0, 1)
    return 0.5 * (1 - np.cos(np.pi * phase))


def node(time, low, high, rising_delay, falling_delay):
    """a node that follows the pattern, each edge crossing its midpoint the given delay after its bit
    boundary; low and high are its levels in the states 0 and 1"""
    values = np.full(time.size, high if PATTERN[0] else low)
    for start, rising in codes.transitions(PATTERN, RATE, LEAD):
        delay = rising_delay if rising else falling_delay
        values += (high - low) * (1 if rising else -1) * cosine(time, start + delay - WIDTH / 2)
    return values


def run(rising_skew, falling_skew):
    generator = np.random.default_rng(7)
    stop = LEAD + len(PATTERN) / RATE
    time = np.cumsum(np.concatenate(([0.0], generator.uniform(0.7 * PS, 1.3 * PS, int(stop / PS) + 200))))
    time = time[time <= stop]
    return time, {"time": time,
                  "m": node(time, 1.2, 2.9, DELAY, DELAY + 3 * PS),
                  "b": node(time, 1.4, 3.2, DELAY + rising_skew, DELAY + 3 * PS + falling_skew),
                  "out": node(time, 0.6, 3.9, 35 * PS, 38 * PS),
                  "a": node(time, 0.1, 1.0, 17 * PS, 17 * PS),
                  "m_n": node(time, 2.9, 1.2, DELAY, DELAY + 3 * PS),
                  "b_n": node(time, 3.2, 1.4, DELAY + falling_skew, DELAY + 3 * PS + rising_skew)}


def measure(vectors, middle="m", base="b"):
    return codes.measure(Waves(vectors), PATTERN, "out", middle, base, rate=RATE, lead=LEAD)


def test_transitions_of_the_pattern():
    found = codes.transitions(PATTERN, RATE, LEAD)
    assert len(found) == sum(PATTERN[k] != PATTERN[k - 1] for k in range(1, len(PATTERN)))
    assert found[0] == (pytest.approx(LEAD + 1 / RATE), True)
    assert found[1] == (pytest.approx(LEAD + 2 / RATE), False)


@pytest.mark.parametrize("rising_skew, falling_skew", [(3.1 * PS, 5.7 * PS), (5.7 * PS, 3.1 * PS)])
def test_skew_of_every_edge(rising_skew, falling_skew):
    _, vectors = run(rising_skew, falling_skew)
    found, input_kink = measure(vectors)
    expected = codes.transitions(PATTERN, RATE, LEAD)
    assert [(edge.start, edge.rising) for edge in found] == expected
    for edge in found:
        assert edge.skew == pytest.approx(rising_skew if edge.rising else falling_skew, abs=0.05 * PS), edge
        assert edge.kink == 0.0
        assert edge.time_2080 == pytest.approx(0.41 * WIDTH, abs=0.1 * PS)
    assert input_kink == 0.0


def test_skew_of_the_complementary_half():
    # M_N and B_N fall while the state rises
    _, vectors = run(3.1 * PS, 5.7 * PS)
    found, _ = measure(vectors, "m_n", "b_n")
    for edge in found:
        assert edge.skew == pytest.approx(5.7 * PS if edge.rising else 3.1 * PS, abs=0.05 * PS), edge


def test_code_figures_keep_the_edges_apart():
    _, vectors = run(3.1 * PS, 5.7 * PS)
    found, _ = measure(vectors)
    summary = codes.Code(3, found, 0.0, 1.5, "x1.x0")
    assert summary.skew_of(True) == pytest.approx(3.1 * PS, abs=0.05 * PS)
    assert summary.skew_of(False) == pytest.approx(5.7 * PS, abs=0.05 * PS)
    # the pattern's seven rising edges weigh the same as its six falling ones
    rising = sum(edge.rising for edge in found)
    assert (rising, len(found)) == (7, 13)
    assert summary.skew == pytest.approx((3.1 + 5.7) / 2 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("bits", [16, 31.3, 31.7])
def test_short_run_refused(bits):
    time, vectors = run(3.1 * PS, 5.7 * PS)
    keep = time < LEAD + bits / RATE
    with pytest.raises(codes.CodesError, match="ends before its pattern"):
        measure({name: values[keep] for name, values in vectors.items()})


def test_short_node_refused():
    _, vectors = run(3.1 * PS, 5.7 * PS)
    vectors["b"] = vectors["b"][:-500]
    with pytest.raises(edges.EdgeError, match="times and"):
        measure(vectors)
