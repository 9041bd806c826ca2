# ==============================================================================
# tables.py: readers of the characterisation tables under data/
# ==============================================================================
import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isearchsizer.characterise import Condition, Inverter, fit_sigma
from isearchsizer.detector import Curve

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data"


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# CSV with a generated-by line
# ------------------------------------------------------------------------------
def read_rows(path, needed):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing: run make characterise")
    with path.open(newline="") as stream:
        lines = [(number, line) for number, line in enumerate(stream, start=1) if not line.startswith("#") and line.strip()]
    if not lines:
        raise TableError(f"{path} holds no header")
    reader = csv.reader(line for _, line in lines)
    header = next(reader)
    missing = [name for name in needed if name not in header]
    if missing:
        raise TableError(f"{path}:{lines[0][0]}: no column {', '.join(missing)}")
    rows = []
    for (number, _), values in zip(lines[1:], reader):
        if len(values) != len(header):
            raise TableError(f"{path}:{number}: {len(values)} fields, the header has {len(header)}")
        rows.append((number, dict(zip(header, values))))
    if not rows:
        raise TableError(f"{path} holds no rows")
    return header, rows


def number(path, line, row, name):
    text = row[name]
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}:{line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}:{line}: {name} is {text}")
    return value


def condition_of(path, line, row):
    return Condition(row["mos"], number(path, line, row, "vdd_v"), number(path, line, row, "temp_c"))


def size_of(path, line, row):
    return Inverter(number(path, line, row, "wn_um"), number(path, line, row, "ratio"), number(path, line, row, "l_um"))


CONDITION = ("mos", "vdd_v", "temp_c")
SIZE = ("wn_um", "ratio", "l_um")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
@dataclass
class Tables:
    trips: dict          # (Condition, Inverter) -> trip in V
    gates: dict          # (Condition, Inverter) -> Curve of Q_g(V) - Q_g(0) in C
    mids: dict           # (Condition, Inverter) -> Curve of MID(V) in V
    switches: dict       # Condition -> Curve of Q_sw(V) - Q_sw(0) in C
    injected: dict       # Condition -> charge the reset switch takes from SUM, in C
    delays: dict         # (Condition, Inverter) -> {(overdrive_mv, load_ff): delay_ns}
    sigma_points: dict   # (vdd, L) -> [(Inverter, sigma_mv)]
    wiring: dict         # group -> value
    folder: Path

    def sigma_fit(self, vdd, length):
        """sigma = A / sqrt(W L) + B through the points of one supply and gate length."""
        points = self.sigma_points.get((vdd, length))
        if not points:
            raise TableError(f"no trip sigma at {vdd:g} V and L {length:g} um in {self.folder / 'sigma.csv'}")
        return fit_sigma([size.wn * size.l for size, _ in points], [sigma for _, sigma in points])

    def supplies(self):
        return sorted({condition.vdd for condition, _ in self.gates})

    def sizes(self):
        return sorted({size for _, size in self.gates})


def read_trips(folder):
    path = Path(folder) / "trip.csv"
    _, rows = read_rows(path, CONDITION + SIZE + ("trip_v",))
    return {(condition_of(path, line, row), size_of(path, line, row)): number(path, line, row, "trip_v") for line, row in rows}


def x_columns(path, header):
    columns = [name for name in header if name.startswith("x")]
    try:
        grid = [float(name[1:]) for name in columns]
    except ValueError:
        raise TableError(f"{path}: column names {columns} are not x0.00 ... fractions of VDD") from None
    if len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise TableError(f"{path}: the x columns do not rise")
    return columns, np.array(grid)


def read_charges(folder):
    path = Path(folder) / "charge.csv"
    header, rows = read_rows(path, CONDITION + SIZE + ("quantity",))
    columns, grid = x_columns(path, header)
    if grid[0] != 0:
        raise TableError(f"{path}: the first x column must be x0.00, the reset level")
    gates, mids = {}, {}
    for line, row in rows:
        condition, size = condition_of(path, line, row), size_of(path, line, row)
        volts = grid * condition.vdd
        values = [number(path, line, row, name) for name in columns]
        key = (condition, size)
        if row["quantity"] == "q_fc":
            target, values, label = gates, [value * 1e-15 for value in values], "Q_g"
        elif row["quantity"] == "mid_v":
            target, label = mids, "MID"
        else:
            raise TableError(f"{path}:{line}: quantity {row['quantity']!r} is not q_fc or mid_v")
        if key in target:
            raise TableError(f"{path}:{line}: {label} of {size} at {condition} is listed twice")
        target[key] = Curve(tuple(volts), tuple(values), f"{label} {size} {condition.name}")
    if set(gates) != set(mids):
        raise TableError(f"{path}: Q_g and MID rows do not pair up")
    return gates, mids


def read_switch(folder):
    path = Path(folder) / "switch.csv"
    header, rows = read_rows(path, CONDITION + ("q_inj_fc",))
    columns = [name for name in header if name.startswith("q_x")]
    grid = np.array([float(name[3:]) for name in columns])
    switches, injected = {}, {}
    for line, row in rows:
        condition = condition_of(path, line, row)
        values = [number(path, line, row, name) * 1e-15 for name in columns]
        switches[condition] = Curve(tuple(grid * condition.vdd), tuple(values), f"Q_sw {condition.name}")
        injected[condition] = number(path, line, row, "q_inj_fc") * 1e-15
    return switches, injected


def read_delays(folder):
    path = Path(folder) / "delay.csv"
    _, rows = read_rows(path, CONDITION + SIZE + ("overdrive_mv", "mid_load_ff", "delay_ns"))
    delays = {}
    for line, row in rows:
        key = (condition_of(path, line, row), size_of(path, line, row))
        point = (number(path, line, row, "overdrive_mv"), number(path, line, row, "mid_load_ff"))
        delay = number(path, line, row, "delay_ns")
        if delay <= 0:
            raise TableError(f"{path}:{line}: delay {delay} ns is not positive")
        delays.setdefault(key, {})[point] = delay
    return delays


def read_sigma(folder):
    path = Path(folder) / "sigma.csv"
    _, rows = read_rows(path, CONDITION + SIZE + ("sigma_mv",))
    points = {}
    for line, row in rows:
        condition = condition_of(path, line, row)
        sigma = number(path, line, row, "sigma_mv")
        if sigma <= 0:
            raise TableError(f"{path}:{line}: sigma {sigma} mV is not positive")
        size = size_of(path, line, row)
        points.setdefault((condition.vdd, size.l), []).append((size, sigma))
    return points


WIRING_GROUPS = ("plate_per_bit", "still_per_bit", "still_fixed", "mid", "rst", "lat", "latb", "side_um", "bits")


def read_wiring(folder):
    path = Path(folder) / "wiring.csv"
    _, rows = read_rows(path, ("group", "value"))
    found = {}
    for line, row in rows:
        if row["group"] in found:
            raise TableError(f"{path}:{line}: {row['group']} listed twice")
        found[row["group"]] = number(path, line, row, "value")
    missing = [name for name in WIRING_GROUPS if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


def load(folder=DATA):
    folder = Path(folder)
    gates, mids = read_charges(folder)
    switches, injected = read_switch(folder)
    return Tables(read_trips(folder), gates, mids, switches, injected, read_delays(folder), read_sigma(folder),
                  read_wiring(folder), folder)
