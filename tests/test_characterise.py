import math

import numpy as np
import pytest

import characterise

OMEGA = 2 * math.pi * characterise.AC_FREQUENCY
SWING = characterise.AC_SWING


def currents(unit, termination, parasitic):
    """AC currents of an ideal array side: dn group g and up group g hold 2^(g-1) units, group 0 one unit."""
    dn = [unit] + [unit * 2 ** (group - 1) for group in range(1, 9)]
    up = [unit * 2 ** (group - 1) for group in range(1, 9)]
    total = sum(dn) + sum(up) + termination + parasitic
    values = {"vtop_p": -OMEGA * SWING * total, "vrail_p": OMEGA * SWING * termination}
    values.update({f"vbp{group}d": OMEGA * SWING * value for group, value in enumerate(dn)})
    values.update({f"vbp{group}u": OMEGA * SWING * value for group, value in zip(range(1, 9), up)})
    return values


def test_capacitance_from_current():
    assert characterise.capacitance(OMEGA * SWING * 50e-15) == pytest.approx(50e-15, rel=1e-12)
    assert characterise.capacitance(-OMEGA * SWING * 50e-15) == pytest.approx(50e-15, rel=1e-12)
    assert characterise.capacitance(OMEGA * 50e-15, swing=1.0) == pytest.approx(50e-15, rel=1e-12)
    with pytest.raises(ValueError):
        characterise.capacitance(math.nan)
    with pytest.raises(ValueError):
        characterise.capacitance(1e-9, swing=0)


def test_side_parameters_recover_array_and_parasitic():
    values = currents(78e-15, 30e-15, 47e-15)
    side = characterise.side_parameters(values.__getitem__, "p")
    assert side["dn_f"][0] == pytest.approx(78e-15)
    assert side["dn_f"][8] == pytest.approx(128 * 78e-15)
    assert side["up_f"][0] == pytest.approx(78e-15)      # group 1
    assert side["up_f"][7] == pytest.approx(128 * 78e-15)  # group 8
    assert side["termination_f"] == pytest.approx(30e-15)
    assert side["parasitic_f"] == pytest.approx(47e-15, rel=1e-6)


def test_short_group_shows_in_its_own_element():
    values = currents(78e-15, 30e-15, 47e-15)
    values["vbp8d"] -= OMEGA * SWING * 78e-15
    values["vtop_p"] += OMEGA * SWING * 78e-15
    side = characterise.side_parameters(values.__getitem__, "p")
    assert side["dn_f"][8] == pytest.approx(127 * 78e-15)
    assert side["up_f"][7] == pytest.approx(128 * 78e-15)
    assert side["parasitic_f"] == pytest.approx(47e-15, rel=1e-6)


def test_missing_source_or_no_parasitic_fails():
    values = currents(78e-15, 30e-15, 47e-15)
    del values["vbp3u"]
    with pytest.raises(KeyError):
        characterise.side_parameters(values.__getitem__, "p")
    values = currents(78e-15, 30e-15, 0.0)
    with pytest.raises(ValueError):
        characterise.side_parameters(values.__getitem__, "p")


def exponential(tau, start=1e-6, stop=12e-6, final=5e-6):
    time = np.linspace(0, stop, 12001)
    signal = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_settle_time_of_an_exponential():
    time, signal = exponential(0.2e-6)
    # within 2 %: 0.2 us times ln(50)
    assert characterise.settle_time(time, signal, 1e-6, 0.02, 10e-6) == pytest.approx(0.2e-6 * math.log(50), rel=0.01)
    time, signal = exponential(0.4e-6)
    assert characterise.settle_time(time, signal, 1e-6, 0.02, 10e-6) == pytest.approx(0.4e-6 * math.log(50), rel=0.01)


def test_settle_time_counts_from_the_last_excursion():
    time, signal = exponential(0.1e-6)
    signal = signal.copy()
    signal[(time > 3e-6) & (time < 3.1e-6)] *= 1.1  # a late bump outside the window
    assert characterise.settle_time(time, signal, 1e-6, 0.02, 10e-6) == pytest.approx(2.1e-6, abs=0.01e-6)


def test_settle_time_fails_without_settling_or_record():
    time, signal = exponential(5e-6)
    with pytest.raises(ValueError):
        characterise.settle_time(time, signal, 1e-6, 0.02, 10e-6)
    with pytest.raises(ValueError):
        characterise.settle_time(time[:2], signal[:2], 1e-6, 0.02, 10e-6)
    with pytest.raises(ValueError):
        characterise.settle_time(time, np.zeros_like(time), 1e-6, 0.02, 10e-6)
