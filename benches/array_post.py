#!/usr/bin/env python3
# ==============================================================================
# array_post.py: wrong outputs, search time, energy and SUM coupling of the array bench
# ==============================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BAND          = 0.10     # MATCH within 10 % of VDD of the model's value while held
FALSE_MATCH   = 0.50     # a D_H >= 1 word's MATCH above VDD/2 at any time in its cycle
RISE          = 0.90     # search time: CLK at 50 % to MATCH at 90 %
RST_START     = 0.10     # RST starts to rise
TABLE_TAG     = "*> search "
CYCLE_TAG     = "*> cycle "
TABLE_FIELDS  = ("key", "mask", "expect", "dh", "clk_ps", "high_ps")
CYCLE_FIELDS  = ("period_ps", "words", "stop_ps")
WAVES         = "array.dat"
SUFFIX        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER        = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SUM_NET       = re.compile(r"sum(\d+)", re.I)
ENERGY_CASE   = "energy"


class PostError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck table
# ------------------------------------------------------------------------------
def _fields(line, tag):
    return dict(part.split("=", 1) for part in line[len(tag):].split() if "=" in part)


def read_table(deck_path):
    """({index: search}, cycle) from the deck's tagged lines."""
    try:
        text = Path(deck_path).read_text()
    except OSError as error:
        raise PostError(f"can't read the deck {deck_path} ({error.strerror or error})") from None

    searches, cycle = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{deck_path}:{number}"
        if line.startswith(CYCLE_TAG):
            fields = _fields(line, CYCLE_TAG)
            if not all(fields.get(name, "").isdigit() for name in CYCLE_FIELDS):
                raise PostError(f"{where}: cycle line needs {', '.join(CYCLE_FIELDS)} as whole numbers")
            cycle = {name: int(fields[name]) for name in CYCLE_FIELDS}
            cycle["cell"] = fields.get("cell")
            continue
        if not line.startswith(TABLE_TAG):
            continue
        parts = line[len(TABLE_TAG):].split()
        fields = _fields(line, TABLE_TAG)
        if not parts or not parts[0].isdigit() or any(name not in fields for name in TABLE_FIELDS):
            raise PostError(f"{where}: search line without index, {', '.join(TABLE_FIELDS)}")
        expect, distances = fields["expect"], fields["dh"].split(",")
        if set(expect) - {"0", "1"} or not all(value.isdigit() for value in distances) or len(expect) != len(distances):
            raise PostError(f"{where}: expect must be 0 and 1 for each word, dh a count for each word")
        if any((flag == "1") != (int(value) == 0) for flag, value in zip(expect, distances)):
            raise PostError(f"{where}: expect {expect} disagrees with D_H {fields['dh']}")
        if not fields["clk_ps"].isdigit() or not fields["high_ps"].isdigit():
            raise PostError(f"{where}: clk_ps and high_ps must be whole numbers")
        index = int(parts[0])
        if index in searches:
            raise PostError(f"{where}: search {index} listed twice")
        searches[index] = {"key": fields["key"], "mask": fields["mask"], "expect": [flag == "1" for flag in expect],
                           "dh": [int(value) for value in distances], "clk": int(fields["clk_ps"]) * 1e-12,
                           "high": int(fields["high_ps"]) * 1e-12, "case": fields.get("case", "")}

    if not searches:
        raise PostError(f"the deck {deck_path} holds no search table")
    if sorted(searches) != list(range(len(searches))):
        raise PostError(f"the deck {deck_path} does not number its searches 0 to {len(searches) - 1}")
    if cycle is None:
        raise PostError(f"the deck {deck_path} has no cycle line")
    if any(len(search["expect"]) != cycle["words"] for search in searches.values()):
        raise PostError(f"the deck {deck_path} lists searches of another word count than its {cycle['words']} words")
    return searches, cycle


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def _name(column):
    column = column.strip().lower()
    found = re.fullmatch(r"v\((.*)\)", column)
    column = found[1] if found else column
    return column.split(".")[-1]


def read_waves(path):
    """{name: array} from ngspice wrdata with one time column and vector names."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise PostError(f"can't read the waveforms {path} ({error.strerror or error})") from None
    if not lines:
        raise PostError(f"{path} is empty")
    names = [_name(column) for column in lines[0].split()]
    if not names or names[0] != "time":
        raise PostError(f"{path}:1: no header starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(names):
            raise PostError(f"{path}:{number}: {len(parts)} values where the header names {len(names)}")
        try:
            rows.append([float(part) for part in parts])
        except ValueError:
            raise PostError(f"{path}:{number}: can't read {line.strip()[:80]!r}") from None
    if len(rows) < 2:
        raise PostError(f"{path} holds under two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PostError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossing(time, values, level, rising, start, stop=math.inf):
    """First time in [start, stop) where values cross level in the given sense, interpolated; None if none."""
    above = values >= level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[index + 1]) != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= when < stop:
            return when
    return None


def window(time, values, start, stop):
    """Least and greatest value from start to stop, the ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    chosen = np.concatenate([values[inside], ends])
    return float(chosen.min()), float(chosen.max())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def match_hold(searches, waves):
    """(least time from CLK falling to a matching word's MATCH leaving 90 % of VDD, in s, or None; where)."""
    time, vdd = waves["time"], float(np.median(waves["vdd"]))
    least, where = None, None
    for index in sorted(searches):
        search = searches[index]
        end = searches[index + 1]["clk"] if index + 1 in searches else time[-1]
        fall = crossing(time, waves["clk"], 0.5 * vdd, False, search["clk"], end)
        if fall is None:
            continue
        for row, expected in enumerate(search["expect"]):
            left = crossing(time, waves[f"match{row}"], RISE * vdd, False, fall, end) if expected else None
            if left is not None and (least is None or left - fall < least):
                least, where = left - fall, f"search {index} ({search['case']}), word {row}"
    return least, where


