#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import preamp  # noqa: E402
import tables  # noqa: E402

# CURRENTS
COPY_SEGMENTS = 2  # pfet units of the preamp's ib diode copied into the trim reference
REFERENCE_SEGMENTS = 25  # nfet units in the trim reference diode
STACK = 8  # series nfet units in one trim unit, so a unit carries one eighth of a reference unit
STEP_WINDOW_MV = (0.68, 1.22)


def reference_current():
    return preamp.BIAS_CURRENT * COPY_SEGMENTS / preamp.MIRROR_SEGMENTS


def unit_current():
    return reference_current() / REFERENCE_SEGMENTS / STACK


def step_mv(corner):
    """Input-referred offset change for one code: two units move from one load to the other."""
    return 1e3 * 2 * unit_current() / preamp.pair_point(corner)["gm"] * MIRROR_CORRECTION


def range_mv(corner):
    return 16 * step_mv(corner)


# MISMATCH
# The kit draws vth0 and voff apart for every device, and in weak inversion both shift the current alike.
VTH0_MATCHING_MV_UM = 3.356  # sky130_fd_pr__nfet_01v8__vth0_slope
VOFF_MATCHING_MV_UM = 7.0  # sky130_fd_pr__nfet_01v8__voff_slope
SIGMAS = 3

# Each bit as (units, segments in series, stacks in parallel).
BITS = ((1, 8, 1), (2, 4, 1), (4, 2, 1), (8, 1, 1), (16, 1, 2))


def segment_sigma(corner):
    """Relative current sigma of one segment at the reference's current density."""
    sigma_mv = math.hypot(VTH0_MATCHING_MV_UM, VOFF_MATCHING_MV_UM) / math.sqrt(SEGMENT[0] * SEGMENT[1])
    density = reference_current() / REFERENCE_SEGMENTS / SEGMENT[0]
    return 1e-3 * sigma_mv * tables.at_current_density("nfet_01v8", corner, SEGMENT[1], density, "gm_id")


def bit_sigma_units(units, series, parallel, sigma):
    """Current sigma of one bit in units; its segments' thresholds average over series times parallel."""
    return units * sigma / math.sqrt(series * parallel)


def worst_step(sigma, bits=BITS, sigmas=SIGMAS):
    """The largest step of codes 0 to 31 in mean steps with sigmas of mismatch, and the carry it sits at.

    From code c to c + 1 bit k turns on and bits 0 to k - 1 turn off, so their sigmas add in power."""
    found = []
    for top in range(len(bits)):
        spread = math.sqrt(sum(bit_sigma_units(*bits[index], sigma) ** 2 for index in range(top + 1)))
        found.append((1 + sigmas * spread, (1 << top) - 1))
    return max(found)


# DEVICES
def mos(width, length, mult=1):
    return {"w": width, "l": length, "nf": 1, "mult": mult}


SEGMENT = (1, 2)  # nfet unit, um
SWITCH = (0.42, 0.15)
INVERTER_N = (0.42, 0.15)
# The inverters are static, and the PMOS of a bit set to 1 sits off with the full supply across it. At L = 0.15
# it leaked about 75 nA at ff_hot, so it is drawn at L = 0.25 and minimum width.
INVERTER_P = (0.42, 0.25)
# Simulated step over the table prediction (comparator_trim without mismatch): the tail runs at a lower drain
# voltage than its diode, and the stacked units carry a little more than an eighth of a reference unit.
MIRROR_CORRECTION = 1.17
LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXY"

DEVICES = {}
for index in range(COPY_SEGMENTS):
    DEVICES[f"XMP1{'AB'[index]}"] = (mos(2, 2), f"copy of one ib diode unit, {index + 1} of 2 for the 0.4 uA trim reference")
for index in range(REFERENCE_SEGMENTS):
    DEVICES[f"XMN1{LETTERS[index]}"] = (mos(*SEGMENT), f"trim reference diode, {index + 1} of {REFERENCE_SEGMENTS} units at 16 nA")

# Bits 0 to 2 and the fixed unit stack the reference unit in series, which keeps their ratio to the diode
# exact in weak inversion, where a single long device would bring its own threshold.
UNIT_STACKS = {"0": 8, "1": 4, "2": 2, "F": 8}
for bit, depth in UNIT_STACKS.items():
    weight = "fixed unit" if bit == "F" else f"bit {bit}, {2 ** int(bit)} unit" + ("s" if bit != "0" else "")
    for index in range(depth):
        DEVICES[f"XMU{bit}{LETTERS[index]}"] = (mos(*SEGMENT), f"{weight}, {index + 1} of {depth} in series")
DEVICES["XMU3"] = (mos(*SEGMENT), "bit 3, 8 units, one reference unit")
DEVICES["XMU4A"] = (mos(*SEGMENT), "bit 4, 16 units, 1 of 2 reference units in parallel")
DEVICES["XMU4B"] = (mos(*SEGMENT), "bit 4, 16 units, 2 of 2 reference units in parallel")

for bit in "43210":
    DEVICES[f"XMS{bit}P"] = (mos(*SWITCH), f"steers bit {bit} to outp when t{bit} = 0, cascodes the unit")
    DEVICES[f"XMS{bit}N"] = (mos(*SWITCH), f"steers bit {bit} to outn when t{bit} = 1, cascodes the unit")
DEVICES["XMSF"] = (mos(*SWITCH), "always on, gives the fixed unit the same drain as the others")
for bit in "43210":
    DEVICES[f"XMI{bit}P"] = (mos(*INVERTER_P), f"t{bit} inverter, static, L = 0.25 against leakage at ff_hot")
    DEVICES[f"XMI{bit}N"] = (mos(*INVERTER_N), f"t{bit} inverter, static")


def sizes():
    return {name: dict(values) for name, (values, _) in DEVICES.items()}


def main():
    print("device  w      l      nf  mult  reason")
    for name, (values, reason) in DEVICES.items():
        print(f"{name:7s} {values['w']:<6g} {values['l']:<6g} {values['nf']:<3d} {values['mult']:<5d} {reason}")
    print()
    print(f"unit current = {unit_current() * 1e9:.2f} nA, total {32 * unit_current() * 1e9:.1f} nA "
          f"plus {reference_current() * 1e6:.2f} uA reference")
    for corner in tables.CORNERS:
        low, high = STEP_WINDOW_MV
        step = step_mv(corner)
        verdict = "inside" if low <= step <= high else "OUTSIDE"
        print(f"{corner}: step = {step:.3f} mV ({verdict} {low} to {high}), range = +/-{range_mv(corner):.1f} mV")
    for corner in tables.CORNERS:
        sigma = segment_sigma(corner)
        steps, below = worst_step(sigma)
        print(f"{corner}: segment current sigma = {100 * sigma:.1f}%, worst step with {SIGMAS}-sigma mismatch = "
              f"{steps * step_mv(corner):.2f} mV ({steps:.2f} mean steps, at the {below}/{below + 1} carry)")


if __name__ == "__main__":
    main()
