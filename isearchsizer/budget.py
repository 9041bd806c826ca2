# ==============================================================================
# budget.py: the agreement error of one extracted word at one corner, split by term
# ==============================================================================
# Review G1 and G5 of the fourth round of the plan's design review, and plan section 4: the error of an agreement
# row (the sizer's margins against the x* ramp of ngspice) is split into terms, each from a second simulation of the
# same extracted word on the deck that signoff ran:
#
#   held      the bench's own run: SUM at the decision with the lines held (phi_F(0), phi_F(1)), the crossing of the
#             ramp on the line (x*) and SUM there, and SUM just after RST falls in each search (history);
#   fine      the same deck at half ngspice's RELTOL, which shows that the bench resolves 0.1 mV;
#   lines_low every line held low, so that only XL (the don't-care plates), the phases and the reset switch move:
#             the model's constant terms (injection, gate, wiring) without the bit couplings;
#   lat_held  the ramp with LAT and LATB held where they stand at the decision, not where the bench leaves them;
#   rate_N    the ramp over N ns in place of the bench's 800 ns, three rates fitted as x0 + k r + L / r;
#   dc        a DC sweep of SUM on the extracted detector, with RST open and the inverter enabled: the trip.
#
# Terms in mV of SUM, signed as model less ngspice:
#   phi0, phi1   model phi_F less the held level;
#   trip         the table's trip less the extracted detector's DC trip;
#   static       the DC trip less SUM's quasi-static crossing of the ramp (three-rate fit);
#   lag          the quasi-static crossing less SUM's crossing at the bench's rate;
#   map          the reading: SUM's crossing less the level that x* maps to between the held levels, the model's
#                (its trip less phi_F(1) + x* step, Word.line_margins) less the bench's; map_lat is the part of the
#                bench's that the LAT state makes (the bench's less lat_held's);
#   low          the model's SUM with every line low less ngspice's (the constant terms: injection, gate, wiring);
#   history      the spread of SUM 80 ps after RST falls over the bench's four searches;
#   resolution   the largest change of a margin at half RELTOL.
# error_hi = phi0 - (trip + static + lag) + map and error_lo = (trip + static + lag) - phi1 - map, in mV; `closes`
# compares them with the error of the bench's own reading (agree_post's, as signed margins).
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isearchsizer import agreement, characterise
from isearchsizer.detector import phi_f
from isearchsizer.sizer import Word
from isearchsizer.tables import DATA, load
from isearchsizer.wiring import groups

BENCH_RAMP_NS  = 800.0
RAMP_END_NS    = 843.0            # the bench's ramp runs from 43 ns to 843 ns; later events shift with its end
RATES_NS       = (400.0, 800.0, 1600.0)
RST_FALLS_NS   = (10.38, 20.38, 30.38, 40.38)   # 80 ps after each RST fall, before any line moves at 10.4 ns
CLOSE_MV       = 0.2     # the terms must add up to the bench's error (plan section 4)
RESOLVE_MV     = 0.1     # every agreement deck resolves 0.1 mV at half its RELTOL
HISTORY_MV     = 0.2     # SUM after RST, spread over the bench's searches
DC_STEP_V      = 1e-4
TIME           = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)n\b")
SEARCH_TAG     = re.compile(r"(?m)^\*> search (\d+) .*\bkind=(\w+)")
RAMP_TAG       = re.compile(r"(?m)^\*> ramp (\d+) .*\bline=(\w+) .*\bmatch=(\d+) dh1=(\d+) low=(\S+) high=(\S+)")


class BudgetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Three-rate fit
# ------------------------------------------------------------------------------
def rate_fit(rows):
    """(x0, k, L) of x = x0 + k r + L / r through three (rate, x) rows of distinct positive rates, in any order."""
    rows = list(rows)
    if len(rows) != 3:
        raise BudgetError(f"the rate fit needs three (rate, crossing) rows, not {len(rows)}")
    rates = [float(rate) for rate, _ in rows]
    values = [float(value) for _, value in rows]
    if not all(math.isfinite(v) for v in rates + values):
        raise BudgetError("the rate fit holds a value that is not a number")
    if min(rates) <= 0 or len(set(rates)) != 3:
        raise BudgetError(f"the rate fit needs three distinct positive rates, not {rates}")
    matrix = np.array([[1.0, rate, 1.0 / rate] for rate in rates])
    x0, k, leak = np.linalg.solve(matrix, np.array(values))
    return float(x0), float(k), float(leak)


