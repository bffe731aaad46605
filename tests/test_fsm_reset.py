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


def test_clean_controller_passes(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["fsm_reset.py", str(tmp_path)])
    assert fsm_reset.main() == 0
    assert capsys.readouterr().out.splitlines()[-1] == "unknown_outputs = 0"


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fsm_reset, "SOURCES", [tmp_path / "missing.sv"])
    monkeypatch.setattr(sys, "argv", ["fsm_reset.py", str(tmp_path)])
    assert fsm_reset.main() == 1


def test_failing_or_hung_tool_raises(tmp_path):
    with pytest.raises(fsm_reset.model.ModelError):
        fsm_reset.model.run_icarus([sys.executable, "-c", "raise SystemExit(1)"], tmp_path, 10, "exit")
    with pytest.raises(fsm_reset.model.ModelError):
        fsm_reset.model.run_icarus([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, 1, "hang")
