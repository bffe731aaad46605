import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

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