def corner_fit(rows):
    """(constant, share) of term = constant + share * trip offset, least squares over (trip offset, term) rows of
    two or more distinct offsets, in any order (review G1: a constant offset and a share of the corner's trip)."""
    rows = [(float(offset), float(term)) for offset, term in rows]
    if not all(math.isfinite(v) for row in rows for v in row):
        raise BudgetError("the corner fit holds a value that is not a number")
    if len({offset for offset, _ in rows}) < 2:
        raise BudgetError("the corner fit needs two or more distinct trip offsets")
    matrix = np.array([[1.0, offset] for offset, _ in rows])
    (constant, share), *_ = np.linalg.lstsq(matrix, np.array([term for _, term in rows]), rcond=None)
    return float(constant), float(share)


# ------------------------------------------------------------------------------
# Decks from the run deck of an agreement row
# ------------------------------------------------------------------------------
def _control(text):
    start, end = text.find("\n.control"), text.find("\n.endc")
    if start < 0 or end < start:
        raise BudgetError("the run deck holds no .control block")
    return start, end


def with_measures(text, lines):
    """The deck with further measure lines at the end of its .control block."""
    _, end = _control(text)
    return text[:end] + "\n" + "\n".join(lines) + text[end:]


def history_measures():
    return [f"meas tran sum_rst_{index} find v(xdut.sum) at={time:g}n" for index, time in enumerate(RST_FALLS_NS)]


def with_option(text, option):
    start, _ = _control(text)
    return text[:start] + f"\n.option {option}" + text[start:]


def ramp_over(text, ramp_ns):
    """The deck with the ramp over ramp_ns: every time at or after the ramp's end moves with it."""
    shift = ramp_ns - BENCH_RAMP_NS
    if shift == 0:
        return text

    def moved(match):
        value = float(match[1])
        return f"{value + shift:g}n" if value >= RAMP_END_NS - 1e-9 else match[0]
    if not re.search(rf"(?<![\w.]){RAMP_END_NS:g}n\b", text):
        raise BudgetError(f"the run deck's ramp does not end at {RAMP_END_NS:g} ns")
    return TIME.sub(moved, text)


def _source(text, name):
    pattern = re.compile(rf"(?im)^({name}\s+\S+\s+\S+\s+pwl\()([^)]*)(\).*)$")
    match = pattern.search(text)
    if not match:
        raise BudgetError(f"the run deck holds no pwl source {name}")
    return pattern, match


def held_at_decision(text, name):
    """The deck with the pwl source `name` kept at its value before its last point (its last edge taken out)."""
    pattern, match = _source(text, name)
    parts = match[2].split()
    if len(parts) < 4 or len(parts) % 2:
        raise BudgetError(f"{name}: pwl of {len(parts)} values")
    return text[:match.start()] + match[1] + " ".join(parts[:-2]) + match[3] + text[match.end():]


def lines_low(text):
    """Every BL and BLB source held at 0 V; the ramp's measures go, as no line ramps."""
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)^vblb?\d+\s", line):
            words = line.split()
            line = f"{words[0]} {words[1]} {words[2]} 0"
        if re.match(r"(?i)^meas tran ramp_", line):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_sum_port(cells, cell):
    """The extracted netlist with SUM brought out of `cell` as its last port."""
    lines = cells.splitlines()
    for index, line in enumerate(lines):
        if re.match(rf"(?i)^\.subckt\s+{cell}\s", line):
            end = index
            while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                end += 1
            lines[end] = lines[end] + " sum"
            return "\n".join(lines) + "\n"
    raise BudgetError(f"the netlist holds no .subckt {cell}")


