# ==============================================================================
# test_sizer_az.py: autozeroed sizing, its history budget and refusals
# ==============================================================================
import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from isearchsizer import kit, settle, sizer, tables
from isearchsizer.wiring import Wiring
from isearchsizer.sizer import Infeasible, Point, SizerError

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.08
TARGET = 4.0


# ------------------------------------------------------------------------------
# Autozeroed word
# ------------------------------------------------------------------------------
AZ_ARGS = ["--bits", "8", "--vdd", "1.08", "--target", "4", "--detector", "autozero"]
# The wiring that the committed az8.toml rests on, so that the sizer alone gives that sizing again
AZ_WIRING = settle.recorded_wiring(ROOT / "sizing" / "az8.toml")


@pytest.fixture(scope="module")
def az_loaded():
    return tables.load_autozero(ROOT / "data")


@pytest.fixture(scope="module")
def az8():
    """The committed autozeroed sizing, solved again on the extraction that its file records."""
    return sizer.size_autozero(8, SUPPLY, TARGET, wiring=AZ_WIRING)


def az_word_for(design, az_loaded, bits=8):
    chosen = sizer.points(SUPPLY, sizer.AZ_PAIRS, az_loaded.base.supplies())
    mc_index = chosen.index(Point(*sizer.MC_POINT[:2], SUPPLY, sizer.MC_POINT[2]))
    reference = chosen.index(Point(*sizer.AZ_REFERENCE[:2], SUPPLY, sizer.AZ_REFERENCE[2]))
    return sizer.AzWord(bits, design.size, design.gate, chosen, az_loaded, AZ_WIRING if bits == 8 else None), mc_index, reference


def test_az_design_meets_target(az8):
    least = kit.mim_ff(kit.MIM_MIN_SIDE_UM, kit.MIM_MIN_SIDE_UM)
    assert az8.ratio >= TARGET and az8.margin > 0 and az8.cz_ff >= least
    assert az8.energy * 1e12 <= sizer.ENERGY_BUDGET_PJ and az8.reset <= sizer.RESET_BUDGET_NS
    assert 0 <= az8.history * 1e3 <= sizer.HISTORY_BUDGET_MV
    assert {point.mos for point in az8.points} == set(kit.MOS_CORNERS)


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


@pytest.mark.xfail(strict=True, reason="azdetector:sizer:mim_threshold: the 2 / 2 um gate's -0.28 fC of injection is "
                                       "compensated in C_Z, which the MIM corner scales, so the threshold moves up to "
                                       "1.18 mV between bcs and wcs (fs, 1.32 V, -40 C) against 0.5 mV")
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
        word = sizer.AzWord(8, size, gate, chosen, az_loaded, AZ_WIRING)
        firsts[size, gate] = next((side for side in grid if word.zero_side(side, reference)[0] is not None), math.inf)
    least = firsts[az8.size, az8.gate]
    assert least == pytest.approx(az8.side)
    assert sizer.size_autozero(8, SUPPLY, TARGET, wiring=AZ_WIRING, max_c1=kit.mim_ff(least, least)).side == pytest.approx(least)

    # just under it a pair whose C_Z reaches the kit's least at a smaller C_1 takes over, at a larger area, or none is left
    under = kit.mim_ff(least, least) - 0.01
    takers = {pair for pair, first in firsts.items() if first < least}
    if takers:
        other = sizer.size_autozero(8, SUPPLY, TARGET, wiring=AZ_WIRING, max_c1=under)
        assert (other.size, other.gate) in takers and other.area > az8.area
        assert other.history * 1e3 <= sizer.HISTORY_BUDGET_MV
    lowest = min(firsts.values())
    with pytest.raises(Infeasible, match="under the kit's least cap_cmim"):
        sizer.size_autozero(8, SUPPLY, TARGET, wiring=AZ_WIRING, max_c1=kit.mim_ff(lowest, lowest) - 0.01)


def test_az_bounds_may_only_tighten():
    with pytest.raises(SizerError, match="only tighten"):
        sizer.size_autozero(8, SUPPLY, TARGET, wiring=AZ_WIRING, max_c1=sizer.MAX_C1_FF + 0.01)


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
    for name in ("trip.csv", "charge.csv", "switch.csv", "delay.csv", "sigma.csv"):
        (tmp_path / name).write_text((ROOT / "data" / name).read_text())
    with pytest.raises(tables.TableError, match="az_trip.csv is missing"):
        sizer.size_autozero(8, SUPPLY, TARGET, tmp_path)


def fake_extract(design, detector, folder):
    return Wiring(design.bits, still=5.0, source=f"{folder}/fake.spice")


def test_az_command_line_writes_sizing(tmp_path, monkeypatch, az8):
    monkeypatch.setattr(settle, "size_autozero", lambda *args, **kwargs: az8)
    monkeypatch.setattr(settle, "draw_and_extract", fake_extract)
    assert settle.main(AZ_ARGS + ["--out", str(tmp_path), "--work", str(tmp_path / "work")]) == 0
    written = tomllib.loads((tmp_path / "az8.toml").read_text())
    assert written["status"] == "sized" and written["detector"] == "autozero" and written["extraction"]["passes"] == 2
    assert (tmp_path / "az8.toml").read_text().startswith(sizer.az_sizing_text(az8))
    assert "Settled in 2 passes" in (tmp_path / "az8_report.txt").read_text()
    assert not (tmp_path / "m8.toml").exists()


def test_az_command_line_infeasible_writes_best_marked(tmp_path, monkeypatch):
    monkeypatch.setattr(settle, "draw_and_extract", fake_extract)
    args = AZ_ARGS[:5] + ["1000"] + AZ_ARGS[6:]
    assert settle.main(args + ["--out", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert (tmp_path / "az8_report.txt").read_text().count("Binding reason: margin/sigma reaches only") == 1
    written = tomllib.loads((tmp_path / "az8.toml").read_text())
    assert written["status"] == "infeasible" and written["reason"].startswith("margin/sigma reaches only")


def test_az_command_line_refuses_a_supply_without_sigma(tmp_path):
    args = AZ_ARGS[:2] + ["--vdd", "1.2"] + AZ_ARGS[4:]
    assert settle.main(args + ["--out", str(tmp_path), "--work", str(tmp_path / "work")]) == 2
    assert not (tmp_path / "az8.toml").exists() and not (tmp_path / "az8_report.txt").exists()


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
        return sizer.size_autozero(8, SUPPLY, TARGET, wiring=AZ_WIRING)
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
    found = sizer.size_autozero(8, SUPPLY, TARGET, wiring=AZ_WIRING)
    assert (found.size, found.gate, found.side) == (chosen.size, chosen.gate, chosen.side)
    assert found.history * 1e3 == sizer.HISTORY_BUDGET_MV


def test_az_history_just_past_the_budget_is_infeasible(az8, monkeypatch):
    with_history(monkeypatch, (az8.size, az8.gate), sizer.HISTORY_BUDGET_MV * 1.001e-3)
    with pytest.raises(Infeasible, match="search history: phi_F spreads 1.00 mV"):
        sizer.size_autozero(8, SUPPLY, TARGET)

