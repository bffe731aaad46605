import importlib.util
import os
import sys
import time
from pathlib import Path

import pytest

# Loaded by path, since the crossings runner is also a module named run.
SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

DRC_REPORT = """violation type: Short
\tsrcs: net:_014_ net:_076_
\tbbox = (32.8200, 32.9100) - (32.9600, 33.0500) on Layer met2
violation type: Short
\tsrcs: net:clknet_3_1__leaf_gated_clk net:_108_
\tbbox = (30.1000, 34.1000) - (30.2000, 34.2400) on Layer met1
violation type: Metal Spacing
\tsrcs: net:net17 net:cup_p[7]
\tbbox = (25.8450, 66.6950) - (26.1350, 66.9250) on Layer met1
"""

TIMING_REPORT = """[INFO ORD-0030] Using 2 thread(s).
                              0.621   data required time
                             -0.874   data arrival time
---------------------------------------------------------------------------
                              0.253   slack (MET)

worst slack max 47.9603
worst slack min 0.0856
"""

POWER_REPORT = """Annotated 1135 pin activities.
vcd          1135
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           7.3879e-07 0.0000e+00 2.5217e-06 3.2605e-06  62.4%
Combinational        0.0000e+00 0.0000e+00 1.3352e-06 1.3352e-06  25.6%
Clock                1.9381e-07 2.9637e-07 1.3915e-07 6.2932e-07  12.0%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                9.3260e-07 2.9637e-07 3.9961e-06 5.2250e-06 100.0%
                         17.8%       5.7%      76.5%
"""

