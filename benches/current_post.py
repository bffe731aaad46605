"""active and sleep: mean supply and reference currents over whole periods of a record the deck wrote."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waveforms  # noqa: E402

# Both supplies that feed transistors; the bench reference is counted apart.
SUPPLIES = ("i(vdda_supply)", "i(vddd_supply)")
REFERENCE = "i(vref_supply)"


def currents(columns, edges, periods, vdd, asleep=False):
    """Mean current of each supply and of the reference in A, as drawn from them."""
    if asleep and columns["v(awake)"].max() > vdd / 2:
        raise ValueError("the macro woke during a sleep record")

    # a supply that delivers current shows a negative branch current
    def drawn(name):
        return -waveforms.mean_over_last_periods(columns["time"], columns[name], columns[edges], vdd / 2, periods)

    return {name: drawn(name) for name in SUPPLIES + (REFERENCE,)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="wrdata file in the run folder")
    parser.add_argument("--edges", required=True, help="vector whose rising edges bound the window")
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--asleep", action="store_true", help="fail if v(awake) rises anywhere in the record")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = [args.edges, *SUPPLIES, REFERENCE] + ["v(awake)"] * args.asleep
    try:
        columns = waveforms.load(folder / args.record, names)
        drawn = currents(columns, args.edges, args.periods, vdd, args.asleep)
    except ValueError as error:
        raise SystemExit(f"current_post: {error}") from None
    print("in uA: " + ", ".join(f"{name[2:6]} {drawn[name] * 1e6:.4f}" for name in SUPPLIES))
    print(f"idd_ua = {sum(drawn[name] for name in SUPPLIES) * 1e6:.4f}")
    print(f"iref_ua = {drawn[REFERENCE] * 1e6:.4f}")


if __name__ == "__main__":
    main()
