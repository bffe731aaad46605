import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "nemwakesar_ctrl"
PLATFORM = "sky130hd"

MAKE_SECONDS = 1200
TOOL_SECONDS = 300

TIMING_CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_100C_1v95"}
# mode: Liberty corner, its supply in volts, cont
POWER_MODES = {"active": ("tt_025C_1v80", 1.80, 1), "sleep": ("ff_100C_1v95", 1.95, 0)}

# The sleep row sits at ff, 105 C and 1.98 V, beyond the fast Liberty. Its logic share is the Liberty figure times
# the off-state leakage ratio of the kit's 1/0.15 devices between the two conditions, the larger of nfet and pfet.
SLEEP_ROW = {"temp": 105, "vdd": 1.98}
SLEEP_LIBERTY = {"temp": 100, "vdd": 1.95}
LEAKAGE_DEVICES = ("nfet", "pfet")

LEAKAGE_DECK = """* off-state leakage of the kit's 1/0.15 devices, full supply across each
.lib "{kit}" ff
.temp {row_temp}
vsupply vdd 0 {row_vdd}
vnfet nfet_drain vdd 0
xnfet nfet_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpfet 0 pfet_drain 0
xpfet pfet_drain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
print i(vnfet) i(vpfet)
option temp={liberty_temp}
alter vsupply dc={liberty_vdd}
op
print i(vnfet) i(vpfet)
.endc
.end
"""
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

TIMING_TCL = """read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_checks -path_delay max -fields {{slew cap}} -digits 3
report_checks -path_delay min -fields {{slew cap}} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

POWER_TCL = """read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope activity/dut {vcd}
report_activity_annotation
report_power -digits 4
"""


class FlowError(Exception):
    pass


class FlowTimeout(FlowError):
    pass


# REPORT PARSERS

def route_violations(path):
    """Violations in the detailed router's DRC report; an absent or unreadable report raises."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no detailed-route DRC report at {path}")
    text = path.read_text()
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError(f"{path}: text but no violation entries")
    return count


def worst_slack(text, kind):
    """The number of OpenSTA's 'worst slack max|min' line; missing, repeated or infinite raises."""
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {kind}: {values[0]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"worst slack {kind} is {values[0]}: nothing was timed")
    return value


def setup_warnings(text):
    """check_setup's complaints (unconstrained endpoints, missing delays, unclocked registers, loops)."""
    return re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)


