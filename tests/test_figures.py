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


def test_wake_figure_draws_from_the_record_alone(tmp_path):
    # a wake record with two steps up; the figure takes the window around the last one, which needs no bench state
    folder = tmp_path / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    names = ["differential", "v(valid)", "v(awake)"] + [f"v(dout{bit})" for bit in range(9, -1, -1)]
    rows = []
    for index in range(400):
        time = index * 0.1e-6
        differential = 0.6 if 5e-6 <= time < 10e-6 or time >= 30e-6 else 0.0
        rows.append(" ".join(f"{value:g}" for value in [time, differential, 0.0, 1.8] + [0.0] * 10))
    (folder / "wake.txt").write_text(" ".join(["time"] + names) + "\n" + "\n".join(rows) + "\n")
    figures.wake(tmp_path / "spec", tmp_path)
    assert (tmp_path / "event_to_code.png").stat().st_size > 1000


def test_wake_figure_without_a_step_fails(tmp_path):
    folder = tmp_path / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    names = ["differential", "v(valid)", "v(awake)"] + [f"v(dout{bit})" for bit in range(9, -1, -1)]
    rows = [" ".join(f"{value:g}" for value in [index * 0.1e-6, 0.0, 0.0, 1.8] + [0.0] * 10) for index in range(50)]
    (folder / "wake.txt").write_text(" ".join(["time"] + names) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        figures.wake(tmp_path / "spec", tmp_path)
