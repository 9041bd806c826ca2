# ==============================================================================
# drive.py: line and phase drives sized from the ROM's loads
# ==============================================================================
import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from isearchsizer import cells, kit
from isearchsizer.tables import TableError, number, read_rows

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data"
BUILD = ROOT / "build" / "characterise" / "drive"
GENERATOR = "make drive-table (isearchsizer characterise-drive)"

# ------------------------------------------------------------------------------
# Windows and the table's point
# ------------------------------------------------------------------------------
LINE_WINDOW_NS  = 1.0
# A line's drive is chosen to settle within this share of its window by the table: the table put rom8x8's BLB1
# (88.6 fF, drive 1) at 0.989 ns where the drivers bench on the extracted array gave 1.024 ns (ss, 1.08 V, -40 C,
# signoff run of the sizing resized for the skewed corners, doc/drivers.rst).
LINE_TABLE_SHARE = 0.95
PHASE_WINDOW_NS = 0.5
BAND            = 0.01      # of VDD, settled
MOS             = "ss"
CAP             = "wcs"     # the cap corner that goes with ss
VDD             = 1.08
TEMP            = -40
TEMPS           = (-40, 125)  # the table keeps the slower of the two at each point
LOADS_FF        = (5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000)
PATHS           = ("line", "phase")
EDGE_PS         = {"line": 200, "phase": 100}   # PHI's edge at the drivers; a gate's edge inside carom_ctrl
CHAIN_PAIRS     = 4         # pairs of delay inverters in the chain run
FIRST_EDGE_NS   = 1.0
MAX_WORDS       = 16
DRIVER_UM       = 22.93     # drawn width of carom_bldrv_1_1 along the driver row
DRIVER_STEP_UM  = 0.82      # drawn width of each further output finger, pre-stage included

# Metal2 bitline and Metal3 phase line, 0.3 um wide, to substrate (area and perimeter of
# ihp-sg13g2-extract.tech, magic) and to one neighbour at least space on each side (its sidewall term).
LINE_FF_PER_UM  = (0.3 * 18.180 + 2 * 34.798 + 2 * 40.981) / 1000
PHASE_FF_PER_UM = (0.3 * 11.994 + 2 * 31.352 + 2 * 37.679) / 1000
# Metal5 bottom plate of a unit to substrate: the plate overhangs the MIM by 0.6 um a side
PLATE_OVERHANG_UM = 0.6
METAL5_AREA_FF    = 7.136 / 1000
METAL5_EDGE_FF    = 27.527 / 1000


class DriveError(ValueError):
    """A ROM whose line or phase can't settle in its window, with the line, its load and its settling."""


# ------------------------------------------------------------------------------
# Delay table
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Table:
    settle: dict          # (path, drive, edge, temp) -> [(load_ff, settle_ns)] by load
    delay: dict           # (path, drive, edge, temp) -> [(load_ff, delay_ns)]
    r_on: dict            # (drive, edge, temp) -> kohm of the output stage near the settled level
    gate_ff_per_um: dict  # "n", "p" -> gate capacitance per um of width at L = 0.13 um (the larger over TEMPS)
    pair_ns: float        # least delay of one pair of the chain's inverters over TEMPS and both edges

    def settling(self, path, drive, load_ff):
        """Slowest edge and temperature's settling at a load, linear between the table's loads; None past its largest."""
        worst = 0.0
        for edge in ("rise", "fall"):
            for temp in TEMPS:
                value = interpolate(self.settle[path, drive, edge, temp], load_ff)
                if value is None:
                    return None
                worst = max(worst, value)
        return worst


def interpolate(points, load_ff):
    if load_ff < 0:
        raise ValueError(f"load {load_ff} fF is negative")
    if load_ff > points[-1][0] + 1e-9:
        return None
    if load_ff <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if load_ff <= x1:
            return y0 + (y1 - y0) * (load_ff - x0) / (x1 - x0)
    return points[-1][1]


SETTLE_COLUMNS = ("path", "drive", "temp_c", "load_ff", "edge", "delay_ns", "settle_ns")
DEVICE_COLUMNS = ("drive", "temp_c", "edge", "r_on_kohm")
GATE_COLUMNS   = ("type", "temp_c", "gate_ff_per_um")
CHAIN_COLUMNS  = ("temp_c", "edge", "pair_ns")


def _rows(path, columns):
    header, rows = read_rows(path, columns, "make drive-table")
    if tuple(header) != columns:
        raise TableError(f"{path}: columns {header} are not {list(columns)}")
    return rows


