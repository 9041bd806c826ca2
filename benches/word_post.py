#!/usr/bin/env python3
# ==============================================================================
# word_post.py: wrong outputs and history spread of the word bench
# ==============================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

BAND          = 0.10
FALSE_MATCH   = 0.50
MEASURES      = ("match_lat", "match_min", "match_max", "match_cyc", "sum_lat")
VDD_MEASURE   = "vdd_supply"
TABLE_TAG     = "*> search "
TABLE_FIELDS  = ("key", "mask", "expect", "dh", "after")

NUMBER        = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE_LINE    = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
OWN_NAME      = re.compile(rf"(?:{'|'.join(MEASURES)})_\d+|{VDD_MEASURE}")
FAILED_LINE   = re.compile(r"\s*(?:error:\s*measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I)
ERROR_LINE    = re.compile(r"^\s*(?:error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                           r"timestep too small|no such command|unable to open|undefined parameter|"
                           r"too (?:few|many) parameters for subcircuit|unknown subckt", re.I)


class PostError(Exception):
    pass


# ------------------------------------------------------------------------------
# Search table
# ------------------------------------------------------------------------------
def table_lines(deck_path, tag, needed, what):
    """(place, index, fields) of each table line of the deck that starts with tag."""
    try:
        text = Path(deck_path).read_text()
    except OSError as error:
        raise PostError(f"can't read the deck {deck_path} ({error.strerror or error})") from None

    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(tag):
            continue
        parts = line[len(tag):].split()
        fields = dict(part.split("=", 1) for part in parts[1:] if "=" in part)
        where = f"{deck_path}:{number}"
        if not parts or not parts[0].isdigit() or any(name not in fields for name in needed):
            raise PostError(f"{where}: {what} line without index, {', '.join(needed)}")
        yield where, int(parts[0]), fields


def deck_fields(deck_path, tag, needed):
    """{name: value} of the deck's line that starts with tag; each needed name must be a whole number."""
    try:
        text = Path(deck_path).read_text()
    except OSError as error:
        raise PostError(f"can't read the deck {deck_path} ({error.strerror or error})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith(tag):
            fields = dict(part.split("=", 1) for part in line[len(tag):].split() if "=" in part)
            if not all(fields.get(name, "").isdigit() for name in needed):
                raise PostError(f"{deck_path}:{number}: {tag.strip()} line needs {', '.join(needed)} as whole numbers")
            return {name: int(fields[name]) for name in needed}
    raise PostError(f"{deck_path}: no {tag.strip()} line")


def read_table(deck_path):
    searches = {}
    for where, index, fields in table_lines(deck_path, TABLE_TAG, TABLE_FIELDS, "search"):
        key, mask = fields["key"], fields["mask"]
        if not key or len(key) != len(mask) or set(key + mask) - {"0", "1"}:
            raise PostError(f"{where}: key {key!r} and mask {mask!r} must be equal strings of 0 and 1")
        if fields["expect"] not in ("0", "1") or not fields["dh"].isdigit():
            raise PostError(f"{where}: expect must be 0 or 1 and dh a count")
        expect, dh = int(fields["expect"]), int(fields["dh"])
        if expect != (dh == 0):
            raise PostError(f"{where}: expect {expect} disagrees with D_H {dh}")
        after = None if fields["after"] == "none" else fields["after"]
        if after is not None and (not after.isdigit() or int(after) >= index):
            raise PostError(f"{where}: after must be none or an earlier search")
        if index in searches:
            raise PostError(f"{where}: search {index} listed twice")
        searches[index] = {"key": key, "mask": mask, "expect": expect, "dh": dh,
                           "after": None if after is None else int(after)}

    if not searches:
        raise PostError(f"the deck {deck_path} holds no search table")
    if sorted(searches) != list(range(len(searches))):
        raise PostError(f"the deck {deck_path} does not number its searches 0 to {len(searches) - 1}")
    for index, search in searches.items():
        if search["after"] is not None and search["after"] not in searches:
            raise PostError(f"search {index} follows search {search['after']}, which is not listed")
    return searches


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
def read_log(log_path, names=OWN_NAME):
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise PostError(f"can't read the log {log_path} ({error.strerror or error})") from None

    failed, values = [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{log_path}:{number}"
        found = FAILED_LINE.match(line)
        if found:
            failed.append((found[1] or found[2]).lower())
            continue
        if ERROR_LINE.search(line):
            raise PostError(f"{where}: ngspice reported {line.strip()[:160]!r}")

        value = VALUE_LINE.match(line)
        if not value or not names.fullmatch(value[1].lower()):
            continue
        name = value[1].lower()
        if value[2].lower() == "failed":
            failed.append(name)
            continue
        if not NUMBER.fullmatch(value[2]) or not math.isfinite(float(value[2])):
            raise PostError(f"{where}: can't read the value of {name} in {line.strip()[:160]!r}")
        if name in values:
            raise PostError(f"{where}: {name} is printed twice")
        values[name] = float(value[2])

    if failed:
        shown = ", ".join(dict.fromkeys(failed))
        raise PostError(f"{log_path}: measure failed: {shown}")
    return values


def supply(values):
    if VDD_MEASURE in values:
        vdd, origin = values[VDD_MEASURE], f"the log's {VDD_MEASURE}"
    else:
        given = os.environ.get("SIGNOFF_VDD")
        if given is None:
            raise PostError(f"no VDD: the log has no {VDD_MEASURE} and SIGNOFF_VDD is not set")
        if not NUMBER.fullmatch(given.strip()):
            raise PostError(f"SIGNOFF_VDD {given!r} is not a number")
        vdd, origin = float(given), "SIGNOFF_VDD"
    if not vdd > 0:
        raise PostError(f"VDD from {origin} is {vdd:g} V, not a positive supply")
    return vdd


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def outputs(searches, values, vdd):
    """Wrong outputs and lost holds, one line each."""
    missing = [f"{quantity}_{index}" for index in searches for quantity in MEASURES
               if f"{quantity}_{index}" not in values]
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise PostError(f"the log lacks {shown}")
    unknown = sorted(name for name in values if OWN_NAME.fullmatch(name) and name != VDD_MEASURE
                     and int(name.rsplit("_", 1)[1]) not in searches)
    if unknown:
        raise PostError(f"the log holds {', '.join(unknown[:6])}, which the deck's table does not list")

    band, wrong, lost = BAND * vdd, [], []
    for index, search in searches.items():
        level = vdd if search["expect"] else 0.0
        decided, low, high = (values[f"{quantity}_{index}"] for quantity in ("match_lat", "match_min", "match_max"))
        cycle_high = values[f"match_cyc_{index}"]
        heading = f"search {index} (key {search['key']} mask {search['mask']}, expected {level:.3f} V): "
        reasons = []
        if abs(decided - level) > band:
            reasons.append(f"MATCH {decided:.3f} V as LAT falls")
        if search["dh"] >= 1 and cycle_high > FALSE_MATCH * vdd:
            reasons.append(f"MATCH up to {cycle_high:.3f} V in the cycle")
        if reasons:
            wrong.append(heading + ", ".join(reasons))

        # Held result, from LAT falling until RST rises
        if low < level - band or high > level + band:
            lost.append(heading + f"MATCH from {low:.3f} V to {high:.3f} V while held")
    return wrong, lost


def history(searches, values):
    """Largest difference of phi_F over repeats of one search after different searches, in mV."""
    # The first search follows the lead-in reset, not a search, so it takes no part.
    def predecessor(search):
        return searches[search["after"]]["key"], searches[search["after"]]["mask"]

    spread = None
    followers = [index for index in searches if searches[index]["after"] is not None]
    for first in followers:
        for second in followers:
            one, other = searches[first], searches[second]
            if first >= second or (one["key"], one["mask"]) != (other["key"], other["mask"]):
                continue
            if predecessor(one) == predecessor(other):
                continue
            difference = abs(values[f"sum_lat_{first}"] - values[f"sum_lat_{second}"])
            spread = difference if spread is None else max(spread, difference)
    if spread is None:
        raise PostError("no search repeats after a different search, so the history spread is undefined")
    return spread * 1000


def figures(searches, values, vdd):
    wrong, lost = outputs(searches, values, vdd)
    return wrong, lost, history(searches, values)


def log_path(given):
    if given is not None:
        return given
    if not os.environ.get("SIGNOFF_DIR"):
        raise PostError("no log: give --log or set SIGNOFF_DIR")
    return os.path.join(os.environ["SIGNOFF_DIR"], "run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the word bench from its ngspice log.")
    parser.add_argument("--log", help="ngspice output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--deck", default="benches/word.sp", help="deck holding the search table")
    args = parser.parse_args(argv)

    try:
        searches = read_table(args.deck)
        values = read_log(log_path(args.log))
        vdd = supply(values)
        wrong, lost, spread_mv = figures(searches, values, vdd)
    except PostError as error:
        print(f"word_post: {error}", file=sys.stderr)
        return 2

    for line in wrong:
        print(f"word_post: wrong output, {line}", file=sys.stderr)
    for line in lost:
        print(f"word_post: hold error, {line}", file=sys.stderr)
    print(f"wrong_outputs = {len(wrong)}")
    print(f"hold_errors = {len(lost)}")
    print(f"history_spread_mv = {spread_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
