# ==============================================================================
# detector.py: charge balance on SUM, equations (1) to (7)
# ==============================================================================
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq


class BalanceError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tabulated curves
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Curve:
    """Piecewise-linear y(v) over a strictly rising grid of v; no extrapolation."""
    volts: tuple
    values: tuple
    name: str = "curve"

    def __post_init__(self):
        volts, values = np.asarray(self.volts, dtype=float), np.asarray(self.values, dtype=float)
        if volts.ndim != 1 or volts.shape != values.shape or len(volts) < 2:
            raise BalanceError(f"{self.name}: needs two or more points with one value each")
        if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(values)):
            raise BalanceError(f"{self.name}: holds a value that is not a number")
        if np.any(np.diff(volts) <= 0):
            raise BalanceError(f"{self.name}: its voltages do not rise")
        # The charge balance calls a curve a million times a sizing, so the arrays are made once, with lists for
        # the scalar path.
        object.__setattr__(self, "_volts", volts)
        object.__setattr__(self, "_values", values)
        object.__setattr__(self, "_xs", volts.tolist())
        object.__setattr__(self, "_ys", values.tolist())
        object.__setattr__(self, "_bounds", (float(volts[0]) - 1e-12, float(volts[-1]) + 1e-12))

    @property
    def low(self):
        return float(self._volts[0])

    @property
    def high(self):
        return float(self._volts[-1])

    def __call__(self, v):
        low, high = self._bounds
        if isinstance(v, (float, int, np.floating)):
            if v < low or v > high:
                raise BalanceError(f"{self.name}: {v:.4f} V lies outside {self.low:.4f} to {self.high:.4f} V")
            return self._at(float(v))
        if np.any(np.asarray(v) < low) or np.any(np.asarray(v) > high):
            raise BalanceError(f"{self.name}: {np.min(v):.4f} to {np.max(v):.4f} V lies outside {self.low:.4f} to {self.high:.4f} V")
        return np.interp(v, self._volts, self._values)

    def _at(self, x):
        """np.interp at one point, step for step (numpy's compiled loop): the same double, in a fifth of the time."""
        xs, ys = self._xs, self._ys
        if x <= xs[0]:
            return ys[0]
        if x >= xs[-1]:
            return ys[-1]
        j = bisect_right(xs, x) - 1
        if xs[j] == x:
            return ys[j]
        slope = (ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j])
        return slope * (x - xs[j]) + ys[j]

    def slope(self, v):
        """dy/dv of the segment holding v."""
        volts = np.asarray(self.volts)
        index = int(np.clip(np.searchsorted(volts, v) - 1, 0, len(volts) - 2))
        return (self.values[index + 1] - self.values[index]) / (volts[index + 1] - volts[index])


# ------------------------------------------------------------------------------
# SUM at the decision
# ------------------------------------------------------------------------------
@dataclass
class SumNode:
    """Everything on SUM, which is reset to 0 V with every plate at its reset level.

    couplings: (farads, swing) pairs, the swing being the far plate's move from reset to the
    decision (a matching bit capacitor VDD, a mismatching one 0, C_R and quiet wiring 0, RST -VDD).
    gate and switch: Q(V) - Q(0) of the enabled inverter's input and of the open reset switch.
    injected: the charge that the reset switch takes from SUM as it opens.
    miller: wiring from SUM to MID, whose level follows the curve mid(V) from VDD in reset.
    """
    vdd: float
    couplings: list
    gate: Curve | None = None
    switch: Curve | None = None
    injected: float = 0.0
    miller: float = 0.0
    mid: Curve | None = None
    notes: dict = field(default_factory=dict)

    def linear(self):
        return sum(farads for farads, _ in self.couplings) + self.miller

    def residual(self, phi):
        """Charge on SUM at phi less the charge it held in reset (equation 4)."""
        total = sum(farads * (phi - swing) for farads, swing in self.couplings) + self.injected
        if self.gate is not None:
            total += self.gate(phi) - self.gate(0.0)
        if self.switch is not None:
            total += self.switch(phi) - self.switch(0.0)
        if self.miller:
            if self.mid is None:
                raise BalanceError("wiring to MID needs MID's transfer curve")
            total += self.miller * (phi - self.mid(phi) + self.vdd)
        return float(total)

    def bounds(self):
        low, high = -2 * self.vdd, 3 * self.vdd
        for curve in (self.gate, self.switch, self.mid if self.miller else None):
            if curve is not None:
                low, high = max(low, curve.low), min(high, curve.high)
        return low, high


