"""Edge measurements of the code sweep (Central set design rules, Kink-free code)"""

import math
import numbers

import numpy as np

# a figure of this or less counts as zero, and figures within it of the sweep's least count as equal
KINK_ZERO = 0.02
# limits are compared with this much room, so that a figure printed at a limit in decimals meets it
ROUNDING = 1e-9
# 20-80 % times within this count as equal: the resolution of a crossing at a 1 ps step
EDGE_TIE = 0.12e-12
CODES = tuple(range(8))
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


class EdgeError(Exception):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise EdgeError(f"{what} {value!r} is not a finite number")
    return float(value)


def waveform(time, values, what="waveform"):
    """time and values as float arrays, refused where they are empty, unequal, not finite or where
    time does not rise"""
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise EdgeError(f"the {what} is not a list of numbers") from None
    if time.ndim != 1 or values.ndim != 1 or time.size != values.size:
        raise EdgeError(f"the {what} has {time.size} times and {values.size} values")
    if time.size < 3:
        raise EdgeError(f"the {what} has {time.size} points, too few for an edge")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise EdgeError(f"the {what} holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise EdgeError(f"the time of the {what} does not rise at every point")
    return time, values


def crossing(time, values, level, start, stop, rising, what="waveform"):
    """the first instant in [start, stop] at which values pass level in the given sense, by linear
    interpolation between the points; an error where they do not"""
    time, values = waveform(time, values, what)
    level = _number(level, "level")
    start = _number(start, "window start")
    stop = _number(stop, "window end")
    if stop <= start:
        raise EdgeError(f"the window {start:g} to {stop:g} s is empty")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise EdgeError(f"the {what} has fewer than two points between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    # from the point before the window, so that a crossing right at its start is seen
    first = max(inside[0] - 1, 0)
    part_t = time[first:inside[-1] + 1]
    part_v = values[first:inside[-1] + 1] - level
    sign = 1.0 if rising else -1.0
    below = sign * part_v < 0
    for k in range(len(part_v) - 1):
        if below[k] and not below[k + 1]:
            a, b = part_v[k], part_v[k + 1]
            instant = part_t[k] + (part_t[k + 1] - part_t[k]) * (-a / (b - a))
            if start <= instant <= stop:
                return float(instant)
    sense = "rise" if rising else "fall"
    raise EdgeError(f"the {what} does not {sense} through {level:.4f} between {start * 1e12:.1f} and "
                    f"{stop * 1e12:.1f} ps")


def levels(time, values, instants, what="waveform"):
    """(low, high) settled levels: the mean of the values at the instants of each state, given as
    (instant, state) with state 0 or 1; an error where a state has no instant or the levels are equal"""
    time, values = waveform(time, values, what)
    found = {0: [], 1: []}
    for instant, state in instants:
        if state not in found:
            raise EdgeError(f"state {state!r} is not 0 or 1")
        instant = _number(instant, "settled instant")
        if not time[0] <= instant <= time[-1]:
            raise EdgeError(f"the settled instant {instant * 1e12:.1f} ps lies outside the {what}")
        found[state].append(float(np.interp(instant, time, values)))
    if not found[0] or not found[1]:
        raise EdgeError(f"the settled instants of the {what} do not cover both states")
    low, high = float(np.mean(found[0])), float(np.mean(found[1]))
    if low == high:
        raise EdgeError(f"the {what} has no swing: both states settle at {low:.4f}")
    return low, high


def midpoint_crossing(time, values, settled, start, stop, rising, what="waveform"):
    """the 50 % crossing of a node against its own settled swing; settled is (low, high) in the sense
    of the state, so that a node that falls when the state rises is crossed falling"""
    low, high = settled
    node_rises = (high > low) == bool(rising)
    return crossing(time, values, (low + high) / 2, start, stop, node_rises, what)


def fraction_crossings(time, values, settled, start, stop, rising, fractions=(LOW_FRACTION, HIGH_FRACTION),
                       what="waveform"):
    """instants at which an edge passes each fraction of its swing, in the order of the fractions"""
    low, high = settled
    node_rises = (high > low) == bool(rising)
    bottom, top = sorted((low, high))
    begin, end = (bottom, top) if node_rises else (top, bottom)
    found = []
    after = start
    for fraction in fractions:
        instant = crossing(time, values, begin + fraction * (end - begin), after, stop, node_rises, what)
        found.append(instant)
        after = instant
    return found


def kink(time, values, rising, what="edge"):
    """the kink figure of one edge given from its 20 % to its 80 % point

    At each instant, the smaller of the peak slopes before and after that instant, less the slope
    there, over the peak slope of the edge; the figure is the largest of these. An edge whose slope
    rises and then falls scores zero however long it is. Slopes are taken between neighbouring points
    in the sense of the edge.
    """
    time, values = waveform(time, values, what)
    slope = np.diff(values) / np.diff(time)
    if not rising:
        slope = -slope
    peak = float(slope.max())
    if peak <= 0:
        raise EdgeError(f"the {what} never moves in its own sense")
    before = np.maximum.accumulate(slope)
    after = np.maximum.accumulate(slope[::-1])[::-1]
    dips = np.minimum(before, after) - slope
    return float(max(dips.max(), 0.0) / peak)


def edge_kink(time, values, settled, start, stop, rising, what="edge"):
    """(kink figure, 20-80 % time) of the edge of a node in a window, with the points between its 20 %
    and 80 % crossings and the crossings themselves"""
    time, values = waveform(time, values, what)
    t20, t80 = fraction_crossings(time, values, settled, start, stop, rising, what=what)
    inner = (time > t20) & (time < t80)
    part_t = np.concatenate(([t20], time[inner], [t80]))
    part_v = np.concatenate(([np.interp(t20, time, values)], values[inner], [np.interp(t80, time, values)]))
    keep = np.concatenate(([True], np.diff(part_t) > 0))
    part_t, part_v = part_t[keep], part_v[keep]
    if part_t.size < 3:
        raise EdgeError(f"the {what} has fewer than three points between its 20 % and 80 % crossings")
    node_rises = (settled[1] > settled[0]) == bool(rising)
    return kink(part_t, part_v, node_rises, what), t80 - t20


def _codes(table, what):
    if not isinstance(table, dict):
        raise EdgeError(f"the {what} is not a table by code")
    missing = [code for code in CODES if code not in table]
    extra = [code for code in table if code not in CODES]
    if missing or extra:
        raise EdgeError(f"the {what} lacks code(s) {missing} or holds code(s) {extra}; it needs 0 to 7")
    return {code: _number(table[code], f"{what} of code {code}") for code in CODES}


def kink_free_code(kinks, edge_times, zero=KINK_ZERO, tie=EDGE_TIE):
    """the kink-free code of a sweep (Central set design rules, Kink-free code)

    1. A figure of zero or less counts as zero, and figures within zero of the least count as equal.
    2. Of the codes that tie, the one with the shortest 20-80 % edge.
    3. Edge times within tie of the shortest count as equal, and a tie that remains goes to the middle
       code of those tied, the lower of the two middle ones for an even count.
    """
    kinks = _codes(kinks, "kink figures")
    edge_times = _codes(edge_times, "20-80 % times")
    if any(value < 0 for value in kinks.values()):
        raise EdgeError("a kink figure is negative")
    if any(value <= 0 for value in edge_times.values()):
        raise EdgeError("a 20-80 % time is not positive")
    counted = {code: 0.0 if value <= zero * (1 + ROUNDING) else value for code, value in kinks.items()}
    least = min(counted.values())
    tied = [code for code in CODES if counted[code] - least <= zero * (1 + ROUNDING)]
    shortest = min(edge_times[code] for code in tied)
    tied = [code for code in tied if edge_times[code] - shortest <= tie * (1 + ROUNDING)]
    return tied[(len(tied) - 1) // 2]


def code_error(found, predicted):
    """magnitude of the found code less the predicted one, which may lie outside 0..7"""
    for value, what in ((found, "found code"), (predicted, "predicted code")):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise EdgeError(f"the {what} {value!r} is not an integer")
    if found not in CODES:
        raise EdgeError(f"the found code {found} is outside 0..7")
    return abs(int(found) - int(predicted))


def interior(found, predicted):
    """1 when the found code is neither end of the range and the unclamped prediction lies inside it"""
    code_error(found, predicted)
    return int(found not in (CODES[0], CODES[-1]) and CODES[0] <= predicted <= CODES[-1])


def skew_monotonic(skews, least_step):
    """1 when every code step raises the skew by at least half of the least predicted step"""
    skews = _codes(skews, "skews")
    least_step = _number(least_step, "least predicted step")
    if least_step <= 0:
        raise EdgeError(f"the least predicted step {least_step:g} s is not positive")
    return int(all(skews[code + 1] - skews[code] >= least_step / 2 * (1 - ROUNDING) for code in CODES[:-1]))
