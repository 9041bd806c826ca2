# ==============================================================================
# detector.py: charge balance on SUM, equations (1) to (4)
# ==============================================================================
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

    @property
    def low(self):
        return float(self.volts[0])

    @property
    def high(self):
        return float(self.volts[-1])

    def __call__(self, v):
        if np.any(np.asarray(v) < self.low - 1e-12) or np.any(np.asarray(v) > self.high + 1e-12):
            raise BalanceError(f"{self.name}: {np.min(v):.4f} to {np.max(v):.4f} V lies outside {self.low:.4f} to {self.high:.4f} V")
        return np.interp(v, self.volts, self.values)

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
