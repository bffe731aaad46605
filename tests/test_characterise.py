import math

import numpy as np
import pytest

import characterise

OMEGA = 2 * math.pi * characterise.AC_FREQUENCY
SWING = characterise.AC_SWING


def farads(value, rel=1e-9):
    # pytest.approx keeps its 1e-12 absolute tolerance beside a relative one, which passes any femtofarad value.
    return pytest.approx(value, rel=rel, abs=0)


def currents(unit, termination, parasitic, side="p"):
    """AC currents of an ideal array side: dn group g and up group g hold 2^(g-1) units, group 0 one unit."""
    dn = [unit] + [unit * 2 ** (group - 1) for group in range(1, 9)]
    up = [unit * 2 ** (group - 1) for group in range(1, 9)]
    total = sum(dn) + sum(up) + termination + parasitic
    values = {f"vtop_{side}": -OMEGA * SWING * total, f"vrail_{side}": OMEGA * SWING * termination}
    values.update({f"vb{side}{group}d": OMEGA * SWING * value for group, value in enumerate(dn)})
    values.update({f"vb{side}{group}u": OMEGA * SWING * value for group, value in zip(range(1, 9), up)})
    return values


def test_capacitance_from_current():
    assert characterise.capacitance(OMEGA * SWING * 50e-15) == farads(50e-15, 1e-12)
    assert characterise.capacitance(-OMEGA * SWING * 50e-15) == farads(50e-15, 1e-12)
    assert characterise.capacitance(OMEGA * 50e-15, swing=1.0) == farads(50e-15, 1e-12)
    with pytest.raises(ValueError):
        characterise.capacitance(math.nan)
    with pytest.raises(ValueError):
        characterise.capacitance(1e-9, swing=0)


def test_side_parameters_recover_array_and_parasitic():
    values = currents(78e-15, 30e-15, 47e-15)
    side = characterise.side_parameters(values.__getitem__, "p")
    assert side["dn_f"][0] == farads(78e-15)
    assert side["dn_f"][8] == farads(128 * 78e-15)
    assert side["up_f"][0] == farads(78e-15)      # group 1
    assert side["up_f"][7] == farads(128 * 78e-15)  # group 8
    assert side["termination_f"] == farads(30e-15)
    assert side["parasitic_f"] == farads(47e-15, 1e-6)


def test_short_group_shows_in_its_own_element():
    values = currents(78e-15, 30e-15, 47e-15)
    values["vbp8d"] -= OMEGA * SWING * 78e-15
    values["vtop_p"] += OMEGA * SWING * 78e-15
    side = characterise.side_parameters(values.__getitem__, "p")
    assert side["dn_f"][8] == farads(127 * 78e-15)
    assert side["up_f"][7] == farads(128 * 78e-15)
    assert side["parasitic_f"] == farads(47e-15, 1e-6)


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


# STAND-IN SESSIONS
# Each one answers the commands that a Characterisation method sends, so the arithmetic behind a figure is
# checked without ngspice.

class StandIn:
    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


class NoiseSession(StandIn):
    def __init__(self, gain, output_rms):
        self.gain = gain
        self.output_rms = output_rms
        self.plot = None
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("ac "):
            self.plot = "ac1"
        elif text.startswith("setplot "):
            self.plot = text.split()[1]

    def value(self, expression):
        if self.plot == "ac1" and expression == "abs(v(xcomparator.outp) - v(xcomparator.outn))":
            return self.gain
        if self.plot == "noise2" and expression == "onoise_total" and self.output_rms is not None:
            return self.output_rms
        raise characterise.SpiceError(f"no such vector {expression} in {self.plot}")


class ComparatorSession(StandIn):
    """comparator_trim's deck as an ideal comparator: q is high when V(inp) - V(inn) exceeds an offset that each
    trim code above 16 lowers by one step."""

    def __init__(self, supply, offset_mv, step_mv, q_high=None):
        self.supply = supply
        self.offset_mv = offset_mv
        self.step_mv = step_mv
        self.q_high = supply if q_high is None else q_high
        self.levels = {}

    def command(self, text, check=True):
        words = text.split()
        if words[0] == "alter":
            self.levels[words[1].lower()] = float(words[-1])

    def measure(self, text):
        assert text.split()[1:4] == ["qlevel", "find", "v(q)"]
        code = sum(1 << bit for bit in range(5) if self.levels[f"vt{bit}"] > self.supply / 2)
        input_mv = (self.levels["vinp"] - self.levels["vinn"]) * 1e3
        return self.q_high if input_mv > self.offset_mv - (code - 16) * self.step_mv else 0.0


