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

SAMPLE_SIDE = 6.0  # MIM side, um
PAIR_WIDTH = 8.0
PAIR_LENGTH = 2.0
TOP_WIRE = 3e-15  # top plate route to the pair
INPUT_SWITCH = {"nfet_01v8_lvt": (2.0, 0.15), "pfet_01v8_lvt": (1.0, 0.35)}  # decision-phase switch, w and l
THRESHOLD_SWITCH_WIDTH = 0.42  # each of the two devices
SLOW_LENGTH = 2.0  # length of the two firing-delay inverters
SLOW_STAGE_FACTOR = 19.0  # a stage at L = 2 um against a minimum inverter, from the phases seen at tt

# PELGROM
# Typed from the kit's mismatch model (sw_mm_vth0 of nfet_01v8 with its length and width factors): the
# threshold spread of one device is 3.356 mV um over the square root of its area.
PELGROM_NFET = 3.356e-3


def mos(width, length, reason):
    return {"w": width, "l": length, "nf": 1, "mult": 1, "reason": reason}


def device_table():
    """Every device with its parameters and reason, in netlist order."""
    devices = {}
    inverter = "minimum inverter"
    slow = "L = 2 um, firing delay for bottom-plate settling at ss_cold, half the gate area of L = 4"

    # CLOCK PHASES
    devices["XENBP"] = mos(0.42, 0.25, "enable inverter, static asleep, L = 0.25 against leakage")
    devices["XENBN"] = mos(0.42, 0.15, "enable inverter, static asleep")
    for name in ("XCKP", "XCKN", "XENP", "XENN"):
        devices[name] = mos(0.42, 0.15, "NOR of clk and enb, minimum")
    for name in ("XA", "XB3", "XB4", "XB5", "XB6"):
        devices[name + "P"] = mos(0.42, 0.15, inverter)
        devices[name + "N"] = mos(0.42, 0.15, inverter)
    for name in ("XS1", "XS2"):
        devices[name + "P"] = mos(0.42, SLOW_LENGTH, slow)
        devices[name + "N"] = mos(0.42, SLOW_LENGTH, slow)
    for gate in ("XIN", "XTH", "XFI", "XRS", "XFL"):
        for suffix in ("P1", "P2", "N1", "N2"):
            devices[gate + suffix] = mos(0.42, 0.15, "NOR, minimum")
    for gate, side in (("XDN", "high"), ("XLD", "low")):
        for suffix in ("P1", "P2", "P3", "N1", "N2", "N3"):
            devices[gate + suffix] = mos(0.42, 0.15, f"NOR of the {side} side's outputs and its done latch, minimum")
        for suffix in ("QP1", "QP2", "QN1", "QN2"):
            devices[gate + suffix] = mos(0.42, 0.15, "done latch, set by the first output to flip and cleared in reset, "
                                                      "minimum")
    # The buffers' PMOS pull the switch gates up, which opens the PMOS switches after a decision or before the
    # input switches close. Neither edge is critical, and a pfet_01v8 at L = 0.15 that sits off leaks about
    # 0.1 uA per um at ff_hot.
    buffer = "pulls the PMOS gates of four switches off, slowly enough; L = 0.25 against leakage"
    devices["XBIP"] = mos(0.42, 0.25, buffer)
    devices["XBIN"] = mos(0.42, 0.15, "drives the PMOS gates of four switches")
    devices["XBTP"] = mos(0.42, 0.25, buffer)
    devices["XBTN"] = mos(0.42, 0.15, "drives the PMOS gates of four switches")

    # BAND CAPACITORS AND SWITCHES, ONE SET EACH FOR EVT_HI AND EVT_LO
    for half in ("H", "L"):
        for plate in ("A1", "A2", "B1", "B2"):
            devices[f"X{half}C{plate}"] = {"w": SAMPLE_SIDE, "l": SAMPLE_SIDE, "mult": 1,
                                           "reason": "about 75 fF, two a top plate against the 8 x 2 um pair's gate"}
        for plate in ("A", "B"):
            devices[f"X{half}V{plate}"] = mos(0.42, 0.35, "lvt, resets a top plate to vref, off before the bottoms move")
        for plate in ("A1", "A2", "B1", "B2"):
            devices[f"X{half}S{plate}TN"] = mos(THRESHOLD_SWITCH_WIDTH, 0.15, "lvt, reset-phase switch")
            devices[f"X{half}S{plate}TP"] = mos(THRESHOLD_SWITCH_WIDTH, 0.35, "lvt, reset-phase switch")
            devices[f"X{half}S{plate}IN"] = mos(*INPUT_SWITCH["nfet_01v8_lvt"],
                                                "lvt, decision-phase switch, wide so the kickback meets low resistance on A and B")
            devices[f"X{half}S{plate}IP"] = mos(*INPUT_SWITCH["pfet_01v8_lvt"],
                                                "lvt, decision-phase switch, wide for the upper levels at ss_cold")

    # STRONGARM AND SR LATCH, ONE EACH FOR EVT_HI AND EVT_LO
    for half in ("H", "L"):
        devices[f"X{half}FIRE"] = mos(0.42, 0.15, "clocked tail switch, minimum gate load on the firing phase")
        devices[f"X{half}CUT"] = mos(0.42, 0.15, "cuts the tail once the side has decided")
        devices[f"X{half}TAIL"] = mos(0.5, 4.0, "weak tail so the kickback is slow, gate on vdda so its channel "
                                                 "charge stays put")
        devices[f"X{half}INA"] = mos(PAIR_WIDTH, PAIR_LENGTH, "input pair, 16 um2 for about 1 mV of spread at the pins")
        devices[f"X{half}INB"] = mos(PAIR_WIDTH, PAIR_LENGTH, "input pair, 16 um2 for about 1 mV of spread at the pins")
        for name in ("NA", "NB"):
            devices[f"X{half}{name}"] = mos(2.0, 1.0, "cross-coupled NMOS, 2 um2 against their share of the spread")
        for name in ("PA", "PB"):
            devices[f"X{half}{name}"] = mos(1.0, 1.0, "cross-coupled PMOS, 1 um2")
        for name in ("RA", "RB"):
            devices[f"X{half}{name}"] = mos(0.42, 0.15, "reset, minimum, released early")
        for name in ("RC", "RD"):
            devices[f"X{half}{name}"] = mos(0.42, 1.0, "resets a drain of the pair, long so both drains are left equal")
        # A pfet_01v8 at L = 0.15 leaks about 0.1 uA per um at ff_hot with the full supply across it, as the
        # inverter on a latch node still high does, and its low threshold there leaves both devices on while the
        # weak tail pulls a node down. L = 0.25 removes both, and 0.42 um still drives the two NOR gates of the SR latch.
        for name in ("OAP", "OBP"):
            devices[f"X{half}{name}"] = mos(0.42, 0.25, "output inverter, equal loads on both latch nodes, "
                                                        "L = 0.25 against leakage and crowbar current asleep")
        for name in ("OAN", "OBN"):
            devices[f"X{half}{name}"] = mos(0.42, 0.15, "output inverter, equal loads on both latch nodes")
        # Once the tail is cut, the losing latch node stays part-way down and would hold its inverter in
        # crowbar until reset. Each inverter's pull-down therefore opens while its own output is high and closes
        # again in reset. Opening both with the tail left the other output floating, and with the clock stopped
        # low it drifted up into the SR latch's threshold.
        for name in ("OA", "OB"):
            devices[f"X{half}{name}G"] = mos(0.42, 0.15, "off while the inverter's output is high, so a latch node "
                                                         "left part-way down draws no crowbar current")
            devices[f"X{half}{name}FP"] = mos(0.42, 0.25, "feedback inverter, minimum, L = 0.25 against leakage")
            devices[f"X{half}{name}FN"] = mos(0.42, 0.15, "feedback inverter, minimum")
        for name in ("OAR", "OBR"):
            devices[f"X{half}{name}"] = mos(0.42, 0.15, "on in reset, so the inverter can return low")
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


