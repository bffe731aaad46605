import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import figures  # noqa: E402


def test_conversions_read_input_and_error(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("production trim code: 15 (01111)\n"
                   "input -0.90 FS (-1079.297 mV): code   51, ideal   51, error +0\n"
                   "input +0.60 FS ( +720.703 mV): code  820, ideal  819, error +1\n"
                   "input +0.90 FS (+1079.297 mV): code  970, ideal  972, error -2\n"
                   "code_error_lsb = 2\n")
    assert figures.conversions(log) == [(-1079.297, 0), (720.703, 1), (1079.297, -2)]


def test_conversions_without_any_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("converter_dc: ngspice ended\n")
    with pytest.raises(ValueError):
        figures.conversions(log)
    with pytest.raises(FileNotFoundError):
        figures.conversions(tmp_path / "missing.log")