def _number(path, line, row, name):
    value = number(path, line, row, name)
    if value < 0:
        raise TableError(f"{path}:{line}: {name} {row[name]!r} is negative")
    return value


def _whole(path, line, row, name, allowed):
    try:
        value = int(row[name])
    except ValueError:
        raise TableError(f"{path}:{line}: {name} {row[name]!r} is not a whole number") from None
    if value not in allowed:
        raise TableError(f"{path}:{line}: {name} {value} is none of {allowed}")
    return value


def _word(path, line, row, name, allowed):
    if row[name] not in allowed:
        raise TableError(f"{path}:{line}: {name} {row[name]!r} is none of {allowed}")
    return row[name]


def read_table(folder=DATA):
    folder = Path(folder)
    edges = ("rise", "fall")
    settle, delay = {}, {}
    path = folder / "drive.csv"
    for line, row in _rows(path, SETTLE_COLUMNS):
        key = (_word(path, line, row, "path", PATHS), _whole(path, line, row, "drive", cells.DRIVES),
               _word(path, line, row, "edge", edges), _whole(path, line, row, "temp_c", TEMPS))
        load = _number(path, line, row, "load_ff")
        settle.setdefault(key, []).append((load, _number(path, line, row, "settle_ns")))
        delay.setdefault(key, []).append((load, _number(path, line, row, "delay_ns")))
    for key in [(p, d, e, t) for p in PATHS for d in cells.DRIVES for e in edges for t in TEMPS]:
        if sorted(load for load, _ in settle.get(key, [])) != list(LOADS_FF):
            raise TableError(f"{path}: {key} does not hold the loads {LOADS_FF} once each")
        settle[key].sort()
        delay[key].sort()

    r_on = {}
    path = folder / "drive_devices.csv"
    for line, row in _rows(path, DEVICE_COLUMNS):
        key = (_whole(path, line, row, "drive", cells.DRIVES), _word(path, line, row, "edge", edges),
               _whole(path, line, row, "temp_c", TEMPS))
        r_on[key] = _number(path, line, row, "r_on_kohm")
    if set(r_on) != {(d, e, t) for d in cells.DRIVES for e in edges for t in TEMPS}:
        raise TableError(f"{path}: needs r_on_kohm for every drive, edge and temperature")

    gate = {}
    path = folder / "drive_gates.csv"
    for line, row in _rows(path, GATE_COLUMNS):
        _whole(path, line, row, "temp_c", TEMPS)
        gate.setdefault(_word(path, line, row, "type", ("n", "p")), []).append(_number(path, line, row, "gate_ff_per_um"))
    if set(gate) != {"n", "p"} or any(len(values) != len(TEMPS) for values in gate.values()):
        raise TableError(f"{path}: needs gate_ff_per_um of n and p at each of {TEMPS}")

    pairs = []
    path = folder / "drive_chain.csv"
    for line, row in _rows(path, CHAIN_COLUMNS):
        _whole(path, line, row, "temp_c", TEMPS)
        _word(path, line, row, "edge", edges)
        pairs.append(_number(path, line, row, "pair_ns"))
    if len(pairs) != 2 * len(TEMPS) or min(pairs) <= 0:
        raise TableError(f"{path}: needs a positive pair_ns for each edge at each of {TEMPS}")
    return Table(settle, delay, r_on, {kind: max(values) for kind, values in gate.items()}, min(pairs))


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------
def unit_ff(sizing):
    side = sizing["unit_cap"]["side_um"]
    plate = side + 2 * PLATE_OVERHANG_UM
    return kit.mim_ff(side, side, CAP, TEMP) + plate * plate * METAL5_AREA_FF + 4 * plate * METAL5_EDGE_FF


def line_loads(words, sizing, row_um, wiring=None):
    """{line: (load_ff, plates)} of every bitline and XL over the ROM's words.

    Without wiring, each line is one column of Metal2 and its plates; with wiring (fF of each net in the drawn
    array's extraction, plates' Metal5 included), the plates' MIM and that wire."""
    width, rows = len(words[0]), len(words)
    counts = {}
    for bit in range(width):
        states = [word[width - 1 - bit] for word in words]
        counts[f"BL{bit}"] = states.count("0")
        counts[f"BLB{bit}"] = states.count("1")
    counts["XL"] = sum(word.count("x") for word in words)
    if wiring is None:
        wire, unit = LINE_FF_PER_UM * row_um * rows, unit_ff(sizing)
        return {line: (plates * unit + wire, plates) for line, plates in counts.items()}
    side = sizing["unit_cap"]["side_um"]
    mim = kit.mim_ff(side, side, CAP, TEMP)
    return {line: (plates * mim + wiring[line], plates) for line, plates in counts.items()}