def stand_in(monkeypatch, session):
    monkeypatch.setattr(characterise, "Session", lambda *arguments: session)


def characterisation(folder):
    return characterise.Characterisation(folder, "corner.spice", "netlist.spice", "tt", 1.8, 1.2, 0.6)


# NOISE

def test_noise_is_the_output_noise_over_the_gain(tmp_path, monkeypatch):
    # 4 mV rms at the preamp's outputs over a gain of 20 is 0.2 mV at its input.
    session = NoiseSession(20.0, 4e-3)
    stand_in(monkeypatch, session)
    assert characterisation(tmp_path).noise(16) == pytest.approx(0.2e-3, rel=1e-9)
    assert any(" vinput_p " in command for command in session.commands if command.startswith("noise "))

    stand_in(monkeypatch, NoiseSession(2.5, 4e-3))
    assert characterisation(tmp_path).noise(16) == pytest.approx(1.6e-3, rel=1e-9)


@pytest.mark.parametrize("gain, output_rms", [(0.8, 4e-3), (math.nan, 4e-3), (20.0, None)])
def test_noise_without_gain_or_result_fails(tmp_path, monkeypatch, gain, output_rms):
    stand_in(monkeypatch, NoiseSession(gain, output_rms))
    with pytest.raises(characterise.SpiceError):
        characterisation(tmp_path).noise(16)


# OFFSET

def test_offset_after_the_search_keeps_its_sign(tmp_path, monkeypatch):
    # +3.3 mV with 1 mV a code: code 19 is the highest that still decides 0, and leaves +0.3 mV.
    stand_in(monkeypatch, ComparatorSession(1.8, 3.3, 1.0))
    code, offset_v = characterisation(tmp_path).offset()
    assert code == 19
    assert offset_v == pytest.approx(0.3e-3, abs=0.02e-3)
    deck = (tmp_path / "characterise_offset.sp").read_text()
    assert characterise.BENCH_SINK not in deck and "Xbias pd ib" in deck

    # -3.3 mV: code 12 leaves +0.7 mV.
    stand_in(monkeypatch, ComparatorSession(1.8, -3.3, 1.0))
    assert characterisation(tmp_path).offset() == (12, pytest.approx(0.7e-3, abs=0.02e-3))


@pytest.mark.parametrize("code, residue_mv", [(22, -2.7), (17, 2.3)])
def test_offset_at_a_given_code_keeps_its_sign(tmp_path, monkeypatch, code, residue_mv):
    stand_in(monkeypatch, ComparatorSession(1.8, 3.3, 1.0))
    assert characterisation(tmp_path).offset(code) == (code, pytest.approx(residue_mv * 1e-3, abs=0.02e-3))


def test_offset_with_an_undecided_latch_fails(tmp_path, monkeypatch):
    stand_in(monkeypatch, ComparatorSession(1.8, 3.3, 1.0, q_high=0.9))
    with pytest.raises(ValueError):
        characterisation(tmp_path).offset()


# DAC

class ArraySession(StandIn):
    def __init__(self, values):
        self.values = values

    def command(self, text):
        pass

    def value(self, expression):
        name = expression.removeprefix("imag(i(").removesuffix("))")
        if name not in self.values:
            raise characterise.SpiceError(f"no such vector {expression}")
        return self.values[name]


@pytest.mark.parametrize("parasitic_p, parasitic_n", [(47e-15, 63e-15), (63e-15, 47e-15)])
def test_dac_keeps_each_side_own_parasitic(tmp_path, monkeypatch, parasitic_p, parasitic_n):
    values = currents(78e-15, 30e-15, parasitic_p) | currents(78e-15, 30e-15, parasitic_n, "n")
    stand_in(monkeypatch, ArraySession(values))
    sides = characterisation(tmp_path).dac(16)
    assert sides["p"]["parasitic_f"] == farads(parasitic_p, 1e-6)
    assert sides["n"]["parasitic_f"] == farads(parasitic_n, 1e-6)
    assert sides["n"]["dn_f"][8] == farads(128 * 78e-15)


def test_dac_without_a_source_fails(tmp_path, monkeypatch):
    values = currents(78e-15, 30e-15, 47e-15) | currents(78e-15, 30e-15, 63e-15, "n")
    del values["vrail_n"]
    stand_in(monkeypatch, ArraySession(values))
    with pytest.raises(characterise.SpiceError):
        characterisation(tmp_path).dac(16)
