#!/usr/bin/env python3
# ==============================================================================
# agree_post.py: the sizer's predicted margins against the x* margins of ngspice
# ==============================================================================
# Runs after each run of an agreement deck (agree4, agree8, agree16). The simulated margins come from the
# run's x* ramp as the mc bench takes them; the predicted ones from the sizer's model at the run's corner,
# supply and temperature, with the word's sizing and the capacitances of the netlist that was simulated.
import argparse
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
# The project's root first, so that a patched copy of the project runs its own sizer
sys.path.insert(0, str(HERE.parent))
sys.path.insert(1, str(HERE))
import mc_post                                            # noqa: E402
import word_post                                          # noqa: E402
from word_post import PostError                           # noqa: E402

DUT_LINE  = re.compile(r"(?m)^Xdut\s.*\s(carom_word\d+)\s*$")
WORD_LINE = re.compile(r"(?m)^\*> word ([01x]+)\s*$")


def deck_word(deck_path):
    """(cell, stored word) of the agreement deck."""
    try:
        text = Path(deck_path).read_text()
    except OSError as error:
        raise PostError(f"can't read the deck {deck_path} ({error.strerror or error})") from None
    cells, words = DUT_LINE.findall(text), WORD_LINE.findall(text)
    if len(cells) != 1 or len(words) != 1:
        raise PostError(f"{deck_path}: needs one Xdut line on a carom_word cell and one '*> word' line")
    return cells[0], words[0]


def in_run_folder(given, name):
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError(f"SIGNOFF_DIR is not set and no path of {name} is given")
    return Path(folder) / name


def figures(deck, sizing, log, run_deck, netlist):
    from isearchsizer import agreement
    searches = word_post.read_table(deck)
    ramps = mc_post.read_ramps(deck, searches)
    if len(ramps) != 1:
        raise PostError(f"{deck}: an agreement deck holds one ramp, not {len(ramps)}")
    values = word_post.read_log(word_post.log_path(log), mc_post.OWN_NAME)
    vdd = word_post.supply(values)
    simulated = mc_post.margins(ramps, values, vdd)[0]
    cell, word = deck_word(deck)
    try:
        point = agreement.run_point(run_deck)
        if abs(point.vdd - vdd) > 0.005:
            raise PostError(f"the run's deck sets VDD {point.vdd:g} V and the log measures {vdd:.4f} V")
        hi, lo, wiring = agreement.predict(sizing, netlist, cell, word, point)
        predicted = {"hi": hi * 1e3, "lo": lo * 1e3}
        measured = {"hi": simulated["hi"], "lo": simulated["lo"]}
        worst, side, errors = agreement.worst_error(predicted, measured)
    except (agreement.AgreementError, ValueError) as error:
        raise PostError(str(error)) from None
    return {"margin_error_pct": worst, "worst_side": side, "error_hi_pct": errors["hi"], "error_lo_pct": errors["lo"],
            "predicted_hi_mv": predicted["hi"], "predicted_lo_mv": predicted["lo"],
            "simulated_hi_mv": measured["hi"], "simulated_lo_mv": measured["lo"], "wiring_ff": wiring.total,
            "point": str(point)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizer's margins against the x* margins of an agreement run.")
    parser.add_argument("--deck", required=True, help="agreement deck holding the search and ramp tables")
    parser.add_argument("--sizing", required=True, help="the word's sizing, m{bits}.toml")
    parser.add_argument("--log", help="ngspice output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--run-deck", help="the deck that ran, for its corner (default $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--netlist", help="the netlist that was simulated (default $SIGNOFF_DIR/cells.spice)")
    args = parser.parse_args(argv)

    try:
        result = figures(args.deck, args.sizing, args.log, in_run_folder(args.run_deck, "run.sp"),
                         in_run_folder(args.netlist, "cells.spice"))
    except PostError as error:
        print(f"agree_post: {error}", file=sys.stderr)
        return 2

    print(f"agree_post: {result['point']}, larger error on the {result['worst_side']} side", file=sys.stderr)
    for name in ("margin_error_pct", "error_hi_pct", "error_lo_pct", "predicted_hi_mv", "predicted_lo_mv",
                 "simulated_hi_mv", "simulated_lo_mv", "wiring_ff"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