def figures(searches, cycle, waves):
    """(wrong outputs, one line each; search time in s or None; the slowest word's description)."""
    words = cycle["words"]
    needed = ["clk", "lat", "rst", "vdd"] + [f"match{row}" for row in range(words)]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise PostError(f"the waveforms lack {', '.join(missing)}")
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    if not vdd > 0:
        raise PostError(f"VDD of {vdd:g} V is not a positive supply")
    if time[-1] < cycle["stop_ps"] * 1e-12 * 0.999:
        raise PostError(f"the waveforms end at {time[-1] * 1e9:.3f} ns, before the deck's {cycle['stop_ps'] / 1000:g} ns")

    wrong, slowest, slowest_at = [], None, None
    order = sorted(searches)
    for index in order:
        search = searches[index]
        begin = search["clk"]
        end = searches[index + 1]["clk"] if index + 1 in searches else time[-1]
        heading = f"search {index} ({search['case']}, key {search['key']} mask {search['mask']})"
        clk = crossing(time, waves["clk"], 0.5 * vdd, True, begin)
        lat = crossing(time, waves["lat"], 0.5 * vdd, False, begin, end) if clk is not None else None
        rst = crossing(time, waves["rst"], RST_START * vdd, True, lat, end) if lat is not None else None
        if clk is None or lat is None or rst is None:
            wrong.append(f"{heading}: no CLK rise, LAT fall or RST rise in the cycle, every word counted")
            wrong += [f"{heading}: word {row} not judged" for row in range(1, words)]
            continue

        for row in range(words):
            match = waves[f"match{row}"]
            expected = search["expect"][row]
            level = vdd if expected else 0.0
            low, high = window(time, match, lat, rst)
            reasons = []
            if low < level - BAND * vdd or high > level + BAND * vdd:
                reasons.append(f"MATCH from {low:.3f} V to {high:.3f} V from LAT falling until RST rises, "
                               f"{level:.3f} V expected")
            if search["dh"][row] >= 1:
                _, peak = window(time, match, begin, end)
                if peak > FALSE_MATCH * vdd:
                    reasons.append(f"MATCH up to {peak:.3f} V in the cycle with D_H = {search['dh'][row]}")
            if reasons:
                wrong.append(f"{heading}, word {row}: " + ", ".join(reasons))

            if expected:
                risen = crossing(time, match, RISE * vdd, True, clk, end)
                # A match that never reaches 90 % is timed to the cycle's end, a bound that the row will refuse.
                taken = (risen if risen is not None else end) - clk
                if slowest is None or taken > slowest:
                    slowest = taken
                    slowest_at = f"search {index} ({search['case']}), word {row}" + ("" if risen is not None else ", never reached 90 %")
    return wrong, slowest, slowest_at


