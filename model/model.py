"""Runs the real-number model of the converter in Icarus: codes for a list of inputs, and the wake from sleep."""

import copy
import csv
import json
import math
import numbers
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "nemwakesar_model.sv", ROOT / "rtl" / "nemwakesar_ctrl.sv"]
UNIT_F = 50e-15
GROUPS = 9
UP_GROUPS = 8
SIDE_KEYS = {"dn_f", "up_f", "termination_f", "parasitic_f"}
SAMPLER_KEYS = {"volts", "p_ohms", "n_ohms"}
TOP_KEYS = {"vref_v", "vcm_v", "cdac", "offset_v", "noise_v_rms", "bias_ready_us", "sampler", "source_ohms"}
TABLE_MAX = 256              # sampler table entries the model holds
CLOCK_NS = 500.0
FRAME_NS = 16 * CLOCK_NS     # continuous mode
SINE_STEP_NS = 25.0          # divides 250 ns; SNDR within 0.05 dB of a 10 ns step on both sines at ss_cold
COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S = 120          # hang guard; 20 000 frames take about 5 s, and 4096 frames of a sine about 30 s
WAKE_STEP_NS = 20001.0       # 1 ns after a falling clock edge, macro long asleep


class ModelError(RuntimeError):
    """The model could not be built or run, or gave an unusable result."""


def ideal_parameters():
    """Every unit 1, the termination one unit minus Cp, so array and Cp add up to exactly 512 units."""
    parasitic = 0.8 * UNIT_F
    side = {
        "dn_f": [UNIT_F] + [UNIT_F * 2 ** (group - 1) for group in range(1, GROUPS)],
        "up_f": [UNIT_F * 2 ** (group - 1) for group in range(1, GROUPS)],
        "termination_f": UNIT_F - parasitic,
        "parasitic_f": parasitic,
    }
    sampler = {"volts": [0.0, 1.2], "p_ohms": [0.0, 0.0], "n_ohms": [0.0, 0.0]}
    return {"vref_v": 1.2, "vcm_v": 0.6, "cdac": {"p": copy.deepcopy(side), "n": copy.deepcopy(side)},
            "offset_v": 0.0, "noise_v_rms": 0.0, "bias_ready_us": 1.0, "sampler": sampler, "source_ohms": 0.0}


# PARAMETER CHECKS

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not finite")
    return value


def _keys(mapping, expected, where):
    if not isinstance(mapping, dict):
        raise ValueError(f"{where}: expected a mapping, got {type(mapping).__name__}")
    missing = expected - mapping.keys()
    extra = mapping.keys() - expected
    if missing or extra:
        raise ValueError(f"{where}: missing {sorted(missing)}, unknown {sorted(extra)}")


def _capacitances(values, length, where):
    if not isinstance(values, (list, tuple)) or len(values) != length:
        raise ValueError(f"{where}: expected a list of {length} capacitances")
    result = []
    for index, value in enumerate(values):
        value = _number(value, f"{where}[{index}]")
        if value < 0:
            raise ValueError(f"{where}[{index}]: negative capacitance {value}")
        result.append(value)
    return result


def _sampler(table):
    _keys(table, SAMPLER_KEYS, "sampler")
    checked = {}
    for key in sorted(SAMPLER_KEYS):
        values = table[key]
        if not isinstance(values, (list, tuple)):
            raise ValueError(f"sampler.{key}: expected a list")
        checked[key] = [_number(value, f"sampler.{key}[{index}]") for index, value in enumerate(values)]
    size = len(checked["volts"])
    if not 2 <= size <= TABLE_MAX:
        raise ValueError(f"sampler.volts: {size} entries, 2 to {TABLE_MAX} needed")
    for index in range(1, size):
        if checked["volts"][index] <= checked["volts"][index - 1]:
            raise ValueError(f"sampler.volts[{index}]: {checked['volts'][index]} does not increase")
    for side in "pn":
        ohms = checked[f"{side}_ohms"]
        if len(ohms) != size:
            raise ValueError(f"sampler.{side}_ohms: {len(ohms)} entries against {size} volts")
        for index, value in enumerate(ohms):
            if value < 0:
                raise ValueError(f"sampler.{side}_ohms[{index}]: negative resistance {value}")
    return checked


