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


AFTER = {1: 0.0236, -1: 0.0326}   # the high side decides before the low side, as at tt


def test_steps_fall_just_after_their_side_has_decided():
    steps, stop = wake.step_times(AFTER)
    assert len(steps) == 3
    for start, _, side in steps:
        assert falling_phase(start) == pytest.approx(AFTER[side] + wake.AFTER_DECISION_US)
    assert stop > steps[-1][0] + 9.25
    # the sides in the other order move each step with its own side
    swapped, _ = wake.step_times({1: AFTER[-1], -1: AFTER[1]})
    assert [falling_phase(start) for start, _, _ in swapped] == pytest.approx([0.0376, 0.0286, 0.0376])


def test_first_two_steps_return_into_the_band_inside_their_frame():
    steps, _ = wake.step_times(AFTER)
    for start, back, side in steps[:2]:
        wake_edge = start - AFTER[side] - wake.AFTER_DECISION_US + 0.75
        assert wake_edge + 3.0 < back < wake_edge + 7.75   # after the sampler opens at r6, before f15
    assert steps[2][1] is None
    # the second step goes the other way, so the third step's code differs from the frame just before it
    assert [side for _, _, side in steps] == [1, -1, 1]


def test_third_step_lands_after_the_last_awake_decision():
    # the second step's frame starts 0.75 us after its falling edge and ends 8 us later; its f15 is 0.25 us before
    steps, stop = wake.step_times(AFTER)
    frame_end = steps[1][0] - AFTER[-1] - wake.AFTER_DECISION_US + 0.75 + 8.0
    assert steps[2][0] == pytest.approx(frame_end - 0.25 + AFTER[1] + wake.AFTER_DECISION_US)
    # the second step must find the macro asleep again
    first_end = steps[0][0] - AFTER[1] - wake.AFTER_DECISION_US + 0.75 + 8.0
    assert steps[1][0] > first_end + 1.0
    assert stop == pytest.approx(frame_end + 1.0 + 8.0 + 0.5)


def latch_record(decisions, vdd=1.8, stop=12e-6):
    """Synthetic detector latches: each falling edge (every 0.5 us) resets both, and each side's outputs part
    at its own delay after the edge, given in us by decisions[side]; a side missing from decisions never parts."""
    time = np.arange(0, stop, 0.1e-9)
    phase = np.round(time * 1e6 % 0.5, 9)
    columns = {"time": time}
    for side, (plus, minus) in wake.LATCHES.items():
        parted = np.zeros_like(time)
        if side in decisions:
            parted = np.where((phase >= decisions[side]) & (phase < 0.25), 1.0, 0.0)
        # the low side's latch parts the other way, so the sign of the difference must not matter
        sign = 1 if side == 1 else -1
        columns[f"v(xmacro.xdetector.{plus})"] = vdd * (1 - (sign < 0) * parted)
        columns[f"v(xmacro.xdetector.{minus})"] = vdd * (1 - (sign > 0) * parted)
    return columns, vdd


def test_decision_delays_read_each_side_from_its_own_latch():
    columns, vdd = latch_record({1: 0.0236, -1: 0.0326})
    assert wake.decision_delays(columns, 3.0, vdd) == pytest.approx({1: 0.0236, -1: 0.0326}, abs=0.2e-3)
    columns, vdd = latch_record({1: 0.0326, -1: 0.0236})
    assert wake.decision_delays(columns, 3.0, vdd) == pytest.approx({1: 0.0326, -1: 0.0236}, abs=0.2e-3)


def test_decision_delays_without_a_decision_fail():
    columns, vdd = latch_record({1: 0.0236})
    with pytest.raises(ValueError):
        wake.decision_delays(columns, 3.0, vdd)
    columns, vdd = latch_record({1: 0.0236, -1: 0.0326}, stop=3.01e-6)
    with pytest.raises(ValueError):
        wake.decision_delays(columns, 3.0, vdd)


def test_step_lags_measure_from_the_side_of_each_step():
    columns, vdd = latch_record({1: 0.0236, -1: 0.0326})
    steps = [(10.0286, 16.0, 1), (10.5376, None, -1)]
    assert wake.step_lags(columns, steps, vdd) == pytest.approx([0.005, 0.005], abs=0.2e-3)


@pytest.mark.parametrize("steps", [[(10.0300, None, -1)],      # before the low side has decided
                                   [(10.0200, None, 1)],       # before the high side has decided
                                   [(10.0500, None, 1)],       # 26 ns after the decision, not just after it
                                   [(0.0100, None, 1)]])       # no decision before it at all
def test_step_lags_refuse_a_step_off_the_worst_phase(steps):
    columns, vdd = latch_record({1: 0.0236, -1: 0.0326})
    with pytest.raises(ValueError):
        wake.step_lags(columns, steps, vdd)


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
