import pytest

import cdac
import preamp

NETLIST = """* preamp, extracted by Magic
.subckt preamp inp inn outp outn ib vdda vssa
X1 tail inn outp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1
Cw1 inp vssa 1e-15
Cw2 inn inp 2e-15
Cw3 inp outn 1e-15
Cw4 outp inn 5e-15
.ends
"""


def test_wiring_weighs_each_neighbour_by_its_swing(tmp_path):
    netlist = tmp_path / "preamp.spice"
    netlist.write_text(NETLIST)
    gain = preamp.gain("tt")
    expected = 1.0 + 2.0 * 2.0 + 1.0 * (1.0 + gain)
    assert cdac.preamp_wiring_ff("tt", netlist) == pytest.approx(expected, rel=1e-9)


def test_wiring_against_outp_counts_less_than_against_outn(tmp_path):
    low = tmp_path / "low.spice"
    high = tmp_path / "high.spice"
    low.write_text("Cw1 inp outp 1e-15\n")
    high.write_text("Cw1 outn inp 1e-15\n")
    assert cdac.preamp_wiring_ff("tt", low) < 0 < cdac.preamp_wiring_ff("tt", high)


def test_missing_or_garbled_netlists_fail(tmp_path):
    with pytest.raises(OSError):
        cdac.preamp_wiring_ff("tt", tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("Cw1 inp vssa\n")
    with pytest.raises(ValueError):
        cdac.preamp_wiring_ff("tt", garbled)
    empty = tmp_path / "empty.spice"
    empty.write_text("X1 a b c d nfet\n")
    with pytest.raises(ValueError):
        cdac.preamp_wiring_ff("tt", empty)
