"""The whole macro in one ngspice session: frames advanced by breakpoints, inputs and trim changed between them."""

import math
from pathlib import Path

import trim_search
import waveforms
from session import Session, SpiceError, environment

ROOT = Path(__file__).resolve().parent.parent
FRAME_US = 8.0
FULL_SCALE = 1.2             # differential, each way
LSB = 2 * FULL_SCALE / 1024
DC_FRACTIONS = (-0.9, -0.6, -0.3, -0.05, 0.05, 0.3, 0.6, 0.9)
BITS = [f"dout{bit}" for bit in range(9, -1, -1)]

# ngspice lowercases the d_cosim model card, path included, so the compiled controller is reached through a
# lowercase link in the run folder, as signoff does for its own decks.
CONTROLLER = ROOT / "build" / "rtl" / "nemwakesar_ctrl"
CONTROLLER_ARGUMENT = '"$ROOT/build/rtl/nemwakesar_ctrl"'
CONTROLLER_LINK = "controller.vvp"


def ideal_code(volts):
    """Offset binary: code 512 starts at zero differential input."""
    return min(1023, max(0, 512 + math.floor(volts / LSB)))


def code_centre(fraction):
    """Differential input at the centre of the code nearest to fraction of full scale."""
    code = ideal_code(fraction * FULL_SCALE)
    return (code - 512 + 0.5) * LSB, code


def code_error(results):
    """Worst |code - ideal| over (code, ideal) pairs; an empty or incomplete list raises."""
    if not results:
        raise ValueError("no conversions to judge")
    errors = []
    for code, ideal in results:
        if code is None or ideal is None:
            raise ValueError(f"conversion without a code: {code!r} against {ideal!r}")
        errors.append(abs(int(code) - int(ideal)))
    return max(errors)


def model_error(results, model_codes):
    """Worst |model code - transistor code| over the same inputs; a missing or extra code raises."""
    if not results or len(results) != len(model_codes):
        raise ValueError(f"{len(model_codes)} model codes against {len(results)} conversions")
    errors = []
    for (code, _), model_code in zip(results, model_codes):
        if code is None or model_code is None:
            raise ValueError(f"conversion without a code: {code!r} against {model_code!r}")
        errors.append(abs(int(model_code) - int(code)))
    return max(errors)


def code_from_levels(levels, vdd):
    """dout9..dout0 voltages to a code; a level between the rails raises rather than guessing."""
    if len(levels) != 10:
        raise ValueError(f"{len(levels)} output levels, expected 10")
    code = 0
    for level in levels:
        code = code << 1 | waveforms.logic_level(level, vdd)
    return code


def deck(header, netlist, vdd, vcm, trim_code=16, cont=True, th_hi=None, th_lo=None, saves=(), inputs=None):
    """Bench around the macro; inputs, trim and mode come from sources that a session can alter.

    inputs replaces the DC sources vinp and vinn (driving inp_source and inn_source) with lines of its own."""
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    if CONTROLLER_ARGUMENT not in fixture:
        raise ValueError("the fixture no longer names the compiled controller as expected")
    fixture = fixture.replace(CONTROLLER_ARGUMENT, f'"./{CONTROLLER_LINK}"').replace("$ROOT", str(ROOT))
    th_hi = vcm + 0.02 if th_hi is None else th_hi
    th_lo = vcm - 0.02 if th_lo is None else th_lo
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 dc {vdd if trim_code >> bit & 1 else 0}" for bit in range(5))
    nodes = " ".join(["v(valid)", "v(awake)"] + [f"v({name})" for name in BITS] + list(saves))
    inputs = inputs or f"vinp inp_source 0 dc {vcm}\nvinn inn_source 0 dc {vcm}"
    return f"""* nemwakesar whole macro
.include {header}
.include {netlist}
.include {ROOT}/spice/comparator.spice
.include {ROOT}/spice/nemwakesar.spice
{fixture}
* STIMULUS
{inputs}
vth_hi th_hi 0 dc {th_hi}
vth_lo th_lo 0 dc {th_lo}
vrst_n rst_n 0 pwl(0 0 1.2u 0 1.201u {vdd})
ven en 0 dc {vdd}
vcont cont 0 dc {vdd if cont else 0}
{trim}
.save {nodes}
.end
"""


