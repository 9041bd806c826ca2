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
WIDEST = 26       # widest word served at 1.08 V and margin/sigma 4 by the committed tables (doc/sizer.rst)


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


def test_committed_sizing_is_current(design8):
    assert (ROOT / "sizing" / "m8.toml").read_text() == sizer.sizing_text(design8), "sizing/m8.toml is stale: run make sizing"


@pytest.mark.parametrize("bits", [4, 16])
def test_other_committed_sizings_are_current(bits):
    design = sizer.size(bits, SUPPLY, TARGET)
    assert (ROOT / "sizing" / f"m{bits}.toml").read_text() == sizer.sizing_text(design), f"sizing/m{bits}.toml is stale"
    assert (ROOT / "sizing" / f"m{bits}_report.txt").read_text() == sizer.report_text(bits, SUPPLY, TARGET, design)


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


def test_target_just_missed(design8, loaded):
    word, mc_index = word_for(design8, loaded)
    assert sizer.least_side(word, design8.sigma_trip, mc_index, design8.ratio * (1 + 1e-9), design8.side) is None


def test_meets_is_inclusive(design8):
    assert sizer.meets(design8, design8.ratio)
    assert not sizer.meets(design8, np.nextafter(design8.ratio, math.inf))


def test_c1_at_its_bound_and_just_over(design8, loaded):
    word, mc_index = word_for(design8, loaded)
    at_bound = sizer.side_limit(design8.c1_ff)
    assert at_bound == pytest.approx(design8.side)
    assert sizer.least_side(word, design8.sigma_trip, mc_index, TARGET, at_bound).side == pytest.approx(design8.side)
    below = sizer.side_limit(design8.c1_ff - 0.01)
    assert below < design8.side
    assert sizer.least_side(word, design8.sigma_trip, mc_index, TARGET, below) is None


def test_side_limit_holds_the_c1_bound():
    limit = sizer.side_limit(sizer.MAX_C1_FF)
    assert kit.mim_ff(limit, limit) <= sizer.MAX_C1_FF < kit.mim_ff(limit + kit.GRID_UM, limit + kit.GRID_UM)


def test_bounds_may_only_tighten():
    with pytest.raises(SizerError, match="only tighten"):
        sizer.size(8, SUPPLY, TARGET, max_c1=sizer.MAX_C1_FF + 0.01)
    with pytest.raises(SizerError, match="only tighten"):
        sizer.size(8, SUPPLY, TARGET, max_gate=sizer.MAX_GATE_UM2 + 0.01)


def test_width_just_feasible_and_next_infeasible():
    assert sizer.size(WIDEST, SUPPLY, TARGET).ratio >= TARGET
    with pytest.raises(Infeasible, match="margin/sigma reaches only"):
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


def test_command_line_infeasible_writes_report_only(tmp_path):
    assert sizer.main(["--bits", "32", "--vdd", "1.08", "--target", "4", "--out", str(tmp_path)]) == 1
    assert (tmp_path / "m32_report.txt").read_text().count("Binding reason") == 1
    assert not (tmp_path / "m32.toml").exists()


# ------------------------------------------------------------------------------
# Autozeroed word
# ------------------------------------------------------------------------------
AZ_ARGS = ["--bits", "8", "--vdd", "1.08", "--target", "4", "--detector", "autozero"]


@pytest.fixture(scope="module")
def az_loaded():
    return tables.load_autozero(ROOT / "data")


@pytest.fixture(scope="module")
def az8():
    return sizer.size_autozero(8, SUPPLY, TARGET)


def az_word_for(design, az_loaded, bits=8):
    chosen = sizer.points(SUPPLY, sizer.AZ_PAIRS, az_loaded.base.supplies())
    mc_index = chosen.index(Point(*sizer.MC_POINT[:2], SUPPLY, sizer.MC_POINT[2]))
    reference = chosen.index(Point(*sizer.AZ_REFERENCE[:2], SUPPLY, sizer.AZ_REFERENCE[2]))
    return sizer.AzWord(bits, design.size, design.gate, chosen, az_loaded), mc_index, reference


def test_az_design_meets_target(az8):
    least = kit.mim_ff(kit.MIM_MIN_SIDE_UM, kit.MIM_MIN_SIDE_UM)
    assert az8.ratio >= TARGET and az8.margin > 0 and az8.cz_ff >= least
    assert az8.energy * 1e12 <= sizer.ENERGY_BUDGET_PJ and az8.reset <= sizer.RESET_BUDGET_NS
    assert 0 <= az8.history * 1e3 <= sizer.HISTORY_BUDGET_MV
    assert {point.mos for point in az8.points} == set(kit.MOS_CORNERS)


