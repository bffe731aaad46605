"""Detector window cases and trip-point bisection, in one ngspice session."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import trip  # noqa: E402
import waveforms  # noqa: E402
from session import Session, environment  # noqa: E402

CASE_STOP = "0.58u"
CASE_READS = ("255n", "570n")  # before the rising edge after f0, and 60 ns after f1
SEARCH_STOP = "75n"
SEARCH_READ = "70n"
STEP = "0.1n"  # a 1 ns step limit gave wrong first decisions
WIDEN_LIMIT = 5

DECK = """* detector: window cases and trip search
.include {header}
.include {netlist}

* SUPPLIES AND REFERENCE
Vdd vdda 0 {{vdd}}
Vref vref_source 0 {{vref}}
Rref vref_source vref 50

* INPUTS AND THRESHOLDS
* The 20 pF capacitor on each pin stands in for the tracking array a side.
Vinp inp_source 0 {{vcm}}
Rinp inp_source inp 1k
Cinp inp 0 20p
Vinn inn_source 0 {{vcm}}
Rinn inn_source inn 1k
Cinn inn 0 20p
Vhigh high_source 0 {{vcm}}
Rhigh high_source th_hi 1k
Vlow low_source 0 {{vcm}}
Rlow low_source th_lo 1k

* CLOCK AND ENABLE
* High from the start, so the operating point is the reset phase; falling edges at 10 ns and 510 ns.
Vclk clk_source 0 PULSE({{vdd}} 0 10n 1n 1n 249n 500n)
Rclk clk_source clk 100
Ven en 0 {{vdd}}

Xdut inp inn th_hi th_lo clk en evt_hi evt_lo vref vdda 0 detector

.end
"""


class Bench:
    def __init__(self, session, supply, common_mode):
        self.session = session
        self.supply = supply
        self.common_mode = common_mode
        self.missed = {}  # (setting, side, beyond) of every window case run

    def apply(self, setting, difference):
        high, low = setting.thresholds(self.common_mode)
        positive, negative = trip.inputs(difference, self.common_mode)
        for source, volts in (("vinp", positive), ("vinn", negative), ("vhigh", high), ("vlow", low)):
            self.session.command(f"alter {source} dc = {volts:.6f}")

    def transient(self, stop, reads):
        self.session.command("destroy all")
        self.session.command(f"tran {STEP} {stop}")
        readings = []
        for index, time in enumerate(reads):
            high = self.session.measure(f"tran high{index} find v(evt_hi) at={time}")
            low = self.session.measure(f"tran low{index} find v(evt_lo) at={time}")
            readings.append((high, low))
        return readings

    def case(self, case):
        self.apply(case.setting, case.difference)
        missed = trip.judge(case, self.transient(CASE_STOP, CASE_READS), self.supply)
        self.missed[(case.setting, case.side, case.beyond)] = missed
        return missed

    def fires(self, setting, side, difference):
        self.apply(setting, difference)
        # Both flags must have decided, although the search reads one of them.
        high, low = (waveforms.logic_level(level, self.supply) for level in self.transient(SEARCH_STOP, (SEARCH_READ,))[0])
        return high if side == "hi" else low

    def trip_point(self, setting, side):
        """Bisect one threshold, widening the bracket in doubling steps (620 mV at most) where the window cases did not hold it."""
        sign = 1 if side == "hi" else -1
        quiet, firing = sign * (setting.band - trip.MARGIN), sign * (setting.band + trip.MARGIN)
        if self.missed.get((setting, side, False)) is False and self.missed.get((setting, side, True)) is False:
            return trip.bisect(lambda difference: self.fires(setting, side, difference), quiet, firing)
        for attempt in range(WIDEN_LIMIT):
            if not self.fires(setting, side, quiet):
                break
            quiet -= sign * 2 * trip.MARGIN * 2 ** attempt
        else:
            raise RuntimeError(f"{side} side of {setting} fires at every input tried")
        for attempt in range(WIDEN_LIMIT):
            if self.fires(setting, side, firing):
                break
            firing += sign * 2 * trip.MARGIN * 2 ** attempt
        else:
            raise RuntimeError(f"{side} side of {setting} never fires")
        return trip.bisect(lambda difference: self.fires(setting, side, difference), quiet, firing)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    supply = float(environment("SIGNOFF_VDD"))
    common_mode = float(os.environ.get("SIGNOFF_VCM", "0.6"))

    deck = folder / "detector.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist))

    with Session(deck, folder) as session:
        session.command("save evt_hi evt_lo")
        bench = Bench(session, supply, common_mode)

        # WINDOW CASES
        # A mismatch sample feeds only the trip-point spread, so it skips them. Its searches then try both ends
        # of each bracket first, which gives the same bracket wherever the cases would have held.
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        wrong = 0
        for case in [] if sample else trip.cases():
            missed = bench.case(case)
            wrong += missed
            high, low = case.setting.thresholds(common_mode)
            print(f"case band={case.setting.band * 1e3:.0f}mV th_hi={high:.3f} th_lo={low:.3f} {case.side} "
                  f"{'beyond' if case.beyond else 'inside'}: {'WRONG' if missed else 'right'}", file=sys.stderr)

        # TRIP POINTS
        errors = []
        for setting in trip.settings():
            for side in ("hi", "lo"):
                point = bench.trip_point(setting, side)
                error = trip.trip_error(side, point, setting.band)
                errors.append(error)
                print(f"trip band={setting.band * 1e3:.0f}mV mean={setting.mean_offset * 1e3:+.0f}mV {side}: "
                      f"{error * 1e3:+.2f} mV", file=sys.stderr)
        print(f"trip_error_mv = {trip.worst(errors) * 1e3:.3f}")

    # FRAME CASE
    # The whole macro converts a +0.9 full-scale event whose input is back inside a 20 mV band before f15; it must
    # go back to sleep with no second wake.
    if sample:
        print("mismatch sample: frame case and wrong_decisions belong to the runs without mismatch", file=sys.stderr)
        return
    wakes = converter.wakes_after_return(folder, header, netlist, supply, common_mode)
    print(f"frame case: the macro woke {wakes} time(s), once is right", file=sys.stderr)
    wrong += wakes != 1
    print(f"wrong_decisions = {wrong}")


if __name__ == "__main__":
    main()
