"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "ss_cold_high_supply": "ss devices, -40 C, 1.98 V, high resistors and capacitors",
    "ff_hot_low_supply": "ff devices, 105 C, 1.62 V, low resistors and capacitors",
    "ss_cold_low_passives": "ss devices, -40 C, 1.62 V, low resistors and capacitors",
    "ff_hot_high_passives": "ff devices, 105 C, 1.98 V, high resistors and capacitors",
}

# BENCHES
# Each bench with its configuration under crossings/ and the blocks it bears on. comparator_trim runs three
# mismatch samples here. The detector runs without mismatch, which leaves its spread row out.
BENCHES = {
    "preamp_gain": ("preamp", "preamp"),
    "trim_step": ("trim", "trim"),
    "latch_decision": ("latch", "latch"),
    "bias_startup": ("nemwakesar", "bias"),
    "dac_step": ("nemwakesar", "cdac, dac_driver, sampler"),
    "comparator_trim": ("nemwakesar", "preamp, trim, latch"),
    "detector": ("nemwakesar", "detector"),
    "sleep": ("nemwakesar", "whole macro asleep"),
    "wake": ("nemwakesar", "whole macro"),
    "converter_dc": ("nemwakesar", "whole macro"),
}
SAMPLES = {"comparator_trim": 3, "detector": 0}
MINUTES = 60


def command(bench, corner, out):
    config = f"crossings/{BENCHES[bench][0]}.toml"
    words = ["signoff", "sim", "-j", "2", config, bench, "--corner", corner, "--out", os.path.relpath(out, ROOT)]
    if bench in SAMPLES:
        words += ["--samples", str(SAMPLES[bench])]
    return words


def cells(line):
    """Cells of one table line; an escaped bar belongs to its cell."""
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def parse_table(text):
    """Rows of a signoff table.md as dictionaries keyed by its header."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise ValueError("table has no rows")
    header = cells(lines[0])
    if header[:2] != ["Row", "Limit"] or "Status" not in header:
        raise ValueError(f"unexpected table header: {lines[0]}")
    rows = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(header):
            raise ValueError(f"row with {len(values)} cells under {len(header)} headings: {line}")
        rows.append(dict(zip(header, values)))
    return rows


def run_one(bench, corner, build):
    out = build / f"{bench}.{corner}"
    words = command(bench, corner, out)
    try:
        result = subprocess.run(["timeout", f"{MINUTES}m"] + words, cwd=ROOT, capture_output=True, text=True)
        status = result.returncode
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
    except OSError as error:
        status, tail = 127, [str(error)]
    out.mkdir(parents=True, exist_ok=True)
    (out / "status.json").write_text(json.dumps({"command": " ".join(words), "status": status, "tail": tail,
                                                 "commit": tree_commit()}))
    return collect(bench, corner, build)


def tree_commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return described.stdout.strip() or "unknown"


def collect(bench, corner, build):
    """The result of one earlier run, from its folder."""
    out = build / f"{bench}.{corner}"
    try:
        run = json.loads((out / "status.json").read_text())
    except (OSError, ValueError) as error:
        run = {"command": " ".join(command(bench, corner, out)), "status": None, "tail": [f"not run: {error}"]}
    try:
        rows = parse_table((out / "spec" / "table.md").read_text())
    except (OSError, ValueError) as error:
        rows = []
        run["tail"].append(f"no table: {error}")
    return {"bench": bench, "corner": corner, "rows": rows, **run}


def write_report(results, path):
    lines = [
        "# Crossings",
        "",
        "We run each block's shortest bench once at the crossings that the specification's ranges allow,",
        "outside CI, with `make crossings`. This file is written by crossings/run.py from",
        "the tables that `signoff sim` leaves, and each result names the command that made it. The drawn preamp,",
        "trim and latch are simulated extracted, every other block as its schematic. A row marked not measured has",
        "no figure there.",
        "",
        "| Corner | Devices, temperature, supply, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {words} |" for name, words in CORNERS.items()]
    lines += ["", "| Bench | Block | Corner | Row | Limit | Worst | Status |", "|---|---|---|---|---|---|---|"]
    for result in results:
        block = BENCHES[result["bench"]][1]
        if not result["rows"]:
            lines.append(f"| {result['bench']} | {block} | {result['corner']} | (no result) | | | "
                         f"no result, exit {result['status']} |")
        for row in result["rows"]:
            about = row["Row"].replace("|", "\\|")
            lines.append(f"| {result['bench']} | {block} | {result['corner']} | {about} | {row['Limit']} | "
                         f"{row.get('Worst', '')} {row.get('Unit', '')} | {row['Status']} |")
    lines += ["", "## Commands", ""]
    for result in results:
        lines.append(f"- `{result['command'].replace(str(ROOT) + '/', '')}` on commit {result.get('commit', 'unknown')}: exit {result['status']}")
        if result["status"] != 0 or not result["rows"]:
            lines += [f"  - {line}" for line in result["tail"]]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--report", default="doc/crossings.md")
    parser.add_argument("--collect", action="store_true", help="write the report from the runs already in the build folder")
    args = parser.parse_args()

    build = ROOT / args.build
    build.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in (args.bench or BENCHES) for corner in CORNERS]
    if args.collect:
        results = [collect(bench, corner, build) for bench, corner in jobs]
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda job: run_one(job[0], job[1], build), jobs))
    write_report(results, ROOT / args.report)

    missed = [r for r in results if r["status"] != 0 or not r["rows"]
              or any("missed" in row["Status"] or "fail" in row["Status"] for row in r["rows"])]
    for result in missed:
        print(f"crossing not clean: {result['bench']} at {result['corner']}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
