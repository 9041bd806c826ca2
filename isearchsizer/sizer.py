# ==============================================================================
# sizer.py: sizing of fixed-trip and autozeroed words
# ==============================================================================
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from isearchsizer import kit
from isearchsizer.devices import CLOCK_L_UM, CLOCK_RATIO, HOLD_UM, LATCH, SWITCH_UM, Condition, Gate, Inverter
from isearchsizer.detector import BalanceError, SumNode, ZeroedNode, compensated_zero, phi_f, zeroed_phi
from isearchsizer.layout import bitcell
from isearchsizer.layout import frame
from isearchsizer.layout import latch as latch_floorplan
from isearchsizer.tables import DATA, TableError, load, load_autozero
from isearchsizer.wiring import Wiring

ROOT      = Path(__file__).resolve().parent.parent
SIZING    = ROOT / "sizing"

# ------------------------------------------------------------------------------
# Corners, bounds and budgets
# ------------------------------------------------------------------------------
PAIRED          = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("ss", "bcs"), ("ff", "wcs"))
# The project's skewed MOS corners with each cap corner: the fixed trip is not sized to the target there, but a
# fixed-trip word whose margin reaches zero at one of them fails without mismatch and is not served.
SKEWED          = tuple((mos, cap) for mos in ("sf", "fs") for cap in ("typ", "wcs", "bcs"))
TEMPERATURES    = (-40, 27, 125)
MC_POINT        = ("ss", "wcs", 27)
MAX_GATE_UM2    = 40.0
MAX_C1_FF       = 50.0
SCAN_STEP_UM    = 0.05
SKEW_STEP_UM    = 0.25
MARGIN_STEP_V   = 1e-4
MARGIN_SPAN_V   = (-0.1, 0.3)
QUICK_SLACK     = 0.02
DELAY_BUDGET_NS = 2.0
MID_LOAD_FF     = 10.0


class SizerError(ValueError):
    pass


class Infeasible(Exception):
    def __init__(self, reason, best=None):
        super().__init__(reason)
        self.reason, self.best = reason, best


@dataclass(frozen=True)
class Point:
    mos: str
    cap: str
    vdd: float
    temp: float

    @property
    def condition(self):
        return Condition(self.mos, self.vdd, self.temp)

    def __str__(self):
        return f"{self.mos}/{self.cap}, {self.vdd:g} V, {self.temp:g} C"


def points(vdd, pairs, supplies):
    """Every pair of MOS and cap corners at each characterised supply from vdd up, at each temperature."""
    supplies = [value for value in supplies if value >= vdd - 1e-9]
    return [Point(mos, cap, supply, temp) for mos, cap in pairs for supply in supplies for temp in TEMPERATURES]


def check_request(bits, vdd, target, supplies):
    if int(bits) != bits or bits < 2:
        raise SizerError(f"a word needs a whole number of at least 2 bits, not {bits}")
    if not 0 < vdd <= kit.VDD_MAX_V:
        raise SizerError(f"VDD {vdd:g} V lies outside the kit's range (0 to {kit.VDD_MAX_V:g} V for the lv devices)")
    if not any(abs(vdd - supply) < 1e-9 for supply in supplies):
        raise SizerError(f"VDD {vdd:g} V is not characterised: the tables hold {', '.join(f'{s:g}' for s in supplies)} V")
    if not target > 0:
        raise SizerError(f"target margin/sigma {target:g} is not positive")


def quiet_wiring(wiring, bits, side):
    """Wiring to quiet nets at a trial unit side, in F.

    It is the extracted word's own, stretched with the word's length as the trial side changes the bit cells'
    pitch: the VSS rails and SUM's strip run the whole word. The settling loop ends only when the side that it
    solves for is the side that it extracted, where the stretch is 1.
    """
    still = wiring.still * 1e-15
    if wiring.side <= 0:
        return still
    def length(unit):
        return bits * bitcell.geometry(unit)[0] + wiring.rest
    return still * length(side) / length(wiring.side)


def take_wiring(word):
    """The wiring terms that both detectors' words share, from word.wiring (None: ideal parts)."""
    wiring = word.wiring or Wiring(word.bits)
    if wiring.bits != word.bits:
        raise SizerError(f"the wiring of {wiring.source} is of a {wiring.bits}-bit word, not {word.bits} bits")
    word.wired = wiring
    word.miller = wiring.mid * 1e-15
    word.plate = wiring.plate_per_bit * 1e-15
    return wiring


