import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import linearity  # noqa: E402
import model  # noqa: E402

LSB = 2.4 / 1024
UNIT = model.UNIT_F


def farads(value, rel=1e-9):
    # pytest.approx keeps its 1e-12 absolute tolerance beside a relative one, which passes any femtofarad value.
    return pytest.approx(value, rel=rel, abs=0)


def ideal_code(volts):
    return min(1023, max(0, 512 + math.floor(volts / LSB)))


def lsb(values):
    return [value * LSB for value in values]


# IDEAL CODES

def test_ideal_codes_at_centres_and_both_ends(tmp_path):
    codes = [0, 1, 2, 100, 255, 256, 383, 510, 511, 512, 513, 640, 767, 768, 900, 1021, 1022, 1023]
    volts = [(code - 512 + 0.5) * LSB for code in codes] + [1.3, -1.3, 1.2, -1.2]
    assert model.convert(model.ideal_parameters(), volts, 1, tmp_path) == codes + [1023, 0, 1023, 0]


def test_ideal_parameters_add_up_to_512_units():
    side = model.ideal_parameters()["cdac"]["p"]
    total = sum(side["dn_f"]) + sum(side["up_f"]) + side["termination_f"] + side["parasitic_f"]
    assert total == farads(512 * UNIT)
    assert side["dn_f"][8] == farads(128 * UNIT) and side["up_f"][0] == farads(UNIT)


# DAC WEIGHT ERROR

def test_group_8_one_unit_short_on_side_p(tmp_path):
    # The p side now has 511 units against 512 on n. For a positive input the first decision moves p's dn half
    # of group 8 to vssa: p falls by 1.2 * 127 / 511 = 298.239 mV and n rises by 1.2 * 128 / 512 = 300 mV, so
    # bit 8 flips at 598.239 mV = 255.25 LSB instead of 256. For a negative input p's up half rises by
    # 1.2 * 128 / 511 = 300.587 mV, and bit 8 flips at -256.25 LSB. Later steps on p are 0.2 % large, far too
    # little to move the remaining residue across a code here.
    parameters = model.ideal_parameters()
    parameters["cdac"]["p"]["dn_f"][8] -= UNIT
    inputs = [255.5, 254.5, 254.2, -255.2, -256.5]
    ideal = [767, 766, 766, 256, 255]
    expected = [768, 767, 766, 257, 255]
    assert [ideal_code(volts) for volts in lsb(inputs)] == ideal
    assert model.convert(parameters, lsb(inputs), 1, tmp_path) == expected


# TOP-PLATE PARASITIC

@pytest.mark.parametrize("side, expected", [("p", [227, 237, 739, 797]), ("n", [226, 236, 738, 796])])
def test_parasitic_shrinks_only_its_own_side(tmp_path, side, expected):
    # 128 units more Cp on one side puts 640 units on its plate, so its steps are 0.8 of the other side's and
    # every differential step of groups 8 to 1 is 0.9 of its ideal 2^g LSB. Each input here leaves +0.9 or
    # -0.9 LSB before the last step, which is single-sided: p's group 0 takes a positive residue down and n's
    # takes a negative one up. The residue ends at +0.1 LSB with the extra Cp on p and at -0.1 LSB with it on
    # n, so bit 0 names the loaded side. An ideal side or two loaded ones would move the codes by tens.
    parameters = model.ideal_parameters()
    parameters["cdac"][side]["parasitic_f"] += 128 * UNIT
    inputs = [-256.5, -247.5, 204.3, 256.5]
    assert [ideal_code(volts) for volts in lsb(inputs)] == [255, 264, 716, 768]
    assert model.convert(parameters, lsb(inputs), 1, tmp_path) == expected


