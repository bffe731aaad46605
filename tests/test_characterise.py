import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

import characterise

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import model  # noqa: E402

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


# SAMPLER

def knee(low, high):
    """An on-resistance that rises linearly from low at 0 V to high at 0.8 V and falls back to low at 1.6 V."""
    return lambda volts: low + (high - low) * max(0.0, 1 - abs(volts - 0.8) / 0.8)


class SamplerSession(StandIn):
    """The sampler deck with each side a resistor of the given law and its plate 1 mV above its pin. wrdata writes
    the named source's current over the last sweep, which is flat for the side left at vcm, for the sides in
    written only."""

    def __init__(self, folder, laws, written="pn", vcm=0.6, step=1e-3):
        self.folder = folder
        self.laws = laws
        self.written = written
        self.vcm = vcm
        self.step = step

    def command(self, text):
        words = text.split()
        if words[0] == "dc":
            self.swept = words[1][-1]
            self.sweep = np.arange(float(words[2]), float(words[3]) + float(words[4]) / 2, float(words[4]))
        elif words[0] == "wrdata":
            side = words[2][len("i(vstep_"):-1]
            if side not in self.written:
                return
            pins = self.sweep if side == self.swept else np.full(self.sweep.size, self.vcm)
            rows = [f"{swept:.8e} {-self.step / self.laws[side](pin):.8e}" for swept, pin in zip(self.sweep, pins)]
            (self.folder / words[1]).write_text(f" v-sweep {words[2]}\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("p_law, n_law", [(knee(340, 3400), knee(300, 5000)), (knee(300, 5000), knee(340, 3400))])
def test_sampler_keeps_each_side_own_table(tmp_path, monkeypatch, p_law, n_law):
    stand_in(monkeypatch, SamplerSession(tmp_path, {"p": p_law, "n": n_law}))
    table = characterisation(tmp_path).sampler()
    assert len(table["volts"]) == 53
    assert table["volts"][0] == pytest.approx(-0.05) and table["volts"][-1] == pytest.approx(1.25)
    assert table["volts"][34] == pytest.approx(0.8)
    for side, law in (("p", p_law), ("n", n_law)):
        assert table[f"{side}_ohms"] == pytest.approx([law(volts) for volts in table["volts"]], rel=1e-6)
    assert "Xsampler in_p in_n top_p top_n sample vdda 0 sampler" in (tmp_path / "characterise_sampler.sp").read_text()


def sweep_file(path, source, volts, currents):
    path.write_text(f" v-sweep i({source})\n" + "".join(f"{v:.8e} {i:.8e}\n" for v, i in zip(volts, currents)))
    return path


def test_on_resistance_is_the_step_over_the_current(tmp_path):
    volts = characterise.sweep_volts()
    currents = [-1e-3 / (1000 + 100 * index) for index in range(len(volts))]
    path = sweep_file(tmp_path / "sweep.txt", "vstep_n", volts, currents)
    swept, ohms = characterise.on_resistance(path, "vstep_n")
    assert swept == pytest.approx(volts)
    assert ohms == pytest.approx([1000 + 100 * index for index in range(len(volts))], rel=1e-6)
    # Half the plate step halves every resistance.
    assert characterise.on_resistance(path, "vstep_n", step=0.5e-3)[1][0] == pytest.approx(500, rel=1e-6)


@pytest.mark.parametrize("garble", ["header", "source", "short", "long", "grid", "sign", "zero", "nan", "text"])
def test_garbled_sweep_fails(tmp_path, garble):
    volts = characterise.sweep_volts()
    currents = [-1e-6] * len(volts)
    source = "vstep_p"
    if garble == "short":
        volts, currents = volts[:-1], currents[:-1]
    elif garble == "long":
        volts, currents = volts + [1.275], currents + [-1e-6]
    elif garble == "grid":
        volts = [value + 0.01 for value in volts]
    elif garble == "sign":
        currents[20] = 1e-6
    elif garble == "zero":
        currents[20] = 0.0
    elif garble == "nan":
        currents[20] = math.nan
    elif garble == "source":
        source = "vstep_n"
    path = sweep_file(tmp_path / "sweep.txt", source, volts, currents)
    if garble == "header":
        path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    elif garble == "text":
        path.write_text(path.read_text().replace("-1.00000000e-06", "-1.0e-06 x", 1))
    with pytest.raises(ValueError):
        characterise.on_resistance(path, "vstep_p")


def test_sampler_without_its_file_fails(tmp_path, monkeypatch):
    # A file left by an earlier run must not stand in for the sweep.
    stand_in(monkeypatch, SamplerSession(tmp_path, {"p": knee(340, 3400), "n": knee(340, 3400)}, written="p"))
    sweep_file(tmp_path / "characterise_sampler_n.txt", "vstep_n", characterise.sweep_volts(), [-1e-6] * 53)
    with pytest.raises(FileNotFoundError):
        characterisation(tmp_path).sampler()


def sampler_parameters(p_ohms, n_ohms):
    volts = [0.0, 0.55, 0.8, 1.2]
    return {"vcm_v": 0.55, "source_ohms": 1000.0, "sampler": {"volts": volts, "p_ohms": p_ohms, "n_ohms": n_ohms},
            "cdac": {side: {"dn_f": [50e-15] * 9, "up_f": [50e-15] * 8, "termination_f": 10e-15,
                            "parasitic_f": 40e-15} for side in "pn"},
            "offset_v": 0.0, "noise_v_rms": 0.0, "bias_ready_us": 1.0}


@pytest.mark.parametrize("p_ohms, n_ohms", [([340, 1000, 3400, 500], [300, 1100, 5000, 520]),
                                            ([300, 1100, 5000, 520], [340, 1000, 3400, 500])])
def test_summary_names_each_side_table(p_ohms, n_ohms):
    line = characterise.summary(sampler_parameters(p_ohms, n_ohms))[-1]
    for side, ohms in (("p", p_ohms), ("n", n_ohms)):
        kilohms = [f"{value / 1e3:.3f}" for value in ohms]
        assert f"{side} {kilohms[0]}, {kilohms[1]}, {kilohms[2]} kOhm, largest {kilohms[2]} kOhm" in line
    assert "at 0.800 V" in line and "source 1.000 kOhm" in line


def test_run_gives_the_model_its_sampler_and_source(tmp_path, monkeypatch):
    bench = characterisation(tmp_path)
    side = {"dn_f": [50e-15] * 9, "up_f": [50e-15] * 8, "termination_f": 10e-15, "parasitic_f": 40e-15}
    table = {"volts": [0.0, 1.2], "p_ohms": [340.0, 500.0], "n_ohms": [300.0, 520.0]}
    monkeypatch.setattr(bench, "offset", lambda code: (16, 0.1e-3))
    monkeypatch.setattr(bench, "dac", lambda code: {"p": dict(side), "n": dict(side)})
    monkeypatch.setattr(bench, "noise", lambda code: 0.2e-3)
    monkeypatch.setattr(bench, "wake", lambda code: 0.4)
    monkeypatch.setattr(bench, "sampler", lambda: table)
    parameters = bench.run()
    assert parameters["sampler"] == table
    assert parameters["source_ohms"] == 1000.0
    model.validate(parameters)
    written = json.loads((tmp_path / "model_parameters.json").read_text())["parameters"]
    assert written["sampler"] == table and written["source_ohms"] == 1000.0
