import numpy as np
import pytest

import waveforms

VDD = 1.8


def frame_record(step_times, code_after, first_code_delay=8.75e-6, stop=40e-6):
    """Synthetic macro: input steps at step_times, valid pulses 500 ns long, dout holding each frame's code."""
    time = np.arange(0, stop, 10e-9)
    differential = np.zeros_like(time)
    valid = np.zeros_like(time)
    code = np.zeros_like(time, dtype=int)
    for step in step_times:
        differential[time >= step] = 0.6012
        for frame, value in enumerate(code_after):
            edge = step + first_code_delay + frame * 8e-6
            valid[(time >= edge) & (time < edge + 500e-9)] = VDD
            code[time >= edge] = value
    bits = [np.where(code >> bit & 1, VDD, 0.0) for bit in range(9, -1, -1)]
    return time, differential, valid, bits


def test_rising_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 2.0])
    assert waveforms.rising_crossings(time, signal, 0.5) == pytest.approx([0.5, 2.25])
    # a falling edge is no crossing
    assert list(waveforms.rising_crossings(time, -signal, -0.5)) == pytest.approx([1.5])


def test_event_to_code_known_delay():
    time, differential, valid, bits = frame_record([2e-6], [768])
    delays = waveforms.event_to_code(time, differential, valid, bits, VDD, 0.3, 768, 1.5)
    assert delays == pytest.approx([8.75e-6], abs=20e-9)


def test_event_to_code_skips_a_wrong_first_code():
    # the first frame's code is 4 LSB off, so the second frame's counts
    time, differential, valid, bits = frame_record([2e-6], [772, 768])
    delays = waveforms.event_to_code(time, differential, valid, bits, VDD, 0.3, 768, 1.5)
    assert delays == pytest.approx([16.75e-6], abs=20e-9)


def test_event_to_code_holds_the_code_error_tolerance():
    # 2 LSB off is outside 1.5 LSB, so a doubled tolerance would take the first frame
    time, differential, valid, bits = frame_record([2e-6], [770, 769])
    delays = waveforms.event_to_code(time, differential, valid, bits, VDD, 0.3, 768, 1.5)
    assert delays == pytest.approx([16.75e-6], abs=20e-9)
    time, differential, valid, bits = frame_record([2e-6], [767, 770])
    assert waveforms.event_to_code(time, differential, valid, bits, VDD, 0.3, 768, 1.5) == pytest.approx([8.75e-6], abs=20e-9)


def test_event_to_code_reads_the_most_significant_bit_first():
    # 768 is 1100000000; read backwards it would be 3
    time, differential, valid, bits = frame_record([2e-6], [768])
    with pytest.raises(ValueError):
        waveforms.event_to_code(time, differential, valid, bits[::-1], VDD, 0.3, 768, 1.5)


def test_event_to_code_without_a_good_code_fails():
    time, differential, valid, bits = frame_record([2e-6], [700])
    with pytest.raises(ValueError, match="no code within"):
        waveforms.event_to_code(time, differential, valid, bits, VDD, 0.3, 768, 1.5)


def test_event_to_code_without_a_step_fails():
    time, differential, valid, bits = frame_record([], [768])
    with pytest.raises(ValueError, match="no input step"):
        waveforms.event_to_code(time, differential, valid, bits, VDD, 0.3, 768, 1.5)


def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time  v(a)  v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    columns = waveforms.load(path, ["v(b)"])
    assert list(columns["v(b)"]) == [2, 4, 6]
    assert list(columns["time"]) == [0, 1e-9, 2e-9]


def test_load_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time  v(a)\n 0 1\n 1e-9 nonsense\n 2e-9 5\n")
    with pytest.raises(ValueError):
        waveforms.load(path, ["v(a)"])
    path.write_text(" time  v(a)\n 0 1\n 1e-9 3\n 2e-9 5\n")
    with pytest.raises(ValueError, match="no column"):
        waveforms.load(path, ["v(b)"])
    with pytest.raises(FileNotFoundError):
        waveforms.load(tmp_path / "absent.txt", ["v(a)"])


def clocked_current(period=500e-9, high=3e-6, low=1e-6, cycles=20):
    """A current of high for the first quarter of every clock period and low for the rest; mean is 1.5 uA."""
    time = np.arange(0, cycles * period, 1e-9)
    phase = np.mod(time, period)
    clock = np.where(phase < period / 2, VDD, 0.0)
    current = np.where(phase < period / 4, high, low)
    return time, clock, current


def test_mean_over_whole_periods():
    time, clock, current = clocked_current()
    assert waveforms.mean_over_last_periods(time, current, clock, VDD / 2, 8) == pytest.approx(1.5e-6, rel=0.01)


def test_mean_uses_the_last_periods():
    time, clock, current = clocked_current()
    current = np.where(time < 5e-6, 10e-6, current)
    assert waveforms.mean_over_last_periods(time, current, clock, VDD / 2, 8) == pytest.approx(1.5e-6, rel=0.01)
    assert waveforms.mean_over_last_periods(time, -current, clock, VDD / 2, 8) == pytest.approx(-1.5e-6, rel=0.01)


def test_mean_with_too_few_edges_fails():
    time, clock, current = clocked_current(cycles=3)
    with pytest.raises(ValueError, match="rising edges"):
        waveforms.mean_over_last_periods(time, current, clock, VDD / 2, 8)