# ------------------------------------------------------------------------------
# One word on the tables
# ------------------------------------------------------------------------------
@dataclass
class Word:
    """An inverter size with its tables at each point, and SUM's wiring from an extracted word (none: ideal parts)."""
    bits: int
    size: Inverter
    points: list
    tables: object
    wiring: Wiring = None
    trips: np.ndarray = field(init=False)

    def __post_init__(self):
        wiring = take_wiring(self)
        self.moving = [(wiring.rst * 1e-15, -1.0), (wiring.lat * 1e-15, 1.0), (wiring.latb * 1e-15, -1.0)]
        self.trips, self.gates, self.mids, self.switches, self.injected = [], [], [], [], []
        for point in self.points:
            key = (point.condition, self.size)
            try:
                self.trips.append(self.tables.trips[key])
                self.gates.append(self.tables.gates[key])
                self.mids.append(self.tables.mids[key])
                self.switches.append(self.tables.switches[point.condition])
                self.injected.append(self.tables.injected[point.condition])
            except KeyError:
                raise TableError(f"the tables hold no {self.size} at {point}") from None
        self.trips = np.array(self.trips)

    def still(self, side):
        return quiet_wiring(self.wired, self.bits, side)

    def unit(self, side, point):
        return kit.mim_ff(side, side, point.cap, point.temp) * 1e-15 + self.plate

    def reference(self, width, side, point):
        return kit.mim_ff(width, side, point.cap, point.temp) * 1e-15

    def node(self, index, side, width, mismatches):
        """SUM at one point with `mismatches` bit capacitors at 0 V; no C_R when width is None."""
        point = self.points[index]
        unit = self.unit(side, point)
        couplings = [(unit, point.vdd)] * (self.bits - mismatches) + [(unit, 0.0)] * mismatches
        if width is not None:
            couplings.append((self.reference(width, side, point), 0.0))
        couplings.append((self.still(side), 0.0))
        couplings += [(farads, sign * point.vdd) for farads, sign in self.moving]
        return SumNode(point.vdd, couplings, self.gates[index], self.switches[index], self.injected[index],
                       self.miller, self.mids[index])

    def levels(self, side, width):
        """phi_F(0) and phi_F(1) at every point, by the charge balance."""
        match = np.array([phi_f(self.node(k, side, width, 0)) for k in range(len(self.points))])
        miss = np.array([phi_f(self.node(k, side, width, 1)) for k in range(len(self.points))])
        return match, miss

    def line_margins(self, side, width):
        """(hi, lo) at every point as the benches read them (architecture section 1.3): (1 - x*) step and x* step,
        x* being the level of one mismatching bit's line, over VDD, at which SUM reaches the trip. The balance is
        linear in that plate's swing, so x* = Q(trip) / (C_unit VDD), Q(trip) being the D_H = 1 node's charge
        balance at the trip; SUM's capacitance varies with its level (the inverter's gate), so x* is not
        (trip - phi_F(1)) / step, and at m = 4 the two readings differ by up to 8 mV (doc/sizer.rst, section 5.3)."""
        match, miss = self.levels(side, width)
        hi, lo = [], []
        for index, point in enumerate(self.points):
            node = self.node(index, side, width, 1)
            x_star = node.residual(float(self.trips[index])) / (self.unit(side, point) * point.vdd)
            step = match[index] - miss[index]
            hi.append((1 - x_star) * step)
            lo.append(x_star * step)
        return np.array(hi), np.array(lo)

    # --------------------------------------------------------------------------
    # Widest margin over every point, and the C_R width that gives it
    # --------------------------------------------------------------------------
    def prepare(self):
        """Gate, switch and MID-wiring charge at trip +- every trial margin; these do not depend on the side."""
        if hasattr(self, "margins"):
            return
        self.margins = np.arange(MARGIN_SPAN_V[0], MARGIN_SPAN_V[1], MARGIN_STEP_V)
        self.vdds = np.array([point.vdd for point in self.points])
        self.above = self.trips[:, None] + self.margins[None, :]
        self.below = self.trips[:, None] - self.margins[None, :]
        self.positive_below = self.below > 0
        self.extra_above = np.array([self.extra(k, self.above[k]) for k in range(len(self.points))])
        self.extra_below = np.array([self.extra(k, self.below[k]) for k in range(len(self.points))])
        moving = sum(farads * sign for farads, sign in self.moving)
        self.fixed_drive = self.vdds * moving - self.miller * self.vdds - np.array(self.injected)
        self.fixed_linear = sum(farads for farads, _ in self.moving) + self.miller

    def best_width(self, side):
        """(margin, width of C_R) that maximise the worst margin; width not yet held to the kit's minimum."""
        self.prepare()
        unit = np.array([self.unit(side, point) for point in self.points])
        linear = self.bits * unit + self.still(side) + self.fixed_linear
        drive_match = self.bits * unit * self.vdds + self.fixed_drive
        drive_miss = drive_match - unit * self.vdds

        # C_R below which phi_F(0) clears the trip by the margin, and above which phi_F(1) stays under it. The
        # arithmetic is (drive - linear * level - extra) / level, then (C - offset) / slope, in that order, worked in
        # place: this is the sizer's innermost loop, and the doubles are those of the plain expression.
        offset = np.array([kit.mim_ff(0.0, side, point.cap, point.temp) for point in self.points]) * 1e-15
        slope = np.array([kit.mim_ff(1.0, side, point.cap, point.temp) for point in self.points]) * 1e-15 - offset
        def bound(drive, level, extra):
            found = np.multiply(linear[:, None], level)
            np.subtract(drive[:, None], found, out=found)
            found -= extra
            found /= level
            found -= offset[:, None]
            found /= slope[:, None]
            return found

        with np.errstate(invalid="ignore", divide="ignore"):
            high = bound(drive_match, self.above, self.extra_above)
            low = bound(drive_miss, self.below, self.extra_below)
        # A C_R that is not a number (outside the tables, or a level at 0 V) bounds nothing that way
        high[~np.isfinite(high)] = -np.inf
        low[~(np.isfinite(low) & self.positive_below)] = np.inf
        high_width = high.min(axis=0)
        low_width = low.max(axis=0)
        feasible = np.nonzero(low_width <= high_width)[0]
        if len(feasible) == 0:
            return None
        last = feasible[-1]
        return float(self.margins[last]), float((low_width[last] + high_width[last]) / 2)

    def extra(self, index, phi):
        """Gate, switch and MID-wiring charge at phi, nan outside the tables."""
        gate, switch, mid = self.gates[index], self.switches[index], self.mids[index]
        inside = (phi >= gate.low) & (phi <= gate.high) & (phi >= switch.low) & (phi <= switch.high)
        clipped = np.clip(phi, gate.low, gate.high)
        value = (np.interp(clipped, gate.volts, gate.values) - gate.values[0]
                 + np.interp(clipped, switch.volts, switch.values) - switch.values[0]
                 - self.miller * np.interp(clipped, mid.volts, mid.values))
        return np.where(inside, value, np.nan)


# ------------------------------------------------------------------------------
# Sigma at the Monte Carlo point
# ------------------------------------------------------------------------------
def capacitor_sigma(word, side, width, index):
    """Spread of phi_F(0) and phi_F(1) from cap_cmim mismatch at one point, in V."""
    spreads = []
    for mismatches in (0, 1):
        node = word.node(index, side, width, mismatches)
        phi = phi_f(node)
        step = 1e-4
        slope = (node.residual(phi + step) - node.residual(phi - step)) / (2 * step)
        unit = kit.MIM_MISMATCH / side * word.unit(side, word.points[index])
        reference = kit.MIM_MISMATCH / math.sqrt(width * side) * word.reference(width, side, word.points[index])
        variance = sum(((phi - swing) / slope * unit) ** 2 for farads, swing in node.couplings[:word.bits])
        variance += (phi / slope * reference) ** 2
        spreads.append(math.sqrt(variance))
    return spreads


@dataclass
class Design:
    bits: int
    vdd: float
    target: float
    size: Inverter
    side: float
    width: float
    margin: float
    worst: str
    sigma_trip: float
    sigma_cap: float
    match: np.ndarray
    miss: np.ndarray
    points: list
    trips: np.ndarray
    area: float
    delay: float | None = None
    delay_at: str = ""
    skewed: list = field(default_factory=list)

    @property
    def sigma(self):
        return math.hypot(self.sigma_trip, self.sigma_cap)

    @property
    def ratio(self):
        return self.margin / self.sigma

    @property
    def c1_ff(self):
        return kit.mim_ff(self.side, self.side)

    @property
    def cr_ff(self):
        return kit.mim_ff(self.width, self.side)


# ------------------------------------------------------------------------------
# Area estimate, from the generators' floorplan
# ------------------------------------------------------------------------------
def activ(width, length, fingers):
    return 0.3 + fingers * (length + 0.38)


def floorplan_area(bits, size, side, cap_width, nmos_extra, pmos_extra=0.0, cap_height=0.0):
    """Bounding box of a word: bit cells, the detector's capacitor and two transistor rows, and the latch."""
    bit_width, bit_height, _, _ = bitcell.geometry(side)
    nmos_row = activ(CLOCK_RATIO * size.wn, CLOCK_L_UM, CLOCK_RATIO * size.fingers_n) + activ(size.wn, size.l, size.fingers_n) \
        + nmos_extra + 1.0
    pmos_row = activ(CLOCK_RATIO * size.wp, CLOCK_L_UM, CLOCK_RATIO * size.fingers_p) + activ(size.wp, size.l, size.fingers_p) \
        + pmos_extra + 0.5
    plan = frame.plan_for({"finger_n_um": size.wn / size.fingers_n, "finger_p_um": size.wp / size.fingers_p,
                           "latch_p_um": max(LATCH["forward_wp_um"], LATCH["keeper_wp_um"])})
    detector_width = 0.8 + cap_width + 0.6 + 0.8 + 0.96 + max(nmos_row, pmos_row) + 2.36
    height = max(bit_height, plan["height"], cap_height)
    # TopMetal1 VSS rails centred on both edges, and their tie column at the left end
    mim = bitcell.geometry(side)[2]
    bottom, top = frame.rail_edges(frame.SUM_LOWEST, max(mim.y1, bitcell.rail_y(mim) + bitcell.SUM_WIDTH / 2), height)
    return (frame.TIE_WIDTH + bits * bit_width + detector_width + latch_width()) * (top - bottom)


