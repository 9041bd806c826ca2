# ==============================================================================
# test_cycle.py: the stated search cycle from the ctrl runs
# ==============================================================================
import pytest

from isearchsizer import cycle

FIGURES = {"t_line_ns": 2.0, "t_low_min_ns": 3.0, "t_ken_shut_ns": 0.4}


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


def test_a_time_on_the_step_is_not_rounded_up():
    assert cycle.stated(points(t_low_min_ns=4.3), 1.0).low_ps == 4300


@pytest.mark.parametrize("change, fails", [({"t_low_min_ns": cycle.MAX_LOW_NS + 0.001}, True),
                                           ({"t_low_min_ns": cycle.MAX_LOW_NS}, False),
                                           ({"t_line_ns": cycle.MAX_HIGH_NS - 1.3 + 0.001}, True),
                                           ({"t_line_ns": cycle.MAX_HIGH_NS - 1.3}, False)],
                         ids=["low_past", "low_at", "high_past", "high_at"])
def test_a_cycle_past_the_bound_is_refused(change, fails):
    # the sizing's SUM to MID of 1.0 ns and the latch's 0.3 ns add to the line's settling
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
