"""converter_dc: production trim search with the inputs shorted, then eight DC inputs at code centres."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
import model  # noqa: E402
from converter import DC_FRACTIONS, Macro, code_centre, code_error, deck, model_error, signoff_environment  # noqa: E402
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
        chosen, decisions = macro.search_trim()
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

    # MODEL ON THE SAME INPUTS
    # The blocks are characterised here at this corner with the code the search found, never read from another run.
    try:
        bench = characterise.Characterisation(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                              environment["SIGNOFF_CORNER"], vdd, float(environment["SIGNOFF_VREF"]),
                                              vcm)
        parameters = bench.run(chosen)
        print("\n".join(characterise.summary(parameters)))
        volts = [code_centre(fraction)[0] for fraction in DC_FRACTIONS]
        model_codes = model.convert(parameters, volts, 1, Path(folder) / "model")
    except (SpiceError, ValueError, RuntimeError) as error:
        print(f"converter_dc: model: {error}", file=sys.stderr)
        return 1
    for fraction, (code, _), model_code in zip(DC_FRACTIONS, results, model_codes):
        print(f"input {fraction:+.2f} FS: transistors {code:4d}, model {model_code:4d}")

    print(f"code_error_lsb = {code_error(results)}")
    print(f"model_error_lsb = {model_error(results, model_codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
