import pytest

import offset
import trim_search
import waveforms


def comparator(offset_mv, step_mv=0.0):
    """Decision of a synthetic comparator: q = 1 when the input exceeds its offset, which each code lowers by one step."""
    def decide(input_mv, code=trim_search.ZERO_CODE):
        return input_mv > offset_mv - (code - trim_search.ZERO_CODE) * step_mv
    return decide


def residue(offset_mv, step_mv, code):
    return offset_mv - (code - trim_search.ZERO_CODE) * step_mv


# BISECTION
@pytest.mark.parametrize("known_mv", [-12.345, -0.5, 0.0, 0.031, 3.7, 21.0])
def test_bisection_finds_a_known_offset(known_mv):
    found = offset.bisect(comparator(known_mv), -32.0, 32.0, resolution_mv=0.02)
    assert abs(found - known_mv) <= 0.01


def test_bisection_sign():
    # a swapped decision would put +5 mV at -5 mV
    assert offset.bisect(comparator(5.0), -32.0, 32.0) > 4.9


def test_bisection_resolution_is_met_within_its_step_count():
    with pytest.raises(ValueError, match="resolution"):
        offset.bisect(comparator(1.0), -32.0, 32.0, resolution_mv=0.05, steps=8)
    found = offset.bisect(comparator(1.0), -32.0, 32.0, resolution_mv=0.05, steps=11)
    assert abs(found - 1.0) <= 0.025


@pytest.mark.parametrize("known_mv", [-40.0, 40.0])
def test_offset_outside_the_bracket_fails(known_mv):
    with pytest.raises(ValueError, match="outside"):
        offset.bisect(comparator(known_mv), -32.0, 32.0)


def test_decision_that_is_no_bit_fails():
    with pytest.raises(ValueError):
        offset.bisect(lambda input_mv: 1.0 if input_mv > 0 else 0.0, -32.0, 32.0)


class Counted:
    def __init__(self, decide):
        self.decide = decide
        self.calls = 0

    def __call__(self, input_mv):
        self.calls += 1
        return self.decide(input_mv)


@pytest.mark.parametrize("known_mv", [-7.9, -2.15, 0.031, 1.96, 6.5])
def test_near_bracket_gives_the_full_bisection_with_fewer_decisions(known_mv):
    full, near = Counted(comparator(known_mv)), Counted(comparator(known_mv))
    expected = offset.bisect(full, -32.0, 32.0, 0.02)
    assert offset.bisect_near(near, 8.0, 32.0, 0.02) == expected
    assert abs(expected - known_mv) <= 0.01
    assert near.calls == full.calls - 2


@pytest.mark.parametrize("known_mv", [-21.0, -8.5, 9.3, 30.0])
def test_near_bracket_widens_where_the_offset_lies_outside(known_mv):
    assert abs(offset.bisect_near(comparator(known_mv), 8.0, 32.0, 0.02) - known_mv) <= 0.01


@pytest.mark.parametrize("known_mv", [-40.0, 40.0])
def test_near_bracket_fails_outside_the_far_one(known_mv):
    with pytest.raises(ValueError, match="outside -32.0 to 32.0"):
        offset.bisect_near(comparator(known_mv), 8.0, 32.0, 0.02)


def test_a_decision_that_is_no_bit_fails_in_the_near_bracket():
    with pytest.raises(ValueError, match="not a bit"):
        offset.bisect_near(lambda input_mv: 1.0 if input_mv > 0 else 0.0, 8.0, 32.0, 0.02)


# PRODUCTION TRIM AND THE STEP ACROSS ZERO
def comparator_with_steps(offset_mv, steps_mv):
    """Synthetic comparator whose code k lowers the offset by the sum of the first k steps below code 16 or above it."""
    def shift(code):
        return sum(steps_mv[trim_search.ZERO_CODE:code]) - sum(steps_mv[code:trim_search.ZERO_CODE])
    return lambda input_mv, code=trim_search.ZERO_CODE: input_mv > offset_mv - shift(code)


