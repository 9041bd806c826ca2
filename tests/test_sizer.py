# ==============================================================================
# test_sizer.py: sizing search, bounds, feasibility and refusals
# ==============================================================================
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from isearchsizer import kit, sizer, tables
from isearchsizer.sizer import Infeasible, Point, SizerError

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.08
TARGET = 4.0
WIDEST = 8        # widest word that the sizer alone serves with ideal parts at 1.08 V, margin/sigma 4 and above zero at
                  # every skewed point (doc/sizer.rst, section 6)


@pytest.fixture(scope="module")
def loaded():
    return tables.load(ROOT / "data")


@pytest.fixture(scope="module")
def design8():
    return sizer.size(8, SUPPLY, TARGET)


def word_for(design, loaded):
    chosen = sizer.points(SUPPLY, sizer.PAIRED, loaded.supplies())
    mc_point = Point(*sizer.MC_POINT[:2], SUPPLY, sizer.MC_POINT[2])
    word = sizer.Word(design.bits, design.size, chosen, loaded)
    return word, chosen.index(mc_point)


# ------------------------------------------------------------------------------
# The committed sizing
# ------------------------------------------------------------------------------
def test_design_meets_target(design8):
    assert design8.ratio >= TARGET and design8.margin > 0
    assert kit.mim_ff(design8.side, design8.side) <= sizer.MAX_C1_FF
    assert design8.size.wn * design8.size.l <= sizer.MAX_GATE_UM2
    assert design8.width >= kit.MIM_MIN_SIDE_UM and design8.delay <= sizer.DELAY_BUDGET_NS


def test_drawn_cr_is_less_than_ideal(design8):
    # gate, switch and wiring terms come off the drawn C_R
    assert design8.cr_ff < (design8.bits - 1) * design8.c1_ff


# ------------------------------------------------------------------------------
# A case just past each limit
# ------------------------------------------------------------------------------
def test_target_met_exactly(design8, loaded):
    word, mc_index = word_for(design8, loaded)
    found = sizer.least_side(word, design8.sigma_trip, mc_index, design8.ratio, design8.side)
    assert found is not None and found.side <= design8.side and found.ratio >= design8.ratio


@pytest.fixture(scope="module")
def least8(design8, loaded):
    """The least unit side at which design8's inverter meets the target, before the skewed corners raise it."""
    word, mc_index = word_for(design8, loaded)
    return sizer.least_side(word, design8.sigma_trip, mc_index, TARGET, sizer.side_limit(sizer.MAX_C1_FF))


def test_skewed_corners_raise_the_side_over_the_least(design8, least8):
    assert least8.side < design8.side and least8.size == design8.size


def test_target_just_missed(design8, least8, loaded):
    word, mc_index = word_for(design8, loaded)
    assert sizer.least_side(word, design8.sigma_trip, mc_index, least8.ratio * (1 + 1e-9), least8.side) is None


def test_meets_is_inclusive(design8):
    assert sizer.meets(design8, design8.ratio)
    assert not sizer.meets(design8, np.nextafter(design8.ratio, math.inf))


def test_c1_at_its_bound_and_just_over(design8, least8, loaded):
    word, mc_index = word_for(design8, loaded)
    at_bound = sizer.side_limit(least8.c1_ff)
    assert at_bound == pytest.approx(least8.side)
    assert sizer.least_side(word, design8.sigma_trip, mc_index, TARGET, at_bound).side == pytest.approx(least8.side)
    below = sizer.side_limit(least8.c1_ff - 0.01)
    assert below < least8.side
    assert sizer.least_side(word, design8.sigma_trip, mc_index, TARGET, below) is None


def test_side_limit_holds_the_c1_bound():
    limit = sizer.side_limit(sizer.MAX_C1_FF)
    assert kit.mim_ff(limit, limit) <= sizer.MAX_C1_FF < kit.mim_ff(limit + kit.GRID_UM, limit + kit.GRID_UM)


def test_bounds_may_only_tighten():
    with pytest.raises(SizerError, match="only tighten"):
        sizer.size(8, SUPPLY, TARGET, max_c1=sizer.MAX_C1_FF + 0.01)
    with pytest.raises(SizerError, match="only tighten"):
        sizer.size(8, SUPPLY, TARGET, max_gate=sizer.MAX_GATE_UM2 + 0.01)


def test_width_just_feasible_and_next_infeasible(design8):
    assert WIDEST == design8.bits and design8.ratio >= TARGET and sizer.skewed_worst(design8)[0] > 0
    with pytest.raises(Infeasible, match="at or below zero at a skewed MOS corner"):
        sizer.size(WIDEST + 1, SUPPLY, TARGET)


# ------------------------------------------------------------------------------
# Worst point and least area, unequal values in both orders
# ------------------------------------------------------------------------------
POINTS = [Point("tt", "typ", 1.08, 27), Point("ss", "wcs", 1.08, -40), Point("ff", "bcs", 1.32, 125)]


def test_worst_point_either_order():
    high, low = np.array([0.030, 0.012, 0.025]), np.array([0.020, 0.040, 0.018])
    forward = sizer.worst_point(high, low, POINTS)
    backward = sizer.worst_point(high[::-1], low[::-1], POINTS[::-1])
    assert forward == backward
    assert forward[0] == pytest.approx(0.012) and forward[1].startswith("ss/wcs") and "match side" in forward[1]


def test_worst_point_takes_the_d1_side():
    margin, where = sizer.worst_point(np.array([0.03, 0.03]), np.array([0.02, 0.01]), POINTS[:2])
    assert margin == pytest.approx(0.01) and "D_H = 1 side" in where and where.startswith("ss/wcs")


def test_least_area_either_order(design8):
    larger = dataclasses.replace(design8, area=design8.area + 1.0, side=design8.side + 0.1)
    assert sizer.least_area([design8, larger]) is design8
    assert sizer.least_area([larger, design8]) is design8


def test_least_area_tie_takes_smaller_c1(design8):
    bigger_cap = dataclasses.replace(design8, side=design8.side + 0.1)
    assert sizer.least_area([bigger_cap, design8]) is design8
    assert sizer.least_area([design8, bigger_cap]) is design8


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_refuses_one_bit():
    with pytest.raises(SizerError, match="at least 2 bits"):
        sizer.size(1, SUPPLY, TARGET)


def test_refuses_vdd_outside_the_kit():
    with pytest.raises(SizerError, match="outside the kit's range"):
        sizer.size(8, 1.6, TARGET)


def test_refuses_uncharacterised_vdd():
    with pytest.raises(SizerError, match="not characterised"):
        sizer.size(8, 1.1, TARGET)


def test_refuses_non_positive_target():
    with pytest.raises(SizerError, match="not positive"):
        sizer.size(8, SUPPLY, 0.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        sizer.size(8, SUPPLY, TARGET, tmp_path)
