"""Sleep current of each block, with the clock running and stopped, from a copy of the sleep bench's run deck."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import current_post  # noqa: E402
import waveforms  # noqa: E402

SUPPLIES = ("vdda", "vddd")
# Blocks are split inside these subcircuits; the comparator's own instance is split again inside it.
SPLIT = ("nemwakesar", "comparator")
PERIOD = 500e-9
STOP = 12e-6  # the clock stops here in the stopped records
STOPPED_WINDOW = (15e-6, 30e-6)
RUNNING_PERIODS = 40
NGSPICE_SECONDS = 1800
VARIANTS = ("running", "stopped low", "stopped high")

# GROUPS
# Each meter is summed into the block named by the first pattern that matches its instance.
GROUPS = (
    ("detector", r"xdetector"),
    ("clock buffer", r"xclock_buffer"),
    ("preamp", r"xpreamp"),
    ("trim", r"xtrim"),
    ("latch", r"xlatch"),
    ("bias", r"xbias"),
    ("sampler", r"xsampler"),
    ("DAC drivers", r"xdrv_"),
    ("spare bias load", r"xspare_load"),
)


class BreakdownError(Exception):
    pass


def logical_lines(text):
    """The deck's lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supplies(text):
    """The deck with every instance inside SPLIT fed from each supply through its own 0 V meter.

    Returns the new text and the meters as {(subcircuit, instance, supply): meter name}."""
    output, meters, inside = [], {}, None
    for line in logical_lines(text):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"] and len(words) > 1 and lowered[1] in SPLIT:
            inside = lowered[1]
        elif lowered[:1] == [".ends"]:
            inside = None
        elif inside and lowered and lowered[0].startswith("x"):
            name = lowered[0]
            plain = [index for index, word in enumerate(words) if "=" not in word]
            nodes = range(1, plain[-1])  # the last plain word is the subcircuit or model
            fed = sorted({lowered[index] for index in nodes if lowered[index] in SUPPLIES})
            for supply in fed:
                meter = f"vmeter_{name}_{supply}"
                meters[(inside, name, supply)] = meter
                output.append(f"{meter} {supply} {supply}_{name} 0")
            words = [f"{word}_{name}" if index in nodes and lowered[index] in SUPPLIES else word
                     for index, word in enumerate(words)]
            line = " ".join(words)
        output.append(line)
    if not any(key[0] == "nemwakesar" for key in meters):
        raise BreakdownError("no instance of nemwakesar is fed from vdda or vddd in the deck")
    return "\n".join(output) + "\n", meters


def stopped_clock(vdd_expression, level):
    """A PWL clock like the bench's 2 MHz pulse that stops after STOP, low or high."""
    points = [(0.0, "0")]
    rise = 250e-9
    while rise + PERIOD / 2 <= STOP + 1e-12:
        points += [(rise, "0"), (rise + 1e-9, vdd_expression), (rise + 250e-9, vdd_expression),
                   (rise + 251e-9, "0")]
        rise += PERIOD
    if level == "high":
        points += [(rise, "0"), (rise + 1e-9, vdd_expression)]
    return "pwl(" + " ".join(f"{time * 1e9:.0f}n {value}" for time, value in points) + ")"


def vector(subcircuit, meter):
    """ngspice's name for the current of a meter placed in subcircuit."""
    path = "xmacro" if subcircuit == "nemwakesar" else "xmacro.xcomparator"
    return f"i(v.{path}.{meter})"


def variant_deck(text, meters, variant, record):
    """The split deck for one clock variant, writing its meters to record."""
    lines = text.splitlines()
    clock = [index for index, line in enumerate(lines) if re.match(r"vclk\s+clk\s+0\s", line, re.I)]
    if len(clock) != 1:
        raise BreakdownError(f"expected one clock source vclk, found {len(clock)}")
    if variant != "running":
        lines[clock[0]] = f"vclk clk 0 {stopped_clock('{vdd}', variant.split()[1])}"
    control = [index for index, line in enumerate(lines) if line.strip().lower().startswith("wrdata")]
    if len(control) != 1:
        raise BreakdownError(f"expected one wrdata line, found {len(control)}")
    names = ["v(clk)", "v(awake)", "i(vdda_supply)", "i(vddd_supply)"]
    names += [vector(subcircuit, meter) for (subcircuit, _, _), meter in sorted(meters.items())]
    lines[control[0]] = f"wrdata {record} " + " ".join(names)
    saves = [index for index, line in enumerate(lines) if line.strip().lower().startswith("save ")]
    for index in saves:
        lines[index] = "save " + " ".join(names)
    return "\n".join(lines) + "\n", names


def drawn(columns, name, variant, vdd):
    """Mean current in A, from the last RUNNING_PERIODS clock periods or the stopped window."""
    time = columns["time"]
    if variant == "running":
        return waveforms.mean_over_last_periods(time, columns[name], columns["v(clk)"], vdd / 2, RUNNING_PERIODS)
    start, stop = STOPPED_WINDOW
    if time[-1] < stop:
        raise BreakdownError(f"record ends at {time[-1]:.3g} s, before the stopped window's end")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, columns[name]), grid) / (stop - start))


