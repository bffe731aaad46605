"""model_sine: block characterisation at the corner, then the real-number model on two sines and a code-density ramp."""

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
PHASE = 0.1                  # keeps the samples off the code transitions' symmetric points
NEAR_CYCLES = 401            # about a tenth of the record, so harmonics up to the fifth stay clear of aliasing on it
NYQUIST_NEAR = 1920          # 15/32 of the record, the frequency of the transistor sine
HITS_PER_CODE = 20           # code density resolution of 0.05 LSB
OVERRANGE = 1.01
SEED = 1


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

    # SINES
    cycles = linearity.coherent_cycles(SAMPLES, NEAR_CYCLES)
    codes = model.convert_sine(parameters, cycles, SAMPLES, LEVEL_DBFS, PHASE, SEED, folder / "sine")
    sndr = linearity.sndr_db(np.asarray(codes), cycles)
    nyquist_cycles = linearity.coherent_cycles(SAMPLES, NYQUIST_NEAR)
    nyquist_codes = model.convert_sine(parameters, nyquist_cycles, SAMPLES, LEVEL_DBFS, PHASE, SEED + 2,
                                       folder / "sine_nyquist")
    sndr_nyquist = linearity.sndr_db(np.asarray(nyquist_codes), nyquist_cycles)

    # RAMP
    ramp = ramp_record()
    ramp_codes = model.convert(parameters, ramp, SEED + 1, folder / "ramp")
    dnl = linearity.dnl(np.asarray(ramp_codes))

    # WAKE
    # A step from inside a 20 mV band to the centre of code 768, 1 ns after a falling edge.
    step, _ = code_centre(0.5)
    wake = model.wake(parameters, step, 0.02, folder / "wake", waveform=folder / "model_wake.csv")

    frame_s = model.FRAME_NS * 1e-9
    (folder / "model_sine.json").write_text(json.dumps({
        "corner": corner, "cycles": cycles, "level_dbfs": LEVEL_DBFS, "sine_codes": list(map(int, codes)),
        "dnl_lsb": [round(float(value), 4) for value in dnl], "samples": SAMPLES, "phase": PHASE,
        "frame_us": model.FRAME_NS / 1000, "sndr_db": round(sndr, 3), "nyquist_cycles": nyquist_cycles,
        "nyquist_codes": list(map(int, nyquist_codes)), "sndr_nyquist_db": round(sndr_nyquist, 3)}) + "\n")
    print(f"sines: {cycles} and {nyquist_cycles} cycles in {SAMPLES} frames ({cycles / SAMPLES / frame_s / 1e3:.2f} "
          f"and {nyquist_cycles / SAMPLES / frame_s / 1e3:.2f} kHz) at {LEVEL_DBFS} dBFS, pins stepped every "
          f"{model.SINE_STEP_NS:g} ns; ramp: {len(ramp)} samples")
    print(f"model wake: code {wake['code']}, evt_hi {wake['evt_hi']}, evt_lo {wake['evt_lo']}")
    print(f"model_event_to_code_us = {wake['event_to_code_us']:.4f}")
    print(f"enob_bits = {(sndr - 1.76) / 6.02:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_nyquist_db = {sndr_nyquist:.3f}")
    print(f"dnl_lsb = {linearity.worst(dnl):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, RuntimeError, OSError) as error:
        print(f"model_sine failed: {error}", file=sys.stderr)
        sys.exit(1)
