"""Sizes of the beta-multiplier bias, and its current at the three corners."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

CURRENT = 1.0e-6  # I_B, each core branch and each output
RATIO = 4  # K, source-degenerated branch over the diode branch
UNIT_WIDTH = 4.0
UNIT_LENGTH = 2.0
CORE_PMOS = "pfet_01v8_lvt"

# HIGH_PO MODEL, 0.35 UM WIDE
# Figures typed from the kit's res_high_po model: body sheet 325 ohm/sq (370 high, 277 low), 0.326 um effective
# width, 0.247 um added length, a 345.8 ohm head scaled by 1.125 at high and 0.875 at low, tc1 0.514e-3 about 30 C.
SHEET = {"typical": 325.0, "high": 370.0, "low": 277.0}
HEAD = {"typical": 1.0, "high": 1.125, "low": 0.875}
RESISTOR_CORNER = {"tt": "typical", "ss_cold": "high", "ff_hot": "low"}
TEMPERATURE = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 105.0}
WIDTH_EFFECTIVE = 0.326

# The K-unit device sits IR above vssa, and its threshold rises by about 0.15 of that (body effect at Vsb near
# 60 mV, read from the block's operating point at tt), so the loop sees R larger by this factor.
BODY = 1.15


def resistance(length, corner):
    flavour = RESISTOR_CORNER[corner]
    body = SHEET[flavour] * (length + 0.247) / WIDTH_EFFECTIVE
    head = 345.8 * HEAD[flavour] / (WIDTH_EFFECTIVE + 0.1558)
    drift = 1 + 0.514e-3 * (TEMPERATURE[corner] - 30.0)
    return (body + head) * drift


def gate_difference(current, corner):
    """Vgs of the diode unit minus Vgs of the K-unit device, both carrying the same current."""
    unit = tables.vgs_at_current_density("nfet_01v8", corner, UNIT_LENGTH, current / UNIT_WIDTH)
    wide = tables.vgs_at_current_density("nfet_01v8", corner, UNIT_LENGTH, current / (RATIO * UNIT_WIDTH))
    return unit - wide


def loop_current(length, corner):
    """Solve Vgs1 - Vgs2 = BODY I R by bisection on log(I)."""
    low, high = math.log(1e-9), math.log(20e-6)
    for _ in range(60):
        middle = 0.5 * (low + high)
        current = math.exp(middle)
        if gate_difference(current, corner) > BODY * current * resistance(length, corner):
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def resistor_length():
    target = gate_difference(CURRENT, "tt") / (BODY * CURRENT)
    lengths = np.arange(5.0, 120.0, 0.01)
    values = np.array([resistance(length, "tt") for length in lengths])
    return round(float(lengths[np.argmin(abs(values - target))]), 2)


def mos(width, length, reason, nf=1, mult=1):
    return {"w": round(width, 2), "l": round(length, 2), "nf": nf, "mult": mult, "reason": reason}


def table():
    """Every device with its parameters and reason."""
    unit = "unit, gm/ID near 20 at 1 uA"
    core_p = "core mirror, L = 4 for matching at unequal Vds"
    devices = {
        "XMN1": mos(UNIT_WIDTH, UNIT_LENGTH, unit),
        "XMN2A": mos(UNIT_WIDTH, UNIT_LENGTH, "K = 4, one of four units"),
        "XMN2B": mos(UNIT_WIDTH, UNIT_LENGTH, "K = 4, one of four units"),
        "XMN2C": mos(UNIT_WIDTH, UNIT_LENGTH, "K = 4, one of four units"),
        "XMN2D": mos(UNIT_WIDTH, UNIT_LENGTH, "K = 4, one of four units"),
        "XMP1": mos(4.0, 4.0, core_p),
        "XMP2": mos(4.0, 4.0, core_p),
        "XMN3": mos(UNIT_WIDTH, UNIT_LENGTH, "copy of the unit, sinks I_B for ib_comp"),
        "XMN4": mos(UNIT_WIDTH, UNIT_LENGTH, "copy of the unit, sinks I_B for ib_spare"),
        "XMS1": mos(0.42, 20.0, "weak start-up pull-up, off in power-down"),
        "XMS2": mos(0.42, 20.0, "start-up pull-up, weaker once ng rises"),
        "XMS3": mos(1.0, 0.5, "lvt, holds su low once the core runs at any corner"),
        "XMS4": mos(0.42, 1.0, "start-up kick from pg into ng"),
        "XMS5": mos(0.42, 0.15, "clears su in power-down"),
        "XMI1": mos(0.42, 0.15, "pd inverter"),
        "XMI2": mos(0.42, 0.15, "pd inverter"),
        "XMD1": mos(0.42, 0.5, "ng to vssa in power-down, L = 0.5 for low leakage"),
        "XMD2": mos(0.42, 0.5, "pg to vdda in power-down, L = 0.5 for low leakage"),
        "XMD3": mos(0.42, 0.5, "ib_comp to vdda in power-down, L = 0.5 for low leakage"),
        "XMD4": mos(0.42, 0.5, "ib_spare to vdda in power-down, L = 0.5 for low leakage"),
        "XR1": {"l": resistor_length(), "mult": 1, "reason": "sets I_B = n Ut ln(K) / R"},
    }
    return devices


def sizes():
    return {name: {key: value for key, value in device.items() if key != "reason"} for name, device in table().items()}


def main():
    devices = table()
    print(f"{'device':8} {'w':>6} {'l':>7} {'nf':>3} {'mult':>4}  reason")
    for name, device in devices.items():
        width = f"{device['w']:.2f}" if "w" in device else "-"
        fingers = device.get("nf", "-")
        print(f"{name:8} {width:>6} {device['l']:>7.2f} {fingers:>3} {device['mult']:>4}  {device['reason']}")

    print()
    length = devices["XR1"]["l"]
    for corner in tables.CORNERS:
        current = loop_current(length, corner)
        gm_id = tables.at_current_density("nfet_01v8", corner, UNIT_LENGTH, current / UNIT_WIDTH, "gm_id")
        print(f"{corner:8} R = {resistance(length, corner) / 1e3:6.1f} kOhm  I_B = {current * 1e6:5.3f} uA  "
              f"unit gm/ID = {gm_id:4.1f}")
    print(f"block current at tt = {4 * loop_current(length, 'tt') * 1e6:.2f} uA (two core branches, two outputs)")


if __name__ == "__main__":
    main()
