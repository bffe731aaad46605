"""Block characterisation for the converter model, made at the bench's own corner by converter_dc and model_sine."""

import json
import math
from pathlib import Path

import numpy as np

import comparator_trim
import trim_search
import waveforms
from session import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
AC_FREQUENCY = 1e6
AC_SWING = 0.5              # each top plate, in antiphase
GROUPS = range(9)
UP_GROUPS = range(1, 9)
BIAS_RELEASE_US = 1.0
BIAS_TOLERANCE = 0.02       # the bias_startup window
NOISE_BAND = "dec 20 1k 100G"
SWEEP_START_V = -0.05
SWEEP_STOP_V = 1.25
SWEEP_STEP_V = 0.025
PLATE_STEP_V = 1e-3
SOURCE_OHMS = 1000.0        # Rinput of every transistor bench, the largest source impedance the specification allows

# DAC
# Each top plate is driven in antiphase by a small-signal source at the conversion's common mode, and every
# bottom plate sits on a source of its own at its tracking level, so each element's charge is read by name.
# The sampler is open and the comparator in its reset phase, as they are while the DAC switches.
DAC_DECK = """* characterise: array capacitances at {corner}
.include {header}
.include {netlist}
.include {root}/spice/comparator.spice

* SUPPLY, INPUT PINS AND SAMPLER
Vsupply vdda 0 {vdd}
Vinput_p source_p 0 {vcm}
Vinput_n source_n 0 {vcm}
Rinput_p source_p in_p 1k
Rinput_n source_n in_n 1k
Vsample sample 0 0
Xsampler in_p in_n top_p top_n sample vdda 0 sampler

* TOP PLATES
Vtop_p top_p 0 dc {vcm} ac {swing}
Vtop_n top_n 0 dc {vcm} ac {swing} 180

* ARRAYS
Xcdac_p top_p bp8u bp8d bp7u bp7d bp6u bp6d bp5u bp5d bp4u bp4d bp3u bp3d bp2u bp2d bp1u bp1d bp0d rail_p cdac
Xcdac_n top_n bn8u bn8d bn7u bn7d bn6u bn6d bn5u bn5d bn4u bn4d bn3u bn3d bn2u bn2d bn1u bn1d bn0d rail_n cdac
Vrail_p rail_p 0 0
Vrail_n rail_n 0 0
{bottom_plates}

* COMPARATOR AND BIAS
Vclk clk 0 {vdd}
Ven en 0 {vdd}
Vpd pd 0 0
{trim}
Xcomparator top_p top_n clk en q qb t4 t3 t2 t1 t0 ib vdda 0 comparator
Xbias pd ib ib_spare vdda 0 bias
XLspare ib_spare ib_spare vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.end
"""

# OFFSET
# comparator_trim's deck with the bias block in place of its 1 uA bench sink. The trim step follows the bias
# current, and a code several steps from zero moves with it by up to a millivolt.
BENCH_SINK = "Iib ib 0 1u\n"
BIAS_BLOCK = """Vpd pd 0 0
Xbias pd ib ib_spare vdda 0 bias
XLspare ib_spare ib_spare vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""

# NOISE
# The preamp and trim at the conversion's operating point, latch in reset. ngspice has no periodic noise
# analysis, so the comparator's noise is the preamp's integrated output noise over its gain.
NOISE_DECK = """* characterise: comparator noise at {corner}
.include {header}
.include {netlist}
.include {root}/spice/comparator.spice

Vsupply vdda 0 {vdd}
Vcm cm 0 {vcm}
Vinput_p inp cm dc 0 ac 1
Vinput_n inn cm dc 0
Vclk clk 0 {vdd}
Ven en 0 {vdd}
Vpd pd 0 0
{trim}
Xcomparator inp inn clk en q qb t4 t3 t2 t1 t0 ib vdda 0 comparator
Xbias pd ib ib_spare vdda 0 bias
XLspare ib_spare ib_spare vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.end
"""

# WAKE
# The bias released from power-down with the comparator as its load, as at the start of a frame.
WAKE_DECK = """* characterise: bias release at {corner}
.include {header}
.include {netlist}
.include {root}/spice/comparator.spice