def gate_ff(device, table):
    kind = "n" if device.model == "sg13_lv_nmos" else "p"
    # Phase gates are all drawn at L = 0.13 um; a longer one scales with its area.
    return table.gate_ff_per_um[kind] * device.params["w"] * device.params["l"] / cells.LOGIC_L_UM


def net_gate_ff(cell_list, net, table):
    return sum(gate_ff(device, table) for cell in cell_list for device in cell.devices if device.pins.get("g") == net)


def phase_loads(words, sizing, drivers, table, row_um, driver_row_um, wiring=None):
    """{phase: load_ff}: every word's gates on the phase, the drivers' inputs and the phase's wire, estimated or
    taken from the drawn array's extraction (wiring)."""
    word_parts = [cells.detector(sizing), cells.latch(sizing)]
    column = PHASE_FF_PER_UM * row_um * len(words)
    loads = {}
    for phase in cells.PHASES:
        gates = len(words) * net_gate_ff(word_parts, phase, table) + net_gate_ff(drivers, phase, table)
        loads[phase] = gates + (column if wiring is None else wiring[phase])
    # KEN and PHI also run the length of the driver row
    if wiring is None:
        for phase in ("KEN", "PHI"):
            loads[phase] += PHASE_FF_PER_UM * driver_row_um
    return loads


# ------------------------------------------------------------------------------
# Drive choice
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Choice:
    name: str
    load_ff: float
    drive: int
    settle_ns: float
    plates: int = 0


def least_drive(table, path, name, load_ff, window_ns):
    for drive in cells.DRIVES:
        settle = table.settling(path, drive, load_ff)
        if settle is None:
            break
        if settle <= window_ns:
            return Choice(name, load_ff, drive, settle)
    largest = cells.DRIVES[-1]
    settle = table.settling(path, largest, load_ff)
    shown = f"{settle:.3f} ns" if settle is not None else f"beyond the delay table's largest load ({LOADS_FF[-1]} fF)"
    raise DriveError(f"{name}: load {load_ff:.1f} fF settles in {shown} with the largest drive ({largest}), "
                     f"over its {window_ns:g} ns window at {MOS}, {VDD:g} V, {' and '.join(f'{t:g}' for t in TEMPS)} C")


@dataclass(frozen=True)
class Plan:
    lines: dict          # line -> Choice
    phases: dict         # phase -> Choice
    row_um: float
    delay_pairs: int = 1

    def column(self, bit):
        return self.lines[f"BL{bit}"].drive, self.lines[f"BLB{bit}"].drive

    def slowest_line(self):
        return max(self.lines.values(), key=lambda choice: (choice.settle_ns, choice.name))

    def slowest_phase(self):
        return max(self.phases.values(), key=lambda choice: (choice.settle_ns, choice.name))

    def driver_cells(self, width):
        """Column drivers, one cell per pair of drives used, and the XL driver."""
        pairs = sorted({self.column(bit) for bit in range(width)})
        return [cells.bldrv(*pair) for pair in pairs] + [cells.xldrv(self.lines["XL"].drive)]

    def ctrl_cell(self):
        return cells.ctrl({phase: choice.drive for phase, choice in self.phases.items()}, self.delay_pairs)

    def drives(self):
        """What the drawing depends on: every line's and phase's drive and the delay chain."""
        return (tuple(sorted((name, choice.drive) for name, choice in {**self.lines, **self.phases}.items())),
                self.delay_pairs)


def plan(words, sizing, table, row_um, driver_um=None, wiring=None):
    """Least drive of every line and phase; DriveError names the heaviest line, or the first phase, that can't settle in its window.
    wiring, where given, holds each line's and phase's wire in fF from the drawn array's extraction."""
    lines, refused = {}, []
    for name, (load, plates) in line_loads(words, sizing, row_um, wiring).items():
        try:
            choice = least_drive(table, "line", name, load, LINE_WINDOW_NS * LINE_TABLE_SHARE)
        except DriveError as error:
            refused.append((load, name, error))
            continue
        lines[name] = Choice(name, load, choice.drive, choice.settle_ns, plates)
    if refused:
        load, name, error = max(refused)
        more = f" (and {len(refused) - 1} lighter line{'s' if len(refused) > 2 else ''})" if len(refused) > 1 else ""
        raise DriveError(f"{error}{more}")
    draft = Plan(lines, {}, row_um)
    drivers = draft.driver_cells(len(words[0]))
    drivers_per_column = [cells.bldrv(*draft.column(bit)) for bit in range(len(words[0]))] + drivers[-1:]
    driver_row = sum((driver_um or DRIVER_UM) + DRIVER_STEP_UM * (sum(draft.column(bit)) - 2) for bit in range(len(words[0])))
    # PHI is made by the drivers' own gate and stage, the other phases by an inverter and a stage
    phases = {phase: least_drive(table, "line" if phase == "PHI" else "phase", phase, load, PHASE_WINDOW_NS)
              for phase, load in phase_loads(words, sizing, drivers_per_column, table, row_um, driver_row, wiring).items()}
    # RST waits for PHI through the chain, which must outlast the slowest line's settling
    pairs = max(1, math.ceil(max(choice.settle_ns for choice in lines.values()) / table.pair_ns))
    return Plan(lines, phases, row_um, pairs)


