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


# ------------------------------------------------------------------------------
# Autozeroed SUM, equations (5) to (7)
# ------------------------------------------------------------------------------
def test_equation_six_with_ideal_parts():
    unit, vdd, trip, bits = 5 * FF, 1.2, 0.55, 8
    total = (bits + 0.5) * unit
    for distance in range(bits + 1):
        couplings = detector.zeroed_couplings([unit] * bits, unit / 2, set(range(distance)), vdd)
        rise = detector.zeroed_phi(detector.ZeroedNode(vdd, trip, couplings)) - trip
        assert rise == pytest.approx((0.5 - distance) * unit * vdd / total, rel=1e-9)


@pytest.mark.parametrize("bits", [4, 8, 16])
@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_zeroed_margin_is_derived(bits, vdd):
    assert detector.zeroed_ideal_margin(bits, vdd) == pytest.approx(vdd / (2 * (bits + 0.5)), rel=1e-9)
    # C_par of 1.5 C_1 on SUM, still
    assert detector.zeroed_ideal_margin(bits, vdd, parasitic=1.5) == pytest.approx(vdd / (2 * (bits + 2.0)), rel=1e-9)


@pytest.mark.parametrize("bits", [4, 8, 16])
def test_zeroed_margin_near_twice_the_fixed_trip(bits):
    ratio = detector.zeroed_ideal_margin(bits, 1.08) / detector.ideal_margin(bits, 1.08)
    assert ratio == pytest.approx((4 * bits - 2) / (2 * bits + 1), rel=1e-9)


@pytest.mark.parametrize("injected", [0.08, -0.08])
def test_injection_compensated_in_zero_cap(injected):
    # charge in units of C_1 volts; C_Z = C_1/2 - Q_inj/VDD puts the trip midway between D_H = 0 and 1
    unit, vdd, trip, bits = 1.0, 1.08, 0.54, 8
    zero = detector.compensated_zero(unit, injected, vdd)
    assert zero == pytest.approx(0.5 - injected / 1.08)
    match, miss = detector.zeroed_levels([unit] * bits, zero, vdd, trip, injected=injected)
    high, low = detector.margins(match, miss, trip)
    assert high == pytest.approx(low, rel=1e-9)
    assert high == pytest.approx(unit * vdd / (2 * (bits * unit + zero)), rel=1e-9)

    # left uncompensated, the injection moves the threshold by Q_inj / C_tot
    match, miss = detector.zeroed_levels([unit] * bits, 0.5, vdd, trip, injected=injected)
    high, low = detector.margins(match, miss, trip)
    assert (high - low) / 2 == pytest.approx(injected / (bits + 0.5), rel=1e-9)


def mim_scaled(scale, parasitic=0.0):
    unit, vdd, trip = 5 * FF * scale, 1.2, 0.6
    still = [(parasitic, 0.0)] if parasitic else []
    return detector.zeroed_threshold([unit] * 8, unit / 2, vdd, trip, still)


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_threshold_holds_when_mim_scales(scale):
    rises, switch = mim_scaled(1.0)
    scaled, scaled_switch = mim_scaled(scale)
    assert switch == scaled_switch == 1
    assert scaled == pytest.approx(rises, abs=1e-12)

    # a still parasitic changes the size of phi_F - V_T, never its sign or the switching D_H
    rises, switch = mim_scaled(1.0, 8 * FF)
    scaled, scaled_switch = mim_scaled(scale, 8 * FF)
    assert switch == scaled_switch == 1
    assert np.array_equal(np.sign(rises), np.sign(scaled))
    assert scaled[0] / rises[0] == pytest.approx(scale * 50.5 / (scale * 42.5 + 8), rel=1e-9)


def test_zeroed_threshold_with_unequal_caps_either_order():
    caps = [10 * FF, 20 * FF, 30 * FF, 40 * FF]
    forward = detector.zeroed_threshold(caps, 5 * FF, 1.2, 0.6)
    backward = detector.zeroed_threshold(caps[::-1], 5 * FF, 1.2, 0.6)
    # mismatching the first 10 fF bit already drops SUM under the trip, the first 40 fF bit too
    assert forward[1] == backward[1] == 1
    assert forward[0][0] == pytest.approx(5 * 1.2 / 105) and backward[0][0] == pytest.approx(5 * 1.2 / 105)
    assert forward[0][1] == pytest.approx((5 - 10) * 1.2 / 105) and backward[0][1] == pytest.approx((5 - 40) * 1.2 / 105)


def test_gate_charge_does_not_move_the_threshold():
    # Q_g = C0 (V - V_T) + k (V - V_T)^3 about the trip: phi_F of a balanced word stays at the trip
    trip = 0.55
    volts = np.linspace(0, 1.2, 2401)
    gate = Curve(tuple(volts), tuple(20 * FF * (volts - trip) + 500 * FF * (volts - trip) ** 3), "gate")
    unit = 5 * FF
    node = detector.ZeroedNode(1.2, trip, [(unit, -1.2), (unit, 0.0), (unit, 1.2)], gate=gate)
    assert detector.zeroed_phi(node) == pytest.approx(trip, abs=1e-9)
    raised = detector.ZeroedNode(1.2, trip, [(unit, 0.0), (unit, 0.0), (unit, 1.2)], gate=gate)
    phi = detector.zeroed_phi(raised)
    assert 0 < phi - trip < unit * 1.2 / (3 * unit + 20 * FF)
    assert raised.total(phi) == pytest.approx(3 * unit + 20 * FF + 500 * FF * (phi - trip) ** 2, rel=1e-6)


def test_zeroed_refuses_a_trip_outside_the_gate_table():
    gate = Curve((0.0, 0.5), (0.0, 3 * FF), "gate")
    with pytest.raises(BalanceError, match="trip"):
        detector.zeroed_phi(detector.ZeroedNode(1.2, 0.6, [(5 * FF, 1.2)], gate=gate))


def test_zeroed_refuses_miller_without_mid():
    with pytest.raises(BalanceError, match="transfer curve"):
        detector.zeroed_phi(detector.ZeroedNode(1.2, 0.6, [(5 * FF, 1.2)], miller=1 * FF))


def test_zeroed_refuses_negative_capacitance():
    with pytest.raises(BalanceError, match="negative"):
        detector.zeroed_phi(detector.ZeroedNode(1.2, 0.6, [(5 * FF, 1.2), (-1 * FF, 0.0)]))
