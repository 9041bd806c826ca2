#!/usr/bin/env python3
# ==============================================================================
# ctrl_post.py: phase ordering margins of the ctrl bench
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import word_post                                          # noqa: E402
from word_post import PostError                           # noqa: E402

SIGNALS  = ("clk", "rst", "phi", "eval", "evalb", "lat", "latb", "ken")
LEVELS   = ("p10", "p50", "p90")
LINE     = ("line_rise_p99", "line_fall_p01", "mask_take", "chain_rise_p90")
OWN_NAME = re.compile(rf"(?:{'|'.join(SIGNALS)})_(?:rise|fall)_p\d0_\d+|line_(?:rise_p99|fall_p01)_\d+|mask_take_\d+|"
                      rf"chain_rise_p90_\d+|vdd_supply")
CLOCK    = "*> clock "


# ------------------------------------------------------------------------------
# Orderings of the search cycle, margins in ns (negative when violated)
# ------------------------------------------------------------------------------
def _less(t, early, late):
    return t[late] - t[early]


ORDERINGS = {
    "eval_before_rst":   lambda t: t["rst_fall_p90"] - t["eval_rise_p90"] - 1.0,
    "rst_before_phi":    lambda t: _less(t, "rst_fall_p10", "phi_rise_p10"),
    "lat_before_eval":   lambda t: _less(t, "lat_fall_p10", "eval_fall_p90"),
    "latb_before_evalb": lambda t: _less(t, "latb_rise_p90", "evalb_rise_p10"),
    "lat_before_phi":    lambda t: _less(t, "lat_fall_p10", "phi_fall_p90"),
    "phi_before_rst":    lambda t: _less(t, "phi_fall_p10", "rst_rise_p10"),
    "lines_before_rst":  lambda t: _less(t, "line_fall_p01", "rst_rise_p10"),
    "key_closed":        lambda t: min(_less(t, "ken_fall_p50", "phi_rise_p10"), _less(t, "line_fall_p01", "ken_rise_p50")),
    # the slowest column latch holds the MASK launched after the last CLK fall before KEN closes it
    "ken_takes_mask":    lambda t: _less(t, "mask_take", "ken_fall_p50"),
    # RST stays low as CLK falls only once the delay chain has passed PHI's rise
    "chain_before_fall": lambda t: _less(t, "chain_rise_p90", "clk_fall_p50"),
}
DELAYS = {
    "t_hold_ns":    lambda t: _less(t, "clk_rise_p50", "ken_fall_p50"),
    "t_ken_shut_ns": lambda t: _less(t, "clk_rise_p50", "ken_fall_p10"),
    "t_phi_ns":     lambda t: _less(t, "clk_rise_p50", "phi_rise_p50"),
    "t_line_ns":    lambda t: _less(t, "clk_rise_p50", "line_rise_p99"),
    "t_decide_ns":  lambda t: _less(t, "clk_fall_p50", "lat_fall_p50"),
    "t_ken_take_ns": lambda t: t["mask_take"] - t["clk_fall_p50"] + t["period"],
    "t_chain_ns":   lambda t: _less(t, "clk_rise_p50", "chain_rise_p90"),
    # CLK low must hold EVAL's rise 1 ns ahead of RST falling after the next CLK rise, and leave KEN open
    # until the latch has taken its MASK; each margin moves one for one with CLK low
    "t_low_min_ns": lambda t: max(t["eval_rise_p90"] - t["clk_fall_p50"] + t["period"] + 1.0 - _less(t, "clk_rise_p50", "rst_fall_p90"),
                                  low(t) - ORDERINGS["ken_takes_mask"](t)),
}


def low(t):
    """CLK low, 50 % to 50 %, in the bench's own cycle."""
    return t["period"] - _less(t, "clk_rise_p50", "clk_fall_p50")


def read_clock(deck_path):
    """(cycles, period in ns) of the deck's clock line."""
    fields = word_post.deck_fields(deck_path, CLOCK, ("cycles", "period_ps"))
    if fields["cycles"] < 2:
        raise PostError(f"{deck_path}: the clock line gives {fields['cycles']} cycles, and the first is not measured")
    return fields["cycles"], fields["period_ps"] / 1000


def cycle_times(values, cycle, period):
    times = {"period": period}
    for signal in SIGNALS:
        for edge in ("rise", "fall"):
            for level in LEVELS:
                name = f"{signal}_{edge}_{level}_{cycle}"
                if name not in values:
                    raise PostError(f"no {name}: an edge of cycle {cycle} is missing")
                times[f"{signal}_{edge}_{level}"] = values[name] * 1e9
    for crossing in LINE:
        name = f"{crossing}_{cycle}"
        if name not in values:
            raise PostError(f"no {name}: the slowest line's edge in cycle {cycle} is missing")
        times[crossing] = values[name] * 1e9
    return times


def figures(values, cycles, period):
    """{ordering: least margin}, violations counted over every cycle, {delay: largest}."""
    margins, delays, violations = {}, {}, []
    for cycle in range(1, cycles):
        times = cycle_times(values, cycle, period)
        for name, margin in ORDERINGS.items():
            value = margin(times)
            if value < 0:
                violations.append(f"cycle {cycle}: {name} by {-value * 1000:.1f} ps")
            margins[name] = min(margins.get(name, value), value)
        for name, delay in DELAYS.items():
            value = delay(times)
            delays[name] = max(delays.get(name, value), value)
    if not margins:
        raise PostError("the bench measures no cycle after the first")
    return margins, delays, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase ordering margins of the ctrl bench from its ngspice log.")
    parser.add_argument("--log", help="ngspice output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--deck", default="benches/ctrl.sp")
    args = parser.parse_args(argv)
    try:
        cycles, period = read_clock(args.deck)
        values = word_post.read_log(word_post.log_path(args.log), OWN_NAME)
        margins, delays, violations = figures(values, cycles, period)
    except PostError as error:
        print(f"ctrl_post: {error}", file=sys.stderr)
        return 2

    for line in violations:
        print(f"ctrl_post: ordering violated, {line}", file=sys.stderr)
    for name, value in margins.items():
        print(f"margin_{name}_ns = {value:.4f}")
    for name, value in delays.items():
        print(f"{name} = {value:.4f}")
    print(f"order_violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