def test_parameter_file_keeps_each_side():
    parameters = model.ideal_parameters()
    parameters["cdac"]["n"]["parasitic_f"] = 53e-15
    parameters["cdac"]["p"]["termination_f"] = 11e-15
    parameters["cdac"]["n"]["up_f"][7] = 6.3e-12
    written = {}
    for line in model.parameter_lines(parameters)[1].splitlines():
        name, index, value = line.split()
        written[name, int(index)] = float(value)
    assert written["parasitic_n", 0] == 53e-15 and written["parasitic_p", 0] == farads(0.8 * UNIT)
    assert written["termination_p", 0] == 11e-15 and written["termination_n", 0] == farads(0.2 * UNIT)
    assert written["up_n", 8] == 6.3e-12 and written["up_p", 8] == farads(128 * UNIT)


# OFFSET

@pytest.mark.parametrize("offset_lsb, shifts", [(1.5, (-2, -1)), (-1.5, (1, 2))])
def test_offset_shifts_codes(tmp_path, offset_lsb, shifts):
    # The comparator flips at offset_v, so an input x within its code converts as x - offset_v would ideally.
    parameters = model.ideal_parameters()
    parameters["offset_v"] = offset_lsb * LSB
    centres = [300, 512, 700]
    inputs = [(code - 512 + fraction) * LSB for code in centres for fraction in (0.25, 0.75)]
    expected = [code + shift for code in centres for shift in shifts]
    assert model.convert(parameters, inputs, 1, tmp_path) == expected


# NOISE

def test_noise_repeats_with_its_seed(tmp_path):
    parameters = model.ideal_parameters()
    parameters["noise_v_rms"] = LSB
    inputs = lsb([0.5 + step for step in range(-40, 40)])
    first = model.convert(parameters, inputs, 3, tmp_path / "first")
    again = model.convert(parameters, inputs, 3, tmp_path / "again")
    other = model.convert(parameters, inputs, 4, tmp_path / "other")
    assert first == again
    assert first != other
    assert first != [ideal_code(volts) for volts in inputs]


def test_noise_rms_and_zero_mean(tmp_path):
    # A quarter LSB from the 511/512 transition with 0.25 LSB rms: the top bit is right with probability
    # Phi(1) = 0.841 on both sides. Half or twice the noise gives 0.977 or 0.69.
    parameters = model.ideal_parameters()
    parameters["noise_v_rms"] = 0.25 * LSB
    count = 1500
    codes = model.convert(parameters, lsb([0.25] * count + [-0.25] * count), 11, tmp_path)
    above = sum(code >= 512 for code in codes[:count]) / count
    below = sum(code <= 511 for code in codes[count:]) / count
    assert above == pytest.approx(0.841, abs=0.035)
    assert below == pytest.approx(0.841, abs=0.035)


# WAKE DELAY

def test_late_bias_corrupts_the_first_code_only(tmp_path):
    # Continuous mode wakes once, at the first frame, whose first decision (f6) comes 3.25 us after awake rises.
    inputs = lsb([128.5, 128.5, -300.5])
    parameters = model.ideal_parameters()
    parameters["bias_ready_us"] = 3.2
    for seed in range(1, 4):
        assert model.convert(parameters, inputs, seed, tmp_path / f"ready{seed}") == [640, 640, 211]
    parameters["bias_ready_us"] = 3.3
    first_codes = set()
    for seed in range(1, 9):
        codes = model.convert(parameters, inputs, seed, tmp_path / f"late{seed}")
        assert codes[1:] == [640, 211]
        first_codes.add(codes[0])
    # Only the top bit is a coin toss; a wrong 0 leaves every later decision at 1.
    assert first_codes == {640, 511}