def validate(parameters):
    """A checked copy with plain floats; raises ValueError on any missing, extra or unusable entry."""
    _keys(parameters, TOP_KEYS, "parameters")
    _keys(parameters["cdac"], {"p", "n"}, "cdac")
    checked = {key: _number(parameters[key], key) for key in TOP_KEYS - {"cdac", "sampler"}}
    if checked["vref_v"] <= 0:
        raise ValueError(f"vref_v: {checked['vref_v']} must be positive")
    for key in ("noise_v_rms", "bias_ready_us", "source_ohms"):
        if checked[key] < 0:
            raise ValueError(f"{key}: {checked[key]} must not be negative")
    checked["cdac"] = {}
    for side in "pn":
        where = f"cdac.{side}"
        given = parameters["cdac"][side]
        _keys(given, SIDE_KEYS, where)
        entry = {
            "dn_f": _capacitances(given["dn_f"], GROUPS, f"{where}.dn_f"),
            "up_f": _capacitances(given["up_f"], UP_GROUPS, f"{where}.up_f"),
            "termination_f": _capacitances([given["termination_f"]], 1, f"{where}.termination_f")[0],
            "parasitic_f": _capacitances([given["parasitic_f"]], 1, f"{where}.parasitic_f")[0],
        }
        if sum(entry["dn_f"]) + sum(entry["up_f"]) + entry["termination_f"] <= 0:
            raise ValueError(f"{where}: the array has no capacitance")
        checked["cdac"][side] = entry
    checked["sampler"] = _sampler(parameters["sampler"])
    return checked


def parameter_lines(parameters):
    """The model's parameter file: one "name index value" line each, index 0 for a scalar."""
    checked = validate(parameters)
    lines = []
    for side in "pn":
        entry = checked["cdac"][side]
        lines += [f"dn_{side} {group} {value!r}" for group, value in enumerate(entry["dn_f"])]
        lines += [f"up_{side} {group} {value!r}" for group, value in enumerate(entry["up_f"], 1)]
        lines.append(f"termination_{side} 0 {entry['termination_f']!r}")
        lines.append(f"parasitic_{side} 0 {entry['parasitic_f']!r}")
    for key in ("offset_v", "noise_v_rms", "bias_ready_us", "source_ohms"):
        lines.append(f"{key} 0 {checked[key]!r}")
    for name, key in (("sampler_v", "volts"), ("sampler_p", "p_ohms"), ("sampler_n", "n_ohms")):
        lines += [f"{name} {index} {value!r}" for index, value in enumerate(checked["sampler"][key])]
    return checked, "\n".join(lines) + "\n"


# ICARUS

def run_icarus(command, folder, timeout, what):
    """One iverilog or vvp call under a time-out; a failure, or an error in its log, raises ModelError."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{what} timed out after {timeout} s") from error
    except OSError as error:
        raise ModelError(f"{what} could not start: {error}") from error
    log = result.stdout + result.stderr
    (Path(folder) / f"{what}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{what} failed with exit {result.returncode}: {log.strip()[-2000:]}")
    if "FATAL" in log or "ERROR" in log:
        raise ModelError(f"{what} reported an error: {log.strip()[-2000:]}")
    return log


def compile_bench(bench, folder):
    """iverilog -g2012 of the model, the controller and one bench into folder; returns the compiled file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / bench
    output.unlink(missing_ok=True)
    sources = [str(ROOT / "model" / f"{bench}.sv")] + [str(path) for path in SOURCES]
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(output)] + sources
    run_icarus(command, folder, COMPILE_TIMEOUT_S, f"{bench}_compile")
    if not output.exists():
        raise ModelError(f"iverilog wrote no {output}")
    return output


def _plusargs(checked, parameter_file, seed):
    return [f"+parameters={parameter_file}", f"+seed={int(seed)}",
            f"+vref={checked['vref_v']!r}", f"+vcm={checked['vcm_v']!r}"]


def parse_code(text):
    """One 10-bit code written as binary; an unknown bit or a wrong width raises."""
    text = text.strip()
    if len(text) != 10 or set(text) - {"0", "1"}:
        raise ModelError(f"unusable code {text!r}")
    return int(text, 2)


# CONVERSIONS