def word_area(bits, size, side, width):
    return floorplan_area(bits, size, side, width, activ(*SWITCH_UM, 1))


def latch_width():
    return latch_floorplan.FIRST_COLUMN + (len(latch_floorplan.COLUMNS) - 1) * latch_floorplan.COLUMN_PITCH \
        + 0.81 + latch_floorplan.EDGE


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def side_limit(max_c1):
    """Largest unit side on the grid whose cap_cmim holds no more than max_c1 fF at typ."""
    side = kit.snap(math.floor(kit.mim_side_um(max_c1) / kit.GRID_UM + 1e-6) * kit.GRID_UM)
    while kit.mim_ff(side, side) > max_c1 + 1e-9:
        side = kit.snap(side - kit.GRID_UM)
    return side


def kit_width(width):
    """C_R width on the grid, at least the kit's least cap_cmim."""
    return max(kit.MIM_MIN_SIDE_UM, kit.snap(math.ceil(width / kit.GRID_UM - 1e-6) * kit.GRID_UM))


def quick_ratio(word, side, fit_sigma, mc_index):
    found = word.best_width(side)
    if found is None:
        return None
    margin, width = found
    width = max(width, kit.MIM_MIN_SIDE_UM)
    sigma_cap = max(capacitor_sigma(word, side, width, mc_index))
    return margin / math.hypot(fit_sigma, sigma_cap), margin, width


def evaluate(word, side, fit_sigma, mc_index, target):
    """A drawn design at this side: C_R on the grid, margins from the charge balance at every point."""
    found = word.best_width(side)
    if found is None:
        return None
    width = kit_width(found[1])
    match, miss = word.levels(side, width)
    margin, where = worst_point(match - word.trips, word.trips - miss, word.points)
    sigma_cap = max(capacitor_sigma(word, side, width, mc_index))
    return Design(word.bits, 0.0, target, word.size, side, width, margin, where, fit_sigma, sigma_cap, match, miss,
                  word.points, word.trips, word_area(word.bits, word.size, side, width))


def meets(design, target):
    return design.ratio >= target


def worst_point(high, low, chosen):
    """Least signed margin over the points and both sides, with where it falls."""
    worst = np.minimum(high, low)
    index = int(np.argmin(worst))
    side_name = "match side" if high[index] <= low[index] else "D_H = 1 side"
    return float(worst[index]), f"{chosen[index]}, {side_name}"


def least_area(designs):
    """The design of least area; equal areas go to the smaller inverter, then the smaller C_1."""
    return min(designs, key=lambda design: (round(design.area, 6), design.size, design.side))


def least_side(word, fit_sigma, mc_index, target, limit, area_cap=math.inf, floor=kit.MIM_MIN_SIDE_UM):
    """Least unit side (5 nm grid) whose design meets the target, or None.

    Sides whose word could not be smaller than area_cap, even with the least C_R, are not tried.
    """
    if word_area(word.bits, word.size, kit.MIM_MIN_SIDE_UM, kit.MIM_MIN_SIDE_UM) >= area_cap:
        return None

    # margin/sigma rises with C_1 at a fixed inverter, so a miss at the bound ends the search.
    # The quick ratio takes C_R off the grid, so it only screens; evaluate() decides.
    at_bound = quick_ratio(word, limit, fit_sigma, mc_index)
    if at_bound is None or at_bound[0] < target * (1 - QUICK_SLACK):
        return None
    sides = np.round(np.arange(floor, limit + 1e-9, SCAN_STEP_UM), 3)
    if sides[-1] < limit - 1e-9:
        sides = np.append(sides, limit)
    previous = None
    for side in sides:
        if word_area(word.bits, word.size, side, kit.MIM_MIN_SIDE_UM) >= area_cap:
            return None
        quick = quick_ratio(word, side, fit_sigma, mc_index)
        if quick is not None and quick[0] >= target * (1 - QUICK_SLACK):
            start = floor if previous is None else previous
            for fine in np.round(np.arange(start, side + 1e-9, kit.GRID_UM), 3):
                design = evaluate(word, fine, fit_sigma, mc_index, target)
                if design is not None and meets(design, target):
                    return design
        previous = side
    return None


def delay_check(design, tables):
    """Slowest SUM-to-MID delay at the ss points for the match-side overdrive, against the budget."""
    worst, where = 0.0, ""
    for index, point in enumerate(design.points):
        if point.mos != "ss":
            continue
        overdrive = (design.match[index] - design.trips[index]) * 1e3
        table = tables.delays.get((point.condition, design.size))
        if table is None:
            raise TableError(f"no SUM-to-MID delay of {design.size} at {point}")
        delay = interpolate_delay(table, overdrive, MID_LOAD_FF)
        if delay is None:
            return None, f"overdrive {overdrive:.1f} mV at {point} lies below the delay table"
        if delay > worst:
            worst, where = delay, str(point)
    return worst, where


def interpolate_delay(table, overdrive_mv, load_ff):
    drives = sorted({drive for drive, _ in table})
    if overdrive_mv < drives[0]:
        return None
    overdrive_mv = min(overdrive_mv, drives[-1])
    loads = sorted({mid_load for _, mid_load in table})
    at_load = []
    for mid_load in loads:
        values = [table[drive, mid_load] for drive in drives]
        at_load.append(float(np.interp(math.log(overdrive_mv), np.log(drives), values)))
    return float(np.interp(load_ff, loads, at_load))


