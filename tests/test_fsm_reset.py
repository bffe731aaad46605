import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fsm_reset  # noqa: E402

CLEAN = """unknown_outputs = 0
model/fsm_reset.sv:146: $finish called at 34001000 (1ps)
"""

FAILING = """dout unknown (xxxxxxxxxx) 1 ns after rst_n fell, clock high at 1871.0 ns
cup_p is 01111111, expected 11111111 1 ns after rst_n fell, clock high at 1871.0 ns
sample unknown (x) while rst_n is low at 2001.0 ns
unknown_outputs = 3
"""


def test_count_is_read():
    assert fsm_reset.unknown_outputs(CLEAN) == 0
    assert fsm_reset.unknown_outputs(FAILING) == 3


@pytest.mark.parametrize("text", [
    "",
    "dout unknown (xxxxxxxxxx) at 1871.0 ns\n",
    "unknown_outputs = x\n",
    "unknown_outputs = -1\n",
    "unknown_outputs = 2.5\n",
    "unknown_outputs =\n",
    "unknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_missing_or_garbled_count_raises(text):
    with pytest.raises(ValueError):
        fsm_reset.unknown_outputs(text)


def test_failing_or_hung_tool_raises():
    with pytest.raises(RuntimeError):
        fsm_reset.run([sys.executable, "-c", "raise SystemExit(1)"], 10)
    with pytest.raises(RuntimeError):
        fsm_reset.run([sys.executable, "-c", "import time; time.sleep(5)"], 1)
    assert fsm_reset.run([sys.executable, "-c", "print('unknown_outputs = 0')"], 10).strip() == "unknown_outputs = 0"
