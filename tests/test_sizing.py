import importlib
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["sampler", "cdac", "dac_driver", "preamp", "trim", "latch", "bias", "detector", "clock_buffer"]
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")


def instances(path):
    """Instance name to (subcircuit, parameters) for every X line of a netlist, continuation lines joined."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    found = {}
    for line in lines:
        if not line[0] in "xX":
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        found[words[0]] = (positional[-1], parameters)
    return found


def same(written, expected):
    try:
        return abs(float(written) - float(expected)) <= 1e-9 * max(1.0, abs(float(expected)))
    except ValueError:
        return str(written) == str(expected)


@pytest.mark.parametrize("block", BLOCKS)
def test_netlist_carries_the_sizes_its_script_prints(block):
    script = importlib.import_module(block)
    expected = script.sizes()
    netlist = instances(ROOT / "spice" / f"{block}.spice")
    kit_devices = {name for name, (model, _) in netlist.items() if KIT_DEVICE.match(model)}
    assert kit_devices, f"spice/{block}.spice has no kit device"
    assert kit_devices == set(expected), f"devices without a size from sizing/{block}.py: {sorted(kit_devices ^ set(expected))}"
    for name, parameters in expected.items():
        written = netlist[name][1]
        for key, value in parameters.items():
            assert key in written, f"{block} {name}: no {key} in the netlist"
            assert same(written[key], value), f"{block} {name}: {key}={written[key]} in the netlist, {value} from the script"


def test_instances_parser_on_a_known_netlist(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt block a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15  $ reason w=9\n"
                    "XM2 a b 0 0 sky130_fd_pr__nfet_01v8\n+ w=2 l=0.5\n.ends\n")
    found = instances(path)
    assert found["XM1"] == ("sky130_fd_pr__nfet_01v8", {"w": "1.5", "l": "0.15"})
    assert found["XM2"][1] == {"w": "2", "l": "0.5"}
    assert not same("1.5", "1.51")


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_top_plate_parasitic_stays_below_one_unit(corner):
    # the termination is one unit minus Cp, so Cp must leave it positive at every corner
    cdac = importlib.import_module("cdac")
    side = cdac.unit_side()
    assert cdac.parasitic_ff(corner) < cdac.mim_ff(side, side, corner)
    assert cdac.termination_side() > 0


# SAMPLER TRACKING

def test_tracking_spread_of_a_known_on_resistance():
    sampler = importlib.import_module("sampler")
    volts = np.linspace(0.0, 1.2, 49)
    flat = np.full(volts.size, 500.0)
    odd = 500.0 + 800.0 * (volts - 0.6)  # rises on one side as much as it falls on the other
    bowl = 500.0 + 1000.0 * (volts - 0.6) ** 2
    assert sampler.tracking_spread_ns(volts, flat, 40.0) == pytest.approx(0.0, abs=1e-9)
    assert sampler.tracking_spread_ns(volts, odd, 40.0) == pytest.approx(0.0, abs=1e-6)
    # the pair is 1000 + 2000 u^2, so half its spread over 0.57 V is 1000 * 0.57^2 Ohm, 13.0 ns on 40 pF
    assert sampler.tracking_spread_ns(volts, bowl, 40.0) == pytest.approx(1000 * 0.57 ** 2 * 40e-12 * 1e9, rel=1e-3)
    assert sampler.tracking_spread_ns(volts, bowl, 80.0) == pytest.approx(2 * 13.0, rel=1e-3)


def test_tracking_spread_needs_a_sweep_over_the_swing():
    sampler = importlib.import_module("sampler")
    volts = np.linspace(0.1, 1.1, 21)
    with pytest.raises(ValueError):
        sampler.tracking_spread_ns(volts, np.full(volts.size, 500.0), 40.0)
    volts = np.linspace(0.0, 1.2, 25)
    ohms = np.full(volts.size, 500.0)
    ohms[3] = -1.0
    with pytest.raises(ValueError):
        sampler.tracking_spread_ns(volts, ohms, 40.0)


# TRIM STEP WITH MISMATCH

def test_trim_worst_step_on_a_known_array():
    trim = importlib.import_module("trim")
    # Bits of 1 and 2 units, single segments at 10%: the 1/2 carry has sigma sqrt(0.1^2 + 0.2^2) units.
    steps, below = trim.worst_step(0.1, bits=((1, 1, 1), (2, 1, 1)), sigmas=3)
    assert below == 1
    assert steps == pytest.approx(1 + 3 * 0.05 ** 0.5, rel=1e-9)


def test_trim_worst_step_of_the_built_array():
    trim = importlib.import_module("trim")
    # The 15/16 carry sums 1/8 + 1 + 8 + 64 + 128 squared units of sigma; bit 4's two segments halve its variance.
    steps, below = trim.worst_step(0.1)
    assert below == 15
    assert steps == pytest.approx(1 + 3 * 0.1 * 201.125 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("bits, expected", [
    ((16, 1, 2), 1.6 / 2 ** 0.5),
    ((16, 2, 1), 1.6 / 2 ** 0.5),
    ((16, 1, 1), 1.6),
    ((1, 8, 1), 0.1 / 8 ** 0.5),
])
def test_trim_bit_sigma_averages_its_segments(bits, expected):
    trim = importlib.import_module("trim")
    assert trim.bit_sigma_units(*bits, 0.1) == pytest.approx(expected, rel=1e-9)


def test_trim_segment_sigma_is_a_fraction_in_weak_inversion():
    trim = importlib.import_module("trim")
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert 0.05 < trim.segment_sigma(corner) < 0.25


def test_trim_mismatch_bits_follow_the_devices():
    trim = importlib.import_module("trim")
    for bit, (units, series, parallel) in enumerate(trim.BITS):
        segments = [name for name in trim.DEVICES if re.fullmatch(rf"XMU{bit}[A-Z]?", name)]
        assert len(segments) == series * parallel
        assert units == 2 ** bit
        # a series stack carries one reference segment's current over its depth, parallel stacks add
        assert units == trim.STACK * parallel // series
