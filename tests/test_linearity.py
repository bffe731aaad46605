import math

import numpy as np
import pytest

import linearity

SAMPLES = 4096
LSB = 2.4 / 1024


def quantise(volts):
    return np.clip(512 + np.floor(np.asarray(volts) / LSB), 0, 1023).astype(int)


def sine(cycles, amplitude, samples=SAMPLES, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def test_ideal_quantiser_gives_textbook_sndr():
    codes = quantise(sine(67, 1.2 * (1 - 1e-6)))
    assert linearity.sndr_db(codes, 67) == pytest.approx(61.96, abs=0.15)


def test_half_scale_sine_loses_six_db():
    codes = quantise(sine(67, 0.6))
    assert linearity.sndr_db(codes, 67) == pytest.approx(61.96 - 6.02, abs=0.3)


def test_one_missing_bit_costs_six_db():
    codes = quantise(sine(67, 1.2 * (1 - 1e-6))) // 2 * 2
    assert linearity.sndr_db(codes, 67) == pytest.approx(61.96 - 6.02, abs=0.3)


def test_wrong_bin_or_record_fails():
    codes = quantise(sine(67, 1.0))
    assert linearity.sndr_db(codes, 61) < 0
    with pytest.raises(ValueError):
        linearity.sndr_db(codes, 64)  # shares a factor with the record length
    with pytest.raises(ValueError):
        linearity.sndr_db(codes[:10], 3)
    short = quantise(sine(15, 1.0, samples=32))
    assert linearity.sndr_db(short, 15) > 55
    with pytest.raises(ValueError):
        linearity.sndr_db(short[:31], 15)  # coherent, but one code short
    with pytest.raises(ValueError):
        linearity.sndr_db(codes.astype(float), 67)
    with pytest.raises(ValueError):
        linearity.sndr_db(np.full(SAMPLES, 512), 67)


def ramp(hits=16):
    return np.linspace(-1.2 * 1.01, 1.2 * 1.01, int(1024 * 1.01 * hits))


def test_ideal_ramp_has_no_dnl():
    assert linearity.worst(linearity.dnl(quantise(ramp()))) < 0.1


def test_wide_code_and_missing_code():
    codes = quantise(ramp())
    codes[codes == 301] = 300  # code 300 twice as wide, code 301 missing
    values = linearity.dnl(codes)
    assert values[300 - 1] == pytest.approx(1.0, abs=0.1)
    assert values[301 - 1] == pytest.approx(-1.0, abs=1e-9)
    assert linearity.worst(values) == pytest.approx(1.0, abs=0.1)


def test_worst_picks_magnitude_in_both_orders():
    assert linearity.worst([0.3, -0.6]) == pytest.approx(0.6)
    assert linearity.worst([-0.6, 0.3]) == pytest.approx(0.6)
    assert linearity.worst([0.6, -0.3]) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        linearity.worst([])
    with pytest.raises(ValueError):
        linearity.worst([0.1, math.nan])


def test_short_or_garbled_density_record_fails():
    with pytest.raises(ValueError):
        linearity.dnl(quantise(ramp(hits=2)))
    with pytest.raises(ValueError):
        linearity.dnl(np.full(8192, 1024))


def test_coherent_cycles_is_prime_and_near():
    cycles = linearity.coherent_cycles(SAMPLES, 100)
    assert cycles in (97, 101)
    assert math.gcd(cycles, SAMPLES) == 1


def test_full_scale_spectrum_peak_near_zero_dbfs():
    spectrum = linearity.spectrum_dbfs(quantise(sine(67, 1.2 * (1 - 1e-6))))
    assert spectrum[67] == pytest.approx(0.0, abs=0.1)
    assert spectrum[200] < -80