class Macro:
    """Drives one transient of the macro through breakpoints; every change lands just after a frame boundary."""

    def __init__(self, folder, text, vdd, stop_us, step="5n"):
        self.folder = Path(folder)
        self.vdd = vdd
        self.stop_us = stop_us
        self.step = step
        if not CONTROLLER.exists():
            raise SpiceError(f"no compiled controller at {CONTROLLER}: run make rtl")
        link = self.folder / CONTROLLER_LINK
        link.unlink(missing_ok=True)
        link.symlink_to(CONTROLLER)
        path = self.folder / "macro.sp"
        path.write_text(text)
        self.session = Session(path.name, self.folder, "macro.log")
        self.started = False
        self.first_valid_us = None

    def advance(self, time_us):
        """Run on to time_us and stop there."""
        if time_us >= self.stop_us:
            raise SpiceError(f"breakpoint at {time_us} us lies past the end of the transient at {self.stop_us} us")
        self.session.command("delete all")
        self.session.command(f"stop when time > {time_us:.6g}u")
        output = self.session.command("resume" if self.started else f"tran {self.step} {self.stop_us}u")
        self.started = True
        if "condition met" not in output:
            raise SpiceError(f"transient did not reach {time_us} us: {output.strip()[-300:]!r}")

    def level(self, node):
        return self.session.value(f"v({node})[length(time)-1]")

    def code(self):
        """The code on dout now; valid must be high."""
        if self.level("valid") < 0.8 * self.vdd:
            raise SpiceError("valid is low where a new code was expected")
        return code_from_levels([self.level(name) for name in BITS], self.vdd)

    def start(self):
        """Run to the first valid edge, which fixes every later frame boundary, and stop just after it."""
        self.session.command(f"stop when v(valid) > {self.vdd / 2}")
        output = self.session.command(f"tran {self.step} {self.stop_us}u")
        self.started = True
        if "condition met" not in output:
            raise SpiceError(f"the first frame ended without valid: {output.strip()[-300:]!r}")
        self.first_valid_us = self.session.value("time[length(time)-1]") * 1e6
        self.boundary = 0
        self.advance(self.first_valid_us + 0.1)

    def next_frame(self):
        """Move to just after the next frame boundary and return the code that frame produced."""
        self.boundary += 1
        self.advance(self.first_valid_us + FRAME_US * self.boundary + 0.1)
        return self.code()

    def set_inputs(self, differential, vcm):
        self.session.command(f"alter vinp dc = {vcm + differential / 2:.9g}")
        self.session.command(f"alter vinn dc = {vcm - differential / 2:.9g}")

    def set_trim(self, code):
        for bit in range(5):
            self.session.command(f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0}")

    def search_trim(self):
        """The production trim search with the inputs shorted, one frame a trial judged on its first decision.

        Returns the chosen code and the (code, decision) trials for trim_search.record."""
        decisions = []

        def decide(code):
            self.set_trim(code)
            first_decision = self.next_frame() >> 9 & 1
            decisions.append((code, first_decision))
            return bool(first_decision)

        return trim_search.search(decide), decisions

    def close(self):
        self.session.close()


def signoff_environment():
    """Header, netlist, folder and corner values that signoff hands a command bench; a missing one raises."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCM",
             "SIGNOFF_VREF"]
    return {name: environment(name) for name in names}


def wakes_after_return(folder, header, netlist, vdd, vcm, band=0.02, stop_us=32.0):
    """A large event whose input returns into the band during the frame: the macro must convert once and sleep.

    The input steps to +0.9 of full scale 1 ns after the falling edge at 6 us, returns to the common mode at 12 us,
    before f15 of the frame it started, and the record runs 17 us past that frame. Returns the number of times the
    macro woke, which is 1 when the entry into sleep raises no false event.
    """
    text = deck(header, netlist, vdd, vcm, cont=False, th_hi=vcm + band / 2, th_lo=vcm - band / 2, saves=())
    macro = Macro(folder, text, vdd, stop_us=stop_us + 1)
    try:
        macro.advance(6.0021)
        macro.set_inputs(0.9 * FULL_SCALE, vcm)
        macro.advance(12.0021)
        macro.set_inputs(0.0, vcm)
        macro.advance(stop_us)
        macro.session.command("set wr_singlescale")
        macro.session.command("set wr_vecnames")
        macro.session.command("wrdata frame_case.txt v(awake)")
    finally:
        macro.close()
    columns = waveforms.load(Path(folder) / "frame_case.txt", ["v(awake)"])
    return len(waveforms.rising_crossings(columns["time"], columns["v(awake)"], vdd / 2))
