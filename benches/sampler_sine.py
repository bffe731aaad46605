"""sampler_sine: SNDR of the differential top-plate voltage held after each opening of the sampler."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linearity  # noqa: E402
import waveforms  # noqa: E402

SETTLE_S = 200e-9   # after sample falls, before the first decision would come


def held_values(time, held, sample, vdd, skip=1):
    """The held differential SETTLE_S after each falling edge of sample, the first skip edges left out."""
    edges = waveforms.rising_crossings(np.asarray(time), -np.asarray(sample), -vdd / 2)
    edges = edges[skip:]
    if edges.size == 0 or edges[-1] + SETTLE_S > time[-1]:
        raise ValueError("no complete hold in the record")
    return np.interp(edges + SETTLE_S, time, held)


def sndr_db(values, cycles):
    """SNDR of a coherent record of held values, at least 16 of them."""
    values = np.asarray(values, dtype=float)
    if values.size < 16:
        raise ValueError(f"{values.size} held values are no record")
    return linearity.record_sndr_db(values, cycles)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="wrdata file in the run folder")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        columns = waveforms.load(folder / args.record, ["held", "v(sample)"])
        values = held_values(columns["time"], columns["held"], columns["v(sample)"], vdd)
        if values.size != args.samples:
            raise ValueError(f"{values.size} holds in the record, expected {args.samples}")
        sndr = sndr_db(values, args.cycles)
    except ValueError as error:
        raise SystemExit(f"sampler_sine: {error}") from None
    print("held mV: " + " ".join(f"{value * 1e3:.3f}" for value in values))
    print(f"sndr_db = {sndr:.3f}")


if __name__ == "__main__":
    main()
