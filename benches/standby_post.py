#!/usr/bin/env python3
# ==============================================================================
# standby_post.py: standby current of the array a word
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import word_post                                          # noqa: E402
from word_post import PostError                           # noqa: E402

STANDBY_TAG = "*> standby "
MEASURES    = re.compile(r"i_early|i_late")
SETTLED     = 0.02     # the two windows' currents agree within this share


def standby(values, words):
    """(nA a word, drift between the two windows in %) of the supply current; it must flow out of VDD and settle."""
    missing = [name for name in ("i_early", "i_late") if name not in values]
    if missing:
        raise PostError(f"the log lacks {', '.join(missing)}")
    # i(vsupply) flows into the source's + node, so a supply that delivers current reads negative.
    early, late = -values["i_early"], -values["i_late"]
    if not early > 0 or not late > 0:
        raise PostError(f"the supply delivers {early:.4g} A and {late:.4g} A in the two windows, not a standby current")
    drift = (late - early) / late
    if abs(drift) > SETTLED:
        raise PostError(f"the supply current has not settled: {early * 1e9:.4f} nA, then {late * 1e9:.4f} nA")
    return late * 1e9 / words, drift * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description="Standby current of the array from its ngspice log.")
    parser.add_argument("--log", help="ngspice output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--deck", default="benches/standby.sp", help="deck holding the standby line")
    args = parser.parse_args(argv)

    try:
        words = word_post.deck_fields(args.deck, STANDBY_TAG, ("words",))["words"]
        if words < 1:
            raise PostError(f"{args.deck}: the standby line names {words} words")
        values = word_post.read_log(word_post.log_path(args.log), MEASURES)
        per_word, drift = standby(values, words)
    except PostError as error:
        print(f"standby_post: {error}", file=sys.stderr)
        return 2

    print(f"i_leak_word_na = {per_word:.4f}")
    print(f"i_drift_pct = {drift:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
