import numpy as np
import pytest

from ufpadskew.sim import edges
from ufpadskew.sim.edges import EdgeError

PS = 1e-12
SPAN = 20 * PS
# a tanh step of this time constant takes SPAN from 20 % to 80 %
TAU = SPAN / (2 * np.arctanh(0.6))


def step(time, center=0.0, tau=TAU):
    return 0.5 * (1 + np.tanh((np.asarray(time) - center) / tau))


def cosine(time, start, width):
    phase = np.clip((np.asarray(time) - start) / width, 0, 1)
    return 0.5 * (1 - np.cos(np.pi * phase))


def grid(start=-150 * PS, stop=150 * PS, spacing=0.5 * PS):
    return np.arange(start, stop, spacing)


def figure(time, values, rising=True):
    settled = (0.0, 1.0)
    return edges.edge_kink(time, values, settled, time[0], time[-1], rising)


def table(value):
    return {code: value for code in edges.CODES}


# the kink figure

@pytest.mark.parametrize("rising", [True, False])
def test_clean_edge_scores_zero(rising):
    time = grid()
    values = step(time) if rising else 1 - step(time)
    found, span = figure(time, values, rising)
    assert found == 0.0
    assert span == pytest.approx(SPAN, abs=0.01 * PS)


@pytest.mark.parametrize("rising", [True, False])
def test_stretched_edge_without_dip_scores_zero(rising):
    time = grid()
    # two half-edges 15 ps apart, whose slopes still add up to a single peak
    values = 0.5 * step(time, -7.5 * PS) + 0.5 * step(time, 7.5 * PS)
    if not rising:
        values = 1 - values
    found, span = figure(time, values, rising)
    assert found == 0.0
    assert span > 1.2 * SPAN


@pytest.mark.parametrize("rising", [True, False])
def test_edge_with_a_flat_scores_its_dip(rising):
    time = grid()
    values = 0.5 * cosine(time, -40 * PS, 30 * PS) + 0.5 * cosine(time, 10 * PS, 30 * PS)
    if not rising:
        values = 1 - values
    found, _ = figure(time, values, rising)
    assert found > 0.5


def test_shallow_dip_is_not_lost():
    time = grid()
    values = 0.5 * step(time, -12 * PS) + 0.5 * step(time, 12 * PS)
    assert figure(time, values)[0] > edges.KINK_ZERO


@pytest.mark.parametrize("rising", [True, False])
def test_noisy_clean_edge_stays_under_the_threshold(rising):
    # point errors bounded by 1e-4 of the swing, at uneven steps of 0.3 to 1 ps
    for seed in range(20):
        generator = np.random.default_rng(seed)
        time = np.cumsum(generator.uniform(0.3 * PS, 1.0 * PS, 500)) - 150 * PS
        values = step(time) + generator.uniform(-1e-4, 1e-4, time.size)
        if not rising:
            values = 1 - values
        assert figure(time, values, rising)[0] < edges.KINK_ZERO, seed


# the 50 % crossing against the node's own swing

def test_midpoint_of_a_node_that_falls_while_the_state_rises():
    time = grid(-100 * PS, 300 * PS)
    values = 1.6 - 1.2 * step(time, 40 * PS)
    settled = edges.levels(time, values, [(-80 * PS, 0), (280 * PS, 1)])
    assert settled == pytest.approx((1.6, 0.4))
    assert edges.midpoint_crossing(time, values, settled, 0.0, 100 * PS, True) == pytest.approx(40 * PS, abs=0.01 * PS)
    # the node never rises through its midpoint
    with pytest.raises(EdgeError, match="does not rise"):
        edges.crossing(time, values, 1.0, 0.0, 100 * PS, True)


def test_edge_of_a_node_that_falls_while_the_state_rises():
    time = grid(-100 * PS, 300 * PS)
    values = 1.6 - 1.2 * step(time, 40 * PS)
    found, span = edges.edge_kink(time, values, (1.6, 0.4), 0.0, 100 * PS, True)
    assert found == 0.0
    assert span == pytest.approx(SPAN, abs=0.01 * PS)


