#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNER_SETTINGS = {"tt": ("tt", 1.80, 27), "ss_cold": ("ss", 1.62, -40), "ff_hot": ("ff", 1.98, 105)}

# SWITCH
# Each device's body follows its source while the gate tracks, so neither threshold rises with the signal. Tied to
# its rail, each side's gate left a dead zone near 0.8 V at ss_cold (0.34 kOhm at 0 V, 3.4 kOhm at 0.8 V), and the
# tracking time constant into the array then moved with the signal.
NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"
NMOS_LENGTH = 0.15  # um, least channel charge per unit of conductance, and leakage has room at ff_hot
PMOS_LENGTH = 0.35  # um, shortest lvt PMOS, held off by 0.78 V or more of gate drive
NMOS_TARGET_OHMS = 338.0  # NMOS alone at vcm, ss_cold, body on its source
PMOS_TARGET_OHMS = 1000.0  # PMOS alone at 0.9 V, ss_cold, body on its source
NMOS_FINGERS = 2  # drain strips between the gates, so the top plate sees half the junction
PMOS_FINGERS = 4
RON_INPUT = 0.9  # V, where the NMOS has little gate drive left at ss_cold
COMMON_MODE = 0.6  # V
SWING = 0.57  # V, each pin about vcm for a -0.5 dBFS sine

# BODY TIES
# Track ties (in to well) are in the well they tie; hold ties (rail to well) sit outside it. The NMOS well is an
# isolated p-well in deep n-well. Gates are chosen so each tie breaks before the other makes at hold entry.
TIE_NMOS = (0.42, 0.15)
TIE_PMOS = (0.84, 0.35)
HOLD_TIE_NMOS = (0.42, 0.15)
HOLD_TIE_PMOS = (0.42, 0.5)  # hvt, off for all of sleep with vdda - vin across it
PWELL_FF = 11.0  # estimate, about 20 um2 of p-well to deep n-well at ss_cold
NWELL_FF = 18.0  # estimate, about 60 um2 of n-well to substrate at ss_cold

# Overlap capacitance per um of width, cgdo of the kit's lvt bins (2.39e-10 and 2e-11 F/m).
NMOS_OVERLAP_FF_PER_UM = 0.239
PMOS_OVERLAP_FF_PER_UM = 0.020

# LIMITS
HOLD_TIME = 4.75e-6  # s, r6 to f15
DROOP_BUDGET_MV = 0.23
SOURCE_OHMS = 1000.0
RESIDUE_TIME = 750e-9  # s, sampler closing to the first detector decision that counts
RESIDUE_START = 0.54  # V, top plate away from the input on entering sleep
RESIDUE_LIMIT_MV = 2.0

# DRIVER
DRIVER_FIRST = (2.0, 4.0)  # NMOS and PMOS width at L = 0.15, um
DRIVER_SECOND = (1.0, 2.0)
# The first PMOS is off for all of sleep with the full supply across it, where a pfet_01v8 at L = 0.15 leaks
# about 0.1 uA per um at ff_hot. It is drawn at L = 0.25 and widened to the same current at ss_cold.
SLEEP_OFF_LENGTH = 0.25


def switch_width(device, length, gate_drive, target_ohms):
    """Width, in steps of 0.1 um, for the target resistance at ss_cold. Triode conductance near zero drain voltage
    is taken as the saturation gm at the same gate drive, and the body effect is left to the simulation below."""
    gate, gm = tables.curve(device, "ss_cold", length, "gm_per_um")
    return math.ceil(10 / (target_ohms * float(np.interp(gate_drive, gate, gm)))) / 10


def table_droop_mv(array_pf):
    """Bound from the table: NMOS current at zero gate drive and half the supply across it, at ff_hot."""
    _, leakage = tables.curve(NMOS, "ff_hot", NMOS_LENGTH, "id_per_um")
    return 1e3 * leakage[0] * sizes()["XSNP"]["w"] * HOLD_TIME / (array_pf * 1e-12)


def mos(width, length, fingers=1):
    """Sizes with junction areas; with an even finger count the drain strips lie between the gates."""
    if fingers == 1:
        drain_strips = source_strips = 1
    else:
        drain_strips, source_strips = fingers // 2, fingers // 2 + 1
    finger = width / fingers
    return {"w": width, "l": length, "nf": fingers, "mult": 1,
            "ad": round(drain_strips * finger * 0.29, 4), "as": round(source_strips * finger * 0.29, 4),
            "pd": round(drain_strips * 2 * (finger + 0.29), 4), "ps": round(source_strips * 2 * (finger + 0.29), 4)}


def sleep_off_width(width):
    """Width at SLEEP_OFF_LENGTH with the saturation current of the given width at L = 0.15, at ss_cold."""
    drive = CORNER_SETTINGS["ss_cold"][1]

    def current(length):
        gate, values = tables.curve("pfet_01v8", "ss_cold", length, "id_per_um")
        return float(np.interp(drive, gate, values))

    return math.ceil(100 * width * current(0.15) / current(SLEEP_OFF_LENGTH)) / 100