def test_event_to_code_from_sleep(tmp_path):
    # The step comes 1 ns after a falling edge: 499 ns to the detector's next edge, 250 ns to the wake, 16 cycles.
    parameters = model.ideal_parameters()
    result = model.wake(parameters, (768 - 512 + 0.5) * LSB, 0.02, tmp_path / "high", waveform=tmp_path / "wave.csv")
    assert result == {"event_to_code_us": pytest.approx(8.749, abs=1e-4), "code": 768, "evt_hi": 1, "evt_lo": 0}
    low = model.wake(parameters, (255 - 512 + 0.5) * LSB, 0.02, tmp_path / "low")
    assert (low["code"], low["evt_hi"], low["evt_lo"]) == (255, 0, 1)
    assert model.event_to_code_us(parameters, 0.3, 0.02, tmp_path / "again") == pytest.approx(8.749, abs=1e-4)

    columns = model.read_waveform(tmp_path / "wave.csv")
    awake = [time for time, level in zip(columns["time_ns"], columns["awake"]) if level]
    assert awake[0] == pytest.approx(20752.0)
    assert max(columns["differential"]) == pytest.approx(256.5 * LSB)


def test_step_inside_the_band_never_wakes(tmp_path):
    with pytest.raises(model.ModelError):
        model.wake(model.ideal_parameters(), 0.015, 0.02, tmp_path)


# BAD INPUT

def test_missing_key_raises():
    parameters = model.ideal_parameters()
    del parameters["noise_v_rms"]
    with pytest.raises(ValueError, match="noise_v_rms"):
        model.validate(parameters)
    parameters = model.ideal_parameters()
    del parameters["cdac"]["n"]["parasitic_f"]
    with pytest.raises(ValueError, match="parasitic_f"):
        model.validate(parameters)


@pytest.mark.parametrize("side, key, value", [
    ("p", "dn_f", [UNIT] * 8),
    ("n", "up_f", [UNIT] * 9),
    ("p", "dn_f", [UNIT] * 8 + [float("nan")]),
    ("n", "up_f", [UNIT] * 7 + [-UNIT]),
    ("p", "termination_f", float("inf")),
    ("n", "parasitic_f", -1e-15),
    ("p", "termination_f", "0.2e-15"),
])
def test_bad_capacitances_raise(side, key, value):
    parameters = model.ideal_parameters()
    parameters["cdac"][side][key] = value
    with pytest.raises(ValueError):
        model.validate(parameters)


def test_unknown_key_and_bad_scalars_raise():
    for key, value in (("extra", 1.0), ("offset_v", float("nan")), ("bias_ready_us", -1.0), ("vref_v", True)):
        parameters = model.ideal_parameters()
        parameters[key] = value
        with pytest.raises(ValueError):
            model.validate(parameters)


def test_no_inputs_or_bad_inputs_raise(tmp_path):
    with pytest.raises(ValueError):
        model.convert(model.ideal_parameters(), [], 1, tmp_path)
    with pytest.raises(ValueError):
        model.convert(model.ideal_parameters(), [0.1, float("nan")], 1, tmp_path)


def test_unknown_bits_and_short_codes_raise():
    assert model.parse_code("1000000001") == 513
    for text in ("10000000x1", "100000001", "10000000011", "", "1000z00001"):
        with pytest.raises(model.ModelError):
            model.parse_code(text)


def test_compile_failure_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", [tmp_path / "missing.sv"])
    with pytest.raises(model.ModelError):
        model.convert(model.ideal_parameters(), [0.1], 1, tmp_path)


def test_garbled_waveform_raises(tmp_path):
    path = tmp_path / "wave.csv"
    path.write_text("time_ns,awake\n0,1\n500\n")
    with pytest.raises(model.ModelError):
        model.read_waveform(path)
    path.write_text("time_ns,awake\n")
    with pytest.raises(model.ModelError):
        model.read_waveform(path)


# SAMPLER

PLATE_F = 512 * UNIT          # array, termination and Cp of an ideal side
SOURCE_OHMS = 1000.0
TRACK_NS = 3000.0             # r0 to r6
FRAME_S = model.FRAME_NS * 1e-9


def ohms_for(tau_ns):
    return tau_ns * 1e-9 / PLATE_F - SOURCE_OHMS


