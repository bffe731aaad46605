import clock_buffer
import pytest


def test_edge_of_a_known_load():
    # 100 fF over 80% of 1.62 V at 1 um of the table's ss_cold current
    current = clock_buffer.on_current_per_um("nfet_01v8", 0.15, "ss_cold")
    expected = 100e-15 * 0.8 * 1.62 / current * 1e9
    assert clock_buffer.edge_ns(100.0, 1.0, "nfet_01v8", 0.15, "ss_cold") == pytest.approx(expected)
    assert clock_buffer.edge_ns(100.0, 2.0, "nfet_01v8", 0.15, "ss_cold") == pytest.approx(expected / 2)


def test_output_stage_meets_its_edge_with_margin_at_ss_cold():
    first, output = clock_buffer.widths()
    load = clock_buffer.output_load_ff("ss_cold", output)
    for width, device, length in ((output[0], "nfet_01v8", 0.15), (output[1], "pfet_01v8", 0.25)):
        edge = clock_buffer.edge_ns(load, width, device, length, "ss_cold")
        assert edge * clock_buffer.MARGIN <= clock_buffer.EDGE_NS * 1.01


def test_pmos_is_the_wider_device_of_each_stage():
    # the L = 0.25 PMOS drives several times less than the NMOS, so swapped widths would show here
    for nmos, pmos in clock_buffer.widths():
        assert pmos > 3 * nmos


def test_load_counts_the_route_and_the_clock_gates():
    load = clock_buffer.output_load_ff("ss_cold")
    assert clock_buffer.ROUTE_FF + 3 < load < clock_buffer.ROUTE_FF + 15


def test_pmos_off_current_at_ff_hot_is_below_the_minimum_length():
    short = clock_buffer.off_current_per_um("pfet_01v8", 0.15, "ff_hot")
    chosen = clock_buffer.off_current_per_um("pfet_01v8", clock_buffer.PMOS_LENGTH, "ff_hot")
    assert chosen < short / 1000


def test_missing_table_length_fails():
    with pytest.raises(ValueError):
        clock_buffer.on_current_per_um("pfet_01v8", 0.3, "ss_cold")
