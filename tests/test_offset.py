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


# TRIM SEARCH AND BEST CODE
def trimmed(offset_mv, step_mv):
    decide = comparator(offset_mv, step_mv)
    code = trim_search.search(lambda trial: decide(0.0, trial))
    measure = lambda trial: offset.bisect(lambda input_mv: decide(input_mv, trial), -32.0, 32.0, 0.01, 16)
    return code, offset.best_code(code, measure)


@pytest.mark.parametrize("offset_mv", [-7.3, -0.4, 0.3, 2.05, 6.8])
def test_search_and_neighbour_leave_at_most_half_a_step(offset_mv):
    step = 1.0
    code, (best, found, offsets) = trimmed(offset_mv, step)
    assert len(offsets) == 2
    assert abs(found) <= step / 2 + 0.01
    assert abs(found - residue(offset_mv, step, best)) <= 0.01


def test_offsets_on_each_side_of_a_step():
    # +3.3 mV with a 1 mV step: code 19 leaves +0.3 mV, code 20 leaves -0.7 mV, so 19 wins
    assert trimmed(3.3, 1.0)[1][:2] == (19, pytest.approx(0.3, abs=0.01))
    # +3.8 mV: code 19 leaves +0.8 mV and its neighbour 20 leaves -0.2 mV, so the neighbour wins
    assert trimmed(3.8, 1.0)[1][:2] == (20, pytest.approx(-0.2, abs=0.01))
    # -3.3 mV: the trim pulls down to code 12 or 13
    assert trimmed(-3.3, 1.0)[1][:2] == (13, pytest.approx(-0.3, abs=0.01))


def test_best_code_picks_the_smaller_magnitude_in_either_order():
    assert offset.best_code(10, {10: 0.6, 11: -0.2}.__getitem__)[:2] == (11, -0.2)
    assert offset.best_code(11, {11: -0.6, 10: 0.2}.__getitem__)[:2] == (10, 0.2)
    assert offset.best_code(10, {10: 0.1, 11: -0.9}.__getitem__)[:2] == (10, 0.1)


def test_neighbour_stops_at_the_range_ends():
    assert offset.neighbour(31, 0.5) is None
    assert offset.neighbour(0, -0.5) is None
    assert offset.neighbour(31, -0.5) == 30
    assert offset.best_code(31, {31: 0.5}.__getitem__)[:2] == (31, 0.5)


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