def block_currents(columns, meters, variant, vdd):
    """{block: A} for one record, and the supplies' total drawn. A supply current that the meters do not
    account for, a meter in no group, or a wake raises."""
    if columns["v(awake)"].max() > vdd / 2:
        raise BreakdownError(f"the macro woke in the {variant} record")
    blocks = {block: 0.0 for block, _ in GROUPS}
    metered = 0.0
    for (subcircuit, instance, _), meter in meters.items():
        if subcircuit == "nemwakesar" and instance == "xcomparator":
            continue  # its current is split inside it
        group = next((block for block, pattern in GROUPS if re.fullmatch(pattern + r".*", instance)), None)
        if group is None:
            raise BreakdownError(f"instance {instance} belongs to no group")
        current = drawn(columns, vector(subcircuit, meter), variant, vdd)
        blocks[group] += current
        metered += current
    total = -sum(drawn(columns, f"i({supply}_supply)", variant, vdd) for supply in SUPPLIES)
    if abs(total - metered) > 1e-9 + 1e-3 * abs(total):
        raise BreakdownError(f"{variant}: supplies deliver {total * 1e6:.4f} uA, meters see {metered * 1e6:.4f} uA")
    return blocks, total


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        raise BreakdownError(f"{name}: ngspice timed out after {NGSPICE_SECONDS} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise BreakdownError(f"{name}: ngspice failed, see {folder / (name + '.log')}")


def vdd_of(text):
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not found:
        raise BreakdownError("the run deck defines no vdd")
    return float(found[-1])


def table(results, bench):
    lines = ["| Block | Clock running | Stopped low | Stopped high |", "|---|---|---|---|"]
    order = sorted(results["running"][0], key=lambda block: -results["running"][0][block])
    for block in order:
        lines.append(f"| {block} | " + " | ".join(f"{results[variant][0][block] * 1e6:.3f} uA"
                                                 for variant in VARIANTS) + " |")
    lines.append("| total of vdda and vddd | " + " | ".join(f"{results[variant][1] * 1e6:.3f} uA"
                                                          for variant in VARIANTS) + " |")
    lines.append(f"| the bench's own record | {bench * 1e6:.3f} uA | | |")
    return "\n".join(lines)


def bench_figure(run, vdd):
    """The sleep bench's own figure from its record, as its post script takes it."""
    names = ["v(clk)", "v(awake)", *current_post.SUPPLIES, current_post.REFERENCE]
    columns = waveforms.load(run / "sleep.txt", names)
    drawn = current_post.currents(columns, "v(clk)", RUNNING_PERIODS, vdd, asleep=True)
    return sum(drawn[name] for name in current_post.SUPPLIES)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the sleep bench at one corner (run.sp, cells.spice)")
    parser.add_argument("out", type=Path, help="markdown record to write")
    parser.add_argument("--command", default="make sleep-breakdown", help="the command to name in the record")
    args = parser.parse_args()
    try:
        text = (args.run / "run.sp").read_text()
        vdd = vdd_of(text)
        split, meters = split_supplies(text)
        decks = {variant: variant_deck(split, meters, variant, f"breakdown_{variant.replace(' ', '_')}.txt")
                 for variant in VARIANTS}
        with ThreadPoolExecutor(len(VARIANTS)) as pool:
            list(pool.map(lambda variant: simulate(args.run, f"breakdown_{variant.replace(' ', '_')}",
                                                   decks[variant][0]), VARIANTS))
        results = {}
        for variant in VARIANTS:
            record = args.run / f"breakdown_{variant.replace(' ', '_')}.txt"
            columns = waveforms.load(record, decks[variant][1])
            results[variant] = block_currents(columns, meters, variant, vdd)
        bench = bench_figure(args.run, vdd)
    except (OSError, ValueError, BreakdownError) as error:
        raise SystemExit(f"sleep_breakdown: {error}") from None
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    corner = text.splitlines()[0].lstrip("* ").strip()
    body = table(results, bench)
    print(body)
    args.out.write_text(
        "# Sleep current by block\n\n"
        f"Generated by `{args.command}` (benches/sleep_breakdown.py) on commit {commit}. Do not edit.\n\n"
        f"The sleep bench's run deck ({corner}), with every block inside the macro and inside the comparator fed "
        "through its own 0 V source, is simulated three times: with the bench's 2 MHz clock (mean over the last "
        f"{RUNNING_PERIODS} periods), and with the clock stopped low or high after {STOP * 1e6:.0f} us (mean from "
        f"{STOPPED_WINDOW[0] * 1e6:.0f} to {STOPPED_WINDOW[1] * 1e6:.0f} us). The macro stays asleep in each. The "
        "preamp, trim and latch are their extracted layouts and the other blocks schematics. The controller is "
        "simulated as logic, so its current is the flow's and not in this table. The 0 V sources move the "
        "solution slightly, so the running total is set beside the figure of the bench's own record.\n\n" + body + "\n")


if __name__ == "__main__":
    main()