# ------------------------------------------------------------------------------
# Delay table runs (ss, 1.08 V, -40 C)
# ------------------------------------------------------------------------------
DRAWN = "pre_layout=0"
HEADER = f"# generated by {GENERATOR}; do not edit"


def spice_lines(groups, rename):
    lines = []
    for group in groups:
        for device in group.devices:
            terminals = ("d", "g", "s", "b")
            nets = " ".join(rename(device.pins[name]) for name in terminals)
            w, l, ng = device.params["w"], device.params["l"], int(device.params["ng"])
            lines.append(f"X{device.name}_{rename('#')} {nets} {device.model} w={w:g}u l={l:g}u ng={ng} {DRAWN}")
    return lines


def path_groups(path, drive):
    scale = cells.pre_scale(drive)
    if path == "line":
        return [cells.oai21("G", "VSS", "VDD", "IN", "mid", scale), cells.stage("S", "mid", "OUT", drive)]
    return [cells.inv("G", "IN", "mid", scale), cells.stage("S", "mid", "OUT", drive)]


def half_period_ns(drive):
    return max(20.0, 80.0 / drive)


def header(title, temp):
    return [f"* isearchsizer drive table: {title}, {MOS}, {VDD:g} V, {temp:g} C",
            f".lib cornerMOSlv.lib mos_{MOS}", f".temp {temp:g}", "", f"Vdd vdd 0 {VDD:g}"]


def path_deck(path, drive, temp):
    half, edge = half_period_ns(drive), EDGE_PS[path]
    lines = header(f"{path} path, drive {drive}", temp)
    lines.append(f"Vin in 0 pulse(0 {VDD:g} {FIRST_EDGE_NS:g}n {edge}p {edge}p {half - edge / 1000:g}n {2 * half:g}n)")
    measures = []
    for index, load in enumerate(LOADS_FF):
        def rename(net, index=index):
            return {"VDD": "vdd", "VSS": "0", "IN": "in", "OUT": f"out{index}", "#": str(index)}.get(net, f"{net}{index}")
        lines += spice_lines(path_groups(path, drive), rename)
        lines.append(f"C{index} out{index} 0 {load:g}f")

    # output stage held near each settled level, for its on-resistance
    stage = cells.stage("R", "g", "o", drive)
    for side, gate, level in (("fall", "vdd", BAND * VDD), ("rise", "0", (1 - BAND) * VDD)):
        def rename(net, side=side, gate=gate):
            return {"VDD": "vdd", "VSS": "0", "g": gate, "o": f"r{side}", "#": side}[net]
        lines += spice_lines([stage], rename)
        lines.append(f"Vr{side} r{side} 0 {level:g}")

    lines += ["", ".control", "set num_threads=1", f"tran 5p {FIRST_EDGE_NS + 2 * half:g}n"]
    start = FIRST_EDGE_NS + edge / 2000
    for index in range(len(LOADS_FF)):
        lines += [f"meas tran rd{index} when v(out{index})={VDD / 2:g} rise=1",
                  f"meas tran rs{index} when v(out{index})={(1 - BAND) * VDD:g} rise=1",
                  f"meas tran fd{index} when v(out{index})={VDD / 2:g} fall=1 td={start + half - 0.1:g}n",
                  f"meas tran fs{index} when v(out{index})={BAND * VDD:g} fall=1 td={start + half - 0.1:g}n"]
        measures += [f"rd{index}", f"rs{index}", f"fd{index}", f"fs{index}"]
    lines += ["meas tran ifall find i(vrfall) at=0.5n", "meas tran irise find i(vrrise) at=0.5n", ".endc", ".end"]
    measures += ["ifall", "irise"]
    return "\n".join(lines) + "\n", tuple(measures)


