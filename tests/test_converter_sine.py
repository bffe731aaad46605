import math
import re

import numpy as np
import pytest

import converter_sine

LSB = 2.4 / 1024
VCM = 0.6
AMPLITUDE = 1.2 * 10 ** (-0.5 / 20)


def quantise(volts):
    return np.clip(512 + np.floor(np.asarray(volts) / LSB), 0, 1023).astype(int)


def record(scale=1.0):
    start = converter_sine.start_us()
    return quantise([scale * converter_sine.differential(time, start) for time in converter_sine.sample_times(start)])


def fitted_sndr(codes, cycles):
    """A least-squares sine at the input's frequency against what it leaves, without an FFT."""
    angles = 2 * np.pi * cycles * np.arange(len(codes)) / len(codes)
    basis = np.column_stack([np.ones(len(codes)), np.sin(angles), np.cos(angles)])
    weights = np.linalg.lstsq(basis, codes, rcond=None)[0]
    signal = basis[:, 1:] @ weights[1:]
    residual = codes - basis @ weights
    return 10 * math.log10(np.sum(signal ** 2) / np.sum(residual ** 2))


def spice_sin(line, time_us):
    """ngspice's SIN source at time_us, from a deck line."""
    found = re.fullmatch(r"(vin[pn]) (\w+) 0 dc (\S+) sin\((\S+) (\S+) (\S+) (\S+)u 0 0\)", line)
    assert found, line
    offset, amplitude, frequency, delay = map(float, found.groups()[3:])
    assert float(found[3]) == offset
    if time_us <= delay:
        return found[2], offset
    return found[2], offset + amplitude * math.sin(2 * math.pi * frequency * (time_us - delay) * 1e-6)


def test_frequency_and_start_follow_the_frames():
    assert converter_sine.frequency_hz() == pytest.approx(58593.75, rel=1e-12)
    assert converter_sine.frequency_hz() * 32 * 8e-6 == pytest.approx(15.0)
    # five trim frames after the warm-up frame
    assert converter_sine.start_us(10.75) == pytest.approx(50.75)
    assert converter_sine.start_us(11.0) == pytest.approx(51.0)
    times = converter_sine.sample_times(50.75)
    assert len(times) == 32
    assert times[0] == pytest.approx(53.75)
    assert np.diff(times) == pytest.approx(np.full(31, 8.0))


def test_record_is_coherent_and_off_the_symmetric_points():
    start = converter_sine.start_us()
    times = np.asarray(converter_sine.sample_times(start))
    cycles = converter_sine.frequency_hz() * (times - start) * 1e-6
    # every phase on a grid of 1/32 cycle is visited once
    assert np.diff(np.sort(cycles % 1)) == pytest.approx(np.full(31, 1 / 32))
    # samples fall on a grid of pi/32 in phase; its symmetric arrangements sit at whole steps
    steps = (2 * np.pi * cycles / (np.pi / 32)) % 1
    assert np.all((steps > 0.2) & (steps < 0.8))


def test_pins_swing_in_antiphase_about_vcm():
    start = 50.75
    quarter = start + 1e6 / converter_sine.frequency_hz() / 4
    assert converter_sine.pins(start - 1.0, start, VCM) == (VCM, VCM)
    inp, inn = converter_sine.pins(quarter, start, VCM)
    assert inp == pytest.approx(VCM + AMPLITUDE / 2, abs=1e-9)
    assert inn == pytest.approx(VCM - AMPLITUDE / 2, abs=1e-9)
    assert inp - inn == pytest.approx(1.13287, abs=1e-5)
    inp, inn = converter_sine.pins(quarter + 2e6 / converter_sine.frequency_hz() / 4, start, VCM)
    assert inp == pytest.approx(VCM - AMPLITUDE / 2, abs=1e-9)


def test_deck_sources_match_the_pins():
    start = converter_sine.start_us()
    lines = converter_sine.sources(start, VCM).split("\n")
    assert len(lines) == 2
    for time in (0.0, start - 8.0, start, start + 0.1, start + 3.0, start + 4.27, start + 200.0):
        values = dict(spice_sin(line, time) for line in lines)
        inp, inn = converter_sine.pins(time, start, VCM)
        assert values["inp_source"] == pytest.approx(inp, abs=1e-7)
        assert values["inn_source"] == pytest.approx(inn, abs=1e-7)


def test_ideal_quantiser_sndr():
    codes = record()
    expected = fitted_sndr(codes, 15)
    assert converter_sine.sndr(list(codes)) == pytest.approx(expected, abs=1e-6)
    # 32 samples leave the textbook 61.46 dB uncertain by about a decibel
    assert expected == pytest.approx(61.46, abs=1.5)


def test_half_amplitude_costs_six_db():
    codes = record(0.5)
    sndr = converter_sine.sndr(list(codes))
    assert sndr == pytest.approx(fitted_sndr(codes, 15), abs=1e-6)
    assert converter_sine.sndr(list(record())) - sndr == pytest.approx(6.0, abs=1.0)


def test_missing_or_garbled_record_fails():
    codes = list(record())
    with pytest.raises(ValueError):
        converter_sine.sndr(codes[:31])
    with pytest.raises(ValueError):
        converter_sine.sndr(codes + [512])
    with pytest.raises(ValueError):
        converter_sine.sndr(codes[:5] + [None] + codes[6:])
    with pytest.raises(ValueError):
        converter_sine.sndr([float(code) for code in codes])
    with pytest.raises(ValueError):
        converter_sine.sndr(codes[:31] + [1024])
    with pytest.raises(ValueError):
        converter_sine.sndr([512] * 32)
