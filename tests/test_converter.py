import pytest

import converter


def test_ideal_codes():
    assert converter.ideal_code(0.0) == 512
    assert converter.ideal_code(-1e-6) == 511
    assert converter.ideal_code(0.6012) == 768
    assert converter.ideal_code(-1.2) == 0
    assert converter.ideal_code(1.3) == 1023


def test_code_centre_of_768():
    volts, code = converter.code_centre(0.5)
    # the wake bench's step: centre of code 768
    assert code == 768
    assert volts == pytest.approx(0.6012, abs=0.0001)


def test_code_centres_are_centres():
    for fraction in converter.DC_FRACTIONS:
        volts, code = converter.code_centre(fraction)
        assert converter.ideal_code(volts - 0.49 * converter.LSB) == code
        assert converter.ideal_code(volts + 0.49 * converter.LSB) == code
        assert abs(volts - fraction * converter.FULL_SCALE) <= converter.LSB


def test_code_error_picks_worst_in_both_orders():
    assert converter.code_error([(100, 100), (203, 200), (299, 300)]) == 3
    assert converter.code_error([(299, 300), (203, 200), (100, 100)]) == 3
    assert converter.code_error([(500, 502), (10, 11)]) == 2
    assert converter.code_error([(10, 11), (500, 502)]) == 2


def test_code_error_without_codes_fails():
    with pytest.raises(ValueError):
        converter.code_error([])
    with pytest.raises(ValueError):
        converter.code_error([(None, 300)])


def test_levels_to_code():
    vdd = 1.8
    levels = [vdd if bit == "1" else 0.0 for bit in "1100000000"]
    assert converter.code_from_levels(levels, vdd) == 768
    # most significant bit first: the reverse is a different code
    assert converter.code_from_levels(levels[::-1], vdd) == 3


def test_levels_between_rails_fail():
    with pytest.raises(ValueError):
        converter.code_from_levels([0.9] + [0.0] * 9, 1.8)
    with pytest.raises(ValueError):
        converter.code_from_levels([0.0] * 9, 1.8)


def test_model_error_picks_worst_in_both_orders():
    results = [(100, 100), (700, 701)]
    assert converter.model_error(results, [101, 703]) == 3
    assert converter.model_error(results, [103, 701]) == 3
    assert converter.model_error(results, [100, 700]) == 0
    assert converter.model_error(results, [99, 700]) == 1


def test_model_error_without_all_codes_fails():
    with pytest.raises(ValueError):
        converter.model_error([(100, 100), (700, 701)], [100])
    with pytest.raises(ValueError):
        converter.model_error([], [])
    with pytest.raises(ValueError):
        converter.model_error([(100, 100)], [None])
