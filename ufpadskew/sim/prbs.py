import math
import numbers

SEED = 0x7F
MASK = 0x7F
FEMTOSECONDS = 1e15
LONGEST_LINE = 200


class PatternError(Exception):
    pass


def _seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise PatternError(f"seed {seed!r} is not an integer")
    if not 1 <= seed <= MASK:
        raise PatternError(f"seed {seed!r} is outside 1..127; 0 locks the register")
    return int(seed)


def _step(state):
    new = ((state >> 6) ^ (state >> 5)) & 1
    return ((state << 1) | new) & MASK


def bits(count, seed=SEED):
    """count bits of PRBS7, x^7 + x^6 + 1, sending bit 6 of the register"""
    state = _seed(seed)
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise PatternError(f"bit count {count!r} is not a positive integer")
    found = []
    for _ in range(count):
        found.append(state >> 6)
        state = _step(state)
    return found


def period(seed=SEED):
    """steps until the register returns to its seed"""
    start = _seed(seed)
    state = _step(start)
    steps = 1
    while state != start:
        state = _step(state)
        steps += 1
    return steps


def _pattern(bits):
    pattern = list(bits)
    if not pattern:
        raise PatternError("the pattern has no bits")
    for bit in pattern:
        if isinstance(bit, bool) or not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise PatternError(f"bit {bit!r} is not 0 or 1")
    return [int(bit) for bit in pattern]


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise PatternError(f"{what} {value!r} is not a finite number")
    return float(value)


def _level(value, what):
    if isinstance(value, str):
        braced = value.startswith("{") and value.endswith("}")
        if not value.strip() or "\n" in value or (len(value.split()) > 1 and not braced):
            raise PatternError(f"{what} {value!r} is not one word or one braced expression")
        return value
    return _number(value, what)


def _timing(rate, edge, delay):
    rate = _number(rate, "rate")
    edge = _number(edge, "edge")
    delay = _number(delay, "delay")
    if rate <= 0:
        raise PatternError(f"rate {rate:g} is not positive")
    if edge * FEMTOSECONDS < 1:
        raise PatternError(f"edge {edge:g} s is shorter than the 1 fs time grid")
    if edge >= 1 / rate:
        raise PatternError(f"edge {edge:g} s is not shorter than a bit of {1 / rate:g} s")
    if delay < 0:
        raise PatternError(f"delay {delay:g} s is negative")
    return rate, edge, delay


def runs(bits):
    """longest run of ones and longest run of zeros"""
    pattern = _pattern(bits)
    longest = {0: 0, 1: 0}
    length = 0
    for k, bit in enumerate(pattern):
        length = length + 1 if k and bit == pattern[k - 1] else 1
        longest[bit] = max(longest[bit], length)
    return longest[1], longest[0]


def pwl(bits, rate, high, low, edge=20e-12, delay=0.0):
    """(time, level) corners of the pattern, each edge starting on its bit boundary"""
    pattern = _pattern(bits)
    rate, edge, delay = _timing(rate, edge, delay)
    levels = (_level(low, "low level"), _level(high, "high level"))

    # times sit on a 1 fs grid so that the points written to a deck are the points computed here
    points = [(0.0, levels[pattern[0]])]
    for k in range(1, len(pattern)):
        if pattern[k] == pattern[k - 1]:
            continue
        start = delay + k / rate
        points.append((round(start * FEMTOSECONDS) / FEMTOSECONDS, levels[pattern[k - 1]]))
        points.append((round((start + edge) * FEMTOSECONDS) / FEMTOSECONDS, levels[pattern[k]]))

    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PatternError("edges leave less than 1 fs between corners")
    return points


def _picoseconds(time):
    return f"{time * 1e12:.3f}".rstrip("0").rstrip(".") + "p"


def _value(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def _wrap(head, pairs):
    lines = []
    line = head
    for k, pair in enumerate(pairs):
        piece = pair + (")" if k == len(pairs) - 1 else "")
        joined = line + ("" if line.endswith("(") else " ") + piece
        if len(joined) > LONGEST_LINE and line != head:
            lines.append(line)
            line = "+ " + piece
        else:
            line = joined
    lines.append(line)
    return "\n".join(lines)


def source(name, plus, minus, bits, rate, high, low, edge=20e-12, delay=0.0):
    """ngspice PWL voltage source playing the pattern, continued over lines of at most 200 characters"""
    points = pwl(bits, rate, high, low, edge, delay)
    pairs = [f"{_picoseconds(time)} {_value(value)}" for time, value in points]
    return _wrap(f"V{name} {plus} {minus} PWL(", pairs)


def differential(name, plus_node, minus_node, bits, rate, high, low, edge=20e-12, delay=0.0, reference="0"):
    """true and complement sources to the reference node, ground unless given, named V<name>_p and V<name>_n"""
    pattern = _pattern(bits)
    return [
        source(f"{name}_p", plus_node, reference, pattern, rate, high, low, edge, delay),
        source(f"{name}_n", minus_node, reference, [1 - bit for bit in pattern], rate, high, low, edge, delay),
    ]


def settled(bits, rate, delay=0.0, run=3, at=0.9):
    """(time, bit) at fraction at of every bit that ends a run of run equal bits"""
    pattern = _pattern(bits)
    rate = _number(rate, "rate")
    delay = _number(delay, "delay")
    at = _number(at, "sample fraction")
    if rate <= 0:
        raise PatternError(f"rate {rate:g} is not positive")
    if isinstance(run, bool) or not isinstance(run, numbers.Integral) or run < 1:
        raise PatternError(f"run {run!r} is not a positive integer")
    if not 0 <= at <= 1:
        raise PatternError(f"sample fraction {at:g} is outside 0..1")

    found = []
    for k in range(run - 1, len(pattern)):
        if len(set(pattern[k - run + 1:k + 1])) == 1:
            found.append((delay + (k + at) / rate, pattern[k]))
    return found