def top_parasitic(corner, gate_bias=0.6):
    """Pair gate (tail off, so taken at 0.6 V unless told), reset switch drain and the route."""
    voltages, gate = tables.curve("nfet_01v8", corner, PAIR_LENGTH, "cgg_ff_per_um")
    gate_cap = float(gate[abs(voltages - gate_bias).argmin()]) * PAIR_WIDTH * 1e-15
    _, junction = tables.curve("pfet_01v8_lvt", corner, 0.35, "cjd_ff_per_um")
    return gate_cap + float(junction[0]) * 0.42 * 1e-15 + TOP_WIRE


def gain(corner):
    """Top-plate step over bottom-plate step, two capacitors on each top plate. The pair sees twice this
    against the pins, because the tops of A and B move in opposite directions."""
    capacitance = mim(corner)
    return capacitance / (2 * capacitance + top_parasitic(corner))


def switch_resistance(corner, level):
    """On resistance of a bottom-plate switch at a signal level, from the saturation table.

    A square-law device in triode has R = Vov / (2 Id,sat), which is close enough for a settling estimate.
    """
    conductance = 0.0
    for device, drive in (("nfet_01v8_lvt", SUPPLY[corner] - level), ("pfet_01v8_lvt", level)):
        width, length = INPUT_SWITCH[device]
        voltages, current = tables.curve(device, corner, length, "id_per_um")
        _, threshold = tables.curve(device, corner, length, "vth")
        overdrive = drive - float(threshold[0])
        if overdrive > 0.05:
            conductance += 2 * float(tables.np.interp(drive, voltages, current)) * width / overdrive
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
    step = gain(corner) * ((positive - high) + (low - negative))
    return VREF + step, VREF - step


