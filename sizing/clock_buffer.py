#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector  # noqa: E402
import latch  # noqa: E402
import tables  # noqa: E402

SUPPLY = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
CLOCK_HZ = 2e6
ROUTE_FF = 60.0  # the clock route estimate inside the macro, to comparator, detector and controller
INNER_WIRE_FF = 1.0  # between the two stages
EDGE_NS = 0.5  # 10 to 90%, half the 1 ns edge of the pin
MARGIN = 2.0  # table current at half the supply stands for the mean over the swing

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
NMOS_LENGTH = 0.15
# At L = 0.15 the kit's pfet_01v8 leaks about 0.1 uA per um at ff_hot with the full supply across it, and a
# clock buffer leaves one PMOS off for half of every period. L = 0.25 leaks four orders of magnitude less and
# drives half as much.
PMOS_LENGTH = 0.25
MINIMUM_WIDTH = 0.42


def column_at_gate(device, corner, length, column, drive):
    gate, values = tables.curve(device, corner, length, column)
    return float(values[min(range(len(gate)), key=lambda index: abs(gate[index] - drive))])


def on_current_per_um(device, length, corner):
    return column_at_gate(device, corner, length, "id_per_um", SUPPLY[corner])


def off_current_per_um(device, length, corner):
    """Table current at zero gate drive, half the supply across the device."""
    return column_at_gate(device, corner, length, "id_per_um", 0.0)


def gate_ff_per_um(device, length, corner):
    """Largest gate capacitance along the sweep."""
    return float(max(tables.curve(device, corner, length, "cgg_ff_per_um")[1]))


def junction_ff_per_um(device, length, corner):
    return float(max(tables.curve(device, corner, length, "cjd_ff_per_um")[1]))


def gate_loads():
    """Clock inputs of the latch and the detector: (device, width, length)."""
    latch_sizes = latch.sizes()
    detector_sizes = detector.sizes()
    return [
        ("pfet_01v8", latch_sizes["XMC1P"]["w"], latch_sizes["XMC1P"]["l"]),
        ("nfet_01v8", latch_sizes["XMC1N"]["w"], latch_sizes["XMC1N"]["l"]),
        ("pfet_01v8", detector_sizes["XCKP"]["w"], detector_sizes["XCKP"]["l"]),
        ("nfet_01v8", detector_sizes["XCKN"]["w"], detector_sizes["XCKN"]["l"]),
    ]


def output_load_ff(corner, stage=None):
    load = ROUTE_FF + sum(width * gate_ff_per_um(device, length, corner) for device, width, length in gate_loads())
    if stage:
        load += stage[0] * junction_ff_per_um(NMOS, NMOS_LENGTH, corner)
        load += stage[1] * junction_ff_per_um(PMOS, PMOS_LENGTH, corner)
    return load


def inner_load_ff(corner, output, first=None):
    load = INNER_WIRE_FF + output[0] * gate_ff_per_um(NMOS, NMOS_LENGTH, corner)
    load += output[1] * gate_ff_per_um(PMOS, PMOS_LENGTH, corner)
    if first:
        load += first[0] * junction_ff_per_um(NMOS, NMOS_LENGTH, corner)
        load += first[1] * junction_ff_per_um(PMOS, PMOS_LENGTH, corner)
    return load


def edge_ns(load_ff, width, device, length, corner):
    swing = 0.8 * SUPPLY[corner]
    return load_ff * 1e-15 * swing / (width * on_current_per_um(device, length, corner)) * 1e9


def stage_widths(load):
    """NMOS and PMOS widths, in steps of 0.01 um, for the edge at ss_cold; load maps a stage to its load."""
    corner = "ss_cold"
    stage = None
    for _ in range(4):
        swing = 0.8 * SUPPLY[corner]
        needed = MARGIN * load(stage) * 1e-15 * swing / (EDGE_NS * 1e-9)
        nmos = max(MINIMUM_WIDTH, math.ceil(100 * needed / on_current_per_um(NMOS, NMOS_LENGTH, corner)) / 100)
        pmos = max(MINIMUM_WIDTH, math.ceil(100 * needed / on_current_per_um(PMOS, PMOS_LENGTH, corner)) / 100)
        stage = (nmos, pmos)
    return stage


def widths():
    output = stage_widths(lambda stage: output_load_ff("ss_cold", stage))
    first = stage_widths(lambda stage: inner_load_ff("ss_cold", output, stage))
    return first, output


def mos(width, length):
    return {"w": width, "l": length, "nf": 1, "mult": 1}


def devices():
    first, output = widths()
    edge = f"{EDGE_NS:g} ns edge at ss_cold, margin {MARGIN:g}"
    return {
        "XMN1": (mos(first[0], NMOS_LENGTH), f"first inverter, drives the output stage with a {edge}"),
        "XMP1": (mos(first[1], PMOS_LENGTH), "first inverter, L = 0.25 against leakage at ff_hot, same edge"),
        "XMN2": (mos(output[0], NMOS_LENGTH), f"output, {ROUTE_FF:g} fF of route and the clock gates with a {edge}"),
        "XMP2": (mos(output[1], PMOS_LENGTH), "output, L = 0.25 against leakage at ff_hot, same edge"),
    }


def sizes():
    return {name: dict(values) for name, (values, _) in devices().items()}


def main():
    print("device  w      l      nf  reason")
    for name, (values, reason) in devices().items():
        print(f"{name:7s} {values['w']:<6g} {values['l']:<6g} {values['nf']:<3d} {reason}")
    print()
    first, output = widths()
    for corner in tables.CORNERS:
        inner = inner_load_ff(corner, output, first)
        outer = output_load_ff(corner, output)
        edges = [edge_ns(inner, first[0], NMOS, NMOS_LENGTH, corner), edge_ns(inner, first[1], PMOS, PMOS_LENGTH, corner),
                 edge_ns(outer, output[0], NMOS, NMOS_LENGTH, corner), edge_ns(outer, output[1], PMOS, PMOS_LENGTH, corner)]
        switching = (inner + outer) * 1e-15 * SUPPLY[corner] * CLOCK_HZ
        # each device is off for half of every period
        leakage = 0.5 * sum(width * off_current_per_um(device, length, corner) for width, device, length in (
            (first[0], NMOS, NMOS_LENGTH), (first[1], PMOS, PMOS_LENGTH),
            (output[0], NMOS, NMOS_LENGTH), (output[1], PMOS, PMOS_LENGTH)))
        print(f"{corner}: inner load = {inner:.1f} fF, output load = {outer:.1f} fF, edges without margin = "
              f"{edges[0]:.2f}/{edges[1]:.2f} ns inner, {edges[2]:.2f}/{edges[3]:.2f} ns output (fall/rise), "
              f"switching current = {switching * 1e6:.3f} uA, leakage at half the supply = {leakage * 1e9:.3f} nA")


if __name__ == "__main__":
    main()