def dc_deck(run_text, cell, vdd):
    """DC sweep of SUM on the extracted word: RST low, EVAL high, LAT low, every line and XL at 0 V."""
    head = [line for line in run_text.splitlines() if re.match(r"(?i)^(\*|\.lib|\.temp|\.param|\.option|\.include)", line)]
    dut = next((line for line in run_text.splitlines() if line.lower().startswith("xdut ")), None)
    if dut is None:
        raise BudgetError("the run deck holds no Xdut line")
    words = dut.split()
    ports = [word.lower() for word in words[1:-1]]
    fixed = {"vdd": None, "0": None, "eval": vdd, "latb": vdd}
    lines = head + [" ".join(words[:-1] + ["sum", words[-1]]), "Vsupply vdd 0 {vdd}", "Vhalf half 0 {vdd/2}",
                    "Vsum sum 0 0"]
    for port in ports:
        if port in ("vdd", "0", "match"):
            continue
        level = fixed.get(port, 0.0)
        lines.append(f"V{port} {port} 0 {level if level else 0}")
    lines.append("Cmatch match 0 5f")
    lines += [".control", "set num_threads=1", f"dc Vsum 0 {vdd:g} {DC_STEP_V:g}",
              "meas dc trip_dc when v(xdut.mid)=v(half) fall=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
@dataclass
class Model:
    phi0: float
    phi1: float
    low: float        # every line low: the don't-care plates (on XL) at VDD, every cared plate at 0
    trip: float
    hi: float         # the margins as the bench reads them (Word.line_margins)
    lo: float

    @property
    def mapped(self):
        """The level that the model's x* maps to between its phi_F(1) and phi_F(0)."""
        return self.phi0 - self.hi


def model(sizing_path, netlist, cell, word, point, data=DATA):
    sizing = agreement.read_sizing(sizing_path)
    agreement.check_drawn(sizing, netlist, cell, word)
    wiring = groups(netlist, word, "fixed", cell)
    tables = load(data)
    found = Word(len(word), agreement.inverter_of(sizing, tables), [point], tables, wiring)
    side, width = sizing["unit_cap"]["side_um"], sizing["reference_cap"]["w_um"]
    match, miss = found.levels(side, width)
    hi, lo = found.line_margins(side, width)
    low = phi_f(found.node(0, side, width, sum(1 for state in word if state != "x")))
    return Model(float(match[0]), float(miss[0]), float(low), float(found.trips[0]), float(hi[0]), float(lo[0]))


# ------------------------------------------------------------------------------
# Runs and terms
# ------------------------------------------------------------------------------
def deck_tables(text):
    searches = {int(index): kind for index, kind in SEARCH_TAG.findall(text)}
    ramps = RAMP_TAG.findall(text)
    if len(ramps) != 1:
        raise BudgetError(f"an agreement deck holds one ramp, not {len(ramps)}")
    index, line, match, dh1, low, high = ramps[0]
    return {"ramp": int(index), "line": line, "match": int(match), "dh1": int(dh1), "low": float(low), "high": float(high),
            "searches": searches}


def ramp_names(table):
    index = table["ramp"]
    return [f"sum_lat_{table['match']}", f"sum_lat_{table['dh1']}", f"ramp_line_{index}", f"ramp_sum_{index}",
            "vdd_supply"]


def reading(values, table):
    """x*, the held levels and SUM at the crossing of one run, in V and line fractions."""
    vdd = values["vdd_supply"]
    phi0, phi1 = values[f"sum_lat_{table['match']}"], values[f"sum_lat_{table['dh1']}"]
    if phi0 <= phi1:
        raise BudgetError(f"phi_F(0) {phi0:.4f} V is not above phi_F(1) {phi1:.4f} V")
    x_star = values[f"ramp_line_{table['ramp']}"] / vdd
    if not table["low"] < x_star < table["high"]:
        raise BudgetError(f"no crossing inside the ramp (x* = {x_star:.3f})")
    step = phi0 - phi1
    return {"phi0": phi0, "phi1": phi1, "x_star": x_star, "mapped": phi1 + x_star * step,
            "crossing": values[f"ramp_sum_{table['ramp']}"], "hi": (1 - x_star) * step, "lo": x_star * step}


def terms(predicted, runs, table):
    """The budget in mV from the model and the values of each run (names as in the module's header)."""
    held = reading(runs["held"], table)
    fine = reading(runs["fine"], table)
    lat = reading(runs["lat_held"], table)
    rates = [(1.0 / ns, reading(runs[f"rate_{ns:g}"] if ns != BENCH_RAMP_NS else runs["held"], table)["crossing"])
             for ns in RATES_NS]
    quasi, _, _ = rate_fit(rates)
    trip_dc = runs["dc"]["trip_dc"]
    mv = 1e3
    found = {
        "phi0": (predicted.phi0 - held["phi0"]) * mv,
        "phi1": (predicted.phi1 - held["phi1"]) * mv,
        "trip": (predicted.trip - trip_dc) * mv,
        "static": (trip_dc - quasi) * mv,
        "lag": (quasi - held["crossing"]) * mv,
        "map": ((predicted.trip - predicted.mapped) - (held["crossing"] - held["mapped"])) * mv,
        "map_lat": ((held["crossing"] - held["mapped"]) - (lat["crossing"] - lat["mapped"])) * mv,
        "low": (predicted.low - runs["lines_low"][f"sum_lat_{table['match']}"]) * mv,
        "history": (max(runs["held"][f"sum_rst_{i}"] for i in range(len(RST_FALLS_NS)))
                    - min(runs["held"][f"sum_rst_{i}"] for i in range(len(RST_FALLS_NS)))) * mv,
        "resolution": max(abs(held["hi"] - fine["hi"]), abs(held["lo"] - fine["lo"])) * mv,
    }
    shift = found["trip"] + found["static"] + found["lag"]
    found["sum_hi"] = found["phi0"] - shift + found["map"]
    found["sum_lo"] = shift - found["phi1"] - found["map"]
    found["error_hi"] = (predicted.hi - held["hi"]) * mv
    found["error_lo"] = (predicted.lo - held["lo"]) * mv
    found["predicted_hi"] = predicted.hi * mv
    found["predicted_lo"] = predicted.lo * mv
    found["simulated_hi"] = held["hi"] * mv
    found["simulated_lo"] = held["lo"] * mv
    found["closes"] = max(abs(found["sum_hi"] - found["error_hi"]), abs(found["sum_lo"] - found["error_lo"]))
    return found


def decks(run_text, bench_text, cell, vdd):
    """{name: (deck, measures)} of every probe from the deck that signoff ran and the bench deck's tables."""
    table = deck_tables(bench_text)
    names = ramp_names(table)
    history = [f"sum_rst_{i}" for i in range(len(RST_FALLS_NS))]
    held = with_measures(run_text, history_measures())
    found = {"held": (held, names + history), "fine": (with_option(held, "reltol=5e-4"), names),
             "lat_held": (held_at_decision(held_at_decision(held, "Vlat"), "Vlatb"), names),
             "lines_low": (lines_low(held), [f"sum_lat_{table['match']}", "vdd_supply"]),
             "dc": (dc_deck(run_text, cell, vdd), ["trip_dc"])}
    for ns in RATES_NS:
        if ns != BENCH_RAMP_NS:
            found[f"rate_{ns:g}"] = (ramp_over(held, ns), names)
    return table, found


def read_runs(out, probes):
    """{probe: values} from the logs of an earlier run of the probes under out; a missing, failed or garbled log fails."""
    found = {}
    for name, (_, measures) in probes.items():
        log = Path(out) / name / "deck.log"
        if not log.is_file():
            raise BudgetError(f"no log {log}")
        found[name] = characterise.parse_log(log.read_text(errors="replace"), tuple(m.lower() for m in measures), log)
    return found


def run_case(run_folder, bench, sizing, out, workers=1, reuse=False):
    run_folder, out = Path(run_folder), Path(out)
    run_deck, cells = run_folder / "run.sp", run_folder / "cells.spice"
    for path in (run_deck, cells, Path(bench)):
        if not path.is_file():
            raise BudgetError(f"{path} is missing")
    run_text, cells_text, bench_text = run_deck.read_text(), cells.read_text(), Path(bench).read_text()
    point = agreement.run_point(run_deck)
    dut = re.search(r"(?m)^Xdut\s.*\s(carom_word\d+)\s*$", run_text)
    word = re.search(r"(?m)^\*> word ([01x]+)\s*$", bench_text)
    if not dut or not word:
        raise BudgetError(f"{run_deck} needs an Xdut line on a carom_word cell and {bench} a '*> word' line")
    cell = dut[1]
    table, probes = decks(run_text, bench_text, cell, point.vdd)
    predicted = model(sizing, cells, cell, word[1], point)
    if reuse:
        return point, predicted, terms(predicted, read_runs(out, probes), table)
    spiceinit = characterise.kit_environment()
    out.mkdir(parents=True, exist_ok=True)
    jobs = []
    for name, (deck, measures) in probes.items():
        # run() empties each job's folder, so the netlist lies beside it
        netlist = out / f"{name}.cells.spice"
        netlist.write_text(with_sum_port(cells_text, cell) if name == "dc" else cells_text)
        deck = deck.replace(".include cells.spice", f".include {netlist.resolve()}")
        if str(netlist.resolve()) not in deck:
            raise BudgetError(f"{run_deck}: no '.include cells.spice' line to point at the netlist")
        jobs.append(characterise.Job(out / name, deck, tuple(measures)))
    results = {job.folder.name: result.values for job, result in zip(jobs, characterise.run_all(jobs, workers, spiceinit))}
    return point, predicted, terms(predicted, results, table)


def verdict(found):
    """The budget's own limits that a case misses, as text; none when it holds."""
    misses = []
    for name, limit in (("closes", CLOSE_MV), ("resolution", RESOLVE_MV), ("history", HISTORY_MV)):
        if not found[name] <= limit:
            misses.append(f"{name} {found[name]:.3f} mV (at most {limit:g})")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="The agreement error of one extracted word at one corner, by term.")
    parser.add_argument("--run", required=True, help="signoff's run folder of an agreement row (run.sp, cells.spice)")
    parser.add_argument("--deck", required=True, help="the bench deck of that row, holding its search and ramp tables")
    parser.add_argument("--sizing", required=True, help="the word's sizing (sizing/m{M}.toml)")
    parser.add_argument("--out", required=True, help="work folder of the probes")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each")
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run under --out")
    args = parser.parse_args(argv)
    try:
        point, predicted, found = run_case(args.run, args.deck, args.sizing, args.out, args.jobs, args.reuse)
    except (BudgetError, agreement.AgreementError, characterise.CharacteriseError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(json.dumps({"point": str(point), "model": predicted.__dict__, "terms_mv": found}, indent=1))
    misses = verdict(found)
    for miss in misses:
        print(f"budget: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
