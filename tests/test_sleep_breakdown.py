import numpy as np
import pytest

import sleep_breakdown

VDD = 1.98

DECK = """* run at ff, 1.98 V, 105 C
.subckt comparator inp inn clk en q qb ib vdda vssa
Xpreamp inp inn outp outn ib vdda vssa preamp
Xlatch outp outn clk en q qb vdda vssa latch
.ends comparator
.subckt nemwakesar vdda vssa vddd vssd inp inn clk
xclock_buffer clk clk_int vddd vssd clock_buffer
xcomparator top_p top_n clk_int comp_en cmp cmp_b ib
+ vdda vssa comparator
xdetector inp inn clk_int evt vref vdda vssa detector
xspare_load ib_spare ib_spare vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1
cclk_wire clk_int vssa 60f
.ends nemwakesar
vdda_supply vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
xmacro vdda 0 vddd 0 inp inn clk nemwakesar
.control
save v(clk) v(awake) i(vdda_supply) i(vddd_supply)
tran 5n 30u
wrdata sleep.txt v(clk) v(awake) i(vdda_supply) i(vddd_supply)
.endc
.param vdd=1.98
"""


def test_split_feeds_each_instance_through_its_own_meter():
    text, meters = sleep_breakdown.split_supplies(DECK)
    assert set(meters) == {
        ("comparator", "xpreamp", "vdda"), ("comparator", "xlatch", "vdda"),
        ("nemwakesar", "xclock_buffer", "vddd"), ("nemwakesar", "xcomparator", "vdda"),
        ("nemwakesar", "xdetector", "vdda"), ("nemwakesar", "xspare_load", "vdda")}
    lines = text.splitlines()
    assert "vmeter_xdetector_vdda vdda vdda_xdetector 0" in lines
    assert "xdetector inp inn clk_int evt vref vdda_xdetector vssa detector" in lines
    assert "xclock_buffer clk clk_int vddd_xclock_buffer vssd clock_buffer" in lines
    # the continuation line is joined, and the device's model and parameters are left alone
    assert "xcomparator top_p top_n clk_int comp_en cmp cmp_b ib vdda_xcomparator vssa comparator" in lines
    assert ("xspare_load ib_spare ib_spare vdda_xspare_load vdda_xspare_load sky130_fd_pr__pfet_01v8 w=2 l=1"
            in lines)
    # nothing outside the split subcircuits moves
    assert "xmacro vdda 0 vddd 0 inp inn clk nemwakesar" in lines
    assert "cclk_wire clk_int vssa 60f" in lines


def test_split_without_the_macro_fails():
    with pytest.raises(sleep_breakdown.BreakdownError):
        sleep_breakdown.split_supplies("* deck\nvdda_supply vdda 0 1.8\n.end\n")


def test_stopped_clock_edges_and_level():
    low = sleep_breakdown.stopped_clock("{vdd}", "low")
    high = sleep_breakdown.stopped_clock("{vdd}", "high")
    # 24 whole periods before 12 us, each rising at 250 ns past its start
    assert low.count("{vdd}") == 2 * 24
    assert "11751n {vdd}" in low and low.endswith("12001n 0)")
    assert high.count("{vdd}") == 2 * 24 + 1 and high.endswith("12251n {vdd})")


def test_variant_deck_replaces_the_clock_and_the_record():
    text, meters = sleep_breakdown.split_supplies(DECK)
    deck, names = sleep_breakdown.variant_deck(text, meters, "stopped high", "record.txt")
    assert "vclk clk 0 pwl(" in deck and "pulse(" not in deck
    assert "i(v.xmacro.xcomparator.vmeter_xlatch_vdda)" in names
    assert "i(v.xmacro.vmeter_xdetector_vdda)" in names
    assert "wrdata record.txt " + " ".join(names) in deck
    running, _ = sleep_breakdown.variant_deck(text, meters, "running", "record.txt")
    assert "pulse(0 {vdd} 250n" in running


def test_variant_deck_without_a_clock_fails():
    text, meters = sleep_breakdown.split_supplies(DECK)
    with pytest.raises(sleep_breakdown.BreakdownError):
        sleep_breakdown.variant_deck(text.replace("vclk clk 0", "vclock clk 0"), meters, "running", "r.txt")


