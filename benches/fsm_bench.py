import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "fsm_bench.sv", ROOT / "model" / "nemwakesar_model.sv", ROOT / "rtl" / "nemwakesar_ctrl.sv"]
COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S = 120           # the bench runs about 380 us of simulated time in under a second
FAILURES = re.compile(r"failures = (\d+)")


class BenchError(RuntimeError):
    pass


def parse_failures(text):
    """The count on the bench's one "failures = N" line, checked against its FAIL lines."""
    counts = []
    fail_lines = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            fail_lines += 1
        elif line.startswith("failures"):
            match = FAILURES.fullmatch(line)
            if not match:
                raise ValueError(f"garbled failures line {line!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise ValueError(f"expected one failures line, found {len(counts)}")
    if counts[0] != fail_lines:
        raise ValueError(f"failures = {counts[0]} against {fail_lines} FAIL lines")
    return counts[0]


def run(command, folder, timeout, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{what} timed out after {timeout} s") from error
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}") from error
    (Path(folder) / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} failed with exit {result.returncode}: {(result.stdout + result.stderr).strip()[-2000:]}")
    return result.stdout


def simulate(folder, sources=SOURCES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "fsm_bench.vvp"
    compiled.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(compiled)] + [str(path) for path in sources], folder, COMPILE_TIMEOUT_S,
        "fsm_bench_compile")
    if not compiled.exists():
        raise BenchError(f"iverilog wrote no {compiled}")
    return run(["vvp", "-n", str(compiled)], folder, RUN_TIMEOUT_S, "fsm_bench_run")


def main(arguments):
    if len(arguments) > 1:
        folder = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("fsm_bench: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        output = simulate(folder)
        failures = parse_failures(output)
    except (BenchError, ValueError) as error:
        print(f"fsm_bench failed: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if not line.strip().startswith("failures"):
            print(line)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