def convert(parameters, differential_volts, seed, folder):
    """Codes of the continuous mode, one frame per input (inp = vcm + v/2, inn = vcm - v/2), in order."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    volts = [_number(value, "input") for value in differential_volts]
    if not volts:
        raise ValueError("no inputs to convert")
    checked, lines = parameter_lines(parameters)
    (folder / "parameters.txt").write_text(lines)
    (folder / "inputs.txt").write_text("".join(f"{value!r}\n" for value in volts))
    codes_file = folder / "codes.txt"
    codes_file.unlink(missing_ok=True)

    bench = compile_bench("convert_bench", folder)
    command = ["vvp", "-n", str(bench)] + _plusargs(checked, folder / "parameters.txt", seed)
    command += [f"+inputs={folder / 'inputs.txt'}", f"+codes={codes_file}"]
    run_icarus(command, folder, RUN_TIMEOUT_S + len(volts) // 200, "convert_bench")

    if not codes_file.exists():
        raise ModelError("the model wrote no codes")
    codes = [parse_code(line) for line in codes_file.read_text().splitlines()]
    if len(codes) != len(volts):
        raise ModelError(f"{len(codes)} codes for {len(volts)} inputs")
    return codes


def convert_sine(parameters, cycles, samples, level_dbfs, phase, seed, folder, step_ns=SINE_STEP_NS):
    """Codes of the continuous mode on inp = vcm + a/2 sin(2 pi f t + phase), inn = vcm - a/2 sin(...).

    a is vref at level_dbfs, f puts cycles periods in samples frames, and phase is taken at time zero of the
    simulation. The pins move every step_ns, which must divide half a clock period, and each code's sampling
    instant must lie exactly one frame after the one before.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(samples, bool) or not isinstance(samples, numbers.Integral) or samples < 1:
        raise ValueError(f"samples: {samples!r} is no positive count")
    cycles = _number(cycles, "cycles")
    if not 0 < cycles < samples / 2:
        raise ValueError(f"cycles: {cycles} must lie between 0 and half of {samples} samples")
    level = _number(level_dbfs, "level_dbfs")
    phase = _number(phase, "phase")
    step = _number(step_ns, "step_ns")
    if not 0 < step <= CLOCK_NS / 2 or abs(CLOCK_NS / 2 / step - round(CLOCK_NS / 2 / step)) > 1e-9:
        raise ValueError(f"step_ns: {step} does not divide half a clock period")
    checked, lines = parameter_lines(parameters)
    amplitude = checked["vref_v"] * 10 ** (level / 20)
    frequency = cycles / (samples * FRAME_NS * 1e-9)
    (folder / "parameters.txt").write_text(lines)
    codes_file = folder / "codes.txt"
    codes_file.unlink(missing_ok=True)

    bench = compile_bench("sine_bench", folder)
    command = ["vvp", "-n", str(bench)] + _plusargs(checked, folder / "parameters.txt", seed)
    command += [f"+amplitude={amplitude!r}", f"+frequency={frequency!r}", f"+phase={phase!r}",
                f"+step_ns={step!r}", f"+samples={samples}", f"+codes={codes_file}"]
    run_icarus(command, folder, RUN_TIMEOUT_S + samples // 10, "sine_bench")

    if not codes_file.exists():
        raise ModelError("the model wrote no codes")
    codes = []
    instants = []
    for line in codes_file.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"unusable sine bench line {line!r}")
        codes.append(parse_code(fields[0]))
        try:
            instants.append(float(fields[1]))
        except ValueError as error:
            raise ModelError(f"unusable sampling instant in {line!r}") from error
    if len(codes) != samples:
        raise ModelError(f"{len(codes)} codes for {samples} samples")
    for index in range(1, samples):
        if abs(instants[index] - instants[index - 1] - FRAME_NS) > 1e-3:
            raise ModelError(f"code {index} was sampled {instants[index] - instants[index - 1]} ns after the one "
                             f"before, not {FRAME_NS}")
    return codes


# WAKE FROM SLEEP

def wake(parameters, step_volts, band_v, folder, seed=1, waveform=None):
    """Event-woken step from zero to step_volts, 1 ns after a falling clock edge, band_v = th_hi - th_lo.

    Returns the delay to the first rising edge of valid, its code and the event flags held with it. With
    waveform set, a CSV of the pins and top plates at every clock edge (2 ns after it) is written there.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    step = _number(step_volts, "step_volts")
    band = _number(band_v, "band_v")
    if band <= 0:
        raise ValueError(f"band_v: {band} must be positive")
    checked, lines = parameter_lines(parameters)
    (folder / "parameters.txt").write_text(lines)
    result_file = folder / "wake.json"
    result_file.unlink(missing_ok=True)

    bench = compile_bench("wake_bench", folder)
    command = ["vvp", "-n", str(bench)] + _plusargs(checked, folder / "parameters.txt", seed)
    command += [f"+step={step!r}", f"+band={band!r}", f"+step_ns={WAKE_STEP_NS!r}", f"+result={result_file}"]
    if waveform is not None:
        command.append(f"+waveform={Path(waveform).resolve()}")
    run_icarus(command, folder, RUN_TIMEOUT_S, "wake_bench")

    if not result_file.exists():
        raise ModelError("the wake bench wrote no result")
    try:
        result = json.loads(result_file.read_text())
        delay_ns = _number(result["valid_ns"], "valid_ns") - _number(result["step_ns"], "step_ns")
        code = parse_code(result["code"])
        flags = (int(result["evt_hi"]), int(result["evt_lo"]))
    except (KeyError, ValueError, TypeError) as error:
        raise ModelError(f"unusable wake result: {error}") from error
    if delay_ns <= 0:
        raise ModelError(f"valid rose {delay_ns} ns after the step")
    return {"event_to_code_us": delay_ns / 1000.0, "code": code, "evt_hi": flags[0], "evt_lo": flags[1]}


def event_to_code_us(parameters, step_volts, band_v, folder, seed=1, waveform=None):
    """Microseconds from the input step to the rising edge of valid of the first frame after the wake."""
    return wake(parameters, step_volts, band_v, folder, seed, waveform)["event_to_code_us"]


def read_waveform(path):
    """Columns of a waveform CSV written by wake(), as lists of floats keyed by name."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise ModelError(f"{path}: no waveform rows")
    names = rows[0]
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if len(row) != len(names):
            raise ModelError(f"{path}: row of {len(row)} fields against {len(names)} names")
        for name, field in zip(names, row):
            columns[name].append(float(field))
    return columns