Vsupply vdda 0 {vdd}
Vcm cm 0 {vcm}
Rinput_p cm inp 1k
Rinput_n cm inn 1k
Vclk clk_source 0 PULSE({vdd} 0 {release}u 1n 1n 249n 500n)
Rclk clk_source clk 100
Ven en 0 {vdd}
Vpd pd_drive 0 PWL(0 {vdd} {release}u {vdd} {release_end}u 0)
Rpd pd_drive pd 1k
{trim}
Xcomparator inp inn clk en q qb t4 t3 t2 t1 t0 ib_load vdda 0 comparator
Vib ib ib_load 0
Xbias pd ib ib_spare vdda 0 bias
XLspare ib_spare ib_spare vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.end
"""


# SAMPLER
# The closed sampler at DC, one side swept at a time while the other sits at vcm. Each top plate is held a small
# step above its pin, so the current through that step gives the on-resistance at the pin's voltage.
SAMPLER_DECK = """* characterise: sampler on-resistance at {corner}
.include {header}
.include {netlist}

Vsupply vdda 0 {vdd}
Vsample sample 0 {vdd}
Vinput_p in_p 0 {vcm}
Vinput_n in_n 0 {vcm}
Vstep_p top_p in_p {step}
Vstep_n top_n in_n {step}
Xsampler in_p in_n top_p top_n sample vdda 0 sampler
.end
"""


def trim_sources(code, vdd):
    return "\n".join(f"Vt{bit} t{bit} 0 dc {vdd if code >> bit & 1 else 0}" for bit in range(trim_search.BITS))


def bottom_plate_sources(vref):
    """Tracking levels: every dn half on vref, every up half on vssa."""
    lines = []
    for side in "pn":
        for group in GROUPS:
            lines.append(f"Vb{side}{group}d b{side}{group}d 0 dc {vref}")
        for group in UP_GROUPS:
            lines.append(f"Vb{side}{group}u b{side}{group}u 0 dc 0")
    return "\n".join(lines)


def capacitance(current_imaginary, swing=AC_SWING, frequency=AC_FREQUENCY):
    """Capacitance from the imaginary part of an AC current through it, at a known swing across it."""
    if not math.isfinite(current_imaginary) or swing <= 0 or frequency <= 0:
        raise ValueError(f"no capacitance from {current_imaginary!r} A at {swing} V and {frequency} Hz")
    return abs(current_imaginary) / (2 * math.pi * frequency * swing)


def side_parameters(charge, side):
    """Element, termination and parasitic capacitances of one side from its sources' AC currents.

    charge(source) gives the imaginary AC current through a source. The top source carries every element, the
    termination and whatever else loads the plate; what is left after the array is the parasitic.
    """
    dn = [capacitance(charge(f"vb{side}{group}d")) for group in GROUPS]
    up = [capacitance(charge(f"vb{side}{group}u")) for group in UP_GROUPS]
    termination = capacitance(charge(f"vrail_{side}"))
    total = capacitance(charge(f"vtop_{side}"))
    parasitic = total - sum(dn) - sum(up) - termination
    if parasitic <= 1e-6 * total:
        raise ValueError(f"side {side}: the plate's {total:.4g} F is no more than its array's")
    return {"dn_f": dn, "up_f": up, "termination_f": termination, "parasitic_f": parasitic}


def sweep_volts():
    count = round((SWEEP_STOP_V - SWEEP_START_V) / SWEEP_STEP_V) + 1
    return [round(SWEEP_START_V + index * SWEEP_STEP_V, 9) for index in range(count)]


def on_resistance(path, source, step=PLATE_STEP_V):
    """Pin voltages and on-resistances of one side from the wrdata file of its sweep.

    The plate sits above the pin, so the current must leave the source's positive end, which ngspice counts as
    negative. Any other sweep, a missing or unreadable row, or a current of the wrong sign raises ValueError.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["v-sweep", f"i({source})"]:
        raise ValueError(f"{path}: expected the columns v-sweep and i({source})")
    expected = sweep_volts()
    if len(lines) - 1 != len(expected):
        raise ValueError(f"{path}: {len(lines) - 1} sweep points, expected {len(expected)}")
    ohms = []
    for row, volts in zip(lines[1:], expected):
        try:
            swept, current = (float(field) for field in row)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row {' '.join(row)!r}") from error
        if abs(swept - volts) > 1e-6:
            raise ValueError(f"{path}: sweep point {swept} V where {volts} V was expected")
        if not -math.inf < current < 0:
            raise ValueError(f"{path}: current {current} A at {volts} V does not flow from plate to pin")
        ohms.append(step / -current)
    return expected, ohms


