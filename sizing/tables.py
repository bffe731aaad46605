"""Look-ups in the device tables that sizing/sweep.py writes (make tables)."""

import csv
import os
from functools import lru_cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path(os.environ.get("NEMWAKESAR_TABLES", ROOT / "build" / "tables"))
CORNERS = ("tt", "ss_cold", "ff_hot")


@lru_cache(maxsize=None)
def table(device, corner):
    path = FOLDER / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make tables' first")
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{path} is empty")
    return rows


def curve(device, corner, length, column):
    """(vgs, column) along the sweep at one drawn length."""
    rows = [row for row in table(device, corner) if abs(float(row["l_um"]) - length) < 1e-9]
    if not rows:
        raise ValueError(f"{device} has no table at l = {length} um")
    return np.array([float(row["vgs"]) for row in rows]), np.array([float(row[column]) for row in rows])


def at_gm_id(device, corner, length, gm_id, column):
    """A column's value where gm/ID first falls to the given value (strong-inversion side of the sweep)."""
    vgs, ratio = curve(device, corner, length, "gm_id")
    _, values = curve(device, corner, length, column)
    usable = ratio > 0
    vgs, ratio, values = vgs[usable], ratio[usable], values[usable]
    if gm_id > ratio.max() or gm_id < ratio.min():
        raise ValueError(f"gm/ID of {gm_id} is outside {ratio.min():.3g} to {ratio.max():.3g} for {device} at {corner}")
    order = np.argsort(ratio)
    return float(np.interp(gm_id, ratio[order], values[order]))


def at_current_density(device, corner, length, density, column):
    """A column's value at a drain current per um of width (A/um)."""
    _, current = curve(device, corner, length, "id_per_um")
    _, values = curve(device, corner, length, column)
    usable = current > 0
    logs = np.log(current[usable])
    return float(np.interp(np.log(density), logs, values[usable]))


def vgs_at_current_density(device, corner, length, density):
    vgs, current = curve(device, corner, length, "id_per_um")
    usable = current > 0
    return float(np.interp(np.log(density), np.log(current[usable]), vgs[usable]))


def inverter_delay_ps(corner):
    path = FOLDER / "inverter_delay.csv"
    with open(path) as stream:
        for row in csv.DictReader(stream):
            if row["corner"] == corner:
                return max(float(row["tphl_ps"]), float(row["tplh_ps"]))
    raise ValueError(f"no inverter delay at {corner}")


def junction(width):
    """ad, as, pd and ps for a single-finger device with 0.29 um of diffusion beside the gate."""
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
