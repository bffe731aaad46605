import pytest

import fsm_bench

PASSING = """fsm_bench: 40 codes checked, 13 wakes
failures = 0
model/fsm_bench.sv:383: $finish called at 379751000 (1ps)
"""

FAILING = """FAIL at 11000 ns: code 767 for 0.601172 V, expected 768
FAIL at 20000 ns: flags evt_hi 0 evt_lo 1, expected 1 0
fsm_bench: 40 codes checked, 13 wakes
failures = 2
"""


def test_known_lines():
    assert fsm_bench.parse_failures(PASSING) == 0
    assert fsm_bench.parse_failures(FAILING) == 2


@pytest.mark.parametrize("text", [
    "fsm_bench: 40 codes checked, 13 wakes\n",
    "",
    "FAIL at 500 ns: unknown output\n",
])
def test_missing_line_fails(text):
    with pytest.raises(ValueError):
        fsm_bench.parse_failures(text)


@pytest.mark.parametrize("text", [
    "failures = \n",
    "failures = two\n",
    "failures = 1.5\n",
    "failures = -1\n",
    "failures: 0\n",
    "failures = 0\nfailures = 0\n",
    "FAIL at 500 ns: unknown output\nfailures = 0\n",
    "failures = 3\n",
])
def test_garbled_or_inconsistent_line_fails(text):
    with pytest.raises(ValueError):
        fsm_bench.parse_failures(text)


def test_clean_controller_passes(tmp_path, capsys):
    assert fsm_bench.main(["fsm_bench.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "failures = 0"
    assert sum(line.startswith("failures") for line in lines) == 1


def test_missing_source_fails(tmp_path):
    with pytest.raises(fsm_bench.model.ModelError):
        fsm_bench.simulate(tmp_path, "missing_bench")


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fsm_bench.main(["fsm_bench.py"]) != 0