def settle_time(time, signal, start, tolerance, final_from):
    """First time after start from which signal stays within tolerance of its mean after final_from."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 3 or time.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise ValueError("no waveform to judge")
    if not time[0] <= start < final_from < time[-1]:
        raise ValueError(f"start {start} and final window {final_from} lie outside the record")
    final = signal[time >= final_from].mean()
    if final == 0:
        raise ValueError("the signal settles at zero")
    outside = np.nonzero((time >= start) & (np.abs(signal / final - 1) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] >= final_from:
        raise ValueError("the signal has not settled before the final window")
    return float(time[last + 1] - start)


def summary(parameters):
    """Lines that say what the model was given, for the bench's log."""
    lines = []
    for side in "pn":
        array = parameters["cdac"][side]
        total = sum(array["dn_f"]) + sum(array["up_f"]) + array["termination_f"]
        unit = array["dn_f"][0]
        lines.append(f"side {side}: unit {unit * 1e15:.2f} fF, array {total * 1e12:.3f} pF, Cp "
                     f"{array['parasitic_f'] * 1e15:.2f} fF, parasitic gain {total / (total + array['parasitic_f']):.6f}")
    lines.append(f"comparator offset after trim {parameters['offset_v'] * 1e3:.3f} mV")
    lines.append(f"comparator noise {parameters['noise_v_rms'] * 1e3:.3f} mV rms (estimate from .noise)")
    lines.append(f"bias ready {parameters['bias_ready_us']:.3f} us after release")

    table = parameters["sampler"]
    points = (0.0, parameters["vcm_v"], 0.8)
    sides = []
    for side in "pn":
        ohms = np.asarray(table[f"{side}_ohms"])
        values = ", ".join(f"{np.interp(volts, table['volts'], ohms) / 1e3:.3f}" for volts in points)
        largest = int(np.argmax(ohms))
        sides.append(f"{side} {values} kOhm, largest {ohms[largest] / 1e3:.3f} kOhm at "
                     f"{table['volts'][largest]:.3f} V")
    lines.append(f"sampler on-resistance at 0 V, vcm and 0.8 V: {'; '.join(sides)}; source "
                 f"{parameters['source_ohms'] / 1e3:.3f} kOhm")
    return lines


