"""wake: event to first code from sleep, at the production trim code, for the worst stimulus phases."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim_search  # noqa: E402
import waveforms  # noqa: E402
from converter import BITS, Macro, code_centre, deck, signoff_environment  # noqa: E402
from session import Session, SpiceError  # noqa: E402

PERIOD_US = 0.5
FIRST_FALLING_US = 0.5      # the fixture's clock falls at every multiple of 0.5 us
BAND_V = 0.02
TARGET_FRACTIONS = {1: 0.5, -1: -0.5}   # the centres of codes 768 (+601.2 mV) and 256 (-599.4 mV)
TOLERANCE_LSB = 1.5         # the code-error row
STEP_LEVEL_V = 0.3
EDGE_US = 0.001

# The transistor detector follows its input until its latches decide, the high side's and then the low side's,
# some 20 to 40 ns after the falling edge depending on the corner. The bench finds both instants on the macro's
# own waveform at its corner and steps each side a few ns after its latch has decided, so the step misses that
# decision and waits a whole period for the next one: the longest wait an event can see.
LATCHES = {1: ("hop", "hon"), -1: ("lop", "lon")}   # the high side catches a step up, the low side a step down
AFTER_DECISION_US = 0.005   # a few ns, more than the step's own 1 ns edge
PLACEMENT_SLACK_US = 0.010  # in the wake run a step must come after its side's decision, and no later than this
FINDING_FALLING_US = 3.0    # falling edge at which the short run finds the decisions, after the enable at 2.25 us
FIRST_STEP_US = 10.0        # falling edge before the first step, long after reset has released
SLEEP_GAP_US = 2.75         # asleep between the end of the second step's frame and the falling edge before it
RETURN_AFTER_WAKE_US = 5.0  # after the sampler opens at r6 and before f15, so the frame's code is the step's
FRAME_US = 8.0
TRIM_FRAMES = 1 + trim_search.BITS
SAMPLE_TO_VALID_US = 5.0    # r6 to r16: a code that comes sooner after a step was sampled before it


def latch_names(side):
    return [f"v(xmacro.xdetector.{node})" for node in LATCHES[side]]


LATCH_NODES = tuple(latch_names(1) + latch_names(-1))   # saved in both runs


def decided(columns, side, vdd):
    """Times at which the side's detector latch decides: its outputs part by half the supply."""
    plus, minus = (columns[name] for name in latch_names(side))
    return waveforms.rising_crossings(columns["time"], np.abs(plus - minus), vdd / 2)


def decision_delays(columns, falling_us, vdd):
    """Each side's latch decision after the falling edge at falling_us, in us; a side that does not decide within
    half a period raises."""
    delays = {}
    for side in LATCHES:
        times = decided(columns, side, vdd) * 1e6 - falling_us
        inside = times[(times > 0) & (times < PERIOD_US / 2)]
        if len(inside) != 1:
            raise ValueError(f"side {side:+d}: {len(inside)} decisions in the half period after {falling_us} us")
        delays[side] = float(inside[0])
    return delays


def step_lags(columns, steps, vdd):
    """Time from each step back to the latest decision of its side's latch, in us. A step that comes before its
    side has decided in that cycle, or later than the slack after it, is not at the worst phase and raises."""
    lags = []
    for start, _, side in steps:
        times = decided(columns, side, vdd) * 1e6
        before = times[times < start]
        lag = start - before[-1] if len(before) else math.inf
        if not 0 < lag <= PLACEMENT_SLACK_US:
            raise ValueError(f"the step at {start:.4f} us comes {lag * 1e3:.1f} ns after the {side:+d} side's "
                             f"decision, outside 0 to {PLACEMENT_SLACK_US * 1e3:.0f} ns")
        lags.append(lag)
    return lags


def step_times(after):
    """The three steps and the end of the record, from the clock and the detector's decision delays.

    after maps a side to the time from a falling clock edge to that side's latch decision, in us. One step just
    after the detector has sampled, from the sleep after reset. One the same way after the macro has slept again,
    to the other side, so that its code differs from the third step's. One just after the detector's f15
    decision in the last awake cycle, so that the macro sleeps, ignores its first decision after the sampler
    closes, and wakes on the next one. Returns a list of (step, return into the band or None, side) and the stop
    time, all in us.
    """
    steps = []
    falling = FIRST_STEP_US
    for side in (1, -1):
        wake = falling + PERIOD_US + PERIOD_US / 2     # caught at the next falling edge, registered at the rising one
        steps.append((falling + after[side] + AFTER_DECISION_US, wake + RETURN_AFTER_WAKE_US, side))
        frame_end = wake + FRAME_US
        falling = frame_end + SLEEP_GAP_US
    last_f15 = frame_end - PERIOD_US / 2
    steps.append((last_f15 + after[1] + AFTER_DECISION_US, None, 1))
    wake = frame_end + 2 * PERIOD_US                   # f0 is ignored, f1 is caught, registered at r2
    return steps, wake + FRAME_US + PERIOD_US


def stimulus(steps, vcm, levels):
    """PWL sources for inp and inn with 1 ns edges; levels maps a step's side to its differential input."""
    points = {"p": [(0.0, vcm)], "n": [(0.0, vcm)]}
    for start, back, polarity in steps:
        half = levels[polarity] / 2
        for side, sign in (("p", 1), ("n", -1)):
            points[side] += [(start, vcm), (start + EDGE_US, vcm + sign * half)]
            if back is not None:
                points[side] += [(back, vcm + sign * half), (back + EDGE_US, vcm)]
    lines = []
    for side in "pn":
        pairs = " ".join(f"{time:.4f}u {level:.6f}" for time, level in points[side])
        lines.append(f"vin{side} in{side}_source 0 pwl({pairs})")
    return "\n".join(lines)


