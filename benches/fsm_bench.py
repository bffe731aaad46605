import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402

RUN_TIMEOUT_S = 120           # the bench runs about 380 us of simulated time in under a second
FAILURES = re.compile(r"failures = (\d+)")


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


def simulate(folder, bench="fsm_bench"):
    """Compile and run the bench with the model and the controller; its output, or ModelError."""
    compiled = model.compile_bench(bench, folder)
    return model.run_icarus(["vvp", "-n", str(compiled)], folder, RUN_TIMEOUT_S, f"{bench}_run")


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
    except (model.ModelError, ValueError) as error:
        print(f"fsm_bench failed: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if not line.strip().startswith("failures"):
            print(line)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