def test_az_committed_sizing_is_current(az8):
    assert (ROOT / "sizing" / "az8.toml").read_text() == sizer.az_sizing_text(az8), "sizing/az8.toml is stale: run make sizing"
    assert (ROOT / "sizing" / "az8_report.txt").read_text() == sizer.az_report_text(8, SUPPLY, TARGET, az8)


def test_az_sizing_reads_back(az8):
    import tomllib
    sizing = tomllib.loads(sizer.az_sizing_text(az8))
    assert sizing["detector"] == "autozero" and sizing["bits"] == 8
    assert sizing["zero_cap"]["w_um"] == sizing["zero_cap"]["l_um"] == az8.zero_side
    assert sizing["latch"] == sizer.LATCH and sizing["hold"] == {"w_um": 0.3, "l_um": 0.13}
    assert set(sizing["predicted"]) == {"c1_ff", "cz_ff", "q_inj_fc", "worst_margin_mv", "worst_at", "sigma_mv",
                                        "margin_over_sigma", "crowbar_ua", "autozero_energy_pj", "wake_ns", "history_mv",
                                        "area_um2"}


def test_az_zero_cap_compensates_the_injection(az8, az_loaded):
    word, _, reference = az_word_for(az8, az_loaded)
    point = word.points[reference]
    wanted = (word.unit(az8.side, point) / 2 - az8.injected / point.vdd) * 1e15
    assert az8.cz_ff == pytest.approx(wanted, abs=0.02)


def test_az_mim_corner_moves_margin_not_threshold(az8):
    # each MOS corner, supply and temperature at bcs against wcs
    index = {str(point): k for k, point in enumerate(az8.points)}
    for k, point in enumerate(az8.points):
        if point.cap != "bcs":
            continue
        other = index[str(Point(point.mos, "wcs", point.vdd, point.temp))]
        high = az8.match - az8.trips
        low = az8.trips - az8.miss
        assert abs((high[k] - low[k]) - (high[other] - low[other])) / 2 < 0.5e-3
        assert high[other] + low[other] > high[k] + low[k]


def test_az_target_met_exactly_and_just_missed(az8, az_loaded):
    word, mc_index, reference = az_word_for(az8, az_loaded)
    found, _ = sizer.least_az_side(word, mc_index, reference, az8.ratio, az8.side)
    assert found is not None and found.side == pytest.approx(az8.side)
    missed, _ = sizer.least_az_side(word, mc_index, reference, az8.ratio * (1 + 1e-9), az8.side)
    assert missed is None


def test_az_meets_is_inclusive(az8):
    assert sizer.meets(az8, az8.ratio)
    assert not sizer.meets(az8, np.nextafter(az8.ratio, math.inf))


def test_az_zero_cap_at_the_kit_least_and_just_under(az8, az_loaded):
    # the least side at which the chosen pair's C_Z reaches the kit's least cap_cmim
    chosen = sizer.points(SUPPLY, sizer.AZ_PAIRS, az_loaded.base.supplies())
    reference = chosen.index(Point(*sizer.AZ_REFERENCE[:2], SUPPLY, sizer.AZ_REFERENCE[2]))
    grid = np.round(np.arange(kit.MIM_MIN_SIDE_UM, az8.side + 1e-9, kit.GRID_UM), 3)
    firsts = {}
    for size, gate in az_loaded.candidates():
        word = sizer.AzWord(8, size, gate, chosen, az_loaded)
        firsts[size, gate] = next((side for side in grid if word.zero_side(side, reference)[0] is not None), math.inf)
    least = firsts[az8.size, az8.gate]
    assert least == pytest.approx(az8.side)
    assert sizer.size_autozero(8, SUPPLY, TARGET, max_c1=kit.mim_ff(least, least)).side == pytest.approx(least)

    # just under it another pair with less injection takes over, at a larger area
    other = sizer.size_autozero(8, SUPPLY, TARGET, max_c1=kit.mim_ff(least, least) - 0.01)
    assert (other.size, other.gate) != (az8.size, az8.gate) and other.area > az8.area
    assert other.history * 1e3 <= sizer.HISTORY_BUDGET_MV
    lowest = min(firsts.values())
    with pytest.raises(Infeasible, match="under the kit's least cap_cmim"):
        sizer.size_autozero(8, SUPPLY, TARGET, max_c1=kit.mim_ff(lowest, lowest) - 0.01)


def test_az_bounds_may_only_tighten():
    with pytest.raises(SizerError, match="only tighten"):
        sizer.size_autozero(8, SUPPLY, TARGET, max_c1=sizer.MAX_C1_FF + 0.01)


def test_az_least_area_either_order(az8):
    larger = dataclasses.replace(az8, area=az8.area + 1.0, side=az8.side + 0.1)
    hungrier = dataclasses.replace(az8, crowbar=az8.crowbar * 2)
    for designs in ([az8, larger, hungrier], [hungrier, larger, az8]):
        assert sizer.least_az_area(designs) is az8


