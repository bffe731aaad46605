import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "nemwakesar_ctrl.sv", ROOT / "model" / "fsm_reset.sv"]
COMPILE_SECONDS = 60
RUN_SECONDS = 120

FIGURE = re.compile(r"^unknown_outputs = (\S+)$")


def unknown_outputs(text):
    """The count the bench printed; a missing, repeated or garbled line raises."""
    counts = []
    for line in text.splitlines():
        if line.startswith("unknown_outputs"):
            match = FIGURE.match(line.strip())
            if not match or not match.group(1).isdigit():
                raise ValueError(f"unreadable line: {line!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(counts)}")
    return counts[0]


def run(command, seconds):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{command[0]} ran past {seconds} s") from None
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "fsm_reset.vvp"
    try:
        run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(source) for source in SOURCES], COMPILE_SECONDS)
        output = run(["vvp", "-n", str(image)], RUN_SECONDS)
        (folder / "fsm_reset.log").write_text(output)
        count = unknown_outputs(output)
    except (RuntimeError, ValueError) as error:
        print(f"fsm_reset: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if not line.startswith("unknown_outputs") and "$finish called" not in line:
            print(line)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
