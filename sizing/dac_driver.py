#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cdac  # noqa: E402
import tables  # noqa: E402

CORNER_SUPPLY = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
REFERENCE = 1.2  # V
REFERENCE_OHMS = 50.0
LSB = 2.34e-3  # V, differential
SETTLE_TIME = 200e-9  # s
SETTLE_LSB = 0.1
HALF_UNITS = 128  # largest half, of weight 256

NMOS = "nfet_01v8"
PMOS = "pfet_01v8_lvt"
NMOS_LENGTH = 0.15
PMOS_LENGTH = 0.35  # shortest lvt PMOS, lvt because its gate drive is only vref at ss_cold

# Triode conductance near zero drain voltage is taken as the saturation gm at the same gate drive. The PMOS
# sits 0.4 V above its source in the well, so its threshold rises and the width gets this factor on top.
MARGIN = 2.0


def load_ff(corner):
    """The largest half in series with the rest of the array, Cp included."""
    half = HALF_UNITS * cdac.mim_ff(cdac.unit_side(), cdac.unit_side(), corner)
    rest = cdac.array_capacitance_ff(corner) - half
    return half * rest / (half + rest)


def allowed_ohms(corner):
    time_constants = math.log(REFERENCE / (SETTLE_LSB * LSB))
    return SETTLE_TIME / time_constants / (load_ff(corner) * 1e-15) - REFERENCE_OHMS


def conductance_per_um(device, length, corner, drive):
    gate, gm = tables.curve(device, corner, length, "gm_per_um")
    return float(gm[min(range(len(gate)), key=lambda index: abs(gate[index] - drive))])


def width(device, length, drive):
    """Narrowest width, in steps of 0.5 um, that settles the largest half at ss_cold."""
    needed = 1 / (allowed_ohms("ss_cold") * conductance_per_um(device, length, "ss_cold", drive))
    return math.ceil(2 * MARGIN * needed) / 2


def devices():
    pmos_width = width(PMOS, PMOS_LENGTH, REFERENCE)
    nmos_width = width(NMOS, NMOS_LENGTH, CORNER_SUPPLY["ss_cold"])
    return {
        "XMP": ({"w": pmos_width, "l": PMOS_LENGTH, "nf": 1, "mult": 1},
                f"pull-up to vref, settles 128 units to {SETTLE_LSB} LSB in 200 ns at ss_cold, margin {MARGIN:g}"),
        "XMN": ({"w": nmos_width, "l": NMOS_LENGTH, "nf": 1, "mult": 1},
                f"pull-down, same settling with the full supply on its gate, margin {MARGIN:g}"),
    }


def sizes():
    return {name: dict(values) for name, (values, _) in devices().items()}


def main():
    print("device  w      l      nf  reason")
    for name, (values, reason) in devices().items():
        print(f"{name:7s} {values['w']:<6g} {values['l']:<6g} {values['nf']:<3d} {reason}")
    print()
    parts = sizes()
    for corner in tables.CORNERS:
        pull_up = 1 / (parts["XMP"]["w"] * conductance_per_um(PMOS, PMOS_LENGTH, corner, REFERENCE))
        pull_down = 1 / (parts["XMN"]["w"] * conductance_per_um(NMOS, NMOS_LENGTH, corner, CORNER_SUPPLY[corner]))
        time_constants = math.log(REFERENCE / (SETTLE_LSB * LSB))
        settle = max(pull_up, pull_down) + REFERENCE_OHMS
        print(f"{corner}: load = {load_ff(corner) / 1e3:.2f} pF, allowed = {allowed_ohms(corner):.0f} Ohm, "
              f"pull-up = {pull_up:.0f} Ohm, pull-down = {pull_down:.0f} Ohm, "
              f"settling to {SETTLE_LSB} LSB = {settle * load_ff(corner) * 1e-15 * time_constants * 1e9:.0f} ns")


if __name__ == "__main__":
    main()
