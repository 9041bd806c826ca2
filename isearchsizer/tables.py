# ==============================================================================
# tables.py: readers of the characterisation tables under data/
# ==============================================================================
import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isearchsizer.devices import Condition, FitError, Gate, Inverter, fit_sigma
from isearchsizer.detector import Curve

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data"


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# CSV with a generated-by line
# ------------------------------------------------------------------------------
def read_rows(path, needed, maker="make characterise"):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing: run {maker}")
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


def numbers(path, line, row, names):
    """number() of each column, with one pass for a clean row: the charge table holds near a million values."""
    try:
        values = [float(row[name]) for name in names]
    except ValueError:
        values = None
    if values is None or not all(map(math.isfinite, values)):
        return [number(path, line, row, name) for name in names]
    return values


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
    folder: Path

    def sigma_fit(self, vdd, length):
        """sigma = A / sqrt(W L) + B through the points of one supply and gate length."""
        points = self.sigma_points.get((vdd, length))
        if not points:
            raise TableError(f"no trip sigma at {vdd:g} V and L {length:g} um in {self.folder / 'sigma.csv'}")
        try:
            return fit_sigma([size.wn * size.l for size, _ in points], [sigma for _, sigma in points])
        except FitError as error:
            raise TableError(f"{self.folder / 'sigma.csv'} at {vdd:g} V and L {length:g} um: {error}") from None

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
    return pair_curves(path, rows, lambda line, row: (condition_of(path, line, row), size_of(path, line, row)),
                       lambda line, row, key: tuple(grid * key[0].vdd), columns)


def pair_curves(path, rows, key_of, volts_of, columns):
    """Q_g (in C) and MID curves of a charge table, one row each, keyed alike."""
    gates, mids = {}, {}
    for line, row in rows:
        key = key_of(line, row)
        values = numbers(path, line, row, columns)
        if row["quantity"] == "q_fc":
            target, values, label = gates, [value * 1e-15 for value in values], "Q_g"
        elif row["quantity"] == "mid_v":
            target, label = mids, "MID"
        else:
            raise TableError(f"{path}:{line}: quantity {row['quantity']!r} is not q_fc or mid_v")
        if key in target:
            raise TableError(f"{path}:{line}: {label} of {key[1]} at {key[0]} is listed twice")
        target[key] = Curve(volts_of(line, row, key), tuple(values), f"{label} {key[1]} {key[0].name}")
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


# The settling loop sizes four to five times a process, so a parse of unchanged files is kept; the key holds each
# file's inode, size and modification time, so a file written again is parsed again. Nothing mutates a Tables.
TABLE_FILES = ("trip.csv", "charge.csv", "switch.csv", "delay.csv", "sigma.csv")
_LOADED = {}


def _signature(folder):
    try:
        stats = tuple((name, (folder / name).stat()) for name in TABLE_FILES)
    except OSError:
        return None
    return str(folder.resolve()), tuple((name, st.st_ino, st.st_size, st.st_mtime_ns) for name, st in stats)


def load(folder=DATA):
    folder = Path(folder)
    key = _signature(folder)
    if key is not None and key in _LOADED:
        return _LOADED[key]
    gates, mids = read_charges(folder)
    switches, injected = read_switch(folder)
    loaded = Tables(read_trips(folder), gates, mids, switches, injected, read_delays(folder), read_sigma(folder), folder)
    if key is not None:
        _LOADED.clear()
        _LOADED[key] = loaded
    return loaded


# ------------------------------------------------------------------------------
# Autozeroed detector
# ------------------------------------------------------------------------------
GATE = ("gate_wn_um", "gate_wp_um", "gate_l_um")


def gate_of(path, line, row):
    return Gate(number(path, line, row, "gate_wn_um"), number(path, line, row, "gate_wp_um"), number(path, line, row, "gate_l_um"))


def positive(path, line, row, name, unit):
    value = number(path, line, row, name)
    if value <= 0:
        raise TableError(f"{path}:{line}: {name} {value:g} {unit} is not positive")
    return value


def once(target, key, value, path, line):
    if key in target:
        raise TableError(f"{path}:{line}: {key} is listed twice")
    target[key] = value


@dataclass
class AzTables:
    base: Tables
    trips: dict          # (Condition, Inverter) -> self-biased trip V_T in V
    gates: dict          # (Condition, Inverter) -> Curve of Q_g(V) - Q_g(V_T) in C, about V_T
    mids: dict           # (Condition, Inverter) -> Curve of MID(V) in V, about V_T
    crowbar: dict        # (Condition, Inverter) -> supply current at V_T in A
    conductance: dict    # (Condition, Inverter) -> small-signal conductance at V_T in S
    injected: dict       # (Condition, Inverter, Gate) -> {SUM load in fF: charge left on SUM in C}
    gate_off: dict       # (Condition, Gate) -> capacitance of the open gate on SUM in F
    wake: dict           # (Condition, Inverter, Gate) -> {SUM load in fF: (wake_ns, reset_ns)}
    sigma: dict          # (Inverter, Gate) -> (Condition, sigma of phi_F - V_T in V, C_tot of the deck in F)
    history: dict        # (Condition, Inverter, Gate) -> {SUM load in fF: history spread of phi_F in V}
    folder: Path

    def candidates(self):
        """Inverter and gate pairs that every autozero table holds."""
        injected = {(size, gate) for _, size, gate in self.injected}
        woken = {(size, gate) for _, size, gate in self.wake}
        remembered = {(size, gate) for _, size, gate in self.history}
        sized = {size for _, size in self.trips} & {size for _, size in self.gates}
        return sorted(pair for pair in injected & woken & remembered & set(self.sigma) if pair[0] in sized)


