#!/usr/bin/env python3
"""Device tables for sizing: gm/ID, current density, capacitances and inverter delay from ngspice sweeps of the kit devices."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot": ("ff", 1.98, 105),
}

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0]),
}

WIDTH = 2.0  # um, table values are per um of width
QUANTITIES = ["id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "capbd", "vth"]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def junction(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def device_deck(device, corner, lengths):
    process, vdd, temp = CORNERS[corner]
    polarity, _ = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    body = "0" if polarity == "n" else "vdd"
    lines = [f"* {device} at {corner}", f'.lib "{KIT}" {process}', f".temp {temp}", f"vdd vdd 0 {vdd}"]
    for index, length in enumerate(lengths):
        if polarity == "n":
            lines += [f"vg{index} g{index} 0 0", f"vd{index} d{index} 0 {vdd / 2}"]
            lines.append(f"xm{index} d{index} g{index} 0 {body} sky130_fd_pr__{device} w={WIDTH} l={length} {junction(WIDTH)}")
        else:
            lines += [f"vg{index} g{index} vdd 0", f"vd{index} d{index} vdd {-vdd / 2}"]
            lines.append(f"xm{index} d{index} g{index} vdd {body} sky130_fd_pr__{device} w={WIDTH} l={length} {junction(WIDTH)}")
    probes = [f"@m.xm{index}.msky130_fd_pr__{device}[{name}]" for index in range(len(lengths)) for name in QUANTITIES]
    lines += [".control", "save " + " ".join(probes)]
    # every gate steps together, one operating point a step
    steps = int(round(vdd / 0.01))
    lines += [f"let step = 0", f"while step <= {steps}"]
    lines += [f"alter vg{index} dc = {sign} * step * 0.01" for index in range(len(lengths))]
    lines += ["op", "print " + " ".join(probes), "let step = step + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_deck(corner):
    process, vdd, temp = CORNERS[corner]
    lines = [f"* inverter delay at {corner}", f'.lib "{KIT}" {process}', f".temp {temp}", f"vdd vdd 0 {vdd}",
             f"vin a0 0 pulse(0 {vdd} 1n 20p 20p 4n 8n)"]
    # five stages, each with a fanout of four, delay read at the fourth
    for stage in range(5):
        source, drain = f"a{stage}", f"a{stage + 1}"
        lines.append(f"xn{stage} {drain} {source} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junction(1)}")
        lines.append(f"xp{stage} {drain} {source} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {junction(2)}")
        for load in range(3):
            lines.append(f"xln{stage}_{load} l{stage}_{load} {drain} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junction(1)}")
            lines.append(f"xlp{stage}_{load} l{stage}_{load} {drain} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {junction(2)}")
    half = vdd / 2
    lines += [".tran 2p 8n",
              f".meas tran tphl trig v(a3) val={half} rise=1 targ v(a4) val={half} fall=1",
              f".meas tran tplh trig v(a3) val={half} fall=1 targ v(a4) val={half} rise=1", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=900)
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {name}: see {path}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def parse_op_prints(text, count):
    """Values of each 'print' after each op, in order: one list of count numbers a step."""
    values = [float(number) for name, number in re.findall(r"(?m)^(@m\.\S+)\s*=\s*(\S+)", text)]
    if not values or len(values) % count:
        raise RuntimeError(f"unexpected ngspice output: {len(values)} values for {count} probes a step")
    return [values[start:start + count] for start in range(0, len(values), count)]


def device_table(device, corner, folder):
    polarity, lengths = DEVICES[device]
    text = run(device_deck(device, corner, lengths), folder, f"{device}_{corner}")
    rows = []
    count = len(lengths) * len(QUANTITIES)
    for step, values in enumerate(parse_op_prints(text, count)):
        for index, length in enumerate(lengths):
            record = dict(zip(QUANTITIES, values[index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]))
            current = abs(record["id"])
            rows.append({
                "device": device, "corner": corner, "l_um": length, "vgs": round(step * 0.01, 4), "vds": CORNERS[corner][1] / 2,
                "id_per_um": current / WIDTH, "gm_per_um": record["gm"] / WIDTH, "gds_per_um": record["gds"] / WIDTH,
                "gm_id": record["gm"] / current if current > 0 else 0.0,
                "cgg_ff_per_um": abs(record["cgg"]) * 1e15 / WIDTH, "cgd_ff_per_um": abs(record["cgd"]) * 1e15 / WIDTH,
                "cdd_ff_per_um": abs(record["cdd"]) * 1e15 / WIDTH, "cjd_ff_per_um": abs(record["capbd"]) * 1e15 / WIDTH, "vth": abs(record["vth"]),
            })
    return rows


def delay_table(corner, folder):
    text = run(inverter_deck(corner), folder, f"inverter_{corner}")
    found = dict(re.findall(r"(?m)^(tphl|tplh)\s*=\s*(\S+)", text))
    if set(found) != {"tphl", "tplh"}:
        raise RuntimeError(f"inverter delay not measured at {corner}")
    return {"corner": corner, "tphl_ps": float(found["tphl"]) * 1e12, "tplh_ps": float(found["tplh"]) * 1e12}


def write(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
        with ThreadPoolExecutor(args.jobs) as pool:
            tables = list(pool.map(lambda job: device_table(*job, folder), jobs))
            delays = list(pool.map(lambda corner: delay_table(corner, folder), CORNERS))
    for (device, corner), rows in zip(jobs, tables):
        write(out / f"{device}_{corner}.csv", rows)
    write(out / "inverter_delay.csv", delays)
    print(f"wrote {len(jobs)} device tables and the inverter delays to {out}")


if __name__ == "__main__":
    sys.exit(main())
