import math

import numpy as np
import pytest

import sampler_sine

VDD = 1.62


def record(cycles=15, samples=32, third=0.0, phase=0.1):
    index = np.arange(samples)
    angle = 2 * np.pi * cycles * index / samples + phase
    return np.sin(angle) + third * np.sin(3 * angle)


# SNDR OF THE HELD VALUES

@pytest.mark.parametrize("third, expected", [(0.01, 40.0), (0.02, 20 * math.log10(50))])
def test_third_harmonic_sets_the_sndr(third, expected):
    assert sampler_sine.sndr_db(record(third=third), 15) == pytest.approx(expected, abs=1e-6)


def test_wrong_bin_reads_low_and_bad_records_fail():
    values = record(third=0.01)
    assert sampler_sine.sndr_db(values, 13) < 0
    with pytest.raises(ValueError):
        sampler_sine.sndr_db(values, 16)  # shares a factor with 32
    with pytest.raises(ValueError):
        sampler_sine.sndr_db(values[:8], 3)
    with pytest.raises(ValueError):
        sampler_sine.sndr_db(np.full(32, 0.3), 15)
    garbled = values.copy()
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        sampler_sine.sndr_db(garbled, 15)


# HOLDS ON THE WAVEFORM

def square_record(periods=4):
    """sample high for the first 3 us of every 8 us; held reads 10 + k while period k holds and -k while it tracks."""
    time = np.arange(0, periods * 8e-6, 10e-9)
    phase = time % 8e-6
    sample = np.where(phase < 3e-6, VDD, 0.0)
    period = np.floor(time / 8e-6)
    held = np.where(phase < 3e-6, -period, 10 + period)
    return time, held, sample


def test_values_are_taken_after_each_falling_edge_and_the_first_is_skipped():
    time, held, sample = square_record()
    assert sampler_sine.held_values(time, held, sample, VDD) == pytest.approx([11, 12, 13])
    assert sampler_sine.held_values(time, held, sample, VDD, skip=0) == pytest.approx([10, 11, 12, 13])


def test_no_falling_edge_fails():
    time, held, _ = square_record()
    with pytest.raises(ValueError):
        sampler_sine.held_values(time, held, np.full(time.size, VDD), VDD)


def test_record_cut_before_the_last_hold_settles_fails():
    time, held, sample = square_record()
    cut = time < 3 * 8e-6 + 3e-6 + 100e-9
    with pytest.raises(ValueError):
        sampler_sine.held_values(time[cut], held[cut], sample[cut], VDD)