def step_delays(columns, steps, codes, vdd):
    """Event-to-code delay of each step, in the order of the steps: the first valid code within the code-error
    row's tolerance of its side's target code. columns holds time, differential, v(valid) and the bits."""
    bits = [columns[f"v({name})"] for name in BITS]
    delays = []
    for side in (1, -1):
        starts = [start for start, _, polarity in steps if polarity == side]
        # a step down is found as a rising step of the negated input
        found = waveforms.event_to_code(columns["time"], side * columns["differential"], columns["v(valid)"],
                                        bits, vdd, step_level=STEP_LEVEL_V, target=codes[side],
                                        tolerance=TOLERANCE_LSB)
        if len(found) != len(starts):
            raise ValueError(f"{len(found)} steps found on side {side:+d}, {len(starts)} driven")
        delays += list(zip(starts, found))
    return [delay for _, delay in sorted(delays)]


def worst_delay(delays, expected):
    """The longest event-to-code delay; another number of steps, or a code too soon to hold its step, raises."""
    if len(delays) != expected:
        raise ValueError(f"expected {expected} steps, found {len(delays)}")
    if not all(math.isfinite(delay) and delay >= SAMPLE_TO_VALID_US * 1e-6 for delay in delays):
        raise ValueError(f"delays {delays!r} include one shorter than sampling to valid")
    return max(delays)


def production_trim(environment, vdd, vcm):
    """The production search with the inputs shorted, on the macro converting every frame."""
    folder = environment["SIGNOFF_DIR"]
    text = deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], vdd, vcm,
                th_hi=vcm + BAND_V / 2, th_lo=vcm - BAND_V / 2)
    macro = Macro(folder, text, vdd, stop_us=12 + FRAME_US * TRIM_FRAMES + 2)
    try:
        macro.start()
        chosen, decisions = macro.search_trim()
    finally:
        macro.close()
    trim_search.record(folder, chosen, decisions)
    return chosen


def sampling_instants(environment, vdd, vcm, code):
    """Each side's decision delay after a falling edge, on the macro asleep with its inputs inside the band."""
    text = deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], vdd, vcm, trim_code=code,
                cont=False, th_hi=vcm + BAND_V / 2, th_lo=vcm - BAND_V / 2, saves=LATCH_NODES)
    folder = Path(environment["SIGNOFF_DIR"])
    (folder / "sampling.sp").write_text(text)
    with Session("sampling.sp", folder, "sampling.log") as session:
        session.command(f"tran 5n {FINDING_FALLING_US + PERIOD_US / 5:.4f}u")
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command(f"wrdata sampling.txt {' '.join(LATCH_NODES)}")
    return decision_delays(waveforms.load(folder / "sampling.txt", LATCH_NODES), FINDING_FALLING_US, vdd)


def main():
    environment = signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    vcm = float(environment["SIGNOFF_VCM"])
    targets = {side: code_centre(fraction) for side, fraction in TARGET_FRACTIONS.items()}

    try:
        code = production_trim(environment, vdd, vcm)
        print(f"production trim code: {code} ({code:05b})")

        after = sampling_instants(environment, vdd, vcm, code)
        print(f"detector decided {after[1] * 1e3:.2f} ns (high side) and {after[-1] * 1e3:.2f} ns (low side) after "
              f"the falling edge at {FINDING_FALLING_US} us")
        steps, stop_us = step_times(after)
        text = deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], vdd, vcm, trim_code=code,
                    cont=False, th_hi=vcm + BAND_V / 2, th_lo=vcm - BAND_V / 2,
                    inputs=stimulus(steps, vcm, {side: volts for side, (volts, _) in targets.items()}),
                    saves=("v(inp_source)", "v(inn_source)") + LATCH_NODES)
        (folder / "wake.sp").write_text(text)
        with Session("wake.sp", folder, "wake.log") as session:
            session.command(f"tran 5n {stop_us:.4f}u")
            session.command("let differential = v(inp_source) - v(inn_source)")
            session.command("set wr_singlescale")
            session.command("set wr_vecnames")
            names = " ".join(["differential", "v(valid)", "v(awake)"] + [f"v({name})" for name in BITS]
                             + list(LATCH_NODES))
            session.command(f"wrdata wake.txt {names}")
    except SpiceError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    columns = waveforms.load(folder / "wake.txt",
                             ["differential", "v(valid)"] + [f"v({name})" for name in BITS] + list(LATCH_NODES))
    lags = step_lags(columns, steps, vdd)
    delays = step_delays(columns, steps, {side: code for side, (_, code) in targets.items()}, vdd)
    labels = ["after sampling, from reset", "after sampling, after sleeping again, negative", "at the ignored edge"]
    for (start, _, _), label, lag, delay in zip(steps, labels, lags, delays):
        print(f"step at {start:.4f} us ({label}), {lag * 1e3:.2f} ns after its side's decision: "
              f"first good code after {delay * 1e6:.3f} us")
    print(f"event_to_code_us = {worst_delay(delays, len(steps)) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"wake failed: {error}", file=sys.stderr)
        sys.exit(1)
