# ==============================================================================
# test_detector.py: charge balance on SUM
# ==============================================================================
import numpy as np
import pytest

from isearchsizer import detector
from isearchsizer.detector import BalanceError, Curve, SumNode, phi_f

FF = 1e-15


# ------------------------------------------------------------------------------
# Ideal parts
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bits", [4, 8, 16, 32])
@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_ideal_margin_is_derived(bits, vdd):
    assert detector.ideal_margin(bits, vdd) == pytest.approx(vdd / (2 * (2 * bits - 1)), rel=1e-9)


def test_ideal_levels_follow_equation_two():
    match, miss = detector.word_levels([20 * FF] * 8, 1.2, 7 * 20 * FF)
    assert match == pytest.approx(8 / 15 * 1.2, rel=1e-9)
    assert miss == pytest.approx([7 / 15 * 1.2] * 8, rel=1e-9)


def test_margin_signs():
    assert detector.margins(0.63, [0.57, 0.58], 0.60) == pytest.approx((0.03, 0.02))
    assert detector.margins(0.59, [0.58, 0.57], 0.60) == pytest.approx((-0.01, 0.02))


def test_worst_miss_taken_in_both_orders():
    assert detector.margins(0.7, [0.55, 0.58], 0.6)[1] == pytest.approx(0.02)
    assert detector.margins(0.7, [0.58, 0.55], 0.6)[1] == pytest.approx(0.02)


def test_refuses_fewer_than_two_bits():
    with pytest.raises(BalanceError, match="at least 2 bits"):
        detector.ideal_margin(1, 1.2)


# ------------------------------------------------------------------------------
# Unequal capacitors and fixed-plate terms
# ------------------------------------------------------------------------------
def test_unequal_capacitors_by_hand():
    bits = [10 * FF, 20 * FF, 30 * FF, 40 * FF]
    match, miss = detector.word_levels(bits, 1.2, 60 * FF)
    assert match == pytest.approx(1.2 * 100 / 160)
    assert miss == pytest.approx([1.2 * (100 - c / FF) / 160 for c in bits])


def test_unequal_capacitors_either_order():
    forward = detector.word_levels([10 * FF, 20 * FF, 30 * FF, 40 * FF], 1.2, 60 * FF)
    backward = detector.word_levels([40 * FF, 30 * FF, 20 * FF, 10 * FF], 1.2, 60 * FF)
    assert forward[0] == pytest.approx(backward[0])
    assert forward[1] == pytest.approx(backward[1][::-1])


def test_gate_charge_is_a_root_not_a_divider():
    # Q_g = C0 V + k V^2: the balance is quadratic, a linear divider with C0 misses it
    volts = np.linspace(0, 1.2, 1201)
    gate = Curve(tuple(volts), tuple(20 * FF * volts + 40 * FF * volts ** 2), "gate")
    node = SumNode(1.2, [(100 * FF, 1.2), (60 * FF, 0.0)], gate=gate)
    phi = phi_f(node)
    a, b, c = 40 * FF, 180 * FF, -120 * FF
    exact = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    assert phi == pytest.approx(exact, abs=1e-6)
    assert abs(phi - 120 / 180) > 0.01


def test_injected_charge_lowers_phi():
    plain = phi_f(SumNode(1.2, [(100 * FF, 1.2), (100 * FF, 0.0)]))
    injected = phi_f(SumNode(1.2, [(100 * FF, 1.2), (100 * FF, 0.0)], injected=0.4e-15))
    assert plain - injected == pytest.approx(0.4e-15 / 200e-15, rel=1e-6)


def test_miller_wiring_follows_mid():
    volts = np.linspace(0, 1.2, 13)
    low_mid = Curve(tuple(volts), tuple(np.zeros_like(volts)), "mid")
    node = SumNode(1.2, [(100 * FF, 1.2), (99 * FF, 0.0)], miller=1 * FF, mid=low_mid)
    # MID falls from VDD to 0: the 1 fF pulls SUM down by 1.2 V x 1 fF / 200 fF
    assert phi_f(node) == pytest.approx(0.6 - 1.2 * 1 / 200, abs=1e-9)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_refuses_phi_outside_the_gate_table():
    gate = Curve((0.0, 0.3), (0.0, 3 * FF), "gate")
    with pytest.raises(BalanceError, match="no root"):
        phi_f(SumNode(1.2, [(100 * FF, 1.2), (60 * FF, 0.0)], gate=gate))


def test_curve_refuses_falling_voltages():
    with pytest.raises(BalanceError, match="do not rise"):
        Curve((0.0, 0.5, 0.4), (0.0, 1.0, 2.0))


def test_curve_refuses_nan():
    with pytest.raises(BalanceError, match="not a number"):
        Curve((0.0, 0.5), (0.0, float("nan")))


def test_curve_refuses_extrapolation():
    with pytest.raises(BalanceError, match="outside"):
        Curve((0.0, 0.5), (0.0, 1.0))(0.6)


def test_refuses_negative_capacitance():
    with pytest.raises(BalanceError, match="negative"):
        phi_f(SumNode(1.2, [(100 * FF, 1.2), (-10 * FF, 0.0)]))


def test_refuses_miller_without_mid():
    with pytest.raises(BalanceError, match="transfer curve"):
        phi_f(SumNode(1.2, [(100 * FF, 1.2), (100 * FF, 0.0)], miller=1 * FF))
