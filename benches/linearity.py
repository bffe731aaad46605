"""SNDR of a coherent sine record and DNL from a code-density record."""

import math

import numpy as np

CODES = 1024


def _codes(codes, least):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < least:
        raise ValueError(f"{codes.size} codes, at least {least} needed")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be integers")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError(f"codes outside 0 to {CODES - 1}")
    return codes.astype(float)


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine of codes."""
    return record_sndr_db(_codes(codes, 32), cycles)


def record_sndr_db(values, cycles):
    """SNDR of a coherently sampled sine: the power in the input's bin against every other bin but DC.

    The record must hold a whole number of cycles, prime to its length, so no window is used and the sine
    falls in one bin.
    """
    values = np.asarray(values, dtype=float)
    samples = values.size
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is no number")
    if not 0 < cycles < samples / 2 or math.gcd(int(cycles), samples) != 1 or cycles != int(cycles):
        raise ValueError(f"{cycles} cycles in {samples} samples is no coherent record")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = spectrum[int(cycles)]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no signal or no noise in the record")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(codes):
    """Power spectrum in dB against a full-scale sine, bins 0 to N/2, for plots."""
    codes = _codes(codes, 64)
    full_scale = (CODES / 2 * codes.size / 2) ** 2
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def dnl(codes):
    """DNL of codes 1 to 1022 from a record whose input is spread evenly over more than the full range.

    The end codes collect the overrange and are left out. Each code's width is its count over the mean count
    of the inner codes, less one.
    """
    codes = _codes(codes, CODES * 4)
    counts = np.bincount(codes.astype(int), minlength=CODES)[1:CODES - 1].astype(float)
    if counts.mean() < 4:
        raise ValueError(f"{counts.mean():.1f} samples a code are too few for a DNL")
    return counts / counts.mean() - 1


def worst(values):
    """The largest magnitude in values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("nothing to judge")
    return float(np.abs(values).max())


def coherent_cycles(samples, near):
    """The prime number of cycles closest to near, for a record of the given length."""
    def prime(number):
        return number > 1 and all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))

    for distance in range(samples):
        for candidate in (near - distance, near + distance):
            if 0 < candidate < samples / 2 and prime(candidate) and math.gcd(candidate, samples) == 1:
                return candidate
    raise ValueError(f"no prime cycle count near {near} for {samples} samples")
