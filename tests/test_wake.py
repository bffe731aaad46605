import math

import pytest

import wake

CLOCK_US = 0.5


def falling_phase(time_us):
    """Time since the last falling clock edge, which comes at every multiple of 0.5 us."""
    return round(time_us % CLOCK_US, 6)


def test_steps_fall_just_after_a_detector_decision():
    steps, stop = wake.step_times()
    assert len(steps) == 3
    for start, _, _ in steps:
        assert falling_phase(start) == pytest.approx(wake.AFTER_SAMPLING_US)
    assert stop > steps[-1][0] + 9.25


def test_first_two_steps_return_into_the_band_inside_their_frame():
    steps, _ = wake.step_times()
    for start, back, _ in steps[:2]:
        wake_edge = start - wake.AFTER_SAMPLING_US + 0.75
        assert wake_edge + 3.0 < back < wake_edge + 7.75   # after the sampler opens at r6, before f15
    assert steps[2][1] is None
    # the second step goes the other way, so the third step's code differs from the frame just before it
    assert [side for _, _, side in steps] == [1, -1, 1]


def test_third_step_lands_after_the_last_awake_decision():
    # the second step's frame starts 0.71 us after it and ends 8 us later; its f15 is 0.25 us before that end
    steps, stop = wake.step_times()
    frame_end = steps[1][0] - wake.AFTER_SAMPLING_US + 0.75 + 8.0
    assert steps[2][0] == pytest.approx(frame_end - 0.25 + wake.AFTER_SAMPLING_US)
    # the second step must find the macro asleep again
    first_end = steps[0][0] - wake.AFTER_SAMPLING_US + 0.75 + 8.0
    assert steps[1][0] > first_end + 1.0
    assert stop == pytest.approx(frame_end + 1.0 + 8.0 + 0.5)


def test_stimulus_moves_the_sides_apart():
    levels = {1: 0.6012, -1: -0.5994}
    lines = wake.stimulus([(1.0, 2.0, 1)], 0.6, levels).splitlines()
    assert lines[0].startswith("vinp inp_source 0 pwl(") and lines[1].startswith("vinn inn_source 0 pwl(")
    assert "1.0010u 0.900600" in lines[0] and "1.0010u 0.299400" in lines[1]
    assert lines[0].rstrip(")").endswith("2.0010u 0.600000")
    # a step down puts inn above inp
    lines = wake.stimulus([(1.0, 2.0, -1)], 0.6, levels).splitlines()
    assert "1.0010u 0.300300" in lines[0] and "1.0010u 0.899700" in lines[1]
    # one step without a return stays out
    assert wake.stimulus([(1.0, None, 1)], 0.6, levels).splitlines()[0].rstrip(")").endswith("1.0010u 0.900600")


def test_worst_delay_is_the_longest_in_either_order():
    assert wake.worst_delay([8.71e-6, 9.21e-6, 8.71e-6], 3) == 9.21e-6
    assert wake.worst_delay([9.21e-6, 8.25e-6, 8.71e-6], 3) == 9.21e-6


@pytest.mark.parametrize("delays", [[8.7e-6, 9.2e-6], [8.7e-6, 9.2e-6, 8.7e-6, 8.7e-6], [8.7e-6, math.nan, 9.2e-6],
                                    [8.7e-6, -1e-6, 9.2e-6], [8.7e-6, 8.7e-6, 0.21e-6]])
def test_wrong_number_or_garbled_delays_fail(delays):
    with pytest.raises(ValueError):
        wake.worst_delay(delays, 3)