def with_sampler(volts, p_ohms, n_ohms, source=SOURCE_OHMS):
    parameters = model.ideal_parameters()
    parameters["sampler"] = {"volts": list(volts), "p_ohms": list(p_ohms), "n_ohms": list(n_ohms)}
    parameters["source_ohms"] = source
    return parameters


def flat_sampler(tau_ns):
    ohms = ohms_for(tau_ns)
    return with_sampler([0.0, 1.2], [ohms, ohms], [ohms, ohms])


# The slow table puts 750 ns on a pin above 0.7 V and 100 ns below 0.5 V; the fast one 100 ns everywhere.
SLOW_ABOVE = ([0.5, 0.7], [ohms_for(100.0), ohms_for(750.0)])
FAST = ([0.5, 0.7], [ohms_for(100.0), ohms_for(100.0)])


def held_codes(inputs, tables, scales=(1.0, 1.0)):
    """Codes the tracking should give for DC inputs, one frame each, from plates settled on the first input.

    Each frame's input reaches the pins 1 ns after the sampler closes, which then tracks for 2999 ns more.
    scales multiply the plate capacitance of p and n.
    """
    plates = {"p": 0.6 + inputs[0] / 2, "n": 0.6 - inputs[0] / 2}
    codes = []
    for previous, volts in zip(inputs, inputs[1:]):
        for side, sign, scale in (("p", 1, scales[0]), ("n", -1, scales[1])):
            table_volts, ohms = tables[side]

            def tau_ns(pin):
                return (SOURCE_OHMS + np.interp(pin, table_volts, ohms)) * PLATE_F * scale * 1e9

            old, new = 0.6 + sign * previous / 2, 0.6 + sign * volts / 2
            plate = old + (plates[side] - old) * math.exp(-1.0 / tau_ns(old))
            plates[side] = new + (plate - new) * math.exp(-(TRACK_NS - 1.0) / tau_ns(new))
        residue = (plates["p"] - plates["n"]) / LSB
        assert abs(residue - round(residue)) > 0.1, f"{residue} LSB sits on a transition"
        codes.append(ideal_code(plates["p"] - plates["n"]))
    return codes


@pytest.mark.parametrize("slow_side", ["p", "n"])
def test_tracking_uses_each_side_own_table(tmp_path, slow_side):
    # A full-scale step up leaves 1 V e^-4 = 18.3 mV (7.8 LSB) on the p plate when p's table is slow above 0.7 V,
    # and a step down leaves it on n when n's is. A step to +0.1 V puts p at 0.65 V, three quarters of the way to
    # the slow end, where tau is 587.5 ns. Three frames settle the plates from their start.
    inputs = [-1.0, -1.0, -1.0, 1.0, -1.0, 0.1, -1.0, 1.0]
    tables = {"p": FAST, "n": FAST}
    tables[slow_side] = SLOW_ABOVE
    expected = held_codes(inputs[2:], tables)
    swapped = held_codes(inputs[2:], {"p": tables["n"], "n": tables["p"]})
    assert expected != swapped
    parameters = with_sampler(SLOW_ABOVE[0], tables["p"][1], tables["n"][1])
    assert model.convert(parameters, inputs, 1, tmp_path)[3:] == expected


def test_tracking_residue_against_a_doubled_tau(tmp_path):
    # p steps 0.5 V to 1.1 V, where tau is 750 ns: 9.2 mV (3.9 LSB) is left after 2999 ns, and 1.5 us would
    # leave 68 mV.
    inputs = [0.0, 0.0, 0.0, 1.0]
    parameters = with_sampler(*SLOW_ABOVE, FAST[1])
    codes = model.convert(parameters, inputs, 1, tmp_path)
    assert codes[3] == ideal_code(1.0 - 0.5 * math.exp(-2999 / 750)) == 934
    assert ideal_code(1.0 - 0.5 * math.exp(-2999 / 1500)) == 909