def test_midpoint_of_an_uneven_swing():
    time = grid(-100 * PS, 300 * PS)
    values = 0.4 + 2.0 * step(time, 25 * PS)
    settled = (0.4, 2.4)
    assert edges.midpoint_crossing(time, values, settled, 0.0, 100 * PS, True) == pytest.approx(25 * PS, abs=0.01 * PS)
    # falling back, the state and the node both fall
    back = 2.4 - 2.0 * step(time, 175 * PS)
    found = edges.midpoint_crossing(time, back, settled, 150 * PS, 300 * PS, False)
    assert found == pytest.approx(175 * PS, abs=0.01 * PS)


# refused waveforms

@pytest.mark.parametrize("time, values, message", [
    ([], [], "0 points"),
    ([0.0, 1e-12, 2e-12, 3e-12], [0.0, 0.5, 1.0], "4 times and 3 values"),
    ([0.0, 1e-12, 2e-12, 3e-12], [0.0, np.nan, 1.0, 1.0], "not a finite number"),
    ([0.0, 2e-12, 1e-12, 3e-12], [0.0, 0.2, 0.8, 1.0], "does not rise"),
    ([0.0, 1e-12, 1e-12, 3e-12], [0.0, 0.2, 0.8, 1.0], "does not rise"),
])
def test_bad_waveform_refused(time, values, message):
    with pytest.raises(EdgeError, match=message):
        edges.midpoint_crossing(time, values, (0.0, 1.0), 0.0, 3e-12, True)
    with pytest.raises(EdgeError, match=message):
        edges.edge_kink(time, values, (0.0, 1.0), 0.0, 3e-12, True)


def test_missing_crossing_refused():
    time = grid()
    values = step(time, 100 * PS)
    with pytest.raises(EdgeError, match="does not rise through 0.5000"):
        edges.midpoint_crossing(time, values, (0.0, 1.0), -100 * PS, 50 * PS, True)
    with pytest.raises(EdgeError, match="does not fall"):
        edges.edge_kink(time, values, (0.0, 1.0), -150 * PS, 149 * PS, False)


def test_state_without_instants_refused():
    time = grid()
    with pytest.raises(EdgeError, match="do not cover both states"):
        edges.levels(time, step(time), [(-100 * PS, 0)])
    with pytest.raises(EdgeError, match="outside"):
        edges.levels(time, step(time), [(-100 * PS, 0), (200 * PS, 1)])


# the kink-free code

@pytest.mark.parametrize("shortest", [1, 6])
def test_zero_figures_go_to_the_shortest_edge(shortest):
    kinks = {code: 0.0025 * code for code in edges.CODES}
    times = table(22 * PS)
    times[shortest] = 20 * PS
    assert edges.kink_free_code(kinks, times) == shortest


@pytest.mark.parametrize("least, shortest", [(2, 5), (5, 2)])
def test_figures_within_the_threshold_of_the_least_tie(least, shortest):
    kinks = table(0.4)
    kinks[least] = 0.05
    kinks[shortest] = 0.065
    times = table(22 * PS)
    times[shortest] = 20 * PS
    assert edges.kink_free_code(kinks, times) == shortest


@pytest.mark.parametrize("zero, over", [(3, 4), (4, 3)])
def test_figure_just_over_the_threshold_loses(zero, over):
    kinks = table(0.5)
    kinks[zero] = 0.02
    kinks[over] = 0.0201
    times = table(22 * PS)
    times[zero] = 21 * PS
    times[over] = 18 * PS
    assert edges.kink_free_code(kinks, times) == zero


@pytest.mark.parametrize("tied, expected", [((2, 3, 4, 5, 6), 4), ((2, 3, 4, 5), 3), ((1, 6), 1)])
def test_equal_edge_times_go_to_the_middle_code(tied, expected):
    kinks = table(0.0)
    times = table(25 * PS)
    for offset, code in zip((0.05, 0.0, 0.11, 0.02, 0.08), tied):
        times[code] = (20 + offset) * PS
    # a code 0.13 ps from the shortest no longer ties
    spare = next(code for code in (7, 0) if code not in tied)
    times[spare] = 20.13 * PS
    assert edges.kink_free_code(kinks, times) == expected


