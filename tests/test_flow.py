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

LEAKAGE_LOG = """Doing analysis at TEMP = 105.000000 and TNOM = 27.000000

No. of Data Rows : 1
i(vnfet) = -1.03481e-10
i(vpfet) = -1.06758e-07
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000

No. of Data Rows : 1
i(vnfet) = -8.34116e-11
i(vpfet) = -8.48143e-08
"""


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

def test_leakage_ratio_of_each_device():
    ratios = flow.leakage_ratios(LEAKAGE_LOG)
    assert ratios["nfet"] == pytest.approx(1.2406, abs=1e-4)
    assert ratios["pfet"] == pytest.approx(1.2587, abs=1e-4)


def test_leakage_ratio_is_row_over_liberty():
    # the hot run comes first; a ratio below one means the two were read the wrong way round
    swapped = LEAKAGE_LOG.replace("-1.03481e-10", "X").replace("-8.34116e-11", "-1.03481e-10").replace("X", "-8.34116e-11")
    assert flow.leakage_ratios(swapped)["nfet"] == pytest.approx(1 / 1.2406, abs=1e-4)
    assert flow.leakage_ratios(swapped)["pfet"] == pytest.approx(1.2587, abs=1e-4)


def test_leakage_deck_in_ngspice(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    ratios = flow.leakage_scale(tmp_path / "leakage", kit, dict(os.environ))
    assert ratios["nfet"] == pytest.approx(1.24, abs=0.02)
    assert ratios["pfet"] == pytest.approx(1.26, abs=0.02)


@pytest.mark.parametrize("text", [
    "",
    LEAKAGE_LOG.replace("i(vpfet) = -8.48143e-08\n", ""),
    LEAKAGE_LOG.replace("-8.48143e-08", "nan"),
    LEAKAGE_LOG.replace("-8.48143e-08", "abc"),
    LEAKAGE_LOG.replace("-1.03481e-10", "1.03481e-10"),
    LEAKAGE_LOG.replace("-8.34116e-11", "0.00000e+00"),
    LEAKAGE_LOG.replace("TEMP = 100.000000", "TEMP = 105.000000"),
    LEAKAGE_LOG.split("Doing analysis at TEMP = 100")[0],
    LEAKAGE_LOG + LEAKAGE_LOG,
])
def test_missing_or_garbled_leakage_log_raises(text):
    with pytest.raises(flow.FlowError):
        flow.leakage_ratios(text)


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
