"""wake: the worse event-to-code delay of the deck's two steps, from the waveform it wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waveforms  # noqa: E402

BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = waveforms.load(folder / "wake.txt", ["differential", "v(valid)"] + BITS)
    delays = waveforms.event_to_code(columns["time"], columns["differential"], columns["v(valid)"],
                                     [columns[name] for name in BITS], vdd, step_level=0.3, target=768, tolerance=1.5)
    if len(delays) != 2:
        raise SystemExit(f"wake: expected two steps, found {len(delays)}")
    for number, delay in enumerate(delays, 1):
        print(f"step {number}: first good code after {delay * 1e6:.3f} us")
    print(f"event_to_code_us = {max(delays) * 1e6:.4f}")


if __name__ == "__main__":
    main()
