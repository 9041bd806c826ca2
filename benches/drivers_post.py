#!/usr/bin/env python3
# ==============================================================================
# drivers_post.py: line settling and latch errors of the drivers bench
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import word_post                                          # noqa: E402
from word_post import PostError                           # noqa: E402

LINES    = ("bl", "blb", "xl")
BAND     = 0.10
OWN_NAME = re.compile(r"(?:bl|blb|xl)_(?:level|rise|fall)_\d+|vdd_supply")
CYCLE    = "*> cycle "
PHASES   = "*> phases "


# ------------------------------------------------------------------------------
# Deck tables
# ------------------------------------------------------------------------------
def read_cycles(deck_path):
    cycles = {}
    for where, index, fields in word_post.table_lines(deck_path, CYCLE, LINES, "cycle"):
        if any(fields[line] not in ("0", "1") for line in LINES):
            raise PostError(f"{where}: each of bl, blb and xl must be 0 or 1")
        if index in cycles:
            raise PostError(f"{where}: cycle {index} listed twice")
        cycles[index] = {line: fields[line] == "1" for line in LINES}
    if not cycles or sorted(cycles) != list(range(len(cycles))):
        raise PostError(f"the deck {deck_path} does not number its cycles from 0")
    return cycles


def read_phases(deck_path):
    """PHI's edges, the cycle and the first cycle's start, in ns."""
    fields = word_post.deck_fields(deck_path, PHASES, ("phi_rise_ps", "phi_fall_ps", "cycle_ps", "first_ps"))
    return {name: value / 1000 for name, value in fields.items()}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(cycles, phases, values, vdd):
    """({line: slowest settling ns}, [(cycle, line, edge, ns)], [wrong levels])."""
    slowest, edges, wrong = {}, [], []
    for cycle, expected in cycles.items():
        start = phases["first_ps"] + cycle * phases["cycle_ps"]
        for line in LINES:
            level = values.get(f"{line}_level_{cycle}")
            if level is None:
                raise PostError(f"no {line}_level_{cycle} in the log")
            if abs(level - (vdd if expected[line] else 0.0)) > BAND * vdd:
                wrong.append(f"cycle {cycle}: {line} at {level:.3f} V, expected {'high' if expected[line] else 'low'}")
            if not expected[line]:
                continue
            for edge, origin in (("rise", phases["phi_rise_ps"]), ("fall", phases["phi_fall_ps"])):
                name = f"{line}_{edge}_{cycle}"
                if name not in values:
                    raise PostError(f"no {name}: the {edge} of {line} in cycle {cycle} is missing")
                settle = values[name] * 1e9 - (start + origin)
                if settle <= 0:
                    raise PostError(f"{name} settles {settle:.3f} ns after PHI, before PHI moved")
                edges.append((cycle, line, edge, settle))
                slowest[line] = max(slowest.get(line, 0.0), settle)
    if not edges:
        raise PostError("the bench drives no edge")
    return slowest, edges, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description="Line settling of the drivers bench from its ngspice log.")
    parser.add_argument("--log", help="ngspice output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--deck", default="benches/drivers.sp")
    args = parser.parse_args(argv)
    try:
        cycles, phases = read_cycles(args.deck), read_phases(args.deck)
        values = word_post.read_log(word_post.log_path(args.log), OWN_NAME)
        vdd = word_post.supply(values)
        slowest, edges, wrong = figures(cycles, phases, values, vdd)
    except PostError as error:
        print(f"drivers_post: {error}", file=sys.stderr)
        return 2

    for line in wrong:
        print(f"drivers_post: wrong level, {line}", file=sys.stderr)
    worst = max(edges, key=lambda edge: edge[3])
    print(f"drivers_post: slowest edge, {worst[1]} {worst[2]} in cycle {worst[0]}", file=sys.stderr)
    for line, value in slowest.items():
        print(f"settle_{line}_ns = {value:.4f}")
    print(f"settle_ns = {worst[3]:.4f}")
    print(f"latch_errors = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
