"""Production trim: a binary search over the sign-magnitude trim code with the LED dark."""

import dataclasses
import re

MAGNITUDE_BITS = 5
FULL_SCALE = (1 << MAGNITUDE_BITS) - 1
PROBE = 1 << (MAGNITUDE_BITS - 1)


class TrimError(RuntimeError):
    """The search cannot go on: the DAC does not move the offset, or a measurement is unusable."""


def pins(code):
    """trim[5:0] for a signed code: trim[5] is the sign, trim[4:0] the magnitude."""
    if not -FULL_SCALE <= code <= FULL_SCALE:
        raise ValueError(f"trim code {code} is outside +-{FULL_SCALE}")
    return (1 << MAGNITUDE_BITS if code < 0 else 0) | abs(code)


@dataclasses.dataclass
class Result:
    code: int
    offset_before: float
    offset_after: float
    measured: dict  # signed code -> offset, in the order measured


def search(measure):
    """Find the code that brings the offset nearest zero.

    measure(code) runs one frame with that signed code and returns the held offset. The DAC's direction
    is taken from code 0 and one probe code, not assumed. The magnitude is then decided bit by bit,
    keeping a bit while the offset has not changed sign, and the last step picks the better neighbour.
    """
    measured = {}

    def offset(code):
        if code not in measured:
            value = float(measure(code))
            if value != value or abs(value) == float("inf"):
                raise TrimError(f"the offset measured at code {code} is not a number")
            measured[code] = value
        return measured[code]

    before = offset(0)
    if before == 0:
        return Result(0, before, before, measured)
    slope = (offset(PROBE) - before) / PROBE
    if slope == 0:
        raise TrimError("codes 0 and %d gave the same offset, so the DAC does not act" % PROBE)
    sign = -1 if (before > 0) == (slope > 0) else 1

    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        if (offset(sign * trial) > 0) == (before > 0):
            magnitude = trial
    candidates = [sign * magnitude] + ([sign * (magnitude + 1)] if magnitude < FULL_SCALE else [])
    best = min(candidates, key=lambda code: abs(offset(code)))
    return Result(best, before, offset(best), measured)


def read_code(text):
    """The code that a finished search printed (trim_code = N); a missing, repeated or garbled line fails."""
    found = re.findall(r"(?m)^trim_code\s*=\s*(.*?)\s*$", text)
    if len(found) != 1:
        raise TrimError(f"the search's output holds {len(found)} trim_code lines, not one")
    if not re.fullmatch(r"[+-]?\d+", found[0]):
        raise TrimError(f"trim_code {found[0]!r} is not a whole number")
    code = int(found[0])
    if not -FULL_SCALE <= code <= FULL_SCALE:
        raise TrimError(f"trim_code {code} is outside +-{FULL_SCALE}")
    return code


def worst(offsets):
    """The offset of the largest magnitude, with its sign."""
    try:
        offsets = [float(value) for value in offsets]
    except (TypeError, ValueError):
        raise TrimError(f"garbled offsets {offsets}") from None
    if not offsets or any(value != value or abs(value) == float("inf") for value in offsets):
        raise TrimError(f"no usable offsets in {offsets}")
    return max(offsets, key=abs)
