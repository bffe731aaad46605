"""Waveform files written by ngspice's wrdata (wr_singlescale, wr_vecnames) and the measures taken on them."""

from pathlib import Path

import numpy as np


def load(path, names):
    """Columns of a wrdata file by vector name; a missing file, column or number raises."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform in it")
    header = lines[0].split()
    columns = {}
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the {len(header)} names of its header")
    for name in ["time"] + list(names):
        if name not in header:
            raise ValueError(f"{path}: no column {name!r} (has {', '.join(header)})")
        columns[name] = data[:, header.index(name)]
    return columns


def rising_crossings(time, signal, level):
    """Times at which signal rises through level, linearly interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    found = np.nonzero(below & above)[0]
    fraction = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def logic_level(volts, supply):
    """A logic output voltage as True or False. A value that is no number, lies outside the supply, or sits
    between 20% and 80% of it (a latch that has not decided) raises."""
    if isinstance(volts, bool) or not isinstance(volts, (int, float)) or volts != volts:
        raise ValueError(f"{volts!r} is no voltage")
    if supply <= 0:
        raise ValueError(f"supply of {supply} V")
    if volts > 1.05 * supply or volts < -0.05 * supply:
        raise ValueError(f"{volts} V lies outside a {supply} V supply")
    if volts > 0.8 * supply:
        return True
    if volts < 0.2 * supply:
        return False
    raise ValueError(f"{volts:.3f} V is no logic level at a {supply} V supply")


def code_at(time, bits, when, vdd):
    """Code on bits (most significant first) at time when; a bit between the rails raises."""
    code = 0
    for bit in bits:
        code = code << 1 | logic_level(float(np.interp(when, time, bit)), vdd)
    return code


def event_to_code(time, differential, valid, bits, vdd, step_level, target, tolerance):
    """Delay from each rising step of the differential input through step_level to the first valid code
    within tolerance of target. A step that never gives such a code raises."""
    steps = rising_crossings(time, differential, step_level)
    if len(steps) == 0:
        raise ValueError("no input step found")
    edges = rising_crossings(time, valid, vdd / 2)
    delays = []
    for step in steps:
        for edge in edges[edges > step]:
            # dout is read 100 ns into the valid cycle, well inside its 500 ns
            if abs(code_at(time, bits, edge + 100e-9, vdd) - target) <= tolerance:
                delays.append(edge - step)
                break
        else:
            raise ValueError(f"no code within {tolerance} LSB of {target} after the step at {step * 1e6:.3f} us")
    return delays


def mean_over_last_periods(time, signal, clock, level, periods):
    """Mean of signal over the last whole periods of clock (between its rising edges through level)."""
    edges = rising_crossings(time, clock, level)
    if len(edges) < periods + 1:
        raise ValueError(f"{len(edges)} rising edges, need {periods + 1} for {periods} periods")
    start, stop = edges[-periods - 1], edges[-1]
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))
