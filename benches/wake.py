"""wake: event to first code from sleep, at the production trim code, for the worst stimulus phases."""

import math
import sys
from pathlib import Path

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

# The transistor detector follows its input until its tails fire, 10 to 17 ns after the falling edge. A step
# 40 ns after the edge has missed that decision at every corner and waits for the next one.
AFTER_SAMPLING_US = 0.040
FIRST_STEP_US = 10.0        # falling edge before the first step, long after reset has released
SLEEP_GAP_US = 2.75         # asleep between the end of the second step's frame and the falling edge before it
RETURN_AFTER_WAKE_US = 5.0  # after the sampler opens at r6 and before f15, so the frame's code is the step's
FRAME_US = 8.0
TRIM_FRAMES = 1 + trim_search.BITS
SAMPLE_TO_VALID_US = 5.0    # r6 to r16: a code that comes sooner after a step was sampled before it


def step_times():
    """The three steps and the end of the record, from the clock alone.

    One step just after the detector has sampled, from the sleep after reset. One the same way after the macro
    has slept again, to the other side, so that its code differs from the third step's. One just after the
    detector's f15 decision in the last awake cycle, so that the macro sleeps, ignores its first decision after the
    sampler closes, and wakes on the next one. Returns a list of (step, return into the band or None, side) and
    the stop time, all in us.
    """
    steps = []
    falling = FIRST_STEP_US
    for side in (1, -1):
        wake = falling + PERIOD_US + PERIOD_US / 2     # caught at the next falling edge, registered at the rising one
        steps.append((falling + AFTER_SAMPLING_US, wake + RETURN_AFTER_WAKE_US, side))
        frame_end = wake + FRAME_US
        falling = frame_end + SLEEP_GAP_US
    last_f15 = frame_end - PERIOD_US / 2
    steps.append((last_f15 + AFTER_SAMPLING_US, None, 1))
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


def main():
    environment = signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    vcm = float(environment["SIGNOFF_VCM"])
    targets = {side: code_centre(fraction) for side, fraction in TARGET_FRACTIONS.items()}

    try:
        code = production_trim(environment, vdd, vcm)
        print(f"production trim code: {code} ({code:05b})")

        steps, stop_us = step_times()
        text = deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], vdd, vcm, trim_code=code,
                    cont=False, th_hi=vcm + BAND_V / 2, th_lo=vcm - BAND_V / 2,
                    inputs=stimulus(steps, vcm, {side: volts for side, (volts, _) in targets.items()}), saves=("v(inp_source)", "v(inn_source)"))
        (folder / "wake.sp").write_text(text)
        with Session("wake.sp", folder, "wake.log") as session:
            session.command(f"tran 5n {stop_us:.4f}u")
            session.command("let differential = v(inp_source) - v(inn_source)")
            session.command("set wr_singlescale")
            session.command("set wr_vecnames")
            names = " ".join(["differential", "v(valid)", "v(awake)"] + [f"v({name})" for name in BITS])
            session.command(f"wrdata wake.txt {names}")
    except SpiceError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    columns = waveforms.load(folder / "wake.txt", ["differential", "v(valid)"] + [f"v({name})" for name in BITS])
    delays = step_delays(columns, steps, {side: code for side, (_, code) in targets.items()}, vdd)
    labels = ["after sampling, from reset", "after sampling, after sleeping again, negative", "at the ignored edge"]
    for (start, _, _), label, delay in zip(steps, labels, delays):
        print(f"step at {start:.3f} us ({label}): first good code after {delay * 1e6:.3f} us")
    print(f"event_to_code_us = {worst_delay(delays, len(steps)) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"wake failed: {error}", file=sys.stderr)
        sys.exit(1)