def trip_error(corner, band=BAND, offset=MEAN_OFFSET, common_mode=0.6):
    """Predicted trip of evt_hi minus the band, in mV.

    At the trip both tops stay at vref, so the pair sees one common mode and adds nothing. What is left is
    the unsettled part of the bottom steps: on each top they are equal and opposite at the trip, but settle
    through switches at different levels. The pins see half the difference of the two tops' residues.
    """
    high, low = common_mode + offset + band / 2, common_mode + offset - band / 2
    positive, negative = common_mode + band / 2, common_mode - band / 2
    capacitance, parasitic = mim(corner), top_parasitic(corner)
    switch_width = 2 * THRESHOLD_SWITCH_WIDTH + sum(width for width, _ in INPUT_SWITCH.values())
    bottom = capacitance * (capacitance + parasitic) / (2 * capacitance + parasitic) + switch_width * 0.4e-15
    delay = firing_delay(corner)

    def residue(steps):
        return sum(step * math.exp(-delay / (switch_resistance(corner, level) * bottom)) for step, level in steps)

    top_a = residue(((positive - high, positive), (low - negative, low)))
    top_b = residue(((high - positive, high), (negative - low, negative)))
    return -0.5 * (top_a - top_b) * 1e3


def pair_spread(corner):
    """Sigma of the trip at the pins from the input pair's threshold mismatch alone, in mV.

    A threshold step moves the pair's inversion charge with it, so at the trip only the top-plate charge that
    does not follow the threshold divides the offset: the gate's overlap and depletion part (the table at
    Vgs = 0), the route and the reset switch's drain. The cross-coupled devices and the switches add to this;
    their share is measured, not predicted here.
    """
    length_factor = 0.008 * 8 / PAIR_LENGTH + 0.992
    width_factor = 0.035 * 7 / PAIR_WIDTH + 0.965
    area_factor = 0.001 * 56 / (PAIR_WIDTH * PAIR_LENGTH) + 0.999
    device = PELGROM_NFET / math.sqrt(PAIR_WIDTH * PAIR_LENGTH) * length_factor * width_factor * area_factor
    capacitance = mim(corner)
    to_pins = (2 * capacitance + top_parasitic(corner, gate_bias=0.0)) / (2 * capacitance)
    return math.sqrt(2) * device * to_pins * 1e3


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
              f"trip error = {trip_error(corner):+.4f} mV (mean +30 mV), {trip_error(corner, offset=-MEAN_OFFSET):+.4f} mV (-30 mV)  "
              f"pair spread = {pair_spread(corner):.2f} mV sigma")


if __name__ == "__main__":
    main()
