#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

# BIAS AND PAIR
BIAS_CURRENT = 1.0e-6  # A, sunk from ib by the bias block
MIRROR_SEGMENTS = 5  # pfet units in the ib diode, each carries I_B / 5
TAIL_SEGMENTS = 2  # pfet units copied into the tail reference
TAIL_CURRENT = BIAS_CURRENT * TAIL_SEGMENTS / MIRROR_SEGMENTS
BRANCH_CURRENT = TAIL_CURRENT / 2

PAIR_DEVICE = "nfet_01v8_lvt"
PAIR_WIDTH = 8.0  # um
PAIR_LENGTH = 1.0  # um

# Gate-drain capacitance that sees the Miller gain. The kit's cgdo alone gives 0.245 fF/um; an AC run of the
# preamp at tt showed 0.34 fF/um once fringe and bias dependence are in.
OVERLAP_FF_PER_UM = 0.34

# Threshold matching constants per device from the kit's mismatch model (sw_mm_vth0), mV um.
PAIR_MATCHING_MV_UM = 5.456
RESISTOR_MATCHING = 0.0206  # high_po body, relative, um

# LOAD
SHEET_OHMS = 325.0  # res_high_po body at tt
HEAD_OHMS = 345.8 / 0.51  # contact head of one piece, as the kit models it
RESISTOR_WIDTH = 0.35  # um, the 0p35 cell
LOAD_PIECES = 4  # series pieces a side
PIECE_LENGTH = 215.0  # um

COMMON_MODE = 0.6  # V, held by the DAC switching scheme
SUPPLY = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
THERMAL_VOLTAGE = {"tt": 0.02585, "ss_cold": 0.02008, "ff_hot": 0.03257}


def load_resistance():
    # body width and length as the kit's model trims them for a 0.35 um stripe
    width = RESISTOR_WIDTH - 0.001 - 0.0672 * (0.69 - RESISTOR_WIDTH)
    return LOAD_PIECES * (SHEET_OHMS * (PIECE_LENGTH + 0.247) / width + HEAD_OHMS)


def pair_point(corner):
    """Operating point of one pair device at half the tail current."""
    density = BRANCH_CURRENT / PAIR_WIDTH
    gm_id = tables.at_current_density(PAIR_DEVICE, corner, PAIR_LENGTH, density, "gm_id")
    return {
        "density": density,
        "gm_id": gm_id,
        "gm": gm_id * BRANCH_CURRENT,
        "vgs": tables.vgs_at_current_density(PAIR_DEVICE, corner, PAIR_LENGTH, density),
        "cgg_ff": PAIR_WIDTH * tables.at_current_density(PAIR_DEVICE, corner, PAIR_LENGTH, density, "cgg_ff_per_um"),
    }


def gain(corner):
    return pair_point(corner)["gm"] * load_resistance()


def input_capacitance_ff(corner):
    """Capacitance one preamp input puts on its top plate, in fF, with the Miller part of the drain overlap."""
    point = pair_point(corner)
    return point["cgg_ff"] + OVERLAP_FF_PER_UM * PAIR_WIDTH * gain(corner)


def output_common_mode(corner):
    """Output common mode with the trim at code 16 (16 units on each side)."""
    from trim import unit_current
    return SUPPLY[corner] - (BRANCH_CURRENT + 16 * unit_current()) * load_resistance()


def offset_sigma_mv():
    """Input-referred sigma of the preamp alone: pair thresholds and load resistors, worst corner."""
    pair = PAIR_MATCHING_MV_UM * math.sqrt(2 / (PAIR_WIDTH * PAIR_LENGTH))
    area = RESISTOR_WIDTH * PIECE_LENGTH * LOAD_PIECES
    loads = RESISTOR_MATCHING * math.sqrt(2 / area)
    worst_gm_id = min(pair_point(corner)["gm_id"] for corner in tables.CORNERS)
    return math.hypot(pair, 1e3 * loads / worst_gm_id)


# DEVICES
def mos(width, length, mult=1):
    return {"w": width, "l": length, "nf": 1, "mult": mult}


# The kit's mult only scales the mismatch draw in ngspice, never the current, so copies are repeated devices.
DEVICES = {}
for index in range(MIRROR_SEGMENTS):
    DEVICES[f"XMP1{'ABCDE'[index]}"] = (mos(2, 2), f"ib diode, {index + 1} of {MIRROR_SEGMENTS} units of I_B / 5, L = 2 for matching")
for index in range(TAIL_SEGMENTS):
    DEVICES[f"XMP2{'AB'[index]}"] = (mos(2, 2), f"copy of one ib diode unit, {index + 1} of 2 for the 0.4 uA tail reference")
DEVICES["XMN1"] = (mos(8, 2), "tail reference diode, 50 nA/um")
DEVICES["XMN2"] = (mos(8, 2), "tail, copy of XMN1, weak inversion so 0.1 V of drain is enough at ss_cold")
DEVICES["XMN3"] = (mos(PAIR_WIDTH, PAIR_LENGTH), "pair, lvt for tail headroom at ss_cold, W L = 8 um2 for 2.7 mV sigma")
DEVICES["XMN4"] = (mos(PAIR_WIDTH, PAIR_LENGTH), "pair, lvt for tail headroom at ss_cold, W L = 8 um2 for 2.7 mV sigma")
for side in ("P", "N"):
    for piece in "ABCD":
        DEVICES[f"XR{side}{piece}"] = ({"l": PIECE_LENGTH, "mult": 1},
                                       "load piece, four in series for 0.8 MOhm, gain near 4")


def sizes():
    return {name: dict(values) for name, (values, _) in DEVICES.items()}


def main():
    print("device  w      l      nf  mult  reason")
    for name, (values, reason) in DEVICES.items():
        width = values.get("w", RESISTOR_WIDTH)
        print(f"{name:7s} {width:<6g} {values['l']:<6g} {values.get('nf', 1):<3d} {values['mult']:<5d} {reason}")
    print()
    print(f"tail current = {TAIL_CURRENT * 1e6:.2f} uA")
    print(f"load resistance = {load_resistance() / 1e3:.0f} kOhm")
    print(f"offset sigma = {offset_sigma_mv():.2f} mV")
    for corner in tables.CORNERS:
        point = pair_point(corner)
        headroom = COMMON_MODE - point["vgs"]
        print(f"{corner}: gm/ID = {point['gm_id']:.1f}, vgs = {point['vgs']:.3f} V, tail drain = {headroom:.3f} V, "
              f"gain = {gain(corner):.2f}, output common mode = {output_common_mode(corner):.2f} V, "
              f"input capacitance = {input_capacitance_ff(corner):.1f} fF")


if __name__ == "__main__":
    main()
