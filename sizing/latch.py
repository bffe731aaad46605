#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import preamp  # noqa: E402
import tables  # noqa: E402

INPUT_WIDTH = 4.0  # um
INPUT_LENGTH = 0.5  # um
MATCHING_MV_UM = 3.356  # kit's sw_mm_vth0 for nfet_01v8, per device
OXIDE_FF_PER_UM2 = 8.4  # 4.1 nm gate oxide


def mos(width, length, mult=1):
    return {"w": width, "l": length, "nf": 1, "mult": mult}


# DEVICES
DEVICES = {
    "XMEP": (mos(0.84, 0.15), "en inverter, static"),
    "XMEN": (mos(0.42, 0.15), "en inverter, static"),
    "XMC1P": (mos(1.68, 0.15), "clock NOR, series pull-up, drives tail and four reset gates"),
    "XMC2P": (mos(3.36, 0.25), "clock NOR, series pull-up, off asleep with the clock low, so L = 0.25 and twice the "
                                "width of XMC1P for the same ck edge"),
    "XMC1N": (mos(0.84, 0.15), "clock NOR, clk pull-down, starts the reset within one gate delay"),
    "XMC2N": (mos(0.42, 0.15), "clock NOR, enb pull-down, static"),
    "XMT": (mos(2, 0.15), "tail, strong inversion so the pair sees the whole preamp common mode"),
    "XM1": (mos(INPUT_WIDTH, INPUT_LENGTH), "input pair, W L = 2 um2, 3.4 mV sigma before the preamp gain"),
    "XM2": (mos(INPUT_WIDTH, INPUT_LENGTH), "input pair, W L = 2 um2, 3.4 mV sigma before the preamp gain"),
    "XM3": (mos(2, 0.5), "cross-coupled nfet, L = 0.5 because at minimum length its mismatch set the offset"),
    "XM4": (mos(2, 0.5), "cross-coupled nfet, L = 0.5 because at minimum length its mismatch set the offset"),
    "XM5": (mos(2, 0.5), "cross-coupled pfet, L = 0.5 because at minimum length its mismatch set the offset"),
    "XM6": (mos(2, 0.5), "cross-coupled pfet, L = 0.5 because at minimum length its mismatch set the offset"),
    "XMR1": (mos(0.42, 0.15), "reset of the pair drain, 250 ns to do it"),
    "XMR2": (mos(0.42, 0.15), "reset of the output node, 250 ns to do it"),
    "XMR3": (mos(0.42, 0.15), "reset of the output node, 250 ns to do it"),
    "XMR4": (mos(0.42, 0.15), "reset of the pair drain, 250 ns to do it"),
    "XMB1P": (mos(0.84, 0.25), "buffer of x, off asleep, L = 0.25 and 0.84 um keep the threshold of 0.42/0.15"),
    "XMB1N": (mos(0.42, 0.15), "buffer of x, keeps the SR state off the StrongARM loads, low threshold"),
    "XMB2P": (mos(0.84, 0.25), "buffer of y, off asleep, L = 0.25 and 0.84 um keep the threshold of 0.42/0.15"),
    "XMB2N": (mos(0.42, 0.15), "buffer of y, keeps the SR state off the StrongARM loads, low threshold"),
    "XMQ1P": (mos(0.84, 0.15), "SR NOR, two in series"),
    "XMQ2P": (mos(0.84, 0.25), "SR NOR, two in series, off asleep when q is low, L = 0.25 against leakage"),
    "XMQ1N": (mos(0.42, 0.15), "SR NOR, set from yb"),
    "XMQ2N": (mos(0.42, 0.15), "SR NOR feedback"),
    "XMQ3P": (mos(0.84, 0.15), "SR NOR, two in series"),
    "XMQ4P": (mos(0.84, 0.25), "SR NOR, two in series, off asleep when q is high, L = 0.25 against leakage"),
    "XMQ3N": (mos(0.42, 0.15), "SR NOR, set from xb"),
    "XMQ4N": (mos(0.42, 0.15), "SR NOR feedback"),
}


def sizes():
    return {name: dict(values) for name, (values, _) in DEVICES.items()}


def input_capacitance_ff():
    """Gate load one latch input puts on a preamp output: oxide and both overlaps."""
    return INPUT_WIDTH * INPUT_LENGTH * OXIDE_FF_PER_UM2 + 2 * preamp.OVERLAP_FF_PER_UM * INPUT_WIDTH


def offset_sigma_mv():
    return MATCHING_MV_UM * math.sqrt(2 / (INPUT_WIDTH * INPUT_LENGTH))


def main():
    print("device  w      l      nf  mult  reason")
    for name, (values, reason) in DEVICES.items():
        print(f"{name:7s} {values['w']:<6g} {values['l']:<6g} {values['nf']:<3d} {values['mult']:<5d} {reason}")
    print()
    print(f"latch offset sigma = {offset_sigma_mv():.2f} mV at its own input")
    print(f"load on each preamp output = {input_capacitance_ff():.1f} fF")
    for corner in tables.CORNERS:
        referred = offset_sigma_mv() / preamp.gain(corner)
        total = math.hypot(referred, preamp.offset_sigma_mv())
        print(f"{corner}: latch offset at the comparator input = {referred:.2f} mV, "
              f"comparator sigma = {total:.2f} mV, inverter delay = {tables.inverter_delay_ps(corner):.0f} ps")


if __name__ == "__main__":
    main()
