# ==============================================================================
# test_cycle.py: the stated search cycle from the ctrl runs
# ==============================================================================
import json
import tomllib
from pathlib import Path

import pytest

from isearchsizer import cycle

ROOT = Path(__file__).resolve().parent.parent

FIGURES = {"t_line_ns": 2.0, "t_low_min_ns": 3.0, "t_ken_shut_ns": 0.4, "t_chain_ns": 2.5}


def points(**changes):
    """Two points, the second one changed; values in ns."""
    return {"ss -40": dict(FIGURES), "ss 125": {**FIGURES, **changes}}


def test_each_time_is_its_worst_point_rounded_up():
    stated = cycle.stated(points(t_line_ns=2.41, t_low_min_ns=3.001, t_ken_shut_ns=0.45), 1.6)
    assert stated.high_ps == 4400        # 2.41 + 1.6 + 0.3 = 4.31
    assert stated.low_ps == 3100
    assert stated.hold_ps == 1000        # 0.45 + 0.5 = 0.95
    assert stated.period_ps == 7500


@pytest.mark.parametrize("first", [True, False], ids=["worst_first", "worst_last"])
def test_the_worst_point_counts_in_either_order(first):
    found = points(t_low_min_ns=4.25)
    if first:
        found = dict(reversed(list(found.items())))
    assert cycle.stated(found, 1.0).low_ps == 4300


@pytest.mark.parametrize("chain, high", [(4.0, 4300), (4.55, 4600)], ids=["line_sets_it", "chain_sets_it"])
def test_clk_high_covers_the_line_and_the_delay_chain(chain, high):
    # the line (2.0 ns), SUM to MID (1.999 ns) and the latch (0.3 ns) give 4.299 ns
    assert cycle.stated(points(t_chain_ns=chain), 1.999).high_ps == high


@pytest.mark.parametrize("sum_to_mid, high", [(1.999, 4300), (2.0, 4400)], ids=["under_the_step", "on_the_step"])
def test_clk_high_lies_above_the_search_time(sum_to_mid, high):
    stated = cycle.stated(points(), sum_to_mid)
    assert stated.high_ps == high and cycle.search_ps(stated.points, sum_to_mid) < stated.high_ps


def test_search_time_of_rom8x8_by_hand():
    kept = cycle.from_record(json.loads((ROOT / "data" / "wiring" / "rom8x8.json").read_text())["cycle"])
    with (ROOT / "sizing" / "m8.toml").open("rb") as handle:
        sum_to_mid = tomllib.load(handle)["predicted"]["sum_to_mid_ns"]
    # the slowest line settles in 2.452 ns at ss, 125 C; SUM to MID takes 1.419 ns and the latch 0.3 ns
    assert kept.points["ss 125"]["t_line_ns"] == 2.452 and sum_to_mid == 1.419
    assert cycle.search_ps(kept.points, sum_to_mid) == 4171 < kept.high_ps == 4200


@pytest.mark.parametrize("first", [True, False], ids=["worst_first", "worst_last"])
def test_search_time_takes_the_slowest_line_in_either_order(first):
    found = points(t_line_ns=2.5)
    if first:
        found = dict(reversed(list(found.items())))
    assert cycle.search_ps(found, 1.0) == 3800


@pytest.mark.parametrize("found", [{}, {"ss -40": {"t_low_min_ns": 3.0}}, {"ss -40": {"t_line_ns": "fast"}}],
                         ids=["no_run", "no_line", "garbled_line"])
def test_search_time_without_a_line_time_is_refused(found):
    with pytest.raises(cycle.CycleError):
        cycle.search_ps(found, 1.0)


def test_a_time_on_the_step_is_not_rounded_up():
    assert cycle.stated(points(t_low_min_ns=4.3), 1.0).low_ps == 4300


@pytest.mark.parametrize("change, fails", [({"t_low_min_ns": cycle.MAX_LOW_NS + 0.001}, True),
                                           ({"t_low_min_ns": cycle.MAX_LOW_NS}, False),
                                           ({"t_line_ns": cycle.MAX_HIGH_NS - 1.3}, True),
                                           ({"t_line_ns": cycle.MAX_HIGH_NS - 1.3 - 0.001}, False)],
                         ids=["low_past", "low_at", "high_past", "high_at"])
def test_a_cycle_past_the_bound_is_refused(change, fails):
    # the sizing's SUM to MID of 1.0 ns and the latch's 0.3 ns add to the line's settling, and CLK high is the
    # step above that search time
    found = cycle.stated(points(**change), 1.0)
    if fails:
        with pytest.raises(cycle.CycleError, match="passes the bound"):
            cycle.within_bound(found)
        with pytest.raises(cycle.CycleError, match="passes the bound"):
            cycle.from_record(found.record())
    else:
        assert cycle.within_bound(found) == found


def test_no_run_and_a_garbled_record_are_refused():
    with pytest.raises(cycle.CycleError):
        cycle.stated({}, 1.0)
    with pytest.raises(cycle.CycleError):
        cycle.from_record({"high_ps": 4400, "low_ps": "x", "hold_ps": 1000})
    assert cycle.from_record({"high_ps": 4400, "low_ps": 4300, "hold_ps": 1000}).period_ps == 8700


# ------------------------------------------------------------------------------
# Runs at the stated cycle
# ------------------------------------------------------------------------------
def runs(*rounds):
    """run_at for checked(): each call answers the next round, {point: violation lines}; the cycles tried are kept."""
    from concurrent.futures import Future
    tried, answers = [], iter(rounds)

    def run_at(trial):
        tried.append((trial.high_ps, trial.low_ps))
        found = {}
        for point, lines in next(answers).items():
            future = Future()
            future.set_result(({}, {}, lines))
            found[point] = future
        return found
    return run_at, tried


START = cycle.Cycle(4400, 4300, 1000)


def test_a_clean_cycle_is_kept():
    run_at, tried = runs({"ss 125": [], "sf 125": []})
    assert cycle.checked(START, run_at) == START and tried == [(4400, 4300)]


@pytest.mark.parametrize("ordering, raised", [("ken_takes_mask", (4400, 4400)), ("eval_before_rst", (4400, 4400)),
                                              ("chain_before_fall", (4500, 4300))])
def test_each_ordering_raises_its_own_half_of_the_cycle(ordering, raised):
    run_at, tried = runs({"ss 125": [f"cycle 2: {ordering} by 33.5 ps"], "sf 125": []}, {"ss 125": [], "sf 125": []})
    found = cycle.checked(START, run_at)
    assert (found.high_ps, found.low_ps) == raised and tried == [(4400, 4300), raised]


def test_an_ordering_that_no_cycle_mends_is_refused():
    run_at, _ = runs({"ss 125": [], "sf 125": ["cycle 1: lines_before_rst by 2041.9 ps"]})
    with pytest.raises(cycle.CycleError, match="lines_before_rst"):
        cycle.checked(START, run_at)


def test_a_cycle_never_clean_is_refused():
    run_at, tried = runs(*[{"ss 125": ["cycle 1: ken_takes_mask by 5.0 ps"]}] * cycle.CHECK_PASSES)
    with pytest.raises(cycle.CycleError, match="not clean"):
        cycle.checked(START, run_at)
    assert len(tried) == cycle.CHECK_PASSES
