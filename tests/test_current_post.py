import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import current_post
import waveforms

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.98
PERIOD = 500e-9


def record(path, analog=-2.0e-6, logic=-0.3e-6, reference=-5e-9, awake=0.0, drop=None):
    """A sleep-like record: 2 MHz clock, constant branch currents, with a 1 uA pulse on vdda each period."""
    time = np.arange(0, 20e-6, 5e-9)
    clock = np.where((time % PERIOD) >= PERIOD / 2, VDD, 0.0)
    pulse = np.where((time % PERIOD) < 50e-9, -1e-6, 0.0)  # a tenth of each period, 0.1 uA on average
    columns = {"v(clk)": clock, "v(awake)": np.full_like(time, awake), "i(vdda_supply)": analog + pulse,
               "i(vddd_supply)": np.full_like(time, logic), "i(vref_supply)": np.full_like(time, reference)}
    columns.pop(drop, None)
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.9e}" for value in (time[index], *(column[index] for column in columns.values())))
              for index in range(len(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def load(path):
    return waveforms.load(path, ["v(clk)", "v(awake)", *current_post.SUPPLIES, current_post.REFERENCE])


def test_known_currents(tmp_path):
    drawn = current_post.currents(load(record(tmp_path / "sleep.txt")), "v(clk)", 20, VDD, asleep=True)
    assert drawn["i(vdda_supply)"] == pytest.approx(2.1e-6, rel=2e-3)
    assert drawn["i(vddd_supply)"] == pytest.approx(0.3e-6, rel=1e-6)
    assert drawn["i(vref_supply)"] == pytest.approx(5e-9, rel=1e-6)


def test_a_flipped_supply_sign_changes_the_figure(tmp_path):
    # a supply that delivers current has a negative branch current, so a sign flip would turn 2.4 uA negative
    normal = current_post.currents(load(record(tmp_path / "a.txt")), "v(clk)", 20, VDD)
    flipped = current_post.currents(load(record(tmp_path / "b.txt", logic=0.3e-6)), "v(clk)", 20, VDD)
    assert sum(normal[name] for name in current_post.SUPPLIES) == pytest.approx(2.4e-6, rel=2e-3)
    assert flipped["i(vddd_supply)"] == pytest.approx(-0.3e-6, rel=1e-6)


def run_script(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "current_post.py"), "sleep.txt", "--edges", "v(clk)",
                           "--periods", "20", "--asleep"], capture_output=True, text=True, env=environment)


def test_script_prints_the_sum_of_both_supplies(tmp_path):
    record(tmp_path / "sleep.txt", analog=-2.0e-6, logic=-0.5e-6)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "idd_ua = 2.6000" in done.stdout
    assert "iref_ua = 0.0050" in done.stdout


@pytest.mark.parametrize("column", ["i(vddd_supply)", "i(vdda_supply)", "i(vref_supply)", "v(awake)"])
def test_missing_column_fails(tmp_path, column):
    record(tmp_path / "sleep.txt", drop=column)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "idd_ua" not in done.stdout


def test_waking_fails_a_sleep_record(tmp_path):
    record(tmp_path / "sleep.txt", awake=VDD)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "woke" in done.stderr


def test_too_few_periods_fail(tmp_path):
    with pytest.raises(ValueError):
        current_post.currents(load(record(tmp_path / "sleep.txt")), "v(clk)", 60, VDD)