def worst_of(slacks):
    """Smallest slack of several corners, with the corner it came from."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def unannotated_pins(text):
    """Pins that report_activity_annotation left without activity from the VCD."""
    found = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or len(annotated) != 1 or int(annotated[0]) == 0:
        raise FlowError("no readable activity annotation report")
    return int(found[0])


def power_groups(text):
    """report_power's rows as {group: (internal, switching, leakage, total)} in watts, Total included."""
    rows = {}
    for name in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"):
        lines = re.findall(rf"^{name}\s+(.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"expected one {name} row in the power report, found {len(lines)}")
        fields = lines[0].split()
        try:
            values = tuple(float(field) for field in fields[:4])
        except ValueError:
            raise FlowError(f"unreadable {name} row: {lines[0]!r}") from None
        if len(values) != 4 or not all(math.isfinite(value) and value >= 0 for value in values):
            raise FlowError(f"unreadable {name} row: {lines[0]!r}")
        rows[name] = values
    return rows


def leakage_ratios(text):
    """Off-state current at the row's condition over that at the Liberty's, per device, from the leakage deck's log."""
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if temperatures != [float(SLEEP_ROW["temp"]), float(SLEEP_LIBERTY["temp"])]:
        raise FlowError(f"leakage runs at {temperatures} C, expected {SLEEP_ROW['temp']} then {SLEEP_LIBERTY['temp']}")
    ratios = {}
    for device in LEAKAGE_DEVICES:
        values = re.findall(rf"^i\(v{device}\)\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 2:
            raise FlowError(f"expected two {device} leakage values, found {len(values)}")
        try:
            row, liberty = (-float(value) for value in values)
        except ValueError:
            raise FlowError(f"unreadable {device} leakage: {values}") from None
        # the deck's ammeters see current that the supply delivers as negative
        if not (math.isfinite(row) and math.isfinite(liberty) and row > 0 and liberty > 0):
            raise FlowError(f"{device} leakage of {row} and {liberty} A")
        ratios[device] = row / liberty
    return ratios


def current_ua(power_w, volts):
    if not power_w > 0:
        raise FlowError(f"total power of {power_w} W")
    return power_w / volts * 1e6


# TOOLS

def run(command, log, seconds, cwd, environment=None):
    """Runs a tool with its output in log; a failure or a time-out raises, and a time-out kills its whole group."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd, env=environment,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowTimeout(f"{command[0]} ran past {seconds} s, see {log}") from None
    text = Path(log).read_text()
    if returncode != 0:
        raise FlowError(f"{command[0]} exited with {returncode}, see {log}")
    return text


def openroad(script_text, name, folder, environment):
    script = folder / f"{name}.tcl"
    script.write_text(script_text)
    return run(["openroad", "-no_init", "-exit", "-threads", "2", str(script)], folder / f"{name}.log",
               TOOL_SECONDS, folder, environment)


def leakage_scale(folder, kit, environment):
    """Leakage ratio of each device, measured by ngspice in its own folder."""
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "leakage.sp").write_text(LEAKAGE_DECK.format(
        kit=kit, row_temp=SLEEP_ROW["temp"], row_vdd=SLEEP_ROW["vdd"], liberty_temp=SLEEP_LIBERTY["temp"],
        liberty_vdd=SLEEP_LIBERTY["vdd"]))
    text = run(["ngspice", "-b", "leakage.sp"], folder / "leakage.log", TOOL_SECONDS, folder, environment)
    if re.search(r"(?mi)^\s*error", text):
        raise FlowError(f"ngspice reported an error, see {folder / 'leakage.log'}")
    return leakage_ratios(text)


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def main():
    given = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        if not given:
            raise FlowError("give a run folder or set SIGNOFF_DIR")
        folder = Path(given).resolve()
        flow_home = environment_value("FLOW_HOME")
        kit = environment_value("PDK_ROOT") / "sky130A"
        cells = kit / "libs.ref" / "sky130_fd_sc_hd"
        models = kit / "libs.tech" / "combined" / "sky130.lib.spice"
        if not models.is_file():
            raise FlowError(f"no kit models at {models}")
        for tool in ("make", "openroad", "yosys", "iverilog", "vvp", "ngspice"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "tmp").mkdir(exist_ok=True)
        # Yosys keeps a history file under XDG_STATE_HOME and KLayout its settings under KLAYOUT_HOME, both in
        # the home folder unless they are moved into the run folder. TMPDIR stays short: with a long one, Yosys
        # and its ABC child wait on each other for good.
        scratch = str(folder / "tmp")
        environment = dict(os.environ, TMPDIR="/tmp", XDG_STATE_HOME=scratch, KLAYOUT_HOME=scratch)

        # LEAKAGE RATIO TO THE SLEEP ROW
        ratios = leakage_scale(folder / "leakage", models, environment)
        scale = max(ratios.values())
        print("off-state leakage of the 1/0.15 devices at ff, {temp} C, {vdd} V over {liberty_temp} C, {liberty_vdd} V: "
              .format(liberty_temp=SLEEP_LIBERTY["temp"], liberty_vdd=SLEEP_LIBERTY["vdd"], **SLEEP_ROW)
              + ", ".join(f"{device} {ratio:.4f}" for device, ratio in ratios.items()) + f"; scale {scale:.4f}")

        # ORFS
        make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}",
                "NUM_CORES=2"]
        run(make + ["finish"], folder / "make.log", MAKE_SECONDS, folder, environment)
        results = folder / "results" / PLATFORM / DESIGN / "base"
        design = {"odb": results / "6_final.odb", "spef": results / "6_final.spef", "sdc": FLOW / "constraint.sdc"}
        netlist = results / "6_final.v"
        for path in (design["odb"], design["spef"], netlist):
            if not path.is_file():
                raise FlowError(f"the flow wrote no {path.name}")
        violations = route_violations(folder / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt")

        def liberty(corner):
            return cells / "lib" / f"sky130_fd_sc_hd__{corner}.lib"

        # SLACK AT EACH CORNER
        setup, hold = {}, {}
        for name, corner in TIMING_CORNERS.items():
            text = openroad(TIMING_TCL.format(liberty=liberty(corner), **design), f"timing_{name}", folder, environment)
            warnings = setup_warnings(text)
            if warnings:
                raise FlowError(f"{name}: check_setup found " + "; ".join(warnings))
            setup[name], hold[name] = worst_slack(text, "max"), worst_slack(text, "min")
            print(f"{name} ({corner}, derated 0.95/1.05): setup slack {setup[name]:.3f} ns, "
                  f"hold slack {hold[name]:.3f} ns")

        # ACTIVITY OF THE ROUTED NETLIST
        image = folder / "activity.vvp"
        models = cells / "verilog"
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image), str(models / "primitives.v"),
             str(models / "sky130_fd_sc_hd.v"), str(netlist), str(FLOW / "activity.sv")],
            folder / "activity_compile.log", TOOL_SECONDS, folder, environment)
        currents = {}
        for mode, (corner, volts, continuous) in POWER_MODES.items():
            vcd = folder / f"{mode}.vcd"
            text = run(["vvp", "-n", str(image), f"+vcd={vcd}", f"+cont={continuous}"], folder / f"{mode}_sim.log",
                       TOOL_SECONDS, folder, environment)
            print(f"{mode}: " + " ".join(line for line in text.splitlines() if line.startswith("recorded")))

            # POWER
            text = openroad(POWER_TCL.format(liberty=liberty(corner), vcd=vcd, **design), f"power_{mode}", folder,
                            environment)
            missing = unannotated_pins(text)
            if missing:
                raise FlowError(f"{mode}: {missing} pins have no activity from the VCD")
            rows = power_groups(text)
            currents[mode] = current_ua(rows["Total"][3], volts)
            groups = ", ".join(f"{name.lower()} {rows[name][3] / volts * 1e6:.3f}"
                               for name in ("Sequential", "Combinational", "Clock"))
            kinds = ", ".join(f"{kind} {rows['Total'][index] / volts * 1e6:.3f}"
                              for index, kind in enumerate(("internal", "switching", "leakage")))
            print(f"{mode} ({corner}) in uA: {groups}; {kinds}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_of(setup)[0]:.4f}")
    print(f"hold_slack_ns = {worst_of(hold)[0]:.4f}")
    print(f"active_ua = {currents['active']:.4f}")
    print(f"sleep ({POWER_MODES['sleep'][0]} scaled to the sleep row at ff, {SLEEP_ROW['temp']} C, {SLEEP_ROW['vdd']} V "
          f"by the kit's leakage ratio {scale:.4f}) is an estimate: {currents['sleep'] * scale:.4f} uA")
    print(f"sleep_liberty_ua = {currents['sleep']:.4f}")
    print(f"sleep_ua = {currents['sleep'] * scale:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