# ------------------------------------------------------------------------------
# Energy of one search
# ------------------------------------------------------------------------------
def sourced_charge(time, current, start, stop):
    """Charge that a source delivers while sourcing from start to stop, in C.

    ngspice's i(V) flows into the source's + node, so the source delivers charge while it is negative. A step
    that changes sign is split where it crosses zero, so that only its sourcing part counts."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise PostError(f"the energy window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the waveforms")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    out = -np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    t0, t1, y0, y1 = t[:-1], t[1:], out[:-1], out[1:]
    span = t1 - t0
    both = np.where((y0 >= 0) & (y1 >= 0), (y0 + y1) / 2 * span, 0.0)
    mixed = ((y0 > 0) & (y1 < 0)) | ((y0 < 0) & (y1 > 0))
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(mixed, np.maximum(y0, y1) ** 2 / (np.abs(y0) + np.abs(y1)) / 2 * span, 0.0)
    return float(both.sum() + part.sum())


def energy(searches, cycle, waves, vdd):
    """(pJ a word, {source: fC}) over the whole cycle of the energy search: VDD times the charge that the
    supply and every input deliver while sourcing, over the number of words."""
    chosen = [index for index, search in searches.items() if search["case"] == ENERGY_CASE]
    if len(chosen) != 1:
        raise PostError(f"the deck names {len(chosen)} energy searches, where one is needed")
    index = chosen[0]
    width = len(searches[index]["key"])
    names = ["vsupply", "vclk"] + [f"vkey{bit}" for bit in range(width)] + [f"vmask{bit}" for bit in range(width)]
    missing = [name for name in names if f"i({name})" not in waves]
    if missing:
        raise PostError(f"the waveforms lack the current of {', '.join(missing)}")
    start = searches[index]["clk"]
    stop = searches[index + 1]["clk"] if index + 1 in searches else start + cycle["period_ps"] * 1e-12
    charges = {name: sourced_charge(waves["time"], waves[f"i({name})"], start, stop) * 1e15 for name in names}
    return vdd * sum(charges.values()) * 1e-3 / cycle["words"], charges


# ------------------------------------------------------------------------------
# SUM-to-SUM capacitance of the extraction
# ------------------------------------------------------------------------------
def value_of(text):
    text = text.strip().lower()
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text)
    if not found:
        raise ValueError(text)
    scale = 1.0
    if found[2]:
        if found[2][0] not in SUFFIX:
            raise ValueError(text)
        scale = SUFFIX[found[2][0]]
    return float(found[1]) * scale


def sum_coupling(netlist_path, cell, words):
    """Largest capacitance between two words' SUM nets in the cell's extracted subcircuit, in fF."""
    try:
        lines = Path(netlist_path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise PostError(f"can't read the netlist {netlist_path} ({error.strerror or error})") from None
    inside, seen, pairs = cell is None, set(), {}
    for number, line in enumerate(lines, start=1):
        parts = line.split()
        if not parts:
            continue
        head = parts[0].lower()
        if head == ".subckt" and len(parts) > 1:
            inside = cell is None or parts[1] == cell
            continue
        if head == ".ends":
            inside = cell is None
            continue
        if not inside:
            continue
        for net in parts[1:]:
            found = SUM_NET.fullmatch(net.split("/")[-1].split(".")[-1])
            if found:
                seen.add(int(found[1]))
        if head.startswith("c") and len(parts) >= 4:
            one, other = (SUM_NET.fullmatch(net) for net in parts[1:3])
            if one and other and one[1] != other[1]:
                try:
                    farads = value_of(parts[3])
                except ValueError:
                    raise PostError(f"{netlist_path}:{number}: can't read the capacitance {parts[3]!r}") from None
                key = tuple(sorted((int(one[1]), int(other[1]))))
                pairs[key] = pairs.get(key, 0.0) + farads
    if len(seen) < words:
        raise PostError(f"{netlist_path}: {cell or 'the netlist'} names {len(seen)} of the {words} SUM nets")
    if not pairs:
        return 0.0, None
    pair = max(pairs, key=lambda key: (pairs[key], key))
    return pairs[pair] * 1e15, pair


def run_file(given, name):
    if given is not None:
        return given
    if not os.environ.get("SIGNOFF_DIR"):
        raise PostError(f"no {name}: give it or set SIGNOFF_DIR")
    return os.path.join(os.environ["SIGNOFF_DIR"], name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the array bench from its waveforms and netlist.")
    parser.add_argument("--deck", default="benches/array.sp", help="deck holding the search table")
    parser.add_argument("--waves", help=f"ngspice wrdata output (default $SIGNOFF_DIR/{WAVES})")
    parser.add_argument("--netlist", help="extracted netlist (default $SIGNOFF_DIR/cells.spice)")
    args = parser.parse_args(argv)

    try:
        searches, cycle = read_table(args.deck)
        waves = read_waves(run_file(args.waves, WAVES))
        wrong, slowest, slowest_at = figures(searches, cycle, waves)
        energy_pj, charges = energy(searches, cycle, waves, float(np.median(waves["vdd"])))
        hold, hold_at = match_hold(searches, waves)
        coupling, pair = sum_coupling(run_file(args.netlist, "cells.spice"), cycle["cell"], cycle["words"])
    except PostError as error:
        print(f"array_post: {error}", file=sys.stderr)
        return 2

    for line in wrong:
        print(f"array_post: wrong output, {line}", file=sys.stderr)
    print(f"wrong_outputs = {len(wrong)}")
    if slowest is not None:
        print(f"array_post: slowest match: {slowest_at}", file=sys.stderr)
        print(f"t_search_ns = {slowest * 1e9:.4f}")
    else:
        print("array_post: no search expects a match, so there is no search time", file=sys.stderr)
    if hold is not None:
        print(f"array_post: shortest MATCH hold after CLK falls: {hold_at}", file=sys.stderr)
        print(f"t_match_hold_ns = {hold * 1e9:.4f}")
    if pair is not None:
        print(f"array_post: largest SUM-to-SUM capacitance between SUM{pair[0]} and SUM{pair[1]}", file=sys.stderr)
    print(f"sum_sum_ff = {coupling:.4f}")
    inputs = sum(value for name, value in charges.items() if name != "vsupply")
    print(f"array_post: energy search's sourced charge: supply {charges['vsupply']:.1f} fC, CLK {charges['vclk']:.1f} fC, "
          f"KEY and MASK {inputs - charges['vclk']:.1f} fC", file=sys.stderr)
    print(f"e_word_mismatch_pj = {energy_pj:.4f}")
    print(f"q_supply_fc = {charges['vsupply']:.2f}")
    print(f"q_inputs_fc = {inputs:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
