"""Production trim search: inputs shorted, successive approximation of trim[4:0] on the sign of the first decision."""

import re
from pathlib import Path

BITS = 5
ZERO_CODE = 16


def search(decide, bits=BITS):
    """decide(code) is the converter's first decision with the inputs shorted (True for a 1).

    A higher code pushes the comparator towards 1, so a trial bit stays only where the decision is still 0.
    The result is the highest code that still decides 0, which can leave up to one full step of offset.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        decision = decide(trial)
        if decision not in (True, False):
            raise ValueError(f"decision for code {trial} is {decision!r}, not a bit")
        if not decision:
            code = trial
    return code


def record(folder, code, decisions):
    """Write the chosen code and the decisions that led to it into the run folder."""
    lines = [f"trial {trial:2d} ({trial:05b}): decision {int(bit)}" for trial, bit in decisions]
    lines.append(f"chosen {code:2d} ({code:05b})")
    Path(folder, "trim_code.txt").write_text("\n".join(lines) + "\n")


def read_record(path):
    """The code chosen by an earlier search, from its record; a record without one raises."""
    text = Path(path).read_text()
    found = re.findall(r"(?m)^chosen\s+(\d+)\s+\(([01]{5})\)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{path} holds no single chosen trim code")
    code, bits = int(found[0][0]), int(found[0][1], 2)
    if code != bits or not 0 <= code < 1 << BITS:
        raise ValueError(f"{path}: chosen code {found[0][0]} disagrees with its bits {found[0][1]}")
    return code
