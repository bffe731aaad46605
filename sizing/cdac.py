#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import preamp  # noqa: E402
import sampler  # noqa: E402
import tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
EXTRACTED_PREAMP = ROOT / "build/extracted/preamp.spice"  # written by make extract
CAPACITOR_CORNER = {"tt": "nom", "ss_cold": "high", "ff_hot": "low"}

# ARRAY
GROUPS = [8, 7, 6, 5, 4, 3, 2, 1]  # weight 2^K, split into an up half and a dn half of 2^(K-1) units
UNITS = 512
UNIT_MARGIN = 1.25  # unit over the worst-corner Cp
WIRE_FF = 10.0  # top-plate route, 250 um of met4 at about 0.04 fF/um


def mim_parameters(corner):
    """Area capacitance (fF/um2) and edge growth (um) of cap_mim_m3_1, read from the kit's corner file."""
    text = (KIT / f"parameters_cap_{CAPACITOR_CORNER[corner]}.spice").read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text)
        if not found:
            raise ValueError(f"{name} not found in the kit's {CAPACITOR_CORNER[corner]} capacitor corner")
        values[name] = float(found.group(1)) + float(found.group(2))
    return values["sw_cap_mim_ca"] * 1e15, values["sw_cap_mim_dw"] * 1e6


def mim_ff(width, length, corner):
    area, growth = mim_parameters(corner)
    return area * (width + growth) * (length + growth)


def preamp_input_ff(corner):
    return preamp.input_capacitance_ff(corner)


def preamp_wiring_ff(corner, netlist=None):
    """Drawn wiring on the preamp's inp, as the differential DAC step sees it.

    inn moves against inp, outn by the gain against it and outp by the gain with it; every other net stands still.
    """
    text = Path(netlist or EXTRACTED_PREAMP).read_text()
    swing = {"inn": -1.0, "outn": -preamp.gain(corner), "outp": preamp.gain(corner), "inp": 1.0}
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C") or "inp" not in words[1:3]:
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor without a value in the extracted preamp: {line}")
        other = words[2] if words[1] == "inp" else words[1]
        total += float(words[3]) * 1e15 * (1.0 - swing.get(other, 0.0))
    if total == 0.0:
        raise ValueError("no wiring on inp in the extracted preamp")
    return total


def estimate_ff(corner):
    """Cp as estimated before layout, which fixed the unit."""
    return preamp_input_ff(corner) + sampler.top_plate_capacitance_ff(corner) + WIRE_FF


def parasitic_ff(corner):
    """Cp: preamp input with its Miller part and its drawn wiring, the sampler's junctions and overlap, and the top-plate route."""
    return estimate_ff(corner) + preamp_wiring_ff(corner)


def square_side(capacitance_ff, corner="tt"):
    """Side of the square MIM that gives at least this capacitance, rounded up to 0.01 um."""
    area, growth = mim_parameters(corner)
    return math.ceil(100 * (math.sqrt(capacitance_ff / area) - growth)) / 100


# The unit was fixed at 1.25 times the worst-corner Cp estimated before layout, 62.4 fF at ss_cold. Cp added since,
# the drawn preamp wiring and the body-tied sampler, goes into the termination while Cp stays below one unit at
# every corner.
UNIT_SIDE = 6.1


def unit_side():
    return UNIT_SIDE


def termination_side():
    side = unit_side()
    return square_side(mim_ff(side, side, "tt") - parasitic_ff("tt"))


def devices():
    side = unit_side()
    capacitor = {}
    for group in GROUPS:
        count = 2 ** (group - 1)
        for half, where in (("U", "up"), ("D", "dn")):
            capacitor[f"XC{group}{half}"] = ({"w": side, "l": side, "mult": count, "m": count},
                                             f"{where} half of weight {2 ** group}, {count} unit{'s' if count > 1 else ''} of 1.25 Cp")
    capacitor["XC0D"] = ({"w": side, "l": side, "mult": 1, "m": 1}, "weight 1, one unit of 1.25 Cp")
    last = termination_side()
    capacitor["XCT"] = ({"w": last, "l": last, "mult": 1, "m": 1}, "termination, one unit minus Cp at tt")
    return capacitor


def sizes():
    return {name: dict(values) for name, (values, _) in devices().items()}


def array_capacitance_ff(corner):
    """Everything on one top plate: 511 switched units, termination and Cp."""
    side, last = unit_side(), termination_side()
    return (UNITS - 1) * mim_ff(side, side, corner) + mim_ff(last, last, corner) + parasitic_ff(corner)


def main():
    print("device  w      l      mult  m     reason")
    for name, (values, reason) in devices().items():
        print(f"{name:7s} {values['w']:<6g} {values['l']:<6g} {values['mult']:<5d} {values['m']:<5d} {reason}")
    print()
    side, last = unit_side(), termination_side()
    for corner in tables.CORNERS:
        unit = mim_ff(side, side, corner)
        parasitic = parasitic_ff(corner)
        gain_error = (array_capacitance_ff(corner) - UNITS * unit) / (UNITS * unit)
        print(f"{corner}: Cp = {parasitic:.1f} fF (preamp {preamp_input_ff(corner):.1f}, "
              f"drawn preamp wiring {preamp_wiring_ff(corner):.1f}, "
              f"sampler {sampler.top_plate_capacitance_ff(corner):.1f}, wire {WIRE_FF:g}), unit = {unit:.1f} fF, "
              f"Cp / unit = {parasitic / unit:.2f}, termination = {mim_ff(last, last, corner):.1f} fF, "
              f"array = {array_capacitance_ff(corner) / 1e3:.2f} pF a side, "
              f"step gain error = {-gain_error * 1e2:+.3f} % ({-gain_error * 0.9 * 512:+.2f} LSB at 0.9 of full scale)")


if __name__ == "__main__":
    main()