@pytest.mark.parametrize("heavy_side", ["p", "n"])
def test_tracking_uses_each_side_own_capacitance(tmp_path, heavy_side):
    # Every capacitance of one side doubled keeps its DAC steps and doubles its tau. A step up then leaves
    # 1 V e^-2 = 135 mV on p when p is the heavy side and 18.3 mV when n is, and a step down the reverse. The
    # plate starts each frame from what it held, so a repeated input still carries 135 mV e^-2 = 18.3 mV.
    inputs = [-1.0, -1.0, -1.0, 1.0, 1.0, -1.0, -1.0, 1.0]
    scales = (2.0, 1.0) if heavy_side == "p" else (1.0, 2.0)
    tables = {"p": SLOW_ABOVE, "n": SLOW_ABOVE}
    expected = held_codes(inputs[2:], tables, scales)
    assert expected != held_codes(inputs[2:], tables, scales[::-1])
    parameters = with_sampler(SLOW_ABOVE[0], SLOW_ABOVE[1], SLOW_ABOVE[1])
    side = parameters["cdac"][heavy_side]
    side["dn_f"] = [2 * value for value in side["dn_f"]]
    side["up_f"] = [2 * value for value in side["up_f"]]
    side["termination_f"] *= 2
    side["parasitic_f"] *= 2
    assert model.convert(parameters, inputs, 1, tmp_path)[3:] == expected


def coherent_sine(parameters, tmp_path, tau_ns=0.0, phase=0.1, samples=256, cycles=113):
    """Codes of a -0.5 dBFS sine near Nyquist; tau_ns moves it by a first-order RC's gain and phase.

    The pins step every 10 ns, so the staircase's ripple on a 60 ns plate moves only a few codes.
    """
    omega_tau = 2 * math.pi * cycles / (samples * FRAME_S) * tau_ns * 1e-9
    level = -0.5 - 10 * math.log10(1 + omega_tau ** 2)
    return model.convert_sine(parameters, cycles, samples, level, phase - math.atan(omega_tau), 1, tmp_path,
                              step_ns=10.0)


def sndr(codes, cycles=113):
    return linearity.sndr_db(np.asarray(codes), cycles)


@pytest.mark.parametrize("tau_ns", [60.0, 200.0])
def test_flat_table_is_a_first_order_rc(tmp_path, tau_ns):
    # A constant tau only delays and attenuates the sine, so the codes are the ideal sampler's on the sine moved
    # by the RC's response, apart from samples within the staircase's ripple of a transition. At 200 ns the
    # phase alone is 0.069 rad, 33 LSB at the sine's steepest point.
    codes = coherent_sine(flat_sampler(tau_ns), tmp_path / "flat")
    moved = coherent_sine(model.ideal_parameters(), tmp_path / "moved", tau_ns)
    doubled = coherent_sine(model.ideal_parameters(), tmp_path / "doubled", 2 * tau_ns)
    assert sum(code != other for code, other in zip(codes, moved)) <= 8
    assert sum(code != other for code, other in zip(codes, doubled)) > 100
    assert sndr(codes) == pytest.approx(sndr(moved), abs=0.1)


def test_on_resistance_bump_lowers_sndr(tmp_path):
    # The shape of the slow corner's table: 0.3 kOhm at 0 V, 3.4 kOhm at 0.8 V.
    volts = [0.0, 0.6, 0.8, 1.0, 1.2]
    ohms = [300.0, 1000.0, 3400.0, 1300.0, 500.0]
    ideal = sndr(coherent_sine(model.ideal_parameters(), tmp_path / "ideal"))
    bump = sndr(coherent_sine(with_sampler(volts, ohms, ohms), tmp_path / "bump"))
    assert ideal > 60
    assert bump < ideal - 8


def test_sine_codes_repeat_and_sample_a_frame_apart(tmp_path):
    parameters = flat_sampler(100.0)
    first = model.convert_sine(parameters, 13, 64, -0.5, 0.1, 1, tmp_path / "first")
    again = model.convert_sine(parameters, 13, 64, -0.5, 0.1, 1, tmp_path / "again")
    assert first == again and len(first) == 64
    assert max(first) - min(first) > 900
    lines = (tmp_path / "first" / "codes.txt").read_text().splitlines()
    instants = [float(line.split()[1]) for line in lines]
    assert np.diff(instants) == pytest.approx(model.FRAME_NS, abs=1e-6)


