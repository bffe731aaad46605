"""Cases, judging and trip-point search for the detector bench."""

import math
from dataclasses import dataclass

import waveforms

MARGIN = 0.010  # beyond and inside each threshold
BANDS = (0.020, 0.300)
MEAN_OFFSETS = (0.0, 0.030, -0.030)  # thresholds' mean against the input common mode
EXTRA_SETTINGS = ((0.040, 0.020),)  # th_lo 0.60 V with th_hi 0.64 V at vcm = 0.6 V
RESOLUTION = 0.0001


@dataclass(frozen=True)
class Setting:
    band: float
    mean_offset: float

    def thresholds(self, common_mode):
        mean = common_mode + self.mean_offset
        return mean + self.band / 2, mean - self.band / 2


@dataclass(frozen=True)
class Case:
    setting: Setting
    side: str  # "hi" or "lo"
    beyond: bool

    @property
    def difference(self):
        """V(inp) - V(inn) of the case."""
        magnitude = self.setting.band + (MARGIN if self.beyond else -MARGIN)
        return magnitude if self.side == "hi" else -magnitude

    @property
    def expected(self):
        """(evt_hi, evt_lo) that a right decision gives."""
        return (self.beyond and self.side == "hi", self.beyond and self.side == "lo")


def settings():
    found = [Setting(band, offset) for band in BANDS for offset in MEAN_OFFSETS]
    return found + [Setting(band, offset) for band, offset in EXTRA_SETTINGS]


def cases():
    return [Case(setting, side, beyond) for setting in settings() for side in ("hi", "lo") for beyond in (True, False)]


def inputs(difference, common_mode):
    """V(inp) and V(inn) for a differential input about the common mode."""
    return common_mode + difference / 2, common_mode - difference / 2


def judge(case, readings, supply):
    """True when any decision of a case is wrong. readings holds (V(evt_hi), V(evt_lo)) after each falling edge."""
    if len(readings) < 2:
        raise ValueError(f"a case needs two or more decisions, got {len(readings)}")
    for high, low in readings:
        if (waveforms.logic_level(high, supply), waveforms.logic_level(low, supply)) != case.expected:
            return True
    return False


def bisect(fires, quiet, firing, resolution=RESOLUTION):
    """The input at which fires() changes, between a quiet and a firing input, to within the resolution.

    The number of steps follows from the bracket and the resolution, not from a tolerance on the answer.
    """
    if resolution <= 0:
        raise ValueError("resolution must be positive")
    steps = max(0, math.ceil(math.log2(abs(firing - quiet) / resolution)))
    for _ in range(steps):
        middle = 0.5 * (quiet + firing)
        if fires(middle):
            firing = middle
        else:
            quiet = middle
    return 0.5 * (quiet + firing)


def trip_error(side, trip, band):
    """Trip point minus threshold in volts, positive when the detector needs more than the band."""
    if side == "hi":
        return trip - band
    if side == "lo":
        return -trip - band
    raise ValueError(f"side {side!r}")


def worst(errors):
    """The signed error of largest magnitude."""
    errors = list(errors)
    if not errors:
        raise ValueError("no trip errors")
    if any(error is None or math.isnan(error) for error in errors):
        raise ValueError(f"a trip error is missing: {errors}")
    return max(errors, key=abs)