def devices():
    supply = CORNER_SETTINGS["ss_cold"][1]
    nmos_width = switch_width(NMOS, NMOS_LENGTH, supply - COMMON_MODE, NMOS_TARGET_OHMS)
    pmos_width = switch_width(PMOS, PMOS_LENGTH, supply - RON_INPUT, PMOS_TARGET_OHMS)
    switch_n = f"lvt NMOS, {NMOS_TARGET_OHMS:.0f} Ohm at vcm at ss_cold, body on in while tracking"
    switch_p = f"lvt PMOS, {PMOS_TARGET_OHMS:.0f} Ohm at {RON_INPUT} V at ss_cold, body on in while tracking"
    track_n = "ties the p-well to in while sample is high, off first at hold entry"
    hold_n = "ties the p-well to vssa while holding"
    track_p = "ties the n-well to in while tracking, off before the hold tie turns on"
    hold_p = "ties the n-well to vdda while holding, hvt against leakage asleep"
    parts = {
        "XDN1": (mos(DRIVER_FIRST[0], 0.15), "first inverter, drives both PMOS gates and the second inverter"),
        "XDP1": (mos(sleep_off_width(DRIVER_FIRST[1]), SLEEP_OFF_LENGTH),
                 "first inverter, off asleep, L = 0.25 against leakage with the drive of 4 um at L = 0.15"),
        "XDN2": (mos(DRIVER_SECOND[0], 0.15), "second inverter, drives both NMOS gates"),
        "XDP2": (mos(DRIVER_SECOND[1], 0.15), "second inverter, twice the NMOS"),
    }
    for side in "PN":
        parts[f"XSN{side}"] = (mos(nmos_width, NMOS_LENGTH, NMOS_FINGERS), switch_n)
        parts[f"XSP{side}"] = (mos(pmos_width, PMOS_LENGTH, PMOS_FINGERS), switch_p)
        parts[f"XTN{side}"] = (mos(*TIE_NMOS), track_n)
        parts[f"XHN{side}"] = (mos(*HOLD_TIE_NMOS), hold_n)
        parts[f"XTP{side}"] = (mos(*TIE_PMOS), track_p)
        parts[f"XHP{side}"] = (mos(*HOLD_TIE_PMOS), hold_p)
    return parts


def sizes():
    return {name: dict(values) for name, (values, _) in devices().items()}


def top_plate_capacitance_ff(corner):
    """Drain junction and overlap of one side's switch pair on its top plate, switch off.

    The table's junction is for a single-finger drain of 0.29 um per um of width, so it is scaled by the drawn
    drain area."""
    parts = sizes()
    total = 0.0
    for name, device, length, overlap in (("XSNP", NMOS, NMOS_LENGTH, NMOS_OVERLAP_FF_PER_UM),
                                          ("XSPP", PMOS, PMOS_LENGTH, PMOS_OVERLAP_FF_PER_UM)):
        _, junction = tables.curve(device, corner, length, "cjd_ff_per_um")
        width = parts[name]["w"]
        total += width * (junction[0] * parts[name]["ad"] / (0.29 * width) + overlap)
    return total