class Characterisation:
    """Block simulations at one corner; each writes its deck and log into the folder."""

    def __init__(self, folder, header, netlist, corner, vdd, vref, vcm):
        self.folder = Path(folder)
        self.values = dict(header=header, netlist=netlist, corner=corner, vdd=vdd, vref=vref, vcm=vcm,
                           root=ROOT)

    def session(self, name, template, **extra):
        deck = self.folder / f"{name}.sp"
        deck.write_text(template.format(**self.values, **extra))
        return Session(deck.name, self.folder, f"{name}.log")

    def dac(self, trim_code):
        text = dict(swing=AC_SWING, bottom_plates=bottom_plate_sources(self.values["vref"]),
                    trim=trim_sources(trim_code, self.values["vdd"]))
        with self.session("characterise_dac", DAC_DECK, **text) as session:
            session.command(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
            charge = lambda source: session.value(f"imag(i({source}))")  # noqa: E731
            return {side: side_parameters(charge, side) for side in "pn"}

    def offset(self, trim_code=None):
        """The comparator on its bias block: the production search when no code is given, then the input offset
        at the code."""
        supply = self.values["vdd"]
        sources = "\n".join(f"Vt{bit} t{bit}_source 0 0\nRt{bit} t{bit}_source t{bit} 1k"
                            for bit in range(4, -1, -1))
        text = comparator_trim.DECK.format(header=self.values["header"], netlist=self.values["netlist"],
                                           comparator=ROOT / "spice" / "comparator.spice", trim_sources=sources)
        if BENCH_SINK not in text:
            raise ValueError("the comparator_trim deck no longer holds its bench bias sink")
        deck = self.folder / "characterise_offset.sp"
        deck.write_text(text.replace(BENCH_SINK, BIAS_BLOCK))
        with Session(deck.name, self.folder, "characterise_offset.log") as session:
            bench = comparator_trim.Bench(session, supply, self.values["vcm"])
            if trim_code is None:
                trim_code = trim_search.search(lambda trial: bench.decide(0.0, trial))
            return trim_code, bench.offset_mv(trim_code) * 1e-3

    def noise(self, trim_code):
        with self.session("characterise_noise", NOISE_DECK,
                          trim=trim_sources(trim_code, self.values["vdd"])) as session:
            session.command("ac lin 1 1k 1k")
            gain = session.value("abs(v(xcomparator.outp) - v(xcomparator.outn))")
            session.command(f"noise v(xcomparator.outp, xcomparator.outn) vinput_p {NOISE_BAND}")
            session.command("setplot noise2")
            output_rms = session.value("onoise_total")
        if not gain > 1:
            raise SpiceError(f"the preamp's low-frequency gain is {gain}")
        return output_rms / gain

    def sampler(self):
        """The on-resistance table of each side, closed through its own gate driver."""
        files = {side: self.folder / f"characterise_sampler_{side}.txt" for side in "pn"}
        for path in files.values():
            path.unlink(missing_ok=True)
        with self.session("characterise_sampler", SAMPLER_DECK, step=PLATE_STEP_V) as session:
            session.command("set wr_singlescale")
            session.command("set wr_vecnames")
            for side in "pn":
                session.command(f"dc vinput_{side} {SWEEP_START_V} {SWEEP_STOP_V} {SWEEP_STEP_V}")
                session.command(f"wrdata {files[side].name} i(vstep_{side})")
        table = {}
        for side in "pn":
            table["volts"], table[f"{side}_ohms"] = on_resistance(files[side], f"vstep_{side}")
        return table

    def wake(self, trim_code):
        release = BIAS_RELEASE_US
        with self.session("characterise_wake", WAKE_DECK, release=release, release_end=release + 0.001,
                          trim=trim_sources(trim_code, self.values["vdd"])) as session:
            session.command("save i(vib)")
            session.command("tran 2n 12u")
            session.command("set wr_singlescale")
            session.command("set wr_vecnames")
            session.command("wrdata characterise_wake.txt i(vib)")
        columns = waveforms.load(self.folder / "characterise_wake.txt", ["i(vib)"])
        seconds = settle_time(columns["time"], columns["i(vib)"], release * 1e-6, BIAS_TOLERANCE, 10e-6)
        return seconds * 1e6

    def run(self, trim_code=None):
        """The model's parameter set; with no trim code, the comparator's own production search picks one."""
        trim_code, offset_v = self.offset(trim_code)
        parameters = {
            "vref_v": self.values["vref"],
            "vcm_v": self.values["vcm"],
            "cdac": self.dac(trim_code),
            "offset_v": offset_v,
            "noise_v_rms": self.noise(trim_code),
            "bias_ready_us": self.wake(trim_code),
            "sampler": self.sampler(),
            "source_ohms": SOURCE_OHMS,
        }
        notes = {"corner": self.values["corner"], "trim_code": trim_code,
                 "noise_v_rms": "estimate from .noise of the preamp and trim at the latch's reset state",
                 "sampler": f"DC on-resistance of each closed side with {PLATE_STEP_V * 1e3:g} mV across it",
                 "source_ohms": "the transistor benches' source on each pin"}
        (self.folder / "model_parameters.json").write_text(json.dumps({"parameters": parameters, "notes": notes},
                                                                      indent=1) + "\n")
        return parameters