def size(bits, vdd, target, folder=DATA, max_gate=MAX_GATE_UM2, max_c1=MAX_C1_FF, pairs=PAIRED, wiring=None,
         floor=0.0):
    """The least-area design that meets the target with SUM's wiring as given (None: ideal parts), with a unit
    side of at least floor um (the settling loop raises it to break a cycle between two drawings).

    Raises Infeasible, with the design of highest margin/sigma found within bounds, when none meets it.
    """
    tables = load(folder)
    supplies = tables.supplies()
    check_request(bits, vdd, target, supplies)
    if max_c1 > MAX_C1_FF or max_gate > MAX_GATE_UM2:
        raise SizerError(f"bounds may only tighten C_1 <= {MAX_C1_FF:g} fF and W L <= {MAX_GATE_UM2:g} um2")
    limit = side_limit(max_c1)
    if limit < kit.MIM_MIN_SIDE_UM:
        raise SizerError(f"C_1 bound {max_c1:g} fF lies under the kit's least cap_cmim")
    chosen = points(vdd, pairs, supplies)
    mc_point = Point(MC_POINT[0], MC_POINT[1], vdd, MC_POINT[2])
    if mc_point not in chosen:
        chosen.append(mc_point)
    mc_index = chosen.index(mc_point)

    # Small inverters first, so that the area found early prunes the larger ones
    designs, best, skew_best = [], None, None
    candidates = sorted(tables.sizes(), key=lambda size: (size.wn * (1 + size.ratio) * size.l, size))
    for candidate in candidates:
        if candidate.wn * candidate.l > max_gate + 1e-9:
            continue
        word = Word(bits, candidate, chosen, tables, wiring)
        sigma_trip = tables.sigma_fit(vdd, candidate.l).at(candidate.wn * candidate.l) * 1e-3
        area_cap = min((design.area for design in designs), default=math.inf)
        design = least_side(word, sigma_trip, mc_index, target, limit, area_cap, max(kit.MIM_MIN_SIDE_UM, floor))
        if design is None and area_cap < math.inf:
            continue
        if design is None:
            edge = evaluate(word, limit, sigma_trip, mc_index, target)
            if edge is not None:
                edge.vdd = vdd
                if best is None or edge.ratio > best.ratio:
                    best = edge
            continue
        design.vdd = vdd
        design.delay, design.delay_at = delay_check(design, tables)
        if design.delay is None or design.delay > DELAY_BUDGET_NS:
            if best is None or design.ratio > best.ratio:
                best = design
            continue
        design.skewed = skewed_margins(design, tables, wiring)
        if skewed_worst(design)[0] <= 0:
            if skew_best is None or skewed_worst(design)[0] > skewed_worst(skew_best)[0]:
                skew_best = design
            # A larger C_1 shrinks the share of SUM's capacitance that the cap corner does not scale
            design = least_skewed_side(word, design, sigma_trip, mc_index, target, limit, area_cap, tables, wiring)
            if design is None:
                continue
            design.delay, design.delay_at = delay_check(design, tables)
            if design.delay is None or design.delay > DELAY_BUDGET_NS:
                continue
        designs.append(design)

    if not designs and skew_best is not None:
        raise Infeasible(skewed_reason(target, skew_best), skew_best)
    if not designs:
        if best is not None:
            best.skewed = skewed_margins(best, tables, wiring)
            if best.delay is None:
                best.delay, best.delay_at = delay_check(best, tables)
        raise Infeasible(binding_reason(bits, vdd, target, best, max_c1, max_gate), best)
    return least_area(designs)


def binding_reason(bits, vdd, target, best, max_c1, max_gate):
    ideal = vdd / (2 * (2 * bits - 1)) * 1e3
    if best is None:
        return (f"no inverter of W L <= {max_gate:g} um2 with C_1 <= {max_c1:g} fF balances the word at every point: "
                f"the trip spread and the cap-corner shift exceed the ideal margin of {ideal:.1f} mV")
    where = f"Wn {best.size.wn:g} / Wp {best.size.wp:g} / L {best.size.l:g} um, C_1 {best.c1_ff:.1f} fF"
    if best.margin <= 0:
        return (f"the worst-corner margin is {best.margin * 1e3:.1f} mV at best ({where}, {best.worst}): the trip spread "
                f"and the cap-corner shift exceed the ideal margin of {ideal:.1f} mV")
    if best.ratio < target:
        return (f"margin/sigma reaches only {best.ratio:.2f} against {target:g} ({where}: worst margin {best.margin * 1e3:.1f} mV "
                f"at {best.worst}, sigma {best.sigma * 1e3:.2f} mV) within C_1 <= {max_c1:g} fF and W L <= {max_gate:g} um2")
    return (f"every size that meets margin/sigma {target:g} misses the {DELAY_BUDGET_NS:g} ns SUM-to-MID budget "
            f"(best {where}: {best.delay_at or 'no delay'})")


def least_skewed_side(word, design, fit_sigma, mc_index, target, limit, area_cap, tables, wiring):
    """Least unit side over the design's at which it still meets the target and its margins at the skewed corners
    stay above zero, or None. Sides are tried SKEW_STEP_UM apart, then halved down to the drawing grid."""
    def at(side):
        found = evaluate(word, side, fit_sigma, mc_index, target)
        if found is None or not meets(found, target):
            return None
        found.vdd = design.vdd
        found.skewed = skewed_margins(found, tables, wiring)
        return found if skewed_worst(found)[0] > 0 else None

    # The skewed margins rise with C_1 at a fixed inverter, as margin/sigma does, so a miss at the bound ends it.
    if at(limit) is None:
        return None
    previous = design.side
    sides = list(np.round(np.arange(design.side + SKEW_STEP_UM, limit + 1e-9, SKEW_STEP_UM), 3))
    if not sides or sides[-1] < limit - 1e-9:
        sides.append(limit)
    for side in sides:
        if word_area(word.bits, word.size, side, kit.MIM_MIN_SIDE_UM) >= area_cap:
            return None
        found = at(side)
        if found is not None:
            low, high = previous, side
            while high - low > kit.GRID_UM + 1e-9:
                middle = kit.snap((low + high) / 2)
                if middle in (low, high):
                    break
                better = at(middle)
                if better is not None:
                    high, found = middle, better
                else:
                    low = middle
            return found
        previous = side
    return None


def skewed_worst(design):
    """Least margin at the skewed corners, with its point and side."""
    if not design.skewed:
        raise SizerError("the design carries no margins at the skewed corners")
    margin, point, side_name = min(((min(high, low), point, "match side" if high <= low else "D_H = 1 side")
                                    for point, high, low in design.skewed), key=lambda found: found[0])
    return margin, point, side_name


def skewed_reason(target, design):
    margin, point, side_name = skewed_worst(design)
    where = f"Wn {design.size.wn:g} / Wp {design.size.wp:g} / L {design.size.l:g} um, C_1 {design.c1_ff:.1f} fF"
    return (f"every size that meets margin/sigma {target:g} leaves a margin at or below zero at a skewed MOS corner, "
            f"where the fixed trip moves against SUM without any mismatch (best {where}: {margin * 1e3:.1f} mV at "
            f"{point}, {side_name}); the autozeroed detector (--detector autozero) holds its threshold there")


def skewed_margins(design, tables, wiring=None):
    """Margins of the chosen design at the skewed MOS corners, which the fixed trip is not sized for."""
    found = []
    chosen = points(design.vdd, SKEWED, tables.supplies())
    word = Word(design.bits, design.size, chosen, tables, wiring)
    match, miss = word.levels(design.side, design.width)
    for index, point in enumerate(chosen):
        found.append((point, float(match[index] - word.trips[index]), float(word.trips[index] - miss[index])))
    return found


# ------------------------------------------------------------------------------
# Autozeroed word, equations (5) to (7)
# ------------------------------------------------------------------------------
AZ_PAIRS          = tuple((mos, cap) for mos in kit.MOS_CORNERS for cap in kit.CAP_CORNERS)
AZ_REFERENCE      = ("tt", "typ", 27)
NOMINAL           = ("tt", 1.2, 27)
RESET_NS          = 5.0
ENERGY_BUDGET_PJ  = 0.2
# RST is high for CLK low (5 ns of the 10 ns cycle) less about 1 ns of PHI and RST edges
RESET_BUDGET_NS   = 4.0
# Half of the 2 mV that the word may spread with search history, as extraction and MID's wiring add to the deck's figure
HISTORY_BUDGET_MV = 1.0
WAKE_POINT        = ("ss", 1.08, -40)
BOLTZMANN         = 1.380649e-23