@pytest.mark.parametrize("cycles, samples, level, phase, step", [
    (32, 64, -0.5, 0.1, 10.0),
    (0, 64, -0.5, 0.1, 10.0),
    (13, 0, -0.5, 0.1, 10.0),
    (13, 64.0, -0.5, 0.1, 10.0),
    (13, 64, float("nan"), 0.1, 10.0),
    (13, 64, -0.5, None, 10.0),
    (13, 64, -0.5, 0.1, 0.0),
    (13, 64, -0.5, 0.1, 30.0),
])
def test_bad_sine_arguments_raise(tmp_path, cycles, samples, level, phase, step):
    with pytest.raises(ValueError):
        model.convert_sine(model.ideal_parameters(), cycles, samples, level, phase, 1, tmp_path, step_ns=step)


def test_parameter_file_keeps_each_sampler_table():
    parameters = with_sampler([0.0, 0.6, 1.2], [300.0, 1000.0, 500.0], [310.0, 1100.0, 520.0], 999.0)
    written = {}
    for line in model.parameter_lines(parameters)[1].splitlines():
        name, index, value = line.split()
        written[name, int(index)] = float(value)
    assert written["source_ohms", 0] == 999.0
    assert [written["sampler_v", index] for index in range(3)] == [0.0, 0.6, 1.2]
    assert [written["sampler_p", index] for index in range(3)] == [300.0, 1000.0, 500.0]
    assert [written["sampler_n", index] for index in range(3)] == [310.0, 1100.0, 520.0]
    assert ("sampler_v", 3) not in written


def test_model_rejects_a_short_table_in_its_file(tmp_path, monkeypatch):
    checked, lines = model.parameter_lines(flat_sampler(100.0))
    short = "\n".join(line for line in lines.splitlines() if line != "sampler_n 1 " + repr(ohms_for(100.0))) + "\n"
    assert short != lines
    monkeypatch.setattr(model, "parameter_lines", lambda parameters: (checked, short))
    with pytest.raises(model.ModelError):
        model.convert(flat_sampler(100.0), [0.1], 1, tmp_path)


@pytest.mark.parametrize("change", [
    lambda table: table.pop("n_ohms"),
    lambda table: table.update(extra=[1.0, 1.0]),
    lambda table: table.update(volts=[0.0, 0.6, 1.2]),
    lambda table: table.update(p_ohms=[100.0]),
    lambda table: table.update(volts=[0.6, 0.6]),
    lambda table: table.update(volts=[1.2, 0.0]),
    lambda table: table.update(volts=[0.0]),
    lambda table: table.update(n_ohms=[100.0, -1.0]),
    lambda table: table.update(p_ohms=[100.0, float("inf")]),
    lambda table: table.update(n_ohms=[float("nan"), 100.0]),
    lambda table: table.update(p_ohms=["100", 100.0]),
    lambda table: table.update(volts=(0.0, True)),
    lambda table: table.update(n_ohms=100.0),
])
def test_bad_sampler_tables_raise(change):
    parameters = with_sampler([0.0, 1.2], [100.0, 200.0], [100.0, 200.0])
    change(parameters["sampler"])
    with pytest.raises(ValueError):
        model.validate(parameters)


@pytest.mark.parametrize("key, value", [("source_ohms", -1.0), ("source_ohms", float("inf")), ("sampler", None)])
def test_bad_source_or_sampler_raise(key, value):
    parameters = model.ideal_parameters()
    parameters[key] = value
    with pytest.raises(ValueError):
        model.validate(parameters)
    del parameters[key]
    with pytest.raises(ValueError, match=key):
        model.validate(parameters)
