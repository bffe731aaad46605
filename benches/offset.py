import re

import trim_search
import waveforms

CODES = 1 << trim_search.BITS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OutsideBracket(ValueError):
    pass


def bit(decision):
    if decision is True or decision is False:
        return decision
    raise ValueError(f"decision {decision!r} is not a bit")


def bisect(decide, low_mv, high_mv, resolution_mv=0.05, steps=16):
    """Input offset in mV: the differential input at which decide() turns from 0 to 1.

    decide(input_mv) gives the comparator's decision, True for q = 1. Both ends of the bracket are tried
    first, and a bracket without a 0 below and a 1 above raises rather than returning an end.
    """
    if bit(decide(low_mv)) or not bit(decide(high_mv)):
        raise OutsideBracket(f"the offset lies outside {low_mv} to {high_mv} mV")
    for _ in range(steps):
        if high_mv - low_mv <= resolution_mv:
            break
        middle = (low_mv + high_mv) / 2
        if bit(decide(middle)):
            high_mv = middle
        else:
            low_mv = middle
    if high_mv - low_mv > resolution_mv:
        raise ValueError(f"no {resolution_mv} mV resolution within {steps} steps")
    return (low_mv + high_mv) / 2


def bisect_near(decide, near_mv, far_mv, resolution_mv=0.05, steps=16):
    """bisect() within plus or minus near_mv first, and within plus or minus far_mv where the offset lies outside."""
    try:
        return bisect(decide, -near_mv, near_mv, resolution_mv, steps)
    except OutsideBracket:
        return bisect(decide, -far_mv, far_mv, resolution_mv, steps)


def neighbour(code, offset_mv):
    """The code next to code on the other side of zero offset, or None past either end of the range."""
    other = code + 1 if offset_mv > 0 else code - 1
    return other if 0 <= other < CODES else None


def step_across_zero(code, measure):
    """Offsets at the code and at its neighbour across zero, and the trim step between them in mV.

    measure(code) gives the input offset in mV at that code. At either end of the range the neighbour is the one
    inside it. Returns (offset_mv at code, step_mv, {code: offset_mv}).
    """
    offsets = {code: measure(code)}
    other = neighbour(code, offsets[code])
    if other is None:
        other = code - 1 if code == CODES - 1 else code + 1
    offsets[other] = measure(other)
    return offsets[code], abs(offsets[code] - offsets[other]), offsets


def code_bits(code):
    """trim[4:0] of a code, most significant first."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit_index) & 1 for bit_index in reversed(range(trim_search.BITS))]


def logic_level(text, name, supply):
    """The decision in an ngspice line 'name = value'; a missing, repeated or garbled value raises."""
    found = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
    if len(found) != 1:
        raise ValueError(f"no single value of {name} in {text.strip()[-200:]!r}")
    return waveforms.logic_level(float(found[0]), supply)