@dataclass
class AzWord:
    """An inverter and gate pair with its tables at each point, and SUM's wiring from an extracted word."""
    bits: int
    size: Inverter
    gate: Gate
    points: list
    tables: object
    wiring: Wiring = None

    def __post_init__(self):
        wiring = take_wiring(self)
        # REF rises with C_Z's plate; the other bitline of each bit falls in a match, as the lines are high in reset
        self.moving = [(wiring.rst * 1e-15, -1.0), (wiring.rstb * 1e-15, 1.0), (wiring.lat * 1e-15, 1.0),
                       (wiring.latb * 1e-15, -1.0), (wiring.ref * 1e-15, 1.0), (wiring.counter * 1e-15, -1.0)]
        self.trips, self.gates, self.mids, self.injected = [], [], [], []
        for point in self.points:
            condition = point.condition
            try:
                self.trips.append(self.tables.trips[condition, self.size])
                self.gates.append(self.tables.gates[condition, self.size])
                self.mids.append(self.tables.mids[condition, self.size])
                self.injected.append(self.tables.injected[condition, self.size, self.gate])
            except KeyError:
                raise TableError(f"the autozero tables hold no {self.size} with {self.gate} at {point}") from None
        self.trips = np.array(self.trips)

    def unit(self, side, point):
        return kit.mim_ff(side, side, point.cap, point.temp) * 1e-15 + self.plate

    def zero(self, zero_side, point):
        return kit.mim_ff(zero_side, zero_side, point.cap, point.temp) * 1e-15

    def still(self, side):
        return quiet_wiring(self.wired, self.bits, side)

    def gate_off(self, point):
        try:
            return self.tables.gate_off[point.condition, self.gate]
        except KeyError:
            raise TableError(f"the autozero tables hold no open {self.gate} at {point}") from None

    def load(self, point, side, zero):
        """Everything on SUM but the inverter, in F, as the injection and wake tables load SUM."""
        return (self.bits * self.unit(side, point) + zero + self.still(side) + self.gate_off(point)
                + sum(farads for farads, _ in self.moving) + self.miller)

    def charge(self, index, load):
        """Q_inj at a SUM load. It moves under 10 % over the table's loads, so the end values hold outside them."""
        table = self.injected[index]
        loads = sorted(table)
        return float(np.interp(load * 1e15, loads, [table[value] for value in loads]))

    def zero_side(self, side, reference):
        """(side of the square C_Z on the grid or None under the kit's least cap_cmim, C_Z wanted, Q_inj) at the reference."""
        point = self.points[reference]
        unit = self.unit(side, point)
        injected = self.charge(reference, self.load(point, side, unit / 2))
        wanted = compensated_zero(unit, injected, point.vdd)
        if wanted * 1e15 < kit.mim_ff(kit.MIM_MIN_SIDE_UM, kit.MIM_MIN_SIDE_UM) - 1e-9:
            return None, wanted, injected
        return max(kit.MIM_MIN_SIDE_UM, kit.snap(kit.mim_side_um(wanted * 1e15))), wanted, injected

    def node(self, index, side, zero_side, mismatches):
        point = self.points[index]
        unit, zero, vdd = self.unit(side, point), self.zero(zero_side, point), point.vdd
        couplings = [(unit, 0.0)] * (self.bits - mismatches) + [(unit, -vdd)] * mismatches
        couplings += [(zero, vdd), (self.still(side), 0.0), (self.gate_off(point), 0.0)]
        couplings += [(farads, sign * vdd) for farads, sign in self.moving]
        injected = self.charge(index, self.load(point, side, zero))
        return ZeroedNode(vdd, float(self.trips[index]), couplings, self.gates[index], injected, self.miller, self.mids[index])

    def levels(self, side, zero_side):
        """phi_F(0) and phi_F(1) at every point, by equation (5)."""
        count = len(self.points)
        match = np.array([zeroed_phi(self.node(k, side, zero_side, 0)) for k in range(count)])
        miss = np.array([zeroed_phi(self.node(k, side, zero_side, 1)) for k in range(count)])
        return match, miss


@dataclass
class AzDesign:
    bits: int
    vdd: float
    target: float
    size: Inverter
    gate: Gate
    side: float
    zero_side: float
    injected: float
    margin: float
    worst: str
    sigma_mos: float
    sigma_cap: float
    sigma_noise: float
    total: float
    match: np.ndarray
    miss: np.ndarray
    points: list
    trips: np.ndarray
    area: float
    crowbar: float = 0.0
    wake: float | None = None
    reset: float | None = None
    reset_at: str = ""
    history: float | None = None
    history_at: str = ""

    @property
    def sigma(self):
        return math.sqrt(self.sigma_mos ** 2 + self.sigma_cap ** 2 + self.sigma_noise ** 2)

    @property
    def ratio(self):
        return self.margin / self.sigma

    @property
    def c1_ff(self):
        return kit.mim_ff(self.side, self.side)

    @property
    def cz_ff(self):
        return kit.mim_ff(self.zero_side, self.zero_side)

    @property
    def energy(self):
        return self.crowbar * NOMINAL[1] * RESET_NS * 1e-9


def az_word_area(bits, size, gate, side, zero_side):
    return floorplan_area(bits, size, side, zero_side, activ(gate.wn, gate.l, 1) + activ(*HOLD_UM, 1),
                          activ(gate.wp, gate.l, 1), bitcell.geometry(zero_side)[1])


def az_sigma(word, side, zero_side, mc_index):
    """(MOS mismatch, cap_cmim mismatch, kT/C) spreads of phi_F - V_T at the Monte Carlo point in V, and C_tot there."""
    point = word.points[mc_index]
    spreads, levels = [], []
    for mismatches in (0, 1):
        node = word.node(mc_index, side, zero_side, mismatches)
        phi = zeroed_phi(node)
        levels.append(phi)
        step = 1e-4
        slope = (node.residual(phi + step) - node.residual(phi - step)) / (2 * step)
        rise = phi - node.trip
        unit = kit.MIM_MISMATCH / side * kit.mim_ff(side, side, point.cap, point.temp) * 1e-15
        zero = kit.MIM_MISMATCH / zero_side * word.zero(zero_side, point)
        variance = sum(((rise - swing) / slope * unit) ** 2 for _, swing in node.couplings[:word.bits])
        variance += ((rise - point.vdd) / slope * zero) ** 2
        spreads.append(math.sqrt(variance))

    # MOS mismatch moves charge, so the deck's spread is carried over by the ratio of C_tot
    total = word.unit(side, point) * point.vdd / (levels[0] - levels[1])
    try:
        condition, spread, deck_total = word.tables.sigma[word.size, word.gate]
    except KeyError:
        raise TableError(f"no autozero sigma of {word.size} with {word.gate}") from None
    if (condition.mos, condition.vdd, condition.temp) != (point.mos, point.vdd, point.temp):
        raise TableError(f"the autozero sigma is taken at {condition.name}, not at {point}")
    noise = math.sqrt(BOLTZMANN * (point.temp + 273.15) / total)
    return spread * deck_total / total, max(spreads), noise, total


def evaluate_az(word, side, mc_index, reference, target):
    """A drawn design at this side, or None when C_Z falls under the kit's least cap_cmim."""
    zero_side, _, injected = word.zero_side(side, reference)
    if zero_side is None:
        return None
    match, miss = word.levels(side, zero_side)
    margin, where = worst_point(match - word.trips, word.trips - miss, word.points)
    mos, cap, noise, total = az_sigma(word, side, zero_side, mc_index)
    return AzDesign(word.bits, word.points[reference].vdd, target, word.size, word.gate, side, zero_side, injected, margin,
                    where, mos, cap, noise, total, match, miss, word.points, word.trips,
                    az_word_area(word.bits, word.size, word.gate, side, zero_side))


