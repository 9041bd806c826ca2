# ==============================================================================
# test_skewed.py: a fixed-trip width that fails at a skewed MOS corner without mismatch is not served
# ==============================================================================
import pytest

from isearchsizer import sizer
from isearchsizer.sizer import Infeasible, Point

SUPPLY, TARGET = 1.08, 4.0
# Inverters of W L up to 0.2 um2 (Wn 1 um at L 0.13 and 0.18 um, m = 4's own among them): a refusal scans every
# candidate without an area to prune by, so the bound keeps these cases short
MAX_GATE = 0.2
SF = Point("sf", "bcs", 1.08, 125)
FS = Point("fs", "wcs", 1.32, -40)


def margins(worst_point, worst_mv):
    """Skewed margins with one point at worst_mv on the match side and the other well clear."""
    def skewed(design, tables, wiring=None):
        found = []
        for point in (SF, FS):
            high = worst_mv * 1e-3 if point == worst_point else 0.02
            found.append((point, high, 0.03))
        return found if worst_point == FS else found[::-1]
    return skewed


@pytest.mark.parametrize("worst", [SF, FS], ids=["sf_listed_last", "fs_listed_first"])
def test_a_zero_margin_at_one_skewed_point_is_refused_for_the_fixed_trip(monkeypatch, worst):
    monkeypatch.setattr(sizer, "skewed_margins", margins(worst, 0.0))
    with pytest.raises(Infeasible) as refused:
        sizer.size(4, SUPPLY, TARGET, max_gate=MAX_GATE)
    reason = refused.value.reason
    assert "skewed MOS corner" in reason and "--detector autozero" in reason and str(worst) in reason
    assert refused.value.best is not None and refused.value.best.skewed


@pytest.mark.parametrize("worst", [SF, FS], ids=["sf_listed_last", "fs_listed_first"])
def test_a_margin_just_above_zero_there_is_served(monkeypatch, worst):
    monkeypatch.setattr(sizer, "skewed_margins", margins(worst, 0.01))
    design = sizer.size(4, SUPPLY, TARGET, max_gate=MAX_GATE)
    margin, point, side = sizer.skewed_worst(design)
    assert point == worst and margin == pytest.approx(1e-5) and side == "match side"


def test_the_least_skewed_margin_is_found_in_either_order():
    class Held:
        skewed = [(SF, 0.004, 0.009), (FS, 0.012, -0.001)]
    assert sizer.skewed_worst(Held)[:2] == (-0.001, FS) and sizer.skewed_worst(Held)[2] == "D_H = 1 side"
    Held.skewed = Held.skewed[::-1]
    assert sizer.skewed_worst(Held)[:2] == (-0.001, FS)


def test_a_design_without_skewed_margins_is_refused():
    class Bare:
        skewed = []
    with pytest.raises(sizer.SizerError, match="skewed"):
        sizer.skewed_worst(Bare)


def test_every_skewed_cap_corner_is_judged():
    assert {(mos, cap) for mos, cap in sizer.SKEWED} == {(mos, cap) for mos in ("sf", "fs") for cap in ("typ", "wcs", "bcs")}