def test_figures_exactly_at_the_threshold_tie():
    kinks = table(0.4)
    kinks[2] = 0.05
    kinks[5] = 0.07
    times = table(22 * PS)
    times[5] = 20 * PS
    assert edges.kink_free_code(kinks, times) == 5


def test_edge_times_exactly_at_the_tie_count_as_equal():
    times = table(25 * PS)
    times[2] = 20 * PS
    times[5] = 20.12 * PS
    times[6] = 20.06 * PS
    assert edges.kink_free_code(table(0.0), times) == 5


@pytest.mark.parametrize("change", ["missing", "extra", "nan", "negative"])
def test_bad_sweep_refused(change):
    kinks = table(0.0)
    times = table(20 * PS)
    if change == "missing":
        del kinks[3]
    elif change == "extra":
        times[8] = 20 * PS
    elif change == "nan":
        kinks[4] = float("nan")
    else:
        kinks[4] = -0.01
    with pytest.raises(EdgeError):
        edges.kink_free_code(kinks, times)


# code error and interior

@pytest.mark.parametrize("found, predicted, error", [(2, 5, 3), (5, 2, 3), (4, 4, 0), (7, -3, 10), (0, 9, 9)])
def test_code_error(found, predicted, error):
    assert edges.code_error(found, predicted) == error


@pytest.mark.parametrize("found, predicted", [(2.0, 5), (2, 5.0), (True, 5), (2, "5"), (8, 5), (-1, 5)])
def test_bad_code_refused(found, predicted):
    with pytest.raises(EdgeError):
        edges.code_error(found, predicted)


@pytest.mark.parametrize("found, predicted, inside", [
    (0, 0, 0), (7, 7, 0), (3, -1, 0), (4, 8, 0), (3, 4, 1), (4, 3, 1), (1, 0, 1), (6, 7, 1),
])
def test_interior(found, predicted, inside):
    assert edges.interior(found, predicted) == inside


def test_interior_refuses_a_non_integer():
    with pytest.raises(EdgeError):
        edges.interior(3, 3.5)


# monotonic skew

def exact_skews(steps, first=2.0 ** -37):
    return dict(zip(edges.CODES, first + np.concatenate(([0.0], np.cumsum(steps)))))


def test_steps_at_half_the_least_step_pass():
    # powers of two near 3.6 ps, so that the limit is met exactly
    least = 2.0 ** -38
    assert edges.skew_monotonic(exact_skews([least / 2] * 7), least) == 1
    steps = [least / 2] * 7
    steps[4] = least / 2 - 2.0 ** -50
    assert edges.skew_monotonic(exact_skews(steps), least) == 0


def test_decimal_steps_at_half_the_least_step_pass():
    skews = {code: (10 + 1.7 * code) * PS for code in edges.CODES}
    assert edges.skew_monotonic(skews, 3.4 * PS) == 1


def test_dead_lsb_fails():
    skews = {code: (10 + 3.4 * (code // 2 * 2)) * PS for code in edges.CODES}
    assert skews[3] == skews[2]
    assert edges.skew_monotonic(skews, 3.4 * PS) == 0


def test_swapped_bits_fail():
    weights = (4, 2, 1)
    skews = {code: (10 + 3.4 * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)) * PS
             for code in edges.CODES}
    assert edges.skew_monotonic(skews, 3.4 * PS) == 0
    rising = {code: (10 + 3.4 * code) * PS for code in edges.CODES}
    assert edges.skew_monotonic(rising, 3.4 * PS) == 1


@pytest.mark.parametrize("least", [0.0, -3.4 * PS, float("nan")])
def test_bad_least_step_refused(least):
    skews = {code: (10 + 3.4 * code) * PS for code in edges.CODES}
    with pytest.raises(EdgeError):
        edges.skew_monotonic(skews, least)


def test_missing_skew_refused():
    skews = {code: (10 + 3.4 * code) * PS for code in edges.CODES if code != 5}
    with pytest.raises(EdgeError, match=r"lacks code\(s\) \[5\]"):
        edges.skew_monotonic(skews, 3.4 * PS)
