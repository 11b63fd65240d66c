import math
import re

CODES = range(8)
FIGURE = re.compile(r"^\s*c_code(\d+)_ff\s*=\s*(\S+)\s*$")


class BankError(Exception):
    pass


def capacitances(text, pattern):
    """printed capacitances in fF by the key that pattern's groups before the value give"""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        *key, number = match.groups()
        key = tuple(int(part) if part.isdigit() else part for part in key)
        try:
            value = float(number)
        except ValueError:
            raise BankError(f"unreadable capacitance: {line.strip()!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BankError(f"bad capacitance: {line.strip()!r}")
        if key in found:
            raise BankError(f"{line.split('=')[0].strip()} printed twice")
        found[key] = value
    return found


def parse(text):
    """capacitance in fF for each code, from the bank bench's printed lines"""
    found = {code: value for (code,), value in capacitances(text, FIGURE).items()}
    wrong = [code for code in found if code not in CODES]
    if wrong:
        raise BankError(f"no such code {wrong[0]}")
    missing = [code for code in CODES if code not in found]
    if missing:
        raise BankError(f"no capacitance printed for code {', '.join(map(str, missing))}")
    return [found[code] for code in CODES]


def lsb_step(capacitances):
    """the LSB's on-off difference of a binary bank, one seventh of its range

    Taken from the range rather than from codes 0 and 1, so that a dead or
    misplaced LSB cannot shrink its own bar to nothing."""
    return (capacitances[-1] - capacitances[0]) / (len(capacitances) - 1)


def steps(capacitances):
    return [b - a for a, b in zip(capacitances, capacitances[1:])]


def monotonic(capacitances):
    """1 when every code step rises by at least half of the LSB's on-off difference"""
    if len(capacitances) != len(CODES):
        raise BankError(f"{len(capacitances)} capacitances, not {len(CODES)}")
    bar = lsb_step(capacitances) / 2
    if bar <= 0:
        return 0
    return int(min(steps(capacitances)) >= bar)


def derived(text):
    """figures that the bank bench's post script adds to what the deck prints"""
    capacitances = parse(text)
    return {
        "lsb_step_ff": lsb_step(capacitances),
        "least_step_ff": min(steps(capacitances)),
        "bank_monotonic": monotonic(capacitances),
    }


PAIR = re.compile(r"^\s*c_([ab])_code(\d+)_ff\s*=\s*(\S+)\s*$")


def parse_pairs(text):
    """{code: (slice a, slice b)} in fF from the ring bench's printed lines"""
    found = capacitances(text, PAIR)
    codes = sorted({code for _, code in found})
    if not codes:
        raise BankError("no capacitance printed")
    pairs = {}
    for code in codes:
        if ("a", code) not in found or ("b", code) not in found:
            raise BankError(f"code {code} lacks one of the two slices")
        pairs[code] = (found["a", code], found["b", code])
    return pairs


def mirror_difference(pairs):
    """greatest difference between the two slices over the codes, in % of their mean"""
    if not pairs:
        raise BankError("no code to compare")
    return max(abs(a - b) / ((a + b) / 2) * 100 for a, b in pairs.values())
