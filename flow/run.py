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
# the leakage ratio of the routed netlist's own cells between the two conditions, weighted by instance counts.
SLEEP_ROW = {"temp": 105, "vdd": 1.98}
SLEEP_LIBERTY = {"temp": 100, "vdd": 1.95}
CELL_PREFIX = "sky130_fd_sc_hd__"

# Each cell is held in two states, every input high and then every input low, and its supply current is averaged
# over the last quarter of each hold. Data inputs rise before clock inputs and fall after them, so every register
# and latch ends each step in a known state. The holds are long because the stack nodes between off devices
# settle only by leakage.
STATE_HOLD = 5e-4
STATE_WINDOW = 0.25
EDGE_TIMES = {"data": (5e-9, 15e-9), "clock": (15e-9, 5e-9)}   # rise after the start, fall after the turn
STATES = ("high", "low")
CONDITIONS = ("row", "liberty")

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


def cell_counts(text):
    """Instances of each kit cell in a gate-level Verilog netlist, by cell name without the kit's prefix."""
    counts = {}
    for name in re.findall(rf"^\s*{CELL_PREFIX}(\w+)\s+\S+\s*\(", text, re.MULTILINE):
        counts[name] = counts.get(name, 0) + 1
    if not counts:
        raise FlowError("no kit cells in the netlist")
    return counts


def subckt_ports(text, cells):
    """Port order of each cell's subcircuit and whether it holds any device; a cell not found raises."""
    found = {}
    for name, ports, body in re.findall(rf"^\.subckt\s+{CELL_PREFIX}(\w+)\s+([^\n]*)\n(.*?)^\.ends",
                                        text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        if name in cells:
            found[name] = (ports.split(), bool(re.search(r"^[xmrcd]", body, re.MULTILINE | re.IGNORECASE)))
    missing = sorted(set(cells) - set(found))
    if missing:
        raise FlowError("no subcircuit for " + ", ".join(missing))
    return found


def pin_roles(text, cells):
    """Role of each pin of each cell from the kit's LEF: supply, ground, data, clock or output."""
    roles = {}
    for name in cells:
        macro = re.search(rf"^MACRO {CELL_PREFIX}{name}\s*$(.*?)^END {CELL_PREFIX}{name}\s*$", text,
                          re.MULTILINE | re.DOTALL)
        if not macro:
            raise FlowError(f"no LEF macro for {name}")
        pins = {}
        for pin, body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", macro.group(1),
                                    re.MULTILINE | re.DOTALL):
            direction = re.search(r"DIRECTION (\w+)", body)
            use = re.search(r"USE (\w+)", body)
            kind = (direction.group(1) if direction else None, use.group(1) if use else None)
            if kind[1] == "POWER":
                pins[pin] = "supply"
            elif kind[1] == "GROUND":
                pins[pin] = "ground"
            elif kind == ("INPUT", "CLOCK"):
                pins[pin] = "clock"
            elif kind == ("INPUT", "SIGNAL"):
                pins[pin] = "data"
            elif kind == ("OUTPUT", "SIGNAL"):
                pins[pin] = "output"
            else:
                raise FlowError(f"{name} pin {pin}: direction and use {kind} have no role")
        roles[name] = pins
    return roles


def leakage_deck(cells, ports, roles, models, library):
    """ngspice deck holding one of each cell, every cell on its own ammeter, run at the row's condition and then
    at the Liberty's."""
    hold = STATE_HOLD
    lines = ["* supply current of each cell of the controller, every input high and then low, at two conditions",
             f'.lib "{models}" ff', f'.include "{library}"', f".temp {SLEEP_ROW['temp']}",
             f"vsupply vdd 0 {SLEEP_ROW['vdd']}"]
    for group, (rise, fall) in EDGE_TIMES.items():
        times = (rise, rise + 1e-10, hold + fall, hold + fall + 1e-10)
        lines.append(f"v{group}_shape {group}_shape 0 pwl(0 0 {times[0]!r} 0 {times[1]!r} 1 {times[2]!r} 1 "
                     f"{times[3]!r} 0)")
        lines.append(f"b{group} {group} 0 v=v(vdd)*v({group}_shape)")
    nodes = {"supply": "supply_{cell}", "ground": "0", "data": "data", "clock": "clock", "output": "{pin}_{cell}"}
    measured = []
    for cell in sorted(cells):
        port_list, has_devices = ports[cell]
        if not has_devices:
            continue
        unknown = [pin for pin in port_list if pin not in roles[cell]]
        if unknown:
            raise FlowError(f"{cell}: ports {unknown} are not in the LEF")
        lines.append(f"vcell_{cell} vdd supply_{cell} 0")
        lines.append(f"x{cell} " + " ".join(nodes[roles[cell][pin]].format(cell=cell, pin=pin.lower())
                                            for pin in port_list) + f" {CELL_PREFIX}{cell}")
        measured.append(cell)
    if not measured:
        raise FlowError("no cell of the netlist holds a device")

    control = [".control", "set wr_singlescale"]
    for condition in CONDITIONS:
        if condition == "liberty":
            control += [f"option temp={SLEEP_LIBERTY['temp']}", f"alter vsupply dc={SLEEP_LIBERTY['vdd']}"]
        control.append(f"tran {hold / 2000:g} {2 * hold:g}")
        for index, state in enumerate(STATES):
            start, stop = (index + 1 - STATE_WINDOW) * hold, (index + 0.99) * hold
            control += [f"meas tran {condition}_{state}_{cell} avg i(vcell_{cell}) from={start:g} to={stop:g}"
                        for cell in measured]
    lines += control + [".endc", ".end", ""]
    return "\n".join(lines), measured