def gate_deck(temp):
    """Gate charge of a 10 um device at L = 0.13 um swung across the supply, source and drain on their rail;
    and a chain of the handshake's delay inverters, each loaded by the next."""
    lines = header("gate capacitance and delay chain", temp)
    lines += [f"Vgn gn 0 pwl(0 0 1n 0 2n {VDD:g})", f"Vgp gp 0 pwl(0 {VDD:g} 1n {VDD:g} 2n 0)",
              f"XMN 0 gn 0 0 sg13_lv_nmos w=10u l={cells.LOGIC_L_UM:g}u ng=10 {DRAWN}",
              f"XMP vdd gp vdd vdd sg13_lv_pmos w=10u l={cells.LOGIC_L_UM:g}u ng=10 {DRAWN}",
              f"Vc c0 0 pulse(0 {VDD:g} 5n 100p 100p 20n 40n)"]
    chain = cells.delayed("D", "c0", CHAIN_PAIRS + 1)
    lines += spice_lines(chain, lambda net: {"VDD": "vdd", "VSS": "0", "#": "c"}.get(net, net))
    first, last = "d1", f"d{2 * CHAIN_PAIRS + 1}"
    lines += ["", ".control", "set num_threads=1", "tran 2p 50n",
              "meas tran qn integ i(vgn) from=0.9n to=2.5n", "meas tran qp integ i(vgp) from=0.9n to=2.5n",
              f"meas tran chain_rise trig v({first}) val={VDD / 2:g} rise=1 targ v({last}) val={VDD / 2:g} rise=1",
              f"meas tran chain_fall trig v({first}) val={VDD / 2:g} fall=1 targ v({last}) val={VDD / 2:g} fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ("qn", "qp", "chain_rise", "chain_fall")


def characterise(jobs, folder=DATA):
    from isearchsizer import characterise as runner
    spiceinit = runner.kit_environment()
    work = []
    for temp in TEMPS:
        for path in PATHS:
            for drive in cells.DRIVES:
                deck, measures = path_deck(path, drive, temp)
                work.append(runner.Job(BUILD / f"{path}{drive}_t{temp}", deck, measures,
                                       extra={"path": path, "drive": drive, "temp": temp}))
        deck, measures = gate_deck(temp)
        work.append(runner.Job(BUILD / f"gates_t{temp}", deck, measures, extra={"temp": temp}))
    results = runner.run_all(work, jobs, spiceinit)

    settle_rows, device_rows, gate_rows, chain_rows = [], [], [], []
    for result in results:
        values, temp = result.values, result.job.extra["temp"]
        if "path" not in result.job.extra:
            gate_rows += [["n", temp, f"{abs(values['qn']) / VDD / 10 * 1e15:.4f}"],
                          ["p", temp, f"{abs(values['qp']) / VDD / 10 * 1e15:.4f}"]]
            chain_rows += [[temp, edge, f"{values[f'chain_{edge}'] * 1e9 / CHAIN_PAIRS:.4f}"] for edge in ("rise", "fall")]
            continue
        path, drive = result.job.extra["path"], result.job.extra["drive"]
        start = FIRST_EDGE_NS + EDGE_PS[path] / 2000
        fall_start = start + half_period_ns(drive)
        for index, load in enumerate(LOADS_FF):
            settle_rows.append([path, drive, temp, load, "rise", f"{values[f'rd{index}'] * 1e9 - start:.4f}",
                                f"{values[f'rs{index}'] * 1e9 - start:.4f}"])
            settle_rows.append([path, drive, temp, load, "fall", f"{values[f'fd{index}'] * 1e9 - fall_start:.4f}",
                                f"{values[f'fs{index}'] * 1e9 - fall_start:.4f}"])
        if path == "line":
            device_rows += [[drive, temp, "fall", f"{BAND * VDD / abs(values['ifall']) / 1e3:.4f}"],
                            [drive, temp, "rise", f"{BAND * VDD / abs(values['irise']) / 1e3:.4f}"]]
    for name, columns, rows in (("drive.csv", SETTLE_COLUMNS, settle_rows), ("drive_devices.csv", DEVICE_COLUMNS, device_rows),
                                ("drive_gates.csv", GATE_COLUMNS, gate_rows), ("drive_chain.csv", CHAIN_COLUMNS, chain_rows)):
        runner.write_table(name, columns, rows, folder, HEADER)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isearchsizer characterise-drive",
                                     description="Settling of the line and phase drivers and their devices' figures, under data/.")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    parser.add_argument("--out", default=str(DATA))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    start = time.monotonic()
    try:
        characterise(args.jobs, args.out)
    except RuntimeError as error:
        print(f"characterise-drive: {error}", file=sys.stderr)
        return 1
    print(f"characterise-drive: drive tables in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
