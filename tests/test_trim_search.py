import pytest

import trim_search


def comparator(offset_mv, step_mv):
    """First decision of a converter with inputs shorted: 1 when its offset plus trim reads positive."""
    def decide(code):
        return offset_mv + (code - trim_search.ZERO_CODE) * step_mv > 0
    return decide


def residue(offset_mv, step_mv, code):
    return offset_mv + (code - trim_search.ZERO_CODE) * step_mv


@pytest.mark.parametrize("offset_mv", [-7.3, -2.05, -0.4, 0.0, 0.3, 1.95, 6.8])
def test_leaves_at_most_one_step(offset_mv):
    step = 1.0
    code = trim_search.search(comparator(offset_mv, step))
    assert -step < residue(offset_mv, step, code) <= 0
    assert residue(offset_mv, step, code + 1) > 0


def test_known_codes():
    # offset -3.5 mV, 1 mV step: codes up to 19 still decide 0
    assert trim_search.search(comparator(-3.5, 1.0)) == 19
    # offset +3.5 mV: the trim must pull down to 12
    assert trim_search.search(comparator(3.5, 1.0)) == 12


def test_offsets_on_each_side_of_a_step():
    # just below and just above the step boundary at code 18 land one code apart
    below = trim_search.search(comparator(-2.01, 1.0))
    above = trim_search.search(comparator(-1.99, 1.0))
    assert (below, above) == (18, 17)


def test_range_ends():
    assert trim_search.search(comparator(-50.0, 1.0)) == 31
    assert trim_search.search(comparator(50.0, 1.0)) == 0


def test_decision_that_is_no_bit_fails():
    with pytest.raises(ValueError):
        trim_search.search(lambda code: None)


def test_record_round_trip(tmp_path):
    trim_search.record(tmp_path, 19, [(16, 0), (24, 1), (20, 1), (18, 0), (19, 0)])
    assert trim_search.read_record(tmp_path / "trim_code.txt") == 19


def test_log_without_code_fails(tmp_path):
    log = tmp_path / "trim_code.txt"
    log.write_text("trial 16 (10000): decision 0\n")
    with pytest.raises(ValueError, match="no single chosen trim code"):
        trim_search.read_record(log)


def test_garbled_code_fails(tmp_path):
    log = tmp_path / "trim_code.txt"
    log.write_text("chosen 19 (10010)\n")
    with pytest.raises(ValueError, match="disagrees"):
        trim_search.read_record(log)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim_search.read_record(tmp_path / "trim_code.txt")