def phi_f(node):
    """v(SUM) at the decision: the root of the charge balance (equation 4)."""
    if any(farads < 0 for farads, _ in node.couplings) or node.miller < 0:
        raise BalanceError("a capacitance on SUM is negative")
    if node.linear() <= 0 and node.gate is None:
        raise BalanceError("SUM holds no capacitance")
    low, high = node.bounds()
    at_low, at_high = node.residual(low), node.residual(high)
    if at_low > 0 or at_high < 0:
        raise BalanceError(f"the charge balance has no root between {low:.4f} and {high:.4f} V "
                           f"(residual {at_low:.3e} to {at_high:.3e} C)")
    return brentq(node.residual, low, high, xtol=1e-9, rtol=1e-12, maxiter=200)


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------
def word_couplings(bits, mismatched, vdd, still=()):
    """Couplings of a word whose bit capacitors are `bits` (farads), with the bits in `mismatched` at 0."""
    couplings = [(farads, 0.0 if index in mismatched else vdd) for index, farads in enumerate(bits)]
    return couplings + list(still)


def word_levels(bits, vdd, reference, extra=(), **parts):
    """phi_F for D_H = 0 and for each single mismatch: (phi_0, [phi_1 of bit 0, bit 1, ...]).

    extra holds further couplings (wiring) and parts the SumNode's other fields.
    """
    def solve(mismatched):
        couplings = word_couplings(bits, mismatched, vdd, [(reference, 0.0)] + list(extra))
        return phi_f(SumNode(vdd, couplings, **parts))
    return solve(set()), [solve({index}) for index in range(len(bits))]


def margins(phi_match, phi_miss, trip):
    """(margin_hi, margin_lo), signed: phi_F(0) above the trip and the worst D_H = 1 below it."""
    worst_miss = max(phi_miss)
    return phi_match - trip, trip - worst_miss


def ideal_margin(bits, vdd, trip=None):
    """Margin derived from phi_F(0) and phi_F(1) of equal capacitors with C_R = (m - 1) C_1 and nothing else on SUM."""
    if bits < 2:
        raise BalanceError(f"a word needs at least 2 bits, not {bits}")
    unit = 1.0
    phi_match, phi_miss = word_levels([unit] * bits, vdd, (bits - 1) * unit)
    high, low = margins(phi_match, phi_miss, vdd / 2 if trip is None else trip)
    return min(high, low)


# ------------------------------------------------------------------------------
# Autozeroed SUM, equations (5) to (7)
# ------------------------------------------------------------------------------
@dataclass
class ZeroedNode:
    """SUM of an autozeroed word, which the closed gate holds at the trip in reset.

    couplings: (farads, swing) pairs, the swing being the far plate's move from reset to the decision
    (a mismatching bit capacitor -VDD, a matching one 0, C_Z to REF +VDD).
    gate: Q_g(V) of the enabled inverter's input with MID on its transfer curve, taken from the trip.
    injected: the charge that the gate leaves on SUM as it opens (positive raises SUM).
    miller: wiring from SUM to MID, both at the trip in reset.
    """
    vdd: float
    trip: float
    couplings: list
    gate: Curve | None = None
    injected: float = 0.0
    miller: float = 0.0
    mid: Curve | None = None

    def linear(self):
        return sum(farads for farads, _ in self.couplings) + self.miller

    def drive(self):
        """Numerator of equation (5): the charge that the moving plates and the gate push onto SUM."""
        return sum(farads * swing for farads, swing in self.couplings) + self.injected

    def residual(self, phi):
        rise = phi - self.trip
        total = sum(farads * (rise - swing) for farads, swing in self.couplings) - self.injected
        if self.gate is not None:
            total += self.gate(phi) - self.gate(self.trip)
        if self.miller:
            if self.mid is None:
                raise BalanceError("wiring to MID needs MID's transfer curve")
            total += self.miller * (rise - (self.mid(phi) - self.mid(self.trip)))
        return float(total)

    def total(self, phi):
        """C_tot of equation (5) at phi, the gate and the MID wiring as effective capacitances."""
        rise = phi - self.trip
        if abs(rise) < 1e-9:
            raise BalanceError("C_tot is taken between the trip and phi_F, which coincide")
        return self.drive() / rise

    def bounds(self):
        low, high = -2 * self.vdd, 3 * self.vdd
        for curve in (self.gate, self.mid if self.miller else None):
            if curve is not None:
                low, high = max(low, curve.low), min(high, curve.high)
        return low, high