def least_az_side(word, mc_index, reference, target, limit, area_cap=math.inf, floor=kit.MIM_MIN_SIDE_UM):
    """(least unit side whose design meets the target or None, least side that C_Z allows or None)."""
    grid = np.round(np.arange(max(kit.MIM_MIN_SIDE_UM, floor), limit + 1e-9, kit.GRID_UM), 3)
    first = next((side for side in grid if word.zero_side(side, reference)[0] is not None), None)
    if first is None:
        return None, None
    if az_word_area(word.bits, word.size, word.gate, first, kit.MIM_MIN_SIDE_UM) >= area_cap:
        return None, first

    # margin/sigma rises with C_1, so a miss at the bound ends the search
    at_bound = evaluate_az(word, limit, mc_index, reference, target)
    if not meets(at_bound, target):
        return None, first
    coarse = [side for side in grid if side >= first and round((side - first) / SCAN_STEP_UM, 6) % 1 == 0]
    previous = first
    for side in coarse + [limit]:
        design = evaluate_az(word, side, mc_index, reference, target)
        if design.area >= area_cap:
            return None, first
        if meets(design, target):
            for fine in grid[(grid > previous - 1e-9) & (grid <= side + 1e-9)]:
                found = evaluate_az(word, fine, mc_index, reference, target)
                if meets(found, target):
                    return found, first
        previous = side
    return None, first


def bracketed(table, load_ff, what):
    """Largest value at the two table loads either side of load_ff: wake and reset times ring with the load."""
    loads = sorted(table)
    if not loads[0] <= load_ff <= loads[-1]:
        raise TableError(f"SUM load {load_ff:.1f} fF lies outside the {what} table's {loads[0]:g} to {loads[-1]:g} fF")
    upper = min(len(loads) - 1, int(np.searchsorted(loads, load_ff)))
    return max(table[loads[max(0, upper - 1)]], table[loads[upper]])


def settling_check(design, word, tables):
    """Wake time at the wake point and the slowest reset settling over the wake table, SUM loaded at the wcs cap corner."""
    wake, worst, where = None, 0.0, ""
    for (condition, size, gate), table in tables.wake.items():
        if (size, gate) != (design.size, design.gate):
            continue
        point = Point(condition.mos, "wcs", condition.vdd, condition.temp)
        load = word.load(point, design.side, word.zero(design.zero_side, point)) * 1e15
        reset = bracketed({key: value[1] for key, value in table.items()}, load, "wake")
        if reset > worst:
            worst, where = reset, str(point)
        if (condition.mos, condition.vdd, condition.temp) == WAKE_POINT:
            wake = bracketed({key: value[0] for key, value in table.items()}, load, "wake")
    if wake is None:
        raise TableError(f"no wake time of {design.size} with {design.gate} at {WAKE_POINT[0]}, {WAKE_POINT[1]:g} V, "
                         f"{WAKE_POINT[2]:g} C")
    return wake, worst, where


def history_check(design, word, tables):
    """Largest history spread of phi_F in V over the history table's conditions, SUM loaded at the wcs cap corner."""
    worst, where = None, ""
    for (condition, size, gate), table in tables.history.items():
        if (size, gate) != (design.size, design.gate):
            continue
        point = Point(condition.mos, "wcs", condition.vdd, condition.temp)
        load = word.load(point, design.side, word.zero(design.zero_side, point)) * 1e15
        spread = bracketed(table, load, "history")
        if worst is None or spread > worst:
            worst, where = spread, str(point)
    if worst is None:
        raise TableError(f"no history spread of {design.size} with {design.gate}")
    return worst, where


def crowbar(tables, size):
    try:
        return tables.crowbar[Condition(*NOMINAL), size]
    except KeyError:
        raise TableError(f"no crowbar current of {size} at {NOMINAL[0]}, {NOMINAL[1]:g} V, {NOMINAL[2]:g} C") from None


def size_autozero(bits, vdd, target, folder=DATA, max_c1=MAX_C1_FF, wiring=None, floor=0.0):
    """The least-area autozeroed design that meets the target with SUM's wiring as given (None: ideal parts)."""
    tables = load_autozero(folder)
    supplies = tables.base.supplies()
    check_request(bits, vdd, target, supplies)
    if max_c1 > MAX_C1_FF:
        raise SizerError(f"bounds may only tighten C_1 <= {MAX_C1_FF:g} fF")
    limit = side_limit(max_c1)
    if limit < kit.MIM_MIN_SIDE_UM:
        raise SizerError(f"C_1 bound {max_c1:g} fF lies under the kit's least cap_cmim")
    chosen = points(vdd, AZ_PAIRS, supplies)
    mc_index = chosen.index(Point(MC_POINT[0], MC_POINT[1], vdd, MC_POINT[2]))
    reference = chosen.index(Point(AZ_REFERENCE[0], AZ_REFERENCE[1], vdd, AZ_REFERENCE[2]))

    designs, verdicts = [], {"energy": [], "zero": [], "ratio": [], "reset": [], "history": []}
    # Small gates and inverters first, so that the area found early prunes the larger ones
    for size, gate in sorted(tables.candidates(), key=lambda pair: (pair[1], pair[0].wn * (1 + pair[0].ratio) * pair[0].l)):
        current = crowbar(tables, size)
        if current * NOMINAL[1] * RESET_NS * 1e-9 * 1e12 > ENERGY_BUDGET_PJ:
            verdicts["energy"].append((size, gate, current))
            continue
        word = AzWord(bits, size, gate, chosen, tables, wiring)
        area_cap = min((design.area for design in designs), default=math.inf)
        design, first = least_az_side(word, mc_index, reference, target, limit, area_cap, floor)
        if first is None:
            verdicts["zero"].append((size, gate, word.zero_side(limit, reference)))
            continue
        if design is None:
            if area_cap == math.inf:
                edge = evaluate_az(word, limit, mc_index, reference, target)
                edge.crowbar = current
                verdicts["ratio"].append(edge)
            continue
        design.crowbar = current
        design.wake, design.reset, design.reset_at = settling_check(design, word, tables)
        if design.reset > RESET_BUDGET_NS:
            verdicts["reset"].append(design)
            continue
        design.history, design.history_at = history_check(design, word, tables)
        if design.history * 1e3 > HISTORY_BUDGET_MV:
            verdicts["history"].append(design)
            continue
        designs.append(design)

    if not designs:
        tried = verdicts["ratio"] + verdicts["reset"] + verdicts["history"]
        best = max(tried, key=lambda design: design.ratio) if tried else None
        if best is not None:
            # A best design far outside the served range may load SUM beyond the wake and history tables;
            # its file then leaves those figures out.
            word = AzWord(bits, best.size, best.gate, chosen, tables, wiring)
            try:
                if best.reset is None:
                    best.wake, best.reset, best.reset_at = settling_check(best, word, tables)
                if best.history is None:
                    best.history, best.history_at = history_check(best, word, tables)
            except TableError as error:
                best.reset_at = best.reset_at or f"not evaluated: {error}"
        raise Infeasible(az_binding_reason(target, verdicts, max_c1), best)
    return least_az_area(designs)