def trimmed(offset_mv, step_mv=1.0, steps_mv=None):
    decide = comparator_with_steps(offset_mv, steps_mv or [step_mv] * 32)
    code = trim_search.search(lambda trial: decide(0.0, trial))
    measure = lambda trial: offset.bisect(lambda input_mv: decide(input_mv, trial), -40.0, 40.0, 0.01, 16)
    return (code,) + offset.step_across_zero(code, measure)


@pytest.mark.parametrize("offset_mv", [-7.3, -0.4, 0.3, 2.05, 6.8])
def test_production_search_leaves_less_than_one_step_above_zero(offset_mv):
    code, found, step, offsets = trimmed(offset_mv)
    assert 0.0 <= found < 1.0 + 0.01
    assert abs(found - residue(offset_mv, 1.0, code)) <= 0.01
    assert step == pytest.approx(1.0, abs=0.02)
    assert sorted(offsets) == [code, code + 1]


def test_production_keeps_its_code_where_the_neighbour_would_be_better():
    # +3.8 mV with a 1 mV step: code 19 leaves +0.8 mV; code 20 would leave -0.2 mV, but production cannot see that
    code, found, step, _ = trimmed(3.8)
    assert (code, found) == (19, pytest.approx(0.8, abs=0.01))
    # +3.3 mV: code 19 leaves +0.3 mV
    assert trimmed(3.3)[:2] == (19, pytest.approx(0.3, abs=0.01))
    # -3.3 mV: code 12 leaves +0.7 mV, code 13 would cross to -0.3 mV
    assert trimmed(-3.3)[:2] == (12, pytest.approx(0.7, abs=0.01))


def test_a_carry_step_is_measured_where_the_search_lands():
    # a 3.5 mV step between codes 15 and 16, as the built array's carry at ff_hot
    steps = [1.0] * 32
    steps[15] = 3.5
    code, found, step, _ = trimmed(-1.5, steps_mv=steps)
    assert code == 15
    assert found == pytest.approx(2.0, abs=0.01)
    assert step == pytest.approx(3.5, abs=0.02)
    # the same array away from the carry gives the ordinary step
    assert trimmed(4.4, steps_mv=steps)[2] == pytest.approx(1.0, abs=0.02)


def test_step_across_zero_takes_the_neighbour_on_the_other_side_in_either_order():
    assert offset.step_across_zero(10, {10: 0.6, 11: -0.2, 9: 1.9}.__getitem__)[:2] == (0.6, pytest.approx(0.8))
    assert offset.step_across_zero(11, {11: -0.6, 10: 0.3, 12: -1.5}.__getitem__)[:2] == (-0.6, pytest.approx(0.9))


def test_neighbour_stops_at_the_range_ends():
    assert offset.neighbour(31, 0.5) is None
    assert offset.neighbour(0, -0.5) is None
    assert offset.neighbour(31, -0.5) == 30
    assert offset.step_across_zero(31, {31: 0.5, 30: 1.6}.__getitem__)[:2] == (0.5, pytest.approx(1.1))
    assert offset.step_across_zero(0, {0: -0.5, 1: -1.4}.__getitem__)[:2] == (-0.5, pytest.approx(0.9))


def test_code_bits():
    assert offset.code_bits(16) == [1, 0, 0, 0, 0]
    assert offset.code_bits(5) == [0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        offset.code_bits(32)


# NGSPICE OUTPUT
def test_logic_levels_from_ngspice_lines():
    assert offset.logic_level("qlevel              =  1.799999e+00\n", "qlevel", 1.8) is True
    assert offset.logic_level("qlevel = 6.5e-08\n", "qlevel", 1.8) is False
    assert offset.logic_level("qlevel = 1.62\n", "qlevel", 1.62) is True


@pytest.mark.parametrize("text", ["", "qlevel = \n", "qlevel = nan\n", "qlevel = 1.8V?\n", "qlevel = 1.8\nqlevel = 0\n",
                                  "Error: no such vector v(q)\n"])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(ValueError):
        offset.logic_level(text, "qlevel", 1.8)


@pytest.mark.parametrize("volts", [0.9, 1e99, float("nan"), None, "1.8", -0.5])
def test_undecided_or_stale_level_fails(volts):
    with pytest.raises(ValueError):
        waveforms.logic_level(volts, 1.8)