def columns(currents, supply_total=None, awake=0.0):
    """A 30 us record with a 2 MHz clock, each meter at its constant current in A."""
    time = np.arange(0, 30e-6 + 1e-12, 5e-9)
    clock = np.where((time % 500e-9) >= 250e-9, VDD, 0.0)
    record = {"time": time, "v(clk)": clock, "v(awake)": np.full_like(time, awake)}
    total = 0.0
    for ((subcircuit, _, _), meter), current in currents.items():
        record[sleep_breakdown.vector(subcircuit, meter)] = np.full_like(time, current)
        total += current if meter != "vmeter_xcomparator_vdda" else 0.0
    total = total if supply_total is None else supply_total
    record["i(vdda_supply)"] = np.full_like(time, -total)  # a supply that delivers shows a negative current
    record["i(vddd_supply)"] = np.zeros_like(time)
    return record


def meters_and_currents(detector, latch):
    _, meters = sleep_breakdown.split_supplies(DECK)
    values = {"xdetector": detector, "xlatch": latch, "xpreamp": 1e-9, "xclock_buffer": 0.0,
              "xcomparator": latch + 1e-9, "xspare_load": 0.0}
    return meters, {(key, meter): values[key[1]] for key, meter in meters.items()}


@pytest.mark.parametrize("detector, latch", [(1.9e-6, 0.2e-6), (0.2e-6, 1.9e-6)])
def test_known_block_currents(detector, latch):
    meters, currents = meters_and_currents(detector, latch)
    for variant in sleep_breakdown.VARIANTS:
        blocks, total = sleep_breakdown.block_currents(columns(currents), meters, variant, VDD)
        assert blocks["detector"] == pytest.approx(detector, rel=1e-9)
        assert blocks["latch"] == pytest.approx(latch, rel=1e-9)
        assert blocks["preamp"] == pytest.approx(1e-9, rel=1e-9)
        # the comparator's own meter is not counted twice
        assert total == pytest.approx(detector + latch + 1e-9, rel=1e-9)


def test_meters_that_miss_supply_current_fail():
    meters, currents = meters_and_currents(1.9e-6, 0.2e-6)
    with pytest.raises(sleep_breakdown.BreakdownError, match="meters see"):
        sleep_breakdown.block_currents(columns(currents, supply_total=2.2e-6), meters, "running", VDD)


def test_a_meter_with_the_wrong_sign_fails():
    meters, currents = meters_and_currents(1.9e-6, 0.2e-6)
    record = columns(currents)
    record[sleep_breakdown.vector("nemwakesar", "vmeter_xdetector_vdda")] *= -1
    with pytest.raises(sleep_breakdown.BreakdownError):
        sleep_breakdown.block_currents(record, meters, "running", VDD)


def test_a_wake_fails():
    meters, currents = meters_and_currents(1.9e-6, 0.2e-6)
    with pytest.raises(sleep_breakdown.BreakdownError, match="woke"):
        sleep_breakdown.block_currents(columns(currents, awake=VDD), meters, "stopped low", VDD)


def test_stopped_window_mean():
    time = np.arange(0, 30e-6 + 1e-12, 5e-9)
    # 1 uA before the window, 0.5 uA in its first half, 0.1 uA in its second
    signal = np.where(time < 15e-6, 1e-6, np.where(time < 22.5e-6, 0.5e-6, 0.1e-6))
    mean = sleep_breakdown.drawn({"time": time, "x": signal}, "x", "stopped low", VDD)
    assert mean == pytest.approx(0.3e-6, rel=2e-3)


def test_a_short_record_fails():
    time = np.arange(0, 20e-6, 5e-9)
    with pytest.raises(sleep_breakdown.BreakdownError):
        sleep_breakdown.drawn({"time": time, "x": np.zeros_like(time)}, "x", "stopped high", VDD)


def test_an_instance_in_no_group_fails():
    deck = DECK.replace("xdetector inp", "xmystery inp")
    _, meters = sleep_breakdown.split_supplies(deck)
    currents = {(key, meter): 1e-7 for key, meter in meters.items()}
    with pytest.raises(sleep_breakdown.BreakdownError, match="no group"):
        sleep_breakdown.block_currents(columns(currents), meters, "running", VDD)


def test_missing_vdd_fails():
    with pytest.raises(sleep_breakdown.BreakdownError):
        sleep_breakdown.vdd_of(DECK.replace(".param vdd=1.98", ""))
