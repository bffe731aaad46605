import importlib.util
import math
import re
from pathlib import Path

import pytest

from session import SpiceError

# sizing/ holds a detector.py of its own, which comes first on the path.
BENCH = Path(__file__).resolve().parent.parent / "benches" / "detector.py"
SPEC = importlib.util.spec_from_file_location("detector_bench", BENCH)
detector = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(detector)

SUPPLY = 1.8
COMMON_MODE = 0.6


class DetectorSession:
    """The detector deck as an ideal window whose trip points sit off the band by a chosen error.

    errors maps (band in mV, mean offset in mV, side) to the trip error in volts, positive when the detector
    needs more than the band. reading, if given, replaces the answer to one measure by its count.
    """

    def __init__(self, errors, reading=None):
        self.errors = errors
        self.reading = reading
        self.levels = {}
        self.measures = 0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def command(self, text, check=True):
        words = text.split()
        if words[0] == "alter":
            self.levels[words[1]] = float(words[-1])

    def measure(self, text):
        found = re.fullmatch(r"tran (high|low)\d+ find v\((evt_hi|evt_lo)\) at=\S+", text)
        assert found and found.group(1) == {"evt_hi": "high", "evt_lo": "low"}[found.group(2)]
        self.measures += 1
        if self.reading is not None and self.measures == self.reading[0]:
            return self.reading[1]

        high, low = self.levels["vhigh"], self.levels["vlow"]
        band = high - low
        key = (round(band * 1e3), round(((high + low) / 2 - COMMON_MODE) * 1e3))
        difference = self.levels["vinp"] - self.levels["vinn"]
        if found.group(2) == "evt_hi":
            fired = difference > band + self.errors.get(key + ("hi",), 0.0)
        else:
            fired = difference < -band - self.errors.get(key + ("lo",), 0.0)
        return SUPPLY if fired else 0.0


def run(monkeypatch, tmp_path, session, seed="3", wakes=1):
    monkeypatch.setattr(detector, "Session", lambda deck, folder: session)
    monkeypatch.setattr(detector.converter, "wakes_after_return", lambda *arguments: wakes)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "corner.spice"),
                        ("SIGNOFF_NETLIST", "netlist.spice"), ("SIGNOFF_VDD", str(SUPPLY))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    detector.main()


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        assert name not in found
        found[name] = float(value)
    return found


# SIGNED WORST TRIP ERROR

@pytest.mark.parametrize("errors, worst_mv", [
    ({(300, 30, "lo"): -0.0015, (20, 0, "hi"): 0.0012, (40, 20, "hi"): 0.0008}, -1.5),
    ({(300, 30, "lo"): 0.0015, (20, 0, "hi"): -0.0012, (40, 20, "lo"): -0.0008}, 1.5),
    ({(20, 0, "hi"): 0.0012, (300, -30, "hi"): -0.0007}, 1.2),
    ({(20, 0, "lo"): 0.0007, (300, -30, "hi"): -0.0012}, -1.2),
])
def test_trip_error_is_the_signed_worst(monkeypatch, tmp_path, capsys, errors, worst_mv):
    run(monkeypatch, tmp_path, DetectorSession(errors))
    assert figures(capsys.readouterr().out) == {"trip_error_mv": pytest.approx(worst_mv, abs=0.1)}


def test_trip_points_beyond_the_window_cases(monkeypatch, tmp_path, capsys):
    # Both errors pass the 10 mV margin, so one inside case wakes and one beyond case stays quiet, and each
    # bracket has to widen before the bisection.
    session = DetectorSession({(20, -30, "lo"): -0.014, (300, 0, "hi"): 0.0125})
    run(monkeypatch, tmp_path, session, seed=None, wakes=1)
    assert figures(capsys.readouterr().out) == {"trip_error_mv": pytest.approx(-14.0, abs=0.1),
                                                "wrong_decisions": 2}


def test_second_wake_counts_as_wrong(monkeypatch, tmp_path, capsys):
    run(monkeypatch, tmp_path, DetectorSession({}), seed=None, wakes=2)
    assert figures(capsys.readouterr().out) == {"trip_error_mv": pytest.approx(0.0, abs=0.1),
                                                "wrong_decisions": 1}


# BAD READINGS

@pytest.mark.parametrize("reading", [(5, 0.9), (5, math.nan), (149, 0.9), (149, None), (150, 0.9)])
def test_undecided_or_missing_reading_fails(monkeypatch, tmp_path, capsys, reading):
    # The 28 window cases take the first 112 readings. Reading 149 is evt_hi in a step of a high-side trip search,
    # which that step judges; reading 150 is the evt_lo read beside it, which must have decided too.
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, DetectorSession({(20, 0, "hi"): 0.0012}, reading), seed=None)
    assert "trip_error_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("reading", [(1, 0.9), (2, math.nan), (3, None), (5, 0.9), (6, 0.9)])
def test_undecided_reading_fails_in_a_mismatch_sample(monkeypatch, tmp_path, capsys, reading):
    # Without window cases, readings 1 to 4 are the two bracket ends of the first search and 5 and 6 its first step.
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, DetectorSession({(20, 0, "hi"): 0.0012}, reading))
    assert "trip_error_mv" not in capsys.readouterr().out


# MISMATCH SAMPLES

@pytest.mark.parametrize("errors", [
    {(20, -30, "lo"): -0.014, (300, 0, "hi"): 0.0125},
    {(20, 0, "hi"): 0.0012, (300, 30, "lo"): -0.0045},
])
def test_a_sample_skips_the_cases_and_finds_the_same_trip_error(monkeypatch, tmp_path, capsys, errors):
    nominal, sample = DetectorSession(errors), DetectorSession(errors)
    run(monkeypatch, tmp_path, nominal, seed=None)
    expected = figures(capsys.readouterr().out)["trip_error_mv"]
    run(monkeypatch, tmp_path, sample, seed="3", wakes=2)
    assert figures(capsys.readouterr().out) == {"trip_error_mv": expected}
    assert sample.measures < nominal.measures - 40  # 112 case readings gone, at most 56 bracket readings added


def test_failed_measure_fails(monkeypatch, tmp_path, capsys):
    class Failing(DetectorSession):
        def measure(self, text):
            if self.measures > 120:
                raise SpiceError("measure high0 failed")
            return super().measure(text)

    with pytest.raises(SpiceError):
        run(monkeypatch, tmp_path, Failing({}))
    assert "trip_error_mv" not in capsys.readouterr().out