def read_az_trips(folder):
    path = Path(folder) / "az_trip.csv"
    _, rows = read_rows(path, CONDITION + SIZE + ("trip_v", "crowbar_ua", "conductance_us"))
    trips, crowbar, conductance = {}, {}, {}
    for line, row in rows:
        key = (condition_of(path, line, row), size_of(path, line, row))
        once(trips, key, number(path, line, row, "trip_v"), path, line)
        crowbar[key] = positive(path, line, row, "crowbar_ua", "uA") * 1e-6
        conductance[key] = positive(path, line, row, "conductance_us", "uS") * 1e-6
    return trips, crowbar, conductance


def read_az_charges(folder):
    path = Path(folder) / "az_charge.csv"
    header, rows = read_rows(path, CONDITION + SIZE + ("trip_v", "quantity"))
    columns = [name for name in header if name.startswith("d")]
    try:
        offsets = np.array([float(name[1:]) for name in columns])
    except ValueError:
        raise TableError(f"{path}: column names {columns} are not d-0.200 ... offsets from the trip") from None
    if len(offsets) < 2 or np.any(np.diff(offsets) <= 0) or not offsets[0] < 0 < offsets[-1]:
        raise TableError(f"{path}: the d columns do not rise through the trip")
    return pair_curves(path, rows, lambda line, row: (condition_of(path, line, row), size_of(path, line, row)),
                       lambda line, row, key: tuple(number(path, line, row, "trip_v") + offsets), columns)


def read_inject(folder):
    path = Path(folder) / "az_inject.csv"
    _, rows = read_rows(path, CONDITION + SIZE + GATE + ("load_ff", "q_inj_fc", "c_gate_off_ff"))
    injected, gate_off = {}, {}
    for line, row in rows:
        condition, size, gate = condition_of(path, line, row), size_of(path, line, row), gate_of(path, line, row)
        load = positive(path, line, row, "load_ff", "fF")
        once(injected.setdefault((condition, size, gate), {}), load, number(path, line, row, "q_inj_fc") * 1e-15, path, line)
        off = number(path, line, row, "c_gate_off_ff")
        if off < 0:
            raise TableError(f"{path}:{line}: c_gate_off_ff {off:g} fF is negative")
        gate_off[condition, gate] = off * 1e-15
    return injected, gate_off


def read_wake(folder):
    path = Path(folder) / "az_wake.csv"
    _, rows = read_rows(path, CONDITION + SIZE + GATE + ("load_ff", "wake_ns", "reset_ns"))
    wake = {}
    for line, row in rows:
        key = (condition_of(path, line, row), size_of(path, line, row), gate_of(path, line, row))
        value = (positive(path, line, row, "wake_ns", "ns"), positive(path, line, row, "reset_ns", "ns"))
        once(wake.setdefault(key, {}), positive(path, line, row, "load_ff", "fF"), value, path, line)
    return wake


def read_az_sigma(folder):
    path = Path(folder) / "az_sigma.csv"
    _, rows = read_rows(path, CONDITION + SIZE + GATE + ("sigma_hi_mv", "sigma_lo_mv", "c_tot_ff"))
    sigma = {}
    for line, row in rows:
        spread = max(positive(path, line, row, "sigma_hi_mv", "mV"), positive(path, line, row, "sigma_lo_mv", "mV")) * 1e-3
        value = (condition_of(path, line, row), spread, positive(path, line, row, "c_tot_ff", "fF") * 1e-15)
        once(sigma, (size_of(path, line, row), gate_of(path, line, row)), value, path, line)
    return sigma


def read_history(folder):
    path = Path(folder) / "az_history.csv"
    _, rows = read_rows(path, CONDITION + SIZE + GATE + ("load_ff", "history_mv"))
    history = {}
    for line, row in rows:
        key = (condition_of(path, line, row), size_of(path, line, row), gate_of(path, line, row))
        spread = number(path, line, row, "history_mv")
        if spread < 0:
            raise TableError(f"{path}:{line}: history_mv {spread:g} mV is negative")
        once(history.setdefault(key, {}), positive(path, line, row, "load_ff", "fF"), spread * 1e-3, path, line)
    return history


def load_autozero(folder=DATA):
    folder = Path(folder)
    trips, crowbar, conductance = read_az_trips(folder)
    gates, mids = read_az_charges(folder)
    injected, gate_off = read_inject(folder)
    return AzTables(load(folder), trips, gates, mids, crowbar, conductance, injected, gate_off, read_wake(folder),
                    read_az_sigma(folder), read_history(folder), folder)
