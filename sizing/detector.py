"""Sizes of the event detector, and its predicted trip error at the three corners."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

# OPERATING FIGURES
VREF = 1.2
BAND = 0.300
MEAN_OFFSET = 0.030  # thresholds' mean above the input common mode
SUPPLY = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}

# MIM FIGURES
# Typed from the kit's cap_mim_m3_1 model: 2.00 fF/um2 (2.23 high, 1.78 low) on w and l grown by 0.15 um
# (0.245 high, 0.055 low).
MIM_AREA = {"tt": 2.00e-15, "ss_cold": 2.23e-15, "ff_hot": 1.78e-15}
MIM_GROWTH = {"tt": 0.15, "ss_cold": 0.245, "ff_hot": 0.055}

SAMPLE_SIDE = 3.0  # MIM side, um
PAIR_WIDTH = 1.0
PAIR_LENGTH = 1.0
TOP_WIRE = 2e-15  # top plate route to the pair
SLOW_LENGTH = 4.0  # length of the two firing-delay inverters
SLOW_STAGE_FACTOR = 81.0  # a stage at L = 4 um against a minimum inverter, from the phases seen at tt


def mos(width, length, reason):
    return {"w": width, "l": length, "nf": 1, "mult": 1, "reason": reason}


def device_table():
    """Every device with its parameters and reason, in netlist order."""
    devices = {}
    inverter = "minimum inverter"
    slow = "L = 4 um, firing delay for bottom-plate settling at ss_cold"

    # CLOCK PHASES
    for name in ("XCK", "XA1", "XA2", "XA3", "XA4", "XA5", "XA6"):
        devices[name + "P"] = mos(0.42, 0.15, inverter)
        devices[name + "N"] = mos(0.42, 0.15, inverter)
    devices["XENP1"] = mos(0.42, 0.15, "NAND with en, minimum")
    devices["XENP2"] = mos(0.42, 0.15, "NAND with en, minimum")
    devices["XENN1"] = mos(0.42, 0.15, "NAND with en, minimum")
    devices["XENN2"] = mos(0.42, 0.15, "NAND with en, minimum")
    for name in ("XS1", "XS2"):
        devices[name + "P"] = mos(0.42, SLOW_LENGTH, slow)
        devices[name + "N"] = mos(0.42, SLOW_LENGTH, slow)
    for gate in ("XIN", "XTH", "XFI"):
        for suffix in ("P1", "P2", "N1", "N2"):
            devices[gate + suffix] = mos(0.42, 0.15, "NOR, minimum")
    devices["XBIP"] = mos(0.84, 0.15, "drives the PMOS gates of four switches")
    devices["XBIN"] = mos(0.42, 0.15, "drives the PMOS gates of four switches")
    devices["XBTP"] = mos(0.84, 0.15, "drives the PMOS gates of four switches")
    devices["XBTN"] = mos(0.42, 0.15, "drives the PMOS gates of four switches")

    # BAND CAPACITORS AND SWITCHES, ONE SET EACH FOR EVT_HI AND EVT_LO
    for half in ("H", "L"):
        for plate in ("A1", "A2", "B1", "B2"):
            devices[f"X{half}C{plate}"] = {"w": SAMPLE_SIDE, "l": SAMPLE_SIDE, "mult": 1,
                                           "reason": "about 20 fF, two a top plate against 7 fF of parasitic"}
        for plate in ("A", "B"):
            devices[f"X{half}V{plate}"] = mos(0.42, 0.35, "lvt, resets a top plate to vref, off before the bottoms move")
        for plate in ("A1", "A2", "B1", "B2"):
            for phase in "TI":
                role = {"T": "reset-phase switch", "I": "decision-phase switch"}[phase]
                devices[f"X{half}S{plate}{phase}N"] = mos(0.42, 0.15, f"lvt, {role}")
                devices[f"X{half}S{plate}{phase}P"] = mos(0.42, 0.35, f"lvt, {role}")

    # STRONGARM AND SR LATCH, ONE EACH FOR EVT_HI AND EVT_LO
    for half in ("H", "L"):
        devices[f"X{half}TAIL"] = mos(1.0, 0.15, "clocked tail")
        devices[f"X{half}INA"] = mos(PAIR_WIDTH, PAIR_LENGTH, "input pair, 1 um2 for a few mV of spread")
        devices[f"X{half}INB"] = mos(PAIR_WIDTH, PAIR_LENGTH, "input pair, 1 um2 for a few mV of spread")
        for name in ("NA", "NB"):
            devices[f"X{half}{name}"] = mos(0.5, 0.15, "cross-coupled NMOS")
        for name in ("PA", "PB"):
            devices[f"X{half}{name}"] = mos(0.5, 0.15, "cross-coupled PMOS")
        for name in ("RA", "RB", "RC", "RD"):
            devices[f"X{half}{name}"] = mos(0.42, 0.15, "reset, minimum")
        for name in ("OAP", "OAN", "OBP", "OBN"):
            devices[f"X{half}{name}"] = mos(0.42, 0.15, "output inverter, equal loads on both latch nodes")
        for name in ("QP1", "QP2", "QN1", "QN2", "QBP1", "QBP2", "QBN1", "QBN2"):
            devices[f"X{half}{name}"] = mos(0.42, 0.15, "SR latch NOR, minimum")
    return devices


def sizes():
    return {name: {key: value for key, value in device.items() if key != "reason"}
            for name, device in device_table().items()}


# PREDICTION

def mim(corner):
    side = SAMPLE_SIDE + MIM_GROWTH[corner]
    return MIM_AREA[corner] * side * side


def top_parasitic(corner):
    """Pair gate (tail off, so taken at 0.6 V), reset switch drain and the route."""
    voltages, gate = tables.curve("nfet_01v8", corner, PAIR_LENGTH, "cgg_ff_per_um")
    gate_cap = float(gate[abs(voltages - 0.6).argmin()]) * PAIR_WIDTH * 1e-15
    _, junction = tables.curve("pfet_01v8_lvt", corner, 0.35, "cjd_ff_per_um")
    return gate_cap + float(junction[0]) * 0.42 * 1e-15 + TOP_WIRE


def gain(corner):
    """Top-plate step over bottom-plate step, two capacitors on each top plate."""
    capacitance = mim(corner)
    return capacitance / (2 * capacitance + top_parasitic(corner))


def switch_resistance(corner, level):
    """On resistance of a bottom-plate switch at a signal level, from the saturation table.

    A square-law device in triode has R = Vov / (2 Id,sat), which is close enough for a settling estimate.
    """
    conductance = 0.0
    for device, length, drive in (("nfet_01v8_lvt", 0.15, SUPPLY[corner] - level), ("pfet_01v8_lvt", 0.35, level)):
        voltages, current = tables.curve(device, corner, length, "id_per_um")
        _, threshold = tables.curve(device, corner, length, "vth")
        overdrive = drive - float(threshold[0])
        if overdrive > 0.05:
            conductance += 2 * float(tables.np.interp(drive, voltages, current)) * 0.42 / overdrive
    if conductance <= 0:
        raise ValueError(f"bottom-plate switch is off at {level} V at {corner}")
    return 1 / conductance


def firing_delay(corner):
    """Time from the input switches closing to the tail turning on, from the inverter table.

    Both start at the sixth stage: the switches close two gates later, the tail one gate after the slow pair.
    """
    stage = tables.inverter_delay_ps(corner) * 1e-12
    return (2 * SLOW_STAGE_FACTOR - 1) * stage


def pair_inputs_at_trip(corner, band=BAND, offset=MEAN_OFFSET, common_mode=0.6):
    """Settled tops of A and B of the evt_hi comparator with the input on its threshold."""
    high, low = common_mode + offset + band / 2, common_mode + offset - band / 2
    positive, negative = common_mode + band / 2, common_mode - band / 2
    top_a = VREF + gain(corner) * ((positive - high) + (low - negative))
    return top_a, VREF


def trip_error(corner, band=BAND, offset=MEAN_OFFSET, common_mode=0.6):
    """Predicted trip of evt_hi minus the band, in mV.

    At the trip the top of A returns to vref like the top of B, so the pair sees one common mode and adds
    nothing, and B1 cancels any pull on inp between the falling edge and the decision. What is left is the
    unsettled part of the two steps on A: they are equal and opposite at the trip, but settle through
    switches at different levels.
    """
    high, low = common_mode + offset + band / 2, common_mode + offset - band / 2
    positive, negative = common_mode + band / 2, common_mode - band / 2
    capacitance, parasitic = mim(corner), top_parasitic(corner)
    bottom = capacitance * (capacitance + parasitic) / (2 * capacitance + parasitic) + 4 * 0.42 * 0.4e-15
    delay = firing_delay(corner)
    residue = 0.0
    for step, level in ((positive - high, positive), (low - negative, low)):
        residue += step * math.exp(-delay / (switch_resistance(corner, level) * bottom))
    return -residue * 1e3


def main():
    devices = device_table()
    print(f"{'device':8} {'w':>5} {'l':>5}  reason")
    for name, device in devices.items():
        print(f"{name:8} {device['w']:5.2f} {device['l']:5.2f}  {device['reason']}")

    print()
    for corner in tables.CORNERS:
        top_a, top_b = pair_inputs_at_trip(corner)
        print(f"{corner:8} C = {mim(corner) * 1e15:4.1f} fF  top parasitic = {top_parasitic(corner) * 1e15:4.1f} fF  "
              f"gain = {gain(corner):.3f}  pair inputs at the trip = {top_a:.3f} V, {top_b:.3f} V  "
              f"firing delay = {firing_delay(corner) * 1e9:.2f} ns  "
              f"trip error = {trip_error(corner):+.4f} mV (mean +30 mV), {trip_error(corner, offset=-MEAN_OFFSET):+.4f} mV (-30 mV)")


if __name__ == "__main__":
    main()