NETLIST = """module nemwakesar_ctrl (clk, dout);
 input clk;
 output [9:0] dout;
 wire _001_;

 sky130_fd_sc_hd__dfrtp_1 \\dout[0]$_DFFE_PN0P_  (.CLK(clknet_0_gated_clk),
    .D(_001_),
    .RESET_B(net9),
    .Q(dout[0]));
 sky130_fd_sc_hd__dfrtp_1 \\dout[1]$_DFFE_PN0P_  (.CLK(clknet_0_gated_clk),
    .D(_002_),
    .RESET_B(net9),
    .Q(dout[1]));
 sky130_fd_sc_hd__clkinvlp_2 _101_ (.A(_001_),
    .Y(_003_));
 sky130_fd_sc_hd__dfrtp_1 \\dout[2]$_DFFE_PN0P_  (.CLK(clknet_0_gated_clk),
    .D(_003_),
    .RESET_B(net9),
    .Q(dout[2]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""

LIBRARY = """.subckt sky130_fd_sc_hd__clkinvlp_2 A VGND VNB VPB VPWR Y
X0 a_150_67# A Y VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=250000u
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VPWR a_1 a_2 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
"""

LEF = """MACRO sky130_fd_sc_hd__dfrtp_1
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q
END sky130_fd_sc_hd__dfrtp_1
MACRO sky130_fd_sc_hd__clkinvlp_2
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END sky130_fd_sc_hd__clkinvlp_2
MACRO sky130_fd_sc_hd__tapvpwrvgnd_1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
END sky130_fd_sc_hd__tapvpwrvgnd_1
"""

# dfrtp_1 leaks 0.9 and 0.6 nA hot, 0.6 and 0.4 nA at the Liberty's condition (ratio 1.5); clkinvlp_2 0.3 and
# 0.1 nA hot, 0.25 and 0.1 nA (ratio 1.1429)
LEAKAGE_LOG = """Doing analysis at TEMP = 105.000000 and TNOM = 27.000000
row_high_clkinvlp_2 =  3.000000e-10 from=  3.750000e-04 to=  4.950000e-04
row_high_dfrtp_1    =  9.000000e-10 from=  3.750000e-04 to=  4.950000e-04
row_low_clkinvlp_2  =  1.000000e-10 from=  8.750000e-04 to=  9.950000e-04
row_low_dfrtp_1     =  6.000000e-10 from=  8.750000e-04 to=  9.950000e-04
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
liberty_high_clkinvlp_2=  2.500000e-10 from=  3.750000e-04 to=  4.950000e-04
liberty_high_dfrtp_1=  6.000000e-10 from=  3.750000e-04 to=  4.950000e-04
liberty_low_clkinvlp_2=  1.000000e-10 from=  8.750000e-04 to=  9.950000e-04
liberty_low_dfrtp_1 =  4.000000e-10 from=  8.750000e-04 to=  9.950000e-04
"""
CELLS = ("clkinvlp_2", "dfrtp_1")


# ROUTE VIOLATIONS

def test_violations_are_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC_REPORT)
    assert flow.route_violations(report) == 3


def test_empty_report_is_a_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.route_violations(report) == 0


def test_missing_or_garbled_drc_report_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "5_route_drc.rpt")
    report = tmp_path / "garbled.rpt"
    report.write_text("Segmentation fault\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report)


# SLACK

def test_setup_and_hold_slack_are_read():
    assert flow.worst_slack(TIMING_REPORT, "max") == pytest.approx(47.9603)
    assert flow.worst_slack(TIMING_REPORT, "min") == pytest.approx(0.0856)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 47.9603\n",
    "worst slack min INF\nworst slack max 1.0\n",
    "worst slack min abc\nworst slack max 1.0\n",
    "worst slack min 0.1\nworst slack min 0.2\nworst slack max 1.0\n",
])
def test_missing_garbled_or_untimed_hold_slack_raises(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "min")


def test_worst_corner_in_both_orders():
    assert flow.worst_of({"slow": 43.86, "fast": -0.05}) == (-0.05, "fast")
    assert flow.worst_of({"fast": -0.05, "slow": 43.86}) == (-0.05, "fast")
    assert flow.worst_of({"slow": 0.29, "fast": 0.09}) == (0.09, "fast")
    assert flow.worst_of({"fast": 0.29, "slow": 0.09}) == (0.09, "slow")
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


def test_check_setup_complaints_are_found():
    text = ("Warning: There is 1 input port missing set_input_delay.\n  rst_n\n"
            "Warning: There are 2 unconstrained endpoints.\n")
    assert len(flow.setup_warnings(text)) == 2
    assert flow.setup_warnings(TIMING_REPORT) == []


# POWER

def test_power_rows_and_current():
    rows = flow.power_groups(POWER_REPORT)
    assert rows["Total"] == pytest.approx((9.3260e-07, 2.9637e-07, 3.9961e-06, 5.2250e-06))
    assert rows["Clock"][3] == pytest.approx(6.2932e-07)
    assert flow.current_ua(rows["Total"][3], 1.95) == pytest.approx(2.6795, abs=1e-4)
    assert flow.current_ua(rows["Total"][3], 1.80) == pytest.approx(2.9028, abs=1e-4)


def test_every_pin_annotated():
    assert flow.unannotated_pins(POWER_REPORT) == 0
    assert flow.unannotated_pins(POWER_REPORT.replace("unannotated     0", "unannotated    12")) == 12


@pytest.mark.parametrize("text", [
    "",
    POWER_REPORT.replace("Total                9.3260e-07", "Total                nan"),
    POWER_REPORT.replace("Total                9.3260e-07 2.9637e-07 3.9961e-06 5.2250e-06 100.0%", "Total"),
    POWER_REPORT + POWER_REPORT,
    POWER_REPORT.replace("Sequential", "Registers"),
])
def test_missing_or_garbled_power_report_raises(text):
    with pytest.raises(flow.FlowError):
        flow.power_groups(text)


def test_missing_annotation_report_raises():
    with pytest.raises(flow.FlowError):
        flow.unannotated_pins("Group Internal\n")
    with pytest.raises(flow.FlowError):
        flow.unannotated_pins("vcd 0\nunannotated 1263\n")


def test_zero_power_raises():
    with pytest.raises(flow.FlowError):
        flow.current_ua(0.0, 1.8)


# LEAKAGE RATIO

def test_cells_are_counted_from_the_netlist():
    assert flow.cell_counts(NETLIST) == {"dfrtp_1": 3, "clkinvlp_2": 1, "tapvpwrvgnd_1": 1}


def test_netlist_without_cells_raises():
    with pytest.raises(flow.FlowError):
        flow.cell_counts("module empty ();\nendmodule\n")
    with pytest.raises(flow.FlowError):
        flow.cell_counts("")


def test_subcircuit_ports_and_devices():
    ports = flow.subckt_ports(LIBRARY, {"dfrtp_1": 3, "tapvpwrvgnd_1": 1})
    assert ports["dfrtp_1"] == (["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], True)
    assert ports["tapvpwrvgnd_1"] == (["VGND", "VPWR"], False)
    with pytest.raises(flow.FlowError):
        flow.subckt_ports(LIBRARY, {"dfxtp_1": 1})


def test_pin_roles_from_the_lef():
    roles = flow.pin_roles(LEF, ["dfrtp_1", "clkinvlp_2"])
    assert roles["dfrtp_1"] == {"CLK": "clock", "D": "data", "RESET_B": "data", "VGND": "ground", "VNB": "ground",
                                "VPB": "supply", "VPWR": "supply", "Q": "output"}
    assert roles["clkinvlp_2"]["A"] == "data"
    assert roles["clkinvlp_2"]["Y"] == "output"


@pytest.mark.parametrize("lef, cells", [
    (LEF, ["dfxtp_1"]),
    (LEF.replace("DIRECTION OUTPUT ;\n    USE SIGNAL ;\n  END Q", "DIRECTION INOUT ;\n    USE SIGNAL ;\n  END Q"),
     ["dfrtp_1"]),
    (LEF.replace("USE CLOCK", "USE ANALOG"), ["dfrtp_1"]),
])
def test_unknown_cell_or_pin_role_raises(lef, cells):
    with pytest.raises(flow.FlowError):
        flow.pin_roles(lef, cells)


def test_deck_wires_each_cell_once_on_its_own_ammeter():
    counts = flow.cell_counts(NETLIST)
    ports = flow.subckt_ports(LIBRARY, counts)
    roles = flow.pin_roles(LEF, counts)
    deck, measured = flow.leakage_deck(counts, ports, roles, "models.spice", "cells.spice")
    assert measured == ["clkinvlp_2", "dfrtp_1"]
    lines = deck.splitlines()
    assert "xdfrtp_1 clock data data 0 0 supply_dfrtp_1 supply_dfrtp_1 q_dfrtp_1 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xclkinvlp_2 data 0 0 supply_clkinvlp_2 supply_clkinvlp_2 y_clkinvlp_2 sky130_fd_sc_hd__clkinvlp_2" in lines
    assert "vcell_dfrtp_1 vdd supply_dfrtp_1 0" in lines
    assert not any("tapvpwrvgnd" in line for line in lines)
    # the row's condition runs first, then the Liberty's
    assert lines.index(".temp 105") < lines.index("option temp=100") < lines.index("alter vsupply dc=1.95")
    assert "vsupply vdd 0 1.98" in lines
    assert sum(line.startswith("meas tran row_") for line in lines) == 4
    assert sum(line.startswith("meas tran liberty_") for line in lines) == 4
    # clock inputs rise after the data inputs and fall before them, in increasing time
    shapes = {}
    for line in lines:
        if "_shape 0 pwl(" in line:
            values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
            times = values[0::2]
            assert times == sorted(times) and len(set(times)) == len(times)
            shapes[line.split()[0]] = times
    assert shapes["vdata_shape"][1] < shapes["vclock_shape"][1]
    assert shapes["vclock_shape"][3] < shapes["vdata_shape"][3]


def test_deck_without_a_device_raises():
    counts = {"tapvpwrvgnd_1": 1}
    with pytest.raises(flow.FlowError):
        flow.leakage_deck(counts, flow.subckt_ports(LIBRARY, counts), flow.pin_roles(LEF, counts), "m", "c")


def test_cell_leakage_is_the_mean_of_both_states():
    currents = flow.cell_leakage(LEAKAGE_LOG, CELLS)
    assert currents["dfrtp_1"]["row"] == pytest.approx(0.75e-9)
    assert currents["dfrtp_1"]["liberty"] == pytest.approx(0.5e-9)
    assert currents["clkinvlp_2"]["row"] == pytest.approx(0.2e-9)
    assert currents["clkinvlp_2"]["liberty"] == pytest.approx(0.175e-9)


def test_tie_cell_reads_zero():
    text = LEAKAGE_LOG.replace("3.000000e-10", "-5.551115e-17")
    assert flow.cell_leakage(text, CELLS)["clkinvlp_2"]["row"] == pytest.approx(0.05e-9)


@pytest.mark.parametrize("text", [
    "",
    LEAKAGE_LOG.replace("row_low_dfrtp_1     =  6.000000e-10 from=  8.750000e-04 to=  9.950000e-04\n", ""),
    LEAKAGE_LOG.replace("6.000000e-10", "nan"),
    LEAKAGE_LOG.replace("6.000000e-10", "abc"),
    LEAKAGE_LOG.replace("=  6.000000e-10", "=  -6.000000e-10"),
    LEAKAGE_LOG.replace("TEMP = 100.000000", "TEMP = 105.000000"),
    LEAKAGE_LOG.split("Doing analysis at TEMP = 100")[0],
    LEAKAGE_LOG + LEAKAGE_LOG,
])
def test_missing_or_garbled_leakage_log_raises(text):
    with pytest.raises(flow.FlowError):
        flow.cell_leakage(text, CELLS)


def test_ratio_weights_cells_by_count_in_both_orders():
    currents = flow.cell_leakage(LEAKAGE_LOG, CELLS)
    # dfrtp_1 1.5, clkinvlp_2 1.1429
    ratio, totals = flow.weighted_ratio({"dfrtp_1": 3, "clkinvlp_2": 1}, currents)
    assert ratio == pytest.approx((3 * 0.75 + 0.2) / (3 * 0.5 + 0.175), abs=1e-6)
    assert totals["liberty"] == pytest.approx(1.675e-9)
    ratio, _ = flow.weighted_ratio({"dfrtp_1": 1, "clkinvlp_2": 3}, currents)
    assert ratio == pytest.approx((0.75 + 3 * 0.2) / (0.5 + 3 * 0.175), abs=1e-6)
    assert flow.weighted_ratio({"dfrtp_1": 1, "tapvpwrvgnd_1": 5}, currents, {"tapvpwrvgnd_1"})[0] == \
        pytest.approx(1.5)


def test_ratio_is_row_over_liberty():
    # a ratio below one means the two runs were read the wrong way round
    swapped = {cell: {"row": value["liberty"], "liberty": value["row"]}
               for cell, value in flow.cell_leakage(LEAKAGE_LOG, CELLS).items()}
    assert flow.weighted_ratio({"dfrtp_1": 1}, swapped)[0] == pytest.approx(1 / 1.5)


def test_ratio_with_an_unmeasured_or_uncounted_cell_raises():
    currents = flow.cell_leakage(LEAKAGE_LOG, CELLS)
    with pytest.raises(flow.FlowError):
        flow.weighted_ratio({"dfrtp_1": 1, "dfxtp_1": 2}, currents)
    with pytest.raises(flow.FlowError):
        flow.weighted_ratio({"dfrtp_1": 0}, currents)
    with pytest.raises(flow.FlowError):
        flow.weighted_ratio({"tapvpwrvgnd_1": 1}, currents, {"tapvpwrvgnd_1"})


def test_cell_leakage_in_ngspice(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    counts = {"dfrtp_1": 2, "clkinvlp_2": 1, "nand2_1": 1}
    ratio, totals = flow.leakage_scale(tmp_path / "leakage", counts, kit / "libs.tech" / "combined" /
                                       "sky130.lib.spice", kit / "libs.ref" / "sky130_fd_sc_hd", dict(os.environ))
    assert 1.2 < ratio < 1.6
    assert 0.1e-9 < totals["liberty"] < 10e-9


# TOOLS

def test_failing_or_hung_tool_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "a.log", 10, tmp_path)
    with pytest.raises(flow.FlowError):
        flow.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path / "b.log", 1, tmp_path)
    assert "ok" in flow.run([sys.executable, "-c", "print('ok')"], tmp_path / "c.log", 10, tmp_path)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["run.py"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1


def test_missing_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys, "argv", ["run.py", str(tmp_path / "run")])
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() == 1
    assert not (tmp_path / "run").exists()


def test_time_out_kills_the_whole_group(tmp_path):
    marker = tmp_path / "child_alive"
    script = f"(sleep 3; touch {marker}) & sleep 30"
    with pytest.raises(flow.FlowTimeout):
        flow.run(["bash", "-c", script], tmp_path / "tool.log", 1, tmp_path)
    time.sleep(3.5)
    assert not marker.exists()


def test_failing_tool_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["bash", "-c", "exit 3"], tmp_path / "tool.log", 10, tmp_path)
    assert flow.run(["bash", "-c", "echo done"], tmp_path / "tool.log", 10, tmp_path).strip() == "done"
