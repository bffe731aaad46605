"""model_sine: block characterisation at the corner, then the real-number model on a sine and a code-density ramp."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
from converter import code_centre  # noqa: E402
import linearity  # noqa: E402
import model  # noqa: E402
from session import SpiceError, environment  # noqa: E402

FULL_SCALE = 1.2
SAMPLES = 4096
LEVEL_DBFS = -0.5
NEAR_CYCLES = 401            # about a tenth of the record, so harmonics up to the fifth stay clear of aliasing on it
HITS_PER_CODE = 20           # code density resolution of 0.05 LSB
OVERRANGE = 1.01
SEED = 1


def sine_record(samples=SAMPLES, level_dbfs=LEVEL_DBFS):
    cycles = linearity.coherent_cycles(samples, NEAR_CYCLES)
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    # A small phase keeps the samples off the code transitions' symmetric points.
    return cycles, amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.1)


def ramp_record(hits=HITS_PER_CODE):
    return np.linspace(-FULL_SCALE * OVERRANGE, FULL_SCALE * OVERRANGE, int(1024 * OVERRANGE * hits))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    bench = characterise.Characterisation(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                          corner, float(environment("SIGNOFF_VDD")),
                                          float(environment("SIGNOFF_VREF")), float(environment("SIGNOFF_VCM")))
    parameters = bench.run()
    print("\n".join(characterise.summary(parameters)))

    cycles, sine = sine_record()
    codes = model.convert(parameters, sine, SEED, folder / "sine")
    sndr = linearity.sndr_db(np.asarray(codes), cycles)

    ramp = ramp_record()
    ramp_codes = model.convert(parameters, ramp, SEED + 1, folder / "ramp")
    dnl = linearity.dnl(np.asarray(ramp_codes))

    # WAKE
    # A step from inside a 20 mV band to the centre of code 768, 1 ns after a falling edge.
    step, _ = code_centre(0.5)
    wake = model.wake(parameters, step, 0.02, folder / "wake", waveform=folder / "model_wake.csv")

    (folder / "model_sine.json").write_text(json.dumps({
        "corner": corner, "cycles": cycles, "level_dbfs": LEVEL_DBFS, "sine_codes": list(map(int, codes)),
        "dnl_lsb": [round(float(value), 4) for value in dnl]}) + "\n")
    print(f"sine: {cycles} cycles in {SAMPLES} samples at {LEVEL_DBFS} dBFS; ramp: {len(ramp)} samples")
    print(f"model wake: code {wake['code']}, evt_hi {wake['evt_hi']}, evt_lo {wake['evt_lo']}")
    print(f"model_event_to_code_us = {wake['event_to_code_us']:.4f}")
    print(f"enob_bits = {(sndr - 1.76) / 6.02:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_lsb = {linearity.worst(dnl):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, RuntimeError, OSError) as error:
        print(f"model_sine failed: {error}", file=sys.stderr)
        sys.exit(1)