def zeroed_phi(node):
    """v(SUM) at the decision of an autozeroed word: the root of equation (5)."""
    if any(farads < 0 for farads, _ in node.couplings) or node.miller < 0:
        raise BalanceError("a capacitance on SUM is negative")
    if node.linear() <= 0 and node.gate is None:
        raise BalanceError("SUM holds no capacitance")
    low, high = node.bounds()
    if not low <= node.trip <= high:
        raise BalanceError(f"the trip {node.trip:.4f} V lies outside {low:.4f} to {high:.4f} V")
    if node.residual(node.trip) == 0:
        return node.trip
    at_low, at_high = node.residual(low), node.residual(high)
    if at_low > 0 or at_high < 0:
        raise BalanceError(f"equation (5) has no root between {low:.4f} and {high:.4f} V "
                           f"(residual {at_low:.3e} to {at_high:.3e} C)")
    return brentq(node.residual, low, high, xtol=1e-9, rtol=1e-12, maxiter=200)


def zeroed_couplings(bits, zero, mismatched, vdd, still=()):
    """Bit capacitors `bits` (farads) with those in `mismatched` falling, and C_Z rising with REF."""
    couplings = [(farads, -vdd if index in mismatched else 0.0) for index, farads in enumerate(bits)]
    return couplings + [(zero, vdd)] + list(still)


def zeroed_levels(bits, zero, vdd, trip, extra=(), **parts):
    """phi_F for D_H = 0 and for each single mismatch of an autozeroed word."""
    def solve(mismatched):
        return zeroed_phi(ZeroedNode(vdd, trip, zeroed_couplings(bits, zero, mismatched, vdd, extra), **parts))
    return solve(set()), [solve({index}) for index in range(len(bits))]


def compensated_zero(unit, injected, vdd):
    """C_Z that centres the threshold between D_H = 0 and D_H = 1: C_1 / 2 - Q_inj / VDD."""
    return unit / 2 - injected / vdd


def zeroed_threshold(bits, zero, vdd, trip, extra=(), **parts):
    """(phi_F - trip for D_H = 0 ... m, mismatching the first D_H bits; least D_H below the trip or None)."""
    rises = []
    for distance in range(len(bits) + 1):
        node = ZeroedNode(vdd, trip, zeroed_couplings(bits, zero, set(range(distance)), vdd, extra), **parts)
        rises.append(zeroed_phi(node) - trip)
    below = [distance for distance, rise in enumerate(rises) if rise < 0]
    return rises, (below[0] if below else None)


def zeroed_ideal_margin(bits, vdd, injected=0.0, parasitic=0.0):
    """Margin derived from equation (5) for equal unit capacitors with C_Z compensating Q_inj.

    injected is in units of C_1 times a volt, and parasitic (C_par, still) in units of C_1.
    """
    if bits < 2:
        raise BalanceError(f"a word needs at least 2 bits, not {bits}")
    unit = 1.0
    zero = compensated_zero(unit, injected, vdd)
    trip = vdd / 2
    still = [(parasitic * unit, 0.0)] if parasitic else []
    phi_match, phi_miss = zeroed_levels([unit] * bits, zero, vdd, trip, still, injected=injected)
    high, low = margins(phi_match, phi_miss, trip)
    return min(high, low)
