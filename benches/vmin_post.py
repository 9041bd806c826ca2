#!/usr/bin/env python3
# ==============================================================================
# vmin_post.py: lowest passing supply of the vmin bench's bisection
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import word_post                                          # noqa: E402
from word_post import NUMBER, PostError                   # noqa: E402

PASS_TAG  = "vmin_pass"
PASS_LINE = re.compile(rf"^{PASS_TAG}\s+(\d+)\s+vdd=(\S+)\s+wrong=(\S+)\s*$")


def read_passes(log_path):
    """[(vdd, wrong outputs)] of each pass in the order run; any ngspice error or unread pass line fails."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise PostError(f"can't read the log {log_path} ({error.strerror or error})") from None

    passes = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{log_path}:{number}"
        if word_post.ERROR_LINE.search(line):
            raise PostError(f"{where}: ngspice reported {line.strip()[:160]!r}")
        if not line.lstrip().startswith(PASS_TAG):
            continue
        found = PASS_LINE.match(line.strip())
        if not found or not NUMBER.fullmatch(found[2]) or not NUMBER.fullmatch(found[3]):
            raise PostError(f"{where}: can't read the pass line {line.strip()[:160]!r}")
        vdd, wrong = float(found[2]), float(found[3])
        if int(found[1]) != len(passes):
            raise PostError(f"{where}: pass {found[1]} where pass {len(passes)} was due")
        if not vdd > 0 or wrong < 0 or wrong != int(wrong):
            raise PostError(f"{where}: a pass needs a positive VDD and a count of wrong outputs")
        passes.append((vdd, int(wrong)))
    if not passes:
        raise PostError(f"{log_path} holds no {PASS_TAG} line")
    return passes


def lowest_supply(passes):
    """(lowest passing VDD, the step to the highest failing one below it), from a table that flips once."""
    passed = [vdd for vdd, wrong in passes if wrong == 0]
    failed = [vdd for vdd, wrong in passes if wrong > 0]
    if not passed:
        raise PostError(f"no pass without wrong outputs, down from {max(vdd for vdd, _ in passes):.4f} V, so there is no minimum supply")
    if not failed:
        raise PostError(f"every pass was without wrong outputs down to {min(passed):.4f} V, so the minimum supply lies below the bisection")
    if min(passed) <= max(failed):
        raise PostError(f"not monotonic: {min(passed):.4f} V passed below {max(failed):.4f} V, which failed")
    return min(passed), min(passed) - max(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minimum supply of the vmin bench from its ngspice log.")
    parser.add_argument("--log", help="ngspice output (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        passes = read_passes(word_post.log_path(args.log))
        vdd_min, step = lowest_supply(passes)
    except PostError as error:
        print(f"vmin_post: {error}", file=sys.stderr)
        return 2

    for vdd, wrong in passes:
        print(f"vmin_post: {vdd:.4f} V, {wrong} wrong outputs", file=sys.stderr)
    print(f"vdd_min_v = {vdd_min:.4f}")
    print(f"vdd_step_mv = {step * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