def tracking_spread_ns(volts, ohms, array_pf, swing=SWING, common_mode=COMMON_MODE):
    """Peak-to-peak change over the swing of the differential tracking time constant's signal-dependent part.

    Each side lags its pin by (source + Ron) times its array, and the two sides see vcm + u and vcm - u, so the
    differential lag moves with Ron(vcm + u) + Ron(vcm - u). Half its spread times the array is what bends a sine."""
    volts = np.asarray(volts, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if volts.size < 3 or volts.shape != ohms.shape or not np.all(np.diff(volts) > 0) or not np.all(ohms > 0):
        raise ValueError("no usable on-resistance sweep")
    if volts[0] > common_mode - swing or volts[-1] < common_mode + swing:
        raise ValueError(f"the sweep {volts[0]} to {volts[-1]} V does not cover vcm plus or minus {swing} V")
    offsets = np.linspace(0.0, swing, 58)
    pair = np.interp(common_mode + offsets, volts, ohms) + np.interp(common_mode - offsets, volts, ohms)
    return float((pair.max() - pair.min()) / 2 * array_pf * 1e-12 * 1e9)


# SIMULATION
def corner_deck(corner, array_pf):
    process, supply, temperature = CORNER_SETTINGS[corner]
    return f"""* sampler checks at {corner}
.lib "{KIT}" {process}
.include "{ROOT / 'spice' / 'sampler.spice'}"
.temp {temperature}
Vsupply vdda 0 {supply}

* on-resistance, 1 mV across the closed switch
Vinput in_p 0 0.6
Vacross top_p top_probe 1m
Vtop top_probe in_p 0
Vsample sample_on 0 {supply}
Xron in_p in_n top_p top_n sample_on vdda 0 sampler
Vin_n in_n 0 0.6
Vtop_n top_n 0 0.6

* hold leakage at -0.9 of full scale: pins at 0.06 V and 1.14 V, top plates at 0.6 V
Vlow pin_low 0 0.06
Vhigh pin_high 0 1.14
Vleak_low top_low 0 0.6
Vleak_high top_high 0 0.6
Vsample_off sample_off 0 0
Xhold pin_low pin_high top_low top_high sample_off vdda 0 sampler

* sleep entry: top plate 0.54 V above a 0.6 V input held through 1 kOhm
Vsource source 0 0.6
Rsource source pin {SOURCE_OHMS}
Carray top_residue 0 {array_pf}p
Vsample_residue sample_residue 0 {supply}
Xresidue pin pin_spare top_residue top_spare sample_residue vdda 0 sampler
Vspare pin_spare 0 0.6
Cspare top_spare 0 {array_pf}p
.ic v(top_residue)={0.6 + RESIDUE_START} v(top_spare)=0.6

.control
dc Vinput 0 1.2 0.05
let ohms = 1e-3 / abs(i(Vtop))
print ohms
op
print i(Vleak_low) i(Vleak_high)
tran 1n {RESIDUE_TIME * 1e9:g}n uic
let residue = v(pin) - 0.6
meas tran pin_residue find residue at={RESIDUE_TIME * 1e9:g}n
.endc
.end
"""


def simulate(corner, array_pf):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        Path(folder, "sampler.sp").write_text(corner_deck(corner, array_pf))
        done = subprocess.run(["timeout", "300", "ngspice", "-b", "sampler.sp"], cwd=folder,
                              capture_output=True, text=True)
    text = done.stdout
    if done.returncode or re.search(r"(?mi)^\s*error", text + done.stderr):
        raise RuntimeError(f"ngspice failed at {corner}:\n{text[-2000:]}{done.stderr[-2000:]}")
    rows = re.findall(r"(?m)^\d+\s+(\S+)\s+(\S+)\s*$", text)
    if len(rows) != 25:
        raise RuntimeError(f"expected 25 points of the on-resistance sweep at {corner}, found {len(rows)}")
    sweep = np.array([[float(a), float(b)] for a, b in rows])
    leak_low = re.search(r"(?m)^i\(vleak_low\)\s*=\s*(\S+)", text)
    leak_high = re.search(r"(?m)^i\(vleak_high\)\s*=\s*(\S+)", text)
    residue = re.search(r"(?m)^pin_residue\s*=\s*(\S+)", text)
    if not (leak_low and leak_high and residue):
        raise RuntimeError(f"leakage or residue missing from the run at {corner}")
    return {
        "sweep": sweep,
        "ron_at_input": float(np.interp(RON_INPUT, sweep[:, 0], sweep[:, 1])),
        "ron_worst": float(sweep[:, 1].max()),
        "ron_worst_input": float(sweep[np.argmax(sweep[:, 1]), 0]),
        "leakage": max(abs(float(leak_low.group(1))), abs(float(leak_high.group(1)))),
        "residue_mv": 1e3 * float(residue.group(1)),
    }


def main():
    import cdac

    print("device  w      l      nf  reason")
    for name, (values, reason) in devices().items():
        print(f"{name:7s} {values['w']:<6g} {values['l']:<6g} {values['nf']:<3d} {reason}")
    print()
    for corner in tables.CORNERS:
        array_pf = cdac.array_capacitance_ff(corner) / 1e3
        result = simulate(corner, array_pf)
        droop_mv = 1e3 * result["leakage"] * HOLD_TIME / (array_pf * 1e-12)
        print(f"{corner}: ron at {RON_INPUT} V = {result['ron_at_input']:.0f} Ohm, "
              f"worst ron = {result['ron_worst']:.0f} Ohm at {result['ron_worst_input']:.2f} V, "
              f"top plate load = {top_plate_capacitance_ff(corner):.1f} fF, array = {array_pf:.1f} pF")
        print(f"{corner}: tracking spread = {tracking_spread_ns(result['sweep'][:, 0], result['sweep'][:, 1], array_pf):.1f} ns "
              f"over plus or minus {SWING} V about vcm")
        print(f"{corner}: hold leakage = {result['leakage'] * 1e12:.1f} pA, droop over 4.75 us = {droop_mv:.4f} mV "
              f"(table bound {table_droop_mv(array_pf):.3f}, budget {DROOP_BUDGET_MV}), "
              f"pin residue at 750 ns = {result['residue_mv']:.4f} mV (limit {RESIDUE_LIMIT_MV})")


if __name__ == "__main__":
    main()