def least_az_area(designs):
    """The design of least area; equal areas go to the lower crowbar current, then the smaller parts."""
    return min(designs, key=lambda design: (round(design.area, 6), design.crowbar, design.size, design.gate, design.side))


def az_binding_reason(target, verdicts, max_c1):
    least = kit.mim_ff(kit.MIM_MIN_SIDE_UM, kit.MIM_MIN_SIDE_UM)
    if verdicts["ratio"]:
        best = max(verdicts["ratio"], key=lambda design: design.ratio)
        return (f"margin/sigma reaches only {best.ratio:.2f} against {target:g} (inverter {best.size.wn:g} / {best.size.wp:g} / "
                f"{best.size.l:g} um, gate {best.gate.wn:g} / {best.gate.wp:g} um, C_1 {best.c1_ff:.1f} fF: worst margin "
                f"{best.margin * 1e3:.1f} mV at {best.worst}, sigma {best.sigma * 1e3:.2f} mV) within C_1 <= {max_c1:g} fF")
    if verdicts["history"]:
        best = min(verdicts["history"], key=lambda design: design.history)
        return (f"every size that meets margin/sigma {target:g} and settles in reset carries too much search history: "
                f"phi_F spreads {best.history * 1e3:.2f} mV at {best.history_at} (inverter {best.size.wn:g} / {best.size.wp:g} / "
                f"{best.size.l:g} um, gate {best.gate.wn:g} / {best.gate.wp:g} um) against {HISTORY_BUDGET_MV:g} mV")
    if verdicts["reset"]:
        best = min(verdicts["reset"], key=lambda design: design.reset)
        return (f"every size that meets margin/sigma {target:g} settles SUM too slowly in reset: {best.reset:.2f} ns at "
                f"{best.reset_at} against {RESET_BUDGET_NS:g} ns")
    if verdicts["zero"]:
        _, wanted, injected = verdicts["zero"][0][2]
        return (f"C_Z = C_1/2 - Q_inj/VDD is {wanted * 1e15:.2f} fF at the largest C_1 allowed ({max_c1:g} fF, "
                f"Q_inj {injected * 1e15:.3f} fC), under the kit's least cap_cmim of {least:.2f} fF")
    return (f"every inverter's autozero energy exceeds {ENERGY_BUDGET_PJ:g} pJ a search "
            f"(crowbar through a {RESET_NS:g} ns reset at {NOMINAL[0]}, {NOMINAL[1]:g} V)")


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
def command_line(bits, vdd, target):
    return f"isearchsizer size --bits {bits} --vdd {vdd:g} --target {target:g}"


def status_lines(status, reason, width):
    """status, and for an infeasible width its binding reason, aligned to the file's other keys."""
    if status not in ("sized", "infeasible"):
        raise SizerError(f"a sizing is sized or infeasible, not {status!r}")
    lines = [f'{"status":<{width}} = "{status}"']
    if status == "infeasible":
        lines.append(f'{"reason":<{width}} = {json.dumps(reason)}')
    return lines


def sizing_text(design, status="sized", reason=None, basis=()):
    """basis: lines of the [extraction] table that the sizing rests on, from the settling loop."""
    size = design.size
    cr_eff = (design.bits - 1) * design.c1_ff
    lines = [
        f"# generated by {command_line(design.bits, design.vdd, design.target)} (make sizing); do not edit",
        *status_lines(status, reason, 6),
        f"bits   = {design.bits}",
        f"vdd    = {design.vdd:g}",
        f"target = {design.target:g}",
        "",
        "[unit_cap]",
        f"side_um = {design.side:g}",
        "",
        "[reference_cap]",
        f"w_um = {design.width:g}",
        f"l_um = {design.side:g}",
        "",
        "[inverter]",
        f"wn_um       = {size.wn:g}",
        f"wp_um       = {size.wp:g}",
        f"l_um        = {size.l:g}",
        f"fingers_n   = {size.fingers_n}",
        f"fingers_p   = {size.fingers_p}",
        f"clock_ratio = {CLOCK_RATIO}",
        f"clock_l_um  = {CLOCK_L_UM:g}",
        "",
        "[switch]",
        f"w_um = {SWITCH_UM[0]:g}",
        f"l_um = {SWITCH_UM[1]:g}",
        "",
        "[latch]",
    ]
    lines += [f"{name:<13} = {value:g}" for name, value in LATCH.items()]
    lines += [
        "",
        "[predicted]",
        f"c1_ff             = {design.c1_ff:.3f}",
        f"cr_drawn_ff       = {design.cr_ff:.3f}",
        f"cr_ideal_ff       = {cr_eff:.3f}",
        f"worst_margin_mv   = {design.margin * 1e3:.2f}",
        f'worst_at          = "{design.worst}"',
        f"sigma_trip_mv     = {design.sigma_trip * 1e3:.3f}",
        f"sigma_cap_mv      = {design.sigma_cap * 1e3:.3f}",
        f"margin_over_sigma = {design.ratio:.2f}",
        *([f"sum_to_mid_ns     = {design.delay:.3f}"] if design.delay is not None else []),
        f"area_um2          = {design.area:.1f}",
    ]
    return "\n".join(lines + list(basis)) + "\n"


def report_text(bits, vdd, target, design=None, infeasible=None, basis=()):
    """basis: lines naming the extraction that the sizing rests on and the passes that led to it."""
    lines = [f"{command_line(bits, vdd, target)}", ""]
    if infeasible is not None:
        lines += [f"m = {bits} at {vdd:g} V is infeasible for margin/sigma {target:g}.", f"Binding reason: {infeasible}", ""]
        if design is None:
            return "\n".join(lines + list(basis)) + "\n"
        lines += ["Best sizing found within the bounds, written marked infeasible for the agreement and stretch benches:", ""]
    size = design.size
    delay = (f"{design.delay:.3f} ns at {design.delay_at}" if design.delay is not None
             else f"not met: {design.delay_at}")
    lines += [
        f"unit cap_cmim     {design.side:g} x {design.side:g} um, {design.c1_ff:.2f} fF at typ",
        f"drawn C_R         {design.width:g} x {design.side:g} um, {design.cr_ff:.2f} fF at typ "
        f"((m - 1) C_1 = {(bits - 1) * design.c1_ff:.2f} fF)",
        f"inverter          Wn {size.wn:g} / Wp {size.wp:g} / L {size.l:g} um, fingers {size.fingers_n} / {size.fingers_p}",
        f"worst margin      {design.margin * 1e3:.2f} mV at {design.worst}",
        f"sigma             {design.sigma * 1e3:.3f} mV (trip {design.sigma_trip * 1e3:.3f}, cap_cmim {design.sigma_cap * 1e3:.3f}) "
        f"at ss/wcs, {vdd:g} V, 27 C",
        f"margin/sigma      {design.ratio:.2f} (target {target:g})",
        f"SUM to MID        {delay} (budget {DELAY_BUDGET_NS:g} ns, MID load {MID_LOAD_FF:g} fF)",
        f"area estimate     {design.area:.0f} um2",
        "",
        f"{'point':<28}{'trip V':>9}{'phi_F(0) V':>12}{'phi_F(1) V':>12}{'hi mV':>8}{'lo mV':>8}",
    ]
    for index, point in enumerate(design.points):
        lines.append(f"{str(point):<28}{design.trips[index]:>9.4f}{design.match[index]:>12.4f}{design.miss[index]:>12.4f}"
                     f"{(design.match[index] - design.trips[index]) * 1e3:>8.2f}{(design.trips[index] - design.miss[index]) * 1e3:>8.2f}")
    if design.skewed:
        lines += ["", f"Skewed MOS corners, where the fixed trip is not sized to the target but must keep a margin above zero:",
                  f"{'point':<28}{'':>33}{'hi mV':>8}{'lo mV':>8}{'m/sigma':>9}"]
        for point, high, low in design.skewed:
            lines.append(f"{str(point):<28}{'':>33}{high * 1e3:>8.2f}{low * 1e3:>8.2f}{min(high, low) / design.sigma:>9.2f}")
    if basis:
        lines += [""] + list(basis)
    return "\n".join(lines) + "\n"


