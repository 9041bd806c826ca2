#!/usr/bin/env python3
# ==============================================================================
# mc_post.py: discrimination errors and x* margins of the mc bench
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import word_post                                          # noqa: E402
from word_post import NUMBER, PostError                   # noqa: E402

RAMP_TAG      = "*> ramp "
RAMP_FIELDS   = ("bit", "line", "match", "dh1", "low", "high")
RAMP_MEASURES = ("ramp_mid", "ramp_line", "ramp_sum")
OWN_NAME      = re.compile(rf"(?:{'|'.join(word_post.MEASURES + RAMP_MEASURES)})_\d+|{word_post.VDD_MEASURE}")
LINE_NAME     = re.compile(r"blb?\d+")


# ------------------------------------------------------------------------------
# Ramp table
# ------------------------------------------------------------------------------
def read_ramps(deck_path, searches):
    ramps = {}
    for where, index, fields in word_post.table_lines(deck_path, RAMP_TAG, RAMP_FIELDS, "ramp"):
        if not LINE_NAME.fullmatch(fields["line"]) or not fields["match"].isdigit() or not fields["dh1"].isdigit():
            raise PostError(f"{where}: line must be a bitline and match, dh1 search indices")
        if not NUMBER.fullmatch(fields["low"]) or not NUMBER.fullmatch(fields["high"]):
            raise PostError(f"{where}: low and high must be numbers")

        match, dh1 = int(fields["match"]), int(fields["dh1"])
        low, high = float(fields["low"]), float(fields["high"])
        if not low < 0 < 1 < high:
            raise PostError(f"{where}: the ramp from {low:g} to {high:g} VDD must pass both levels, 0 and 1")
        if match not in searches or searches[match]["dh"] != 0:
            raise PostError(f"{where}: search {match} is not a listed all-match")
        if dh1 not in searches or searches[dh1]["dh"] != 1:
            raise PostError(f"{where}: search {dh1} is not a listed D_H = 1 search")
        if index in ramps:
            raise PostError(f"{where}: ramp {index} listed twice")
        ramps[index] = {"line": fields["line"], "match": match, "dh1": dh1, "low": low, "high": high}

    if not ramps:
        raise PostError(f"the deck {deck_path} holds no ramp")
    if sorted(ramps) != list(range(len(ramps))):
        raise PostError(f"the deck {deck_path} does not number its ramps 0 to {len(ramps) - 1}")
    return ramps


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
def margins(ramps, values, vdd):
    """(margin_hi, margin_lo, x*, step, trip offset) of each ramp, in mV and VDD."""
    missing = [f"{quantity}_{index}" for index in ramps for quantity in RAMP_MEASURES if f"{quantity}_{index}" not in values]
    if missing:
        raise PostError(f"the log lacks {', '.join(missing[:6])}")
    unknown = sorted(name for name in values if name.startswith("ramp_") and int(name.rsplit("_", 1)[1]) not in ramps)
    if unknown:
        raise PostError(f"the log holds {', '.join(unknown[:6])}, which the deck's table does not list")

    found = {}
    for index, ramp in ramps.items():
        # A crossing is the trip only when MID starts high, on the low side of it
        if values[f"ramp_mid_{index}"] <= vdd / 2:
            raise PostError(f"ramp {index}: MID is {values[f'ramp_mid_{index}']:.3f} V as the ramp starts, not above VDD/2")
        x_star = values[f"ramp_line_{index}"] / vdd
        if not ramp["low"] < x_star < ramp["high"]:
            raise PostError(f"ramp {index}: no crossing inside the ramp (x* = {x_star:.3f})")
        step = values[f"sum_lat_{ramp['match']}"] - values[f"sum_lat_{ramp['dh1']}"]
        if step <= 0:
            raise PostError(f"ramp {index}: phi_F(0) of search {ramp['match']} is not above phi_F(1) of search "
                            f"{ramp['dh1']} (step {step * 1000:.2f} mV), so x* gives no margin")
        found[index] = {"hi": (1 - x_star) * step * 1000, "lo": x_star * step * 1000, "x_star": x_star,
                        "step": step * 1000, "offset": (values[f"ramp_sum_{index}"] - vdd / 2) * 1000}
    return found


def summary(searches, ramps, values, vdd):
    wrong, _ = word_post.outputs(searches, values, vdd)
    found = margins(ramps, values, vdd)
    worst_hi = min(found, key=lambda index: found[index]["hi"])
    worst_lo = min(found, key=lambda index: found[index]["lo"])
    failed = [f"ramp {index}: {side} margin {found[index][side]:.2f} mV" for index in found for side in ("hi", "lo")
              if found[index][side] <= 0]
    return {"wrong": wrong + failed, "hi": found[worst_hi]["hi"], "lo": found[worst_lo]["lo"],
            "x_star": found[worst_lo]["x_star"], "step": found[worst_lo]["step"], "offset": found[worst_lo]["offset"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the mc bench from its ngspice log.")
    parser.add_argument("--log", help="ngspice output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--deck", default="benches/mc.sp", help="deck holding the search and ramp tables")
    args = parser.parse_args(argv)

    try:
        searches = word_post.read_table(args.deck)
        ramps = read_ramps(args.deck, searches)
        values = word_post.read_log(word_post.log_path(args.log), OWN_NAME)
        vdd = word_post.supply(values)
        result = summary(searches, ramps, values, vdd)
    except PostError as error:
        print(f"mc_post: {error}", file=sys.stderr)
        return 2

    for line in result["wrong"]:
        print(f"mc_post: discrimination error, {line}", file=sys.stderr)
    print(f"discrimination_errors = {len(result['wrong'])}")
    print(f"margin_hi_mv = {result['hi']:.3f}")
    print(f"margin_lo_mv = {result['lo']:.3f}")
    print(f"x_star = {result['x_star']:.5f}")
    print(f"step_mv = {result['step']:.3f}")
    print(f"trip_offset_mv = {result['offset']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