def test_az_worst_point_either_order():
    chosen = [Point("sf", "bcs", 1.08, -40), Point("fs", "wcs", 1.32, 125), Point("tt", "typ", 1.2, 27)]
    high, low = np.array([0.031, 0.029, 0.033]), np.array([0.030, 0.028, 0.034])
    forward = sizer.worst_point(high, low, chosen)
    backward = sizer.worst_point(high[::-1], low[::-1], chosen[::-1])
    assert forward == backward and forward[1].startswith("fs/wcs") and "D_H = 1 side" in forward[1]


def test_wake_takes_the_slower_neighbour_either_order():
    table = {20.0: 3.0, 30.0: 5.0, 45.0: 2.0}
    assert sizer.bracketed(table, 25.0, "wake") == 5.0
    assert sizer.bracketed(table, 40.0, "wake") == 5.0
    assert sizer.bracketed(dict(reversed(list(table.items()))), 40.0, "wake") == 5.0
    assert sizer.bracketed(table, 45.0, "wake") == 5.0 and sizer.bracketed(table, 20.0, "wake") == 3.0
    with pytest.raises(tables.TableError, match="outside"):
        sizer.bracketed(table, 45.5, "wake")


def test_az_missing_table_fails(tmp_path):
    for name in ("trip.csv", "charge.csv", "switch.csv", "delay.csv", "sigma.csv", "wiring.csv"):
        (tmp_path / name).write_text((ROOT / "data" / name).read_text())
    with pytest.raises(tables.TableError, match="az_trip.csv is missing"):
        sizer.size_autozero(8, SUPPLY, TARGET, tmp_path)


def test_az_command_line_writes_sizing(tmp_path):
    assert sizer.main(AZ_ARGS + ["--out", str(tmp_path)]) == 0
    assert (tmp_path / "az8.toml").read_text() == (ROOT / "sizing" / "az8.toml").read_text()
    assert not (tmp_path / "m8.toml").exists()


def test_az_command_line_infeasible_writes_report_only(tmp_path):
    args = AZ_ARGS[:5] + ["1000"] + AZ_ARGS[6:]
    assert sizer.main(args + ["--out", str(tmp_path)]) == 1
    assert (tmp_path / "az8_report.txt").read_text().count("Binding reason: margin/sigma reaches only") == 1
    assert not (tmp_path / "az8.toml").exists()


def test_az_command_line_refuses_a_supply_without_sigma(tmp_path):
    args = AZ_ARGS[:2] + ["--vdd", "1.2"] + AZ_ARGS[4:]
    assert sizer.main(args + ["--out", str(tmp_path)]) == 2
    assert not any(tmp_path.iterdir())


# ------------------------------------------------------------------------------
# Search history
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def runner_up(az8):
    """The design the sizer falls back on when az8's own pair carries too much history."""
    loaded = tables.load_autozero(ROOT / "data")
    history = {key: table for key, table in loaded.history.items() if (key[1], key[2]) != (az8.size, az8.gate)}
    patch = pytest.MonkeyPatch()
    patch.setattr(sizer, "load_autozero", lambda folder: dataclasses.replace(loaded, history=history))
    try:
        return sizer.size_autozero(8, SUPPLY, TARGET)
    finally:
        patch.undo()


def with_history(monkeypatch, inside, spread_v):
    """Every pair past the budget but `inside`, whose spread is spread_v at every load."""
    loaded = tables.load_autozero(ROOT / "data")
    past = sizer.HISTORY_BUDGET_MV * 1.001e-3
    history = {key: {load: spread_v if (key[1], key[2]) == inside else past for load in table}
               for key, table in loaded.history.items()}
    monkeypatch.setattr(sizer, "load_autozero", lambda folder: dataclasses.replace(loaded, history=history))


@pytest.mark.parametrize("which", ["az8", "runner_up"])
def test_az_history_picks_the_pair_at_the_budget_either_way(az8, runner_up, monkeypatch, which):
    chosen = {"az8": az8, "runner_up": runner_up}[which]
    with_history(monkeypatch, (chosen.size, chosen.gate), sizer.HISTORY_BUDGET_MV * 1e-3)
    found = sizer.size_autozero(8, SUPPLY, TARGET)
    assert (found.size, found.gate, found.side) == (chosen.size, chosen.gate, chosen.side)
    assert found.history * 1e3 == sizer.HISTORY_BUDGET_MV


def test_az_history_just_past_the_budget_is_infeasible(az8, monkeypatch):
    with_history(monkeypatch, (az8.size, az8.gate), sizer.HISTORY_BUDGET_MV * 1.001e-3)
    with pytest.raises(Infeasible, match="search history: phi_F spreads 1.00 mV"):
        sizer.size_autozero(8, SUPPLY, TARGET)