def cell_leakage(text, cells):
    """Supply current of each cell at each condition in amperes, the mean of its two states, from the deck's log."""
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if temperatures != [float(SLEEP_ROW["temp"]), float(SLEEP_LIBERTY["temp"])]:
        raise FlowError(f"leakage runs at {temperatures} C, expected {SLEEP_ROW['temp']} then {SLEEP_LIBERTY['temp']}")
    currents = {}
    for cell in cells:
        for condition in CONDITIONS:
            states = []
            for state in STATES:
                values = re.findall(rf"^{condition}_{state}_{cell}\s*=\s*(\S+)", text, re.MULTILINE)
                if len(values) != 1:
                    raise FlowError(f"expected one {condition} {state} value for {cell}, found {len(values)}")
                try:
                    value = float(values[0])
                except ValueError:
                    raise FlowError(f"unreadable {condition} {state} value for {cell}: {values[0]!r}") from None
                # A cell without a path across the supply, such as a tie cell, reads zero to within rounding.
                if not (math.isfinite(value) and value > -1e-15):
                    raise FlowError(f"{cell} draws {value} A at the {condition} condition, inputs {state}")
                states.append(value)
            currents.setdefault(cell, {})[condition] = sum(states) / len(states)
    return currents


def weighted_ratio(counts, currents, empty=()):
    """Leakage of the whole netlist at the row's condition over that at the Liberty's, each cell's current
    weighted by its instance count. Only the cells named in empty, which hold no device, may lack a current."""
    totals = {condition: 0.0 for condition in CONDITIONS}
    for cell, count in counts.items():
        if not (isinstance(count, int) and count > 0):
            raise FlowError(f"{count} instances of {cell}")
        if cell in empty:
            continue
        if cell not in currents:
            raise FlowError(f"no leakage measured for {cell}")
        for condition in CONDITIONS:
            totals[condition] += count * currents[cell][condition]
    if not all(total > 0 for total in totals.values()):
        raise FlowError(f"netlist leakage of {totals} A")
    return totals["row"] / totals["liberty"], totals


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


def leakage_scale(folder, counts, models, cells, environment):
    """Leakage ratio of the netlist's cells between the two conditions, measured by ngspice in its own folder."""
    library, lef = cells / "spice" / "sky130_fd_sc_hd.spice", cells / "lef" / "sky130_fd_sc_hd.lef"
    for path in (library, lef):
        if not path.is_file():
            raise FlowError(f"no {path}")
    ports = subckt_ports(library.read_text(), counts)
    roles = pin_roles(lef.read_text(), counts)
    deck, measured = leakage_deck(counts, ports, roles, models, library)
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "leakage.sp").write_text(deck)
    text = run(["ngspice", "-b", "leakage.sp"], folder / "leakage.log", TOOL_SECONDS, folder, environment)
    if re.search(r"(?mi)^\s*error", text):
        raise FlowError(f"ngspice reported an error, see {folder / 'leakage.log'}")
    currents = cell_leakage(text, measured)
    return weighted_ratio(counts, currents, set(counts) - set(measured))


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

        # LEAKAGE RATIO TO THE SLEEP ROW
        counts = cell_counts(netlist.read_text())
        scale, totals = leakage_scale(folder / "leakage", counts, models, cells, environment)
        print(f"cell leakage in ngspice, mean of all inputs high and all low, {sum(counts.values())} instances: "
              f"{totals['liberty'] * 1e6:.4f} uA at ff, {SLEEP_LIBERTY['temp']} C, {SLEEP_LIBERTY['vdd']} V and "
              f"{totals['row'] * 1e6:.4f} uA at ff, {SLEEP_ROW['temp']} C, {SLEEP_ROW['vdd']} V, ratio {scale:.4f}")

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
        behaviour = cells / "verilog"
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
             str(behaviour / "primitives.v"), str(behaviour / "sky130_fd_sc_hd.v"), str(netlist),
             str(FLOW / "activity.sv")],
            folder / "activity_compile.log", TOOL_SECONDS, folder, environment)
        currents, leakages = {}, {}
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
            leakages[mode] = rows["Total"][2] / volts * 1e6
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_of(setup)[0]:.4f}")
    print(f"hold_slack_ns = {worst_of(hold)[0]:.4f}")
    print(f"active_ua = {currents['active']:.4f}")
    print(f"sleep leakage from the {POWER_MODES['sleep'][0]} Liberty {leakages['sleep']:.4f} uA, from ngspice on the "
          f"kit's cells at the same corner {totals['liberty'] * 1e6:.4f} uA")
    print(f"sleep ({POWER_MODES['sleep'][0]} scaled to the sleep row at ff, {SLEEP_ROW['temp']} C, {SLEEP_ROW['vdd']} V "
          f"by the cells' leakage ratio {scale:.4f}) is an estimate: {currents['sleep'] * scale:.4f} uA")
    print(f"sleep_liberty_ua = {currents['sleep']:.4f}")
    print(f"sleep_ua = {currents['sleep'] * scale:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
