#!/usr/bin/env python3
"""Datasheet plots from the run folders of one `signoff run signoff/nemwakesar.toml`."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import linearity  # noqa: E402
import wake as wake_bench  # noqa: E402
import waveforms  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("figures: matplotlib is needed (pip install matplotlib)")

CORNERS = ("tt", "ss_cold", "ff_hot")
CONVERSION = re.compile(r"^input ([-+]\d\.\d\d) FS \(\s*([-+]?\d+\.\d+) mV\): code\s+(\d+), ideal\s+(\d+), error ([-+]\d+)$")
SIZE = (6.4, 3.6)
DPI = 110


def conversions(log):
    """(input mV, code error) pairs from converter_dc's output; a log with no conversion raises."""
    rows = [CONVERSION.match(line.strip()) for line in Path(log).read_text().splitlines()]
    rows = [(float(found.group(2)), int(found.group(5))) for found in rows if found]
    if not rows:
        raise ValueError(f"{log}: no conversions in it")
    return rows


def code_error(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for marker, corner in zip("os^", CORNERS):
        rows = conversions(spec / "converter_dc" / corner / "command.log")
        axes.plot([volts for volts, _ in rows], [error for _, error in rows], marker=marker, linestyle="-",
                  label=corner)
    axes.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-1.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(-2, 2)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("code error (LSB)")
    axes.set_title("Code error after trim, transistors with extracted core")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "code_error.png", dpi=DPI)


def wake(spec, out):
    bits = [f"v(dout{bit})" for bit in range(9, -1, -1)]
    columns = waveforms.load(spec / "wake" / "tt" / "wake.txt", ["differential", "v(valid)", "v(awake)"] + bits)
    time = columns["time"] * 1e6
    # the worst step, at the ignored edge, is the record's last step up
    steps = waveforms.rising_crossings(time, columns["differential"], wake_bench.STEP_LEVEL_V)
    if len(steps) == 0:
        raise ValueError("the wake record holds no step up")
    last_step = steps[-1]
    window = time > last_step - 0.5
    vdd = max(columns["v(awake)"].max(), 1.0)
    code = np.zeros_like(time)
    for name in bits:
        code = code * 2 + (columns[name] > vdd / 2)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    upper.plot(time[window], columns["differential"][window] * 1e3, label="inp - inn (mV)")
    upper.set_ylabel("input (mV)")
    upper.grid(alpha=0.3)
    upper.set_title("Event to first code at tt, transistors with extracted core")
    lower.plot(time[window], columns["v(awake)"][window], label="awake")
    lower.plot(time[window], columns["v(valid)"][window], label="valid")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    codes = lower.twinx()
    codes.step(time[window], code[window], where="post", color="black", linewidth=0.8, label="dout")
    codes.set_ylabel("dout")
    lower.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "event_to_code.png", dpi=DPI)


def model_record(spec):
    return json.loads((spec / "model_sine" / "ss_cold" / "model_sine.json").read_text())


def spectrum(spec, out):
    record = model_record(spec)
    codes = np.asarray(record["sine_codes"])
    power = linearity.spectrum_dbfs(codes)
    sndr = linearity.sndr_db(codes, record["cycles"])
    frequency = np.arange(power.size) / codes.size * 125.0
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], power[1:], linewidth=0.7)
    axes.set_xlabel("frequency (kHz) at 125 kS/s")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model spectrum at ss_cold, {codes.size} samples, SNDR {sndr:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=DPI)


def dnl(spec, out):
    values = np.asarray(model_record(spec)["dnl_lsb"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(np.arange(1, values.size + 1), values, linewidth=0.7)
    axes.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_ylim(-1, 1)
    axes.set_title(f"Model DNL at ss_cold from a code-density ramp, worst {linearity.worst(values):.2f} LSB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_dnl.png", dpi=DPI)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/nemwakesar/spec")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for plot in (code_error, wake, spectrum, dnl):
        plot(arguments.spec, arguments.out)


if __name__ == "__main__":
    main()