def az_command_line(bits, vdd, target):
    return f"{command_line(bits, vdd, target)} --detector autozero"


def az_sizing_text(design, status="sized", reason=None, basis=()):
    size, gate = design.size, design.gate
    lines = [
        f"# generated by {az_command_line(design.bits, design.vdd, design.target)}; do not edit",
        *status_lines(status, reason, 8),
        'detector = "autozero"',
        f"bits     = {design.bits}",
        f"vdd      = {design.vdd:g}",
        f"target   = {design.target:g}",
        "",
        "[unit_cap]",
        f"side_um = {design.side:g}",
        "",
        "[zero_cap]",
        f"w_um = {design.zero_side:g}",
        f"l_um = {design.zero_side:g}",
        "",
        "[inverter]",
        f"wn_um       = {size.wn:g}",
        f"wp_um       = {size.wp:g}",
        f"l_um        = {size.l:g}",
        f"fingers_n   = {size.fingers_n}",
        f"fingers_p   = {size.fingers_p}",
        f"clock_ratio = {CLOCK_RATIO}",
        f"clock_l_um  = {CLOCK_L_UM:g}",
        "",
        "[gate]",
        f"wn_um = {gate.wn:g}",
        f"wp_um = {gate.wp:g}",
        f"l_um  = {gate.l:g}",
        "",
        "[hold]",
        f"w_um = {HOLD_UM[0]:g}",
        f"l_um = {HOLD_UM[1]:g}",
        "",
        "[latch]",
    ]
    lines += [f"{name:<13} = {value:g}" for name, value in LATCH.items()]
    lines += [
        "",
        "[predicted]",
        f"c1_ff              = {design.c1_ff:.3f}",
        f"cz_ff              = {design.cz_ff:.3f}",
        f"q_inj_fc           = {design.injected * 1e15:.4f}",
        f"worst_margin_mv    = {design.margin * 1e3:.2f}",
        f'worst_at           = "{design.worst}"',
        f"sigma_mv           = {design.sigma * 1e3:.3f}",
        f"margin_over_sigma  = {design.ratio:.2f}",
        f"crowbar_ua         = {design.crowbar * 1e6:.2f}",
        f"autozero_energy_pj = {design.energy * 1e12:.4f}",
        *([f"wake_ns            = {design.wake:.2f}"] if design.wake is not None else []),
        *([f"history_mv         = {design.history * 1e3:.3f}"] if design.history is not None else []),
        f"area_um2           = {design.area:.1f}",
    ]
    return "\n".join(lines + list(basis)) + "\n"


def az_report_text(bits, vdd, target, design=None, infeasible=None, basis=()):
    lines = [az_command_line(bits, vdd, target), ""]
    if infeasible is not None:
        lines += [f"m = {bits} at {vdd:g} V is infeasible for margin/sigma {target:g} with the autozeroed detector.",
                  f"Binding reason: {infeasible}", ""]
        if design is None:
            return "\n".join(lines + list(basis)) + "\n"
        lines += ["Best sizing found within the bounds, written marked infeasible for the agreement and stretch benches:", ""]
    size, gate = design.size, design.gate
    ideal = design.c1_ff * 1e-15 * vdd / (2 * design.total)
    wake_point = f"{WAKE_POINT[0]}, {WAKE_POINT[1]:g} V, {WAKE_POINT[2]:g} C"
    lines += [
        f"unit cap_cmim     {design.side:g} x {design.side:g} um, {design.c1_ff:.2f} fF at typ",
        f"C_Z               {design.zero_side:g} x {design.zero_side:g} um, {design.cz_ff:.2f} fF at typ "
        f"(C_1/2 - Q_inj/VDD with Q_inj {design.injected * 1e15:.4f} fC at tt, {vdd:g} V, 27 C)",
        f"inverter          Wn {size.wn:g} / Wp {size.wp:g} / L {size.l:g} um, fingers {size.fingers_n} / {size.fingers_p}",
        f"gate              Wn {gate.wn:g} / Wp {gate.wp:g} / L {gate.l:g} um, hold {HOLD_UM[0]:g} / {HOLD_UM[1]:g} um",
        f"worst margin      {design.margin * 1e3:.2f} mV at {design.worst}",
        f"C_tot             {design.total * 1e15:.2f} fF at ss/wcs, {vdd:g} V, 27 C (C_1 VDD / (2 C_tot) = {ideal * 1e3:.2f} mV)",
        f"sigma             {design.sigma * 1e3:.3f} mV (MOS {design.sigma_mos * 1e3:.3f}, cap_cmim {design.sigma_cap * 1e3:.3f}, "
        f"kT/C {design.sigma_noise * 1e3:.3f}) at ss/wcs, {vdd:g} V, 27 C",
        f"margin/sigma      {design.ratio:.2f} (target {target:g})",
        f"crowbar           {design.crowbar * 1e6:.2f} uA at tt, {NOMINAL[1]:g} V, 27 C",
        f"autozero energy   {design.energy * 1e12:.4f} pJ a search ({RESET_NS:g} ns reset, budget {ENERGY_BUDGET_PJ:g} pJ)",
        f"wake time         {design.wake:.2f} ns at {wake_point}" if design.wake is not None
        else f"wake time         {design.reset_at}",
        f"reset settling    {design.reset:.2f} ns at {design.reset_at} (budget {RESET_BUDGET_NS:g} ns)" if design.reset is not None
        else f"reset settling    {design.reset_at}",
        f"history spread    {design.history * 1e3:.3f} mV at {design.history_at} (budget {HISTORY_BUDGET_MV:g} mV)"
        if design.history is not None else f"history spread    {design.reset_at}",
        f"area estimate     {design.area:.0f} um2",
        "",
        f"{'point':<28}{'V_T V':>9}{'phi_F(0) V':>12}{'phi_F(1) V':>12}{'hi mV':>8}{'lo mV':>8}",
    ]
    for index, point in enumerate(design.points):
        lines.append(f"{str(point):<28}{design.trips[index]:>9.4f}{design.match[index]:>12.4f}{design.miss[index]:>12.4f}"
                     f"{(design.match[index] - design.trips[index]) * 1e3:>8.2f}{(design.trips[index] - design.miss[index]) * 1e3:>8.2f}")
    if basis:
        lines += [""] + list(basis)
    return "\n".join(lines) + "\n"
