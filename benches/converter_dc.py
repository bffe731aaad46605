"""converter_dc: production trim search with the inputs shorted, then eight DC inputs at code centres."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import DC_FRACTIONS, Macro, code_centre, code_error, deck, signoff_environment  # noqa: E402
from session import SpiceError  # noqa: E402
import trim_search  # noqa: E402


def main():
    environment = signoff_environment()
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    vcm = float(environment["SIGNOFF_VCM"])

    # one warm-up frame, five trim frames, eight conversions
    frames = 1 + trim_search.BITS + len(DC_FRACTIONS)
    text = deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], vdd, vcm)
    macro = Macro(folder, text, vdd, stop_us=12 + 8 * frames + 2)
    try:
        macro.start()

        # TRIM SEARCH
        decisions = []

        def decide(code):
            macro.set_trim(code)
            first_decision = macro.next_frame() >> 9 & 1
            decisions.append((code, first_decision))
            return bool(first_decision)

        chosen = trim_search.search(decide)
        trim_search.record(folder, chosen, decisions)
        print(f"production trim code: {chosen} ({chosen:05b})")
        macro.set_trim(chosen)

        # DC INPUTS
        results = []
        for fraction in DC_FRACTIONS:
            volts, ideal = code_centre(fraction)
            macro.set_inputs(volts, vcm)
            code = macro.next_frame()
            results.append((code, ideal))
            print(f"input {fraction:+.2f} FS ({volts * 1e3:+9.3f} mV): code {code:4d}, ideal {ideal:4d}, error {code - ideal:+d}")
    except SpiceError as error:
        print(f"converter_dc: {error}", file=sys.stderr)
        return 1
    finally:
        macro.close()

    print(f"code_error_lsb = {code_error(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
