# ==============================================================================
# test_hand.py: table figures against hand calculations
# ==============================================================================
import math
from pathlib import Path

import pytest

from isearchsizer import tables
from isearchsizer.characterise import Condition, Inverter

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Kit figures (sg13g2_moslv_parm.lib at pre_layout=0, sg13g2_moslv_mismatch.lib)
# ------------------------------------------------------------------------------
EPSILON_OX   = 3.9 * 8.854e-12        # F/m
TOX_N_M      = 2.2404e-9
TOX_P_M      = 1.9704e-9
LOV_N_UM     = (29.423 - 9.0) * 1e-3  # lov, less 9 nm at pre_layout=0
LOV_P_UM     = (25.254 - 8.85) * 1e-3
DLQ_P_UM     = (-95.922 - 30.0) * 1e-3
AVT_N_MV_UM  = 3.9
AVT_P_MV_UM  = 2.2


@pytest.fixture(scope="module")
def loaded():
    return tables.load(ROOT / "data")


def cox_ff_per_um2(tox_m):
    return EPSILON_OX / tox_m * 1e3


def test_gate_charge_against_oxide_capacitance(loaded):
    # At SUM = 0.36 V (1.2 V, tt) the long pMOS is inverted from 0 V up, the nMOS is nearly off,
    # so Q_g/V is the pMOS channel over its charge length plus both devices' overlaps.
    size = Inverter(4, 6, 0.5)
    channel = cox_ff_per_um2(TOX_P_M) * size.wp * (size.l + DLQ_P_UM)
    overlaps = 2 * cox_ff_per_um2(TOX_N_M) * LOV_N_UM * size.wn + 2 * cox_ff_per_um2(TOX_P_M) * LOV_P_UM * size.wp
    hand_ff = channel + overlaps
    table_ff = loaded.gates[Condition("tt", 1.2, 27), size](0.36) / 0.36 * 1e15
    # oxide capacitance bounds the inversion capacitance from above
    assert 0.7 <= table_ff / hand_ff <= 1.0, f"table {table_ff:.1f} fF, hand {hand_ff:.1f} fF"


@pytest.mark.parametrize("wn, ratio, length", [(4, 1.75, 0.13), (4, 6, 0.5)])
def test_sigma_fit_against_pelgrom(loaded, wn, ratio, length):
    # Near the trip both devices carry one current, so each threshold counts about half.
    size = Inverter(wn, ratio, length)
    sigma_n = AVT_N_MV_UM / math.sqrt(size.wn * size.l)
    sigma_p = AVT_P_MV_UM / math.sqrt(size.wp * size.l)
    hand_mv = 0.5 * math.hypot(sigma_n, sigma_p)
    fitted_mv = loaded.sigma_fit(1.08, length).at(size.wn * size.l)
    assert 0.7 <= fitted_mv / hand_mv <= 1.4, f"fit {fitted_mv:.2f} mV, hand {hand_mv:.2f} mV"


def test_sigma_fit_through_its_own_points(loaded):
    points = loaded.sigma_points[1.08, 0.25]
    fit = loaded.sigma_fit(1.08, 0.25)
    for size, sigma in points:
        assert abs(fit.at(size.wn * size.l) - sigma) <= 3 * fit.rms_mv + 1e-9
