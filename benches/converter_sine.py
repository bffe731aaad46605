"""converter_sine: production trim search with the inputs shorted, then a sine near Nyquist over 32 frames."""

import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import FRAME_US, FULL_SCALE, Macro, deck, ideal_code, signoff_environment  # noqa: E402
import linearity  # noqa: E402
from session import SpiceError  # noqa: E402
import trim_search  # noqa: E402

CYCLES = 15
FRAMES = 32
LEVEL_DBFS = -0.5
AMPLITUDE = FULL_SCALE * 10 ** (LEVEL_DBFS / 20)  # differential peak
TRACK_US = 3.0                                    # the sampler opens at r6

# The fixture's clock rises at 0.25 us and every 0.5 us after it, and rst_n is released at 1.2 us. The synchroniser,
# enable and wake edges then start the warm-up frame at 2.75 us, so its code is valid on the edge at 10.75 us.
FIRST_VALID_US = 10.75
EDGE_TOLERANCE_US = 0.1
PIN_TOLERANCE = 1e-5


def frequency_hz():
    return CYCLES / (FRAMES * FRAME_US * 1e-6)


def start_us(first_valid_us=FIRST_VALID_US):
    """The boundary that ends the last trim frame, where the first recorded frame starts to track."""
    return first_valid_us + FRAME_US * trim_search.BITS


def differential(time_us, start):
    if time_us <= start:
        return 0.0
    return AMPLITUDE * math.sin(2 * math.pi * frequency_hz() * (time_us - start) * 1e-6)


def pins(time_us, start, vcm):
    volts = differential(time_us, start)
    return vcm + volts / 2, vcm - volts / 2


def sources(start, vcm):
    """Both pins rest at vcm until start, then swing in antiphase from zero phase, so the start has no step."""
    half = AMPLITUDE / 2
    frequency = frequency_hz()
    return (f"vinp inp_source 0 dc {vcm} sin({vcm} {half:.9g} {frequency:.9g} {start:.9g}u 0 0)\n"
            f"vinn inn_source 0 dc {vcm} sin({vcm} {-half:.9g} {frequency:.9g} {start:.9g}u 0 0)")


def sample_times(start, frames=FRAMES):
    return [start + TRACK_US + FRAME_US * frame for frame in range(frames)]


def sndr(codes):
    if len(codes) != FRAMES or any(code is None for code in codes):
        raise ValueError(f"{len(codes)} codes, expected {FRAMES} with none missing")
    return linearity.sndr_db(np.asarray(codes), CYCLES)


def check_pins(macro, start, vcm):
    """The sources' values now against the sine the record is judged on."""
    now = macro.session.value("time[length(time)-1]") * 1e6
    expected = pins(now, start, vcm)
    found = (macro.level("inp_source"), macro.level("inn_source"))
    if max(abs(a - b) for a, b in zip(found, expected)) > PIN_TOLERANCE:
        raise SpiceError(f"at {now:.4f} us the pins are {found[0]:.6f} V and {found[1]:.6f} V, "
                         f"expected {expected[0]:.6f} V and {expected[1]:.6f} V")


def convert(environment, frames=FRAMES):
    """Trim search, then frames codes of the sine; returns the trim code and the codes."""
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    vcm = float(environment["SIGNOFF_VCM"])
    start = start_us()

    text = deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], vdd, vcm,
                saves=("v(inp_source)", "v(inn_source)"), inputs=sources(start, vcm))
    macro = Macro(folder, text, vdd, stop_us=start + FRAME_US * (frames + 1))
    try:
        # FRAME TIMING
        # The sine's start is fixed in the deck, so the frames must fall where it was timed.
        macro.start()
        if not 0 <= macro.first_valid_us - FIRST_VALID_US < EDGE_TOLERANCE_US:
            raise SpiceError(f"first valid at {macro.first_valid_us:.4f} us, the sine was timed for "
                             f"{FIRST_VALID_US} us")
        check_pins(macro, start, vcm)
        print(f"first valid at {macro.first_valid_us:.4f} us, sine from {start:.2f} us at {frequency_hz():.3f} Hz")

        # TRIM SEARCH
        chosen, decisions = macro.search_trim()
        trim_search.record(folder, chosen, decisions)
        print(f"production trim code: {chosen} ({chosen:05b})")
        macro.set_trim(chosen)
        for name in ("inp_source", "inn_source"):
            swing = macro.session.measure(f"tran shorted_{name} pp v({name}) from=0 to={start:.9g}u")
            if swing > PIN_TOLERANCE:
                raise SpiceError(f"{name} moved by {swing:.3g} V during the trim search")

        # SINE
        codes = []
        for frame, sample in enumerate(sample_times(start, frames)):
            code = macro.next_frame()
            check_pins(macro, start, vcm)
            codes.append(code)
            print(f"frame {frame:2d}: code {code:4d}, ideal {ideal_code(differential(sample, start)):4d}")
    finally:
        macro.close()
    return chosen, codes


def main():
    environment = signoff_environment()
    try:
        chosen, codes = convert(environment)
        result = sndr(codes)
    except (SpiceError, ValueError) as error:
        print(f"converter_sine: {error}", file=sys.stderr)
        return 1

    (Path(environment["SIGNOFF_DIR"]) / "converter_sine.json").write_text(json.dumps({
        "corner": environment["SIGNOFF_CORNER"], "trim_code": chosen, "cycles": CYCLES, "frames": FRAMES,
        "level_dbfs": LEVEL_DBFS, "frequency_hz": frequency_hz(), "codes": codes}) + "\n")
    print(f"sndr_db = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
