import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import offset  # noqa: E402
import trim_search  # noqa: E402
import waveforms  # noqa: E402
from session import Session, SpiceError, environment  # noqa: E402

ROOM_TEMPERATURE = 27.0
BRACKET_MV = 32.0
NEAR_BRACKET_MV = 8.0  # a quarter of the full bracket, so a trimmed code's bisection ends on the same grid
RESOLUTION_MV = 0.02
STEPS = 16
DECISION_TIME = "0.95u"  # after the second falling edge, before the next rising edge
TRANSIENT = "0.05n 1u 0 2n"

DECK = """* comparator_trim
.include {header}
.include {netlist}
.include {comparator}

* SUPPLY AND INPUTS
Vdd vdda 0 {{vdd}}
Vinp inp_source 0 {{vcm}}
Vinn inn_source 0 {{vcm}}
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Ven en_source 0 {{vdd}}
Ren en_source en 1k
{trim_sources}

* CLOCK
* High first, so the latch starts in reset; falling edges at 0.25 and 0.75 us, and the second decision counts.
Vclk clk_source 0 PULSE(0 {{vdd}} 0 1n 1n 249n 500n)
Rclk clk_source clk 100

* BIAS
* Bench sink in place of the bias block, which is not in this bench.
Iib ib 0 1u

Xcomparator inp inn clk en q qb t4 t3 t2 t1 t0 ib vdda 0 comparator

* LOAD
* The controller's input, a minimum inverter of the logic library.
XLN q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP q_load q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cq q 0 5f $ wire estimate, 30 um route to the controller

* Gear integration made decisions within 2 mV of the offset depend on the time step, so the default trapezoidal rule stays.
.options reltol=1e-4
.save v(q)
.end
"""


class Bench:
    def __init__(self, session, supply, common_mode):
        self.session = session
        self.supply = supply
        self.common_mode = common_mode
        self.code = None

    def set_code(self, code):
        if code == self.code:
            return
        for index, level in enumerate(offset.code_bits(code)):
            self.session.command(f"alter Vt{4 - index} dc = {level * self.supply}")
        self.code = code

    def set_input(self, input_mv):
        volts = input_mv * 1e-3
        self.session.command(f"alter Vinp dc = {self.common_mode + volts / 2:.9f}")
        self.session.command(f"alter Vinn dc = {self.common_mode - volts / 2:.9f}")

    def set_temperature(self, celsius):
        # A reset would bring back the deck's own .temp, so the option alone moves the temperature.
        self.session.command(f"option temp = {celsius}")

    def decide(self, input_mv, code):
        self.set_code(code)
        self.set_input(input_mv)
        self.session.command(f"tran {TRANSIENT}")
        volts = self.session.measure(f"tran qlevel find v(q) at={DECISION_TIME}")
        self.session.command("destroy all")
        return waveforms.logic_level(volts, self.supply)

    def offset_mv(self, code, near=True):
        def decide(input_mv):
            return self.decide(input_mv, code)

        if near:
            return offset.bisect_near(decide, NEAR_BRACKET_MV, BRACKET_MV, RESOLUTION_MV, STEPS)
        return offset.bisect(decide, -BRACKET_MV, BRACKET_MV, RESOLUTION_MV, STEPS)

    def search(self):
        """The production trim search, inputs shorted; it sees only the decisions and can leave a full step."""
        return trim_search.search(lambda trial: self.decide(0.0, trial))

    def trim(self):
        """The code production would choose, its offset, and the step to the neighbouring code across zero."""
        code = self.search()
        trimmed, step, offsets = offset.step_across_zero(code, self.offset_mv)
        return code, trimmed, step, offsets


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    common_mode = float(os.environ.get("SIGNOFF_VCM", "0.6"))
    trim_sources = "\n".join(f"Vt{bit} t{bit}_source 0 0\nRt{bit} t{bit}_source t{bit} 1k" for bit in range(4, -1, -1))
    deck = folder / "comparator_trim.sp"
    deck.write_text(DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                                comparator=Path("spice/comparator.spice").resolve(), trim_sources=trim_sources))

    with Session(deck, folder) as session:
        bench = Bench(session, supply, common_mode)
        figures = {"offset_untrimmed_mv": abs(bench.offset_mv(trim_search.ZERO_CODE, near=False))}

        code, trimmed, step, offsets = bench.trim()
        figures["offset_trimmed_mv"] = abs(trimmed)
        figures["trim_step_mv"] = step
        report = [f"code {code}, offsets " + ", ".join(f"{key}: {value:.3f} mV" for key, value in sorted(offsets.items()))]

        if abs(temperature - ROOM_TEMPERATURE) > 0.01:
            bench.set_temperature(ROOM_TEMPERATURE)
            room_code = bench.search()
            room_offset = bench.offset_mv(room_code)
            bench.set_temperature(temperature)
            held = offsets[room_code] if room_code in offsets else bench.offset_mv(room_code)
            figures["offset_drift_mv"] = abs(held - room_offset)
            report.append(f"code {room_code} at 27 C: {room_offset:.3f} mV there, {held:.3f} mV at {temperature:g} C")

    (folder / "comparator_trim.txt").write_text("\n".join(report) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError) as error:
        print(f"comparator_trim failed: {error}", file=sys.stderr)
        sys.exit(1)
