import math
import tomllib
from pathlib import Path

import numpy as np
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


def two_step_record(first_codes):
    """Synthetic wake record: a step up at 2 us, back at 12 us, a step down at 20 us; each step's two frames put
    their codes on dout at 8.75 and 16.75 us after it."""
    vdd = 1.8
    time = np.arange(0, 40e-6, 10e-9)
    differential = np.where((time >= 2e-6) & (time < 12e-6), 0.6, 0.0) - np.where(time >= 20e-6, 0.6, 0.0)
    valid = np.zeros_like(time)
    code = np.zeros_like(time, dtype=int)
    for step, codes in zip((2e-6, 20e-6), first_codes):
        for frame, value in enumerate(codes):
            edge = step + 8.75e-6 + frame * 8e-6
            valid[(time >= edge) & (time < edge + 500e-9)] = vdd
            code[time >= edge] = value
    columns = {"time": time, "differential": differential, "v(valid)": valid}
    for index, name in enumerate(wake.BITS):
        columns[f"v({name})"] = np.where(code >> (9 - index) & 1, vdd, 0.0)
    return columns, [(2.0, 12.0, 1), (20.0, None, -1)], vdd


def test_step_delays_hold_the_code_error_tolerance():
    # each step's first code is 2 LSB off its target, outside the code-error row's 1.5 LSB; the second is 1 LSB off
    columns, steps, vdd = two_step_record([(770, 769), (258, 257)])
    assert wake.step_delays(columns, steps, {1: 768, -1: 256}, vdd) == pytest.approx([16.75e-6] * 2, abs=20e-9)
    # a first code 1 LSB off counts at once, on either side
    columns, steps, vdd = two_step_record([(767, 768), (258, 256)])
    assert wake.step_delays(columns, steps, {1: 768, -1: 256}, vdd) == pytest.approx([8.75e-6, 16.75e-6], abs=20e-9)


def test_step_delays_find_each_side_against_its_own_target():
    columns, steps, vdd = two_step_record([(768, 768), (256, 256)])
    with pytest.raises(ValueError):
        wake.step_delays(columns, steps, {1: 256, -1: 768}, vdd)


def test_tolerance_is_the_code_error_row():
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "nemwakesar.limits.toml").read_text())
    (row,) = [spec for spec in limits["spec"] if spec["name"] == "code_error"]
    assert wake.TOLERANCE_LSB == row["max"]
