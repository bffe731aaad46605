import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trip  # noqa: E402
import waveforms  # noqa: E402

SUPPLY = 1.8
HIGH, LOW = 1.79, 0.01


# CASES

def test_case_inputs_sit_beyond_and_inside_each_threshold():
    setting = trip.Setting(0.300, 0.030)
    beyond = trip.Case(setting, "hi", True)
    inside = trip.Case(setting, "lo", False)
    assert beyond.difference == pytest.approx(0.310)
    assert inside.difference == pytest.approx(-0.290)
    assert beyond.expected == (True, False)
    assert trip.Case(setting, "lo", True).expected == (False, True)
    assert inside.expected == (False, False)


def test_thresholds_and_inputs_about_the_common_mode():
    high, low = trip.Setting(0.040, 0.020).thresholds(0.6)
    assert (high, low) == (pytest.approx(0.640), pytest.approx(0.600))
    positive, negative = trip.inputs(-0.050, 0.6)
    assert (positive, negative) == (pytest.approx(0.575), pytest.approx(0.625))


def test_case_list_covers_both_bands_every_mean_and_both_sides():
    cases = trip.cases()
    assert len(cases) == 28
    assert {case.setting.band for case in cases} == {0.020, 0.040, 0.300}
    assert {case.setting.mean_offset for case in cases if case.setting.band == 0.300} == {0.0, 0.030, -0.030}
    assert sum(case.beyond for case in cases) == 14


# JUDGING

def test_right_decisions_are_not_counted():
    case = trip.Case(trip.Setting(0.020, 0.0), "hi", True)
    assert trip.judge(case, [(HIGH, LOW), (HIGH, LOW)], SUPPLY) is False


def test_a_wrong_later_edge_counts():
    case = trip.Case(trip.Setting(0.020, 0.0), "hi", True)
    assert trip.judge(case, [(HIGH, LOW), (LOW, LOW)], SUPPLY) is True
    assert trip.judge(case, [(LOW, LOW), (HIGH, LOW)], SUPPLY) is True


def test_swapped_outputs_count_as_wrong():
    case = trip.Case(trip.Setting(0.300, 0.0), "lo", True)
    assert trip.judge(case, [(LOW, HIGH), (LOW, HIGH)], SUPPLY) is False
    assert trip.judge(case, [(HIGH, LOW), (HIGH, LOW)], SUPPLY) is True


def test_waking_inside_the_band_counts():
    case = trip.Case(trip.Setting(0.300, 0.0), "lo", False)
    assert trip.judge(case, [(LOW, LOW), (LOW, LOW)], SUPPLY) is False
    assert trip.judge(case, [(LOW, HIGH), (LOW, LOW)], SUPPLY) is True


def test_one_decision_is_not_enough():
    case = trip.Case(trip.Setting(0.020, 0.0), "hi", True)
    with pytest.raises(ValueError):
        trip.judge(case, [(HIGH, LOW)], SUPPLY)


@pytest.mark.parametrize("voltage", [None, float("nan"), 0.9, "1.8"])
def test_missing_or_garbled_output_raises(voltage):
    case = trip.Case(trip.Setting(0.020, 0.0), "hi", True)
    with pytest.raises(ValueError):
        trip.judge(case, [(HIGH, LOW), (voltage, LOW)], SUPPLY)


def test_level_follows_the_supply():
    assert waveforms.logic_level(1.5, 1.62) is True
    assert waveforms.logic_level(0.3, 1.98) is False
    with pytest.raises(ValueError):
        waveforms.logic_level(1.5, 1.98)


# WORST PICK

def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert trip.worst([0.0002, -0.0011, 0.0007]) == -0.0011
    assert trip.worst([-0.0011, 0.0002, 0.0013]) == 0.0013
    assert trip.worst([0.0013, -0.0011]) == 0.0013


def test_worst_without_errors_raises():
    with pytest.raises(ValueError):
        trip.worst([])
    with pytest.raises(ValueError):
        trip.worst([0.001, float("nan")])


# TRIP ERROR AND BISECTION

def test_trip_error_sign_on_both_sides():
    assert trip.trip_error("hi", 0.3021, 0.300) == pytest.approx(0.0021)
    assert trip.trip_error("lo", -0.3021, 0.300) == pytest.approx(0.0021)
    assert trip.trip_error("lo", -0.2980, 0.300) == pytest.approx(-0.0020)
    with pytest.raises(ValueError):
        trip.trip_error("middle", 0.3, 0.3)


def synthetic_detector(trip_point, side):
    calls = []

    def fires(difference):
        calls.append(difference)
        return difference > trip_point if side == "hi" else difference < trip_point

    return fires, calls


def test_bisection_finds_a_known_trip_within_the_resolution():
    fires, calls = synthetic_detector(0.30237, "hi")
    found = trip.bisect(fires, 0.290, 0.310)
    assert abs(found - 0.30237) <= trip.RESOLUTION
    assert len(calls) == math.ceil(math.log2(0.020 / trip.RESOLUTION))


def test_bisection_on_the_low_side_runs_downwards():
    fires, _ = synthetic_detector(-0.01862, "lo")
    found = trip.bisect(fires, -0.010, -0.030)
    assert abs(found - -0.01862) <= trip.RESOLUTION
    assert trip.trip_error("lo", found, 0.020) == pytest.approx(-0.00138, abs=trip.RESOLUTION)


def test_bisection_rejects_a_zero_resolution():
    fires, _ = synthetic_detector(0.3, "hi")
    with pytest.raises(ValueError):
        trip.bisect(fires, 0.29, 0.31, resolution=0)
