"""active and sleep: mean supply and reference currents over whole periods of a record the deck wrote."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waveforms  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="wrdata file in the run folder")
    parser.add_argument("--edges", required=True, help="vector whose rising edges bound the window")
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--asleep", action="store_true", help="fail if v(awake) rises anywhere in the record")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = waveforms.load(folder / args.record, [args.edges, "i(vdda_supply)", "i(vref_supply)"] + ["v(awake)"] * args.asleep)
    if args.asleep and columns["v(awake)"].max() > vdd / 2:
        raise SystemExit("the macro woke during a sleep record")

    # a supply that delivers current shows a negative branch current
    supply = -waveforms.mean_over_last_periods(columns["time"], columns["i(vdda_supply)"], columns[args.edges], vdd / 2, args.periods)
    reference = -waveforms.mean_over_last_periods(columns["time"], columns["i(vref_supply)"], columns[args.edges], vdd / 2, args.periods)
    print(f"idd_ua = {supply * 1e6:.4f}")
    print(f"iref_ua = {reference * 1e6:.4f}")


if __name__ == "__main__":
    main()
