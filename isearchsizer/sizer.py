# ==============================================================================
# sizer.py: unit capacitor and inverter sizing of a fixed-trip word
# ==============================================================================
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from isearchsizer import kit
from isearchsizer.characterise import CLOCK_L_UM, CLOCK_RATIO, SWITCH_UM, Condition, Inverter
from isearchsizer.detector import BalanceError, SumNode, phi_f
from isearchsizer.layout import bitcell
from isearchsizer.layout import detector as detector_floorplan
from isearchsizer.layout import latch as latch_floorplan
from isearchsizer.tables import DATA, TableError, load

ROOT      = Path(__file__).resolve().parent.parent
SIZING    = ROOT / "sizing"

# ------------------------------------------------------------------------------
# Corners, bounds and budgets
# ------------------------------------------------------------------------------
PAIRED          = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("ss", "bcs"), ("ff", "wcs"))
SKEWED          = (("sf", "typ"), ("fs", "typ"))
TEMPERATURES    = (-40, 27, 125)
MC_POINT        = ("ss", "wcs", 27)
MAX_GATE_UM2    = 40.0
MAX_C1_FF       = 50.0
SCAN_STEP_UM    = 0.05
MARGIN_STEP_V   = 1e-4
MARGIN_SPAN_V   = (-0.1, 0.3)
QUICK_SLACK     = 0.02
DELAY_BUDGET_NS = 2.0
MID_LOAD_FF     = 10.0
LATCH = {"forward_wn_um": 0.5, "forward_wp_um": 1.0, "keeper_wn_um": 0.3, "keeper_wp_um": 0.5, "l_um": 0.13}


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


# ------------------------------------------------------------------------------
# One word on the tables
# ------------------------------------------------------------------------------
@dataclass
class Word:
    """An inverter size with its tables at each point, and the wiring that scales with the unit side."""
    bits: int
    size: Inverter
    points: list
    tables: object
    trips: np.ndarray = field(init=False)

    def __post_init__(self):
        wiring = self.tables.wiring
        self.miller = wiring["mid"] * 1e-15
        self.plate = wiring["plate_per_bit"] * 1e-15
        self.moving = [(wiring["rst"] * 1e-15, -1.0), (wiring["lat"] * 1e-15, 1.0), (wiring["latb"] * 1e-15, -1.0)]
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

    # wiring that scales with the bit cell's width
    def still(self, side):
        wiring = self.tables.wiring
        pitch = bitcell.geometry(side)[0] / bitcell.geometry(wiring["side_um"])[0]
        return (wiring["still_fixed"] + self.bits * wiring["still_per_bit"] * pitch) * 1e-15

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

        # C_R below which phi_F(0) clears the trip by the margin, and above which phi_F(1) stays under it
        with np.errstate(invalid="ignore", divide="ignore"):
            high = (drive_match[:, None] - linear[:, None] * self.above - self.extra_above) / self.above
            low = (drive_miss[:, None] - linear[:, None] * self.below - self.extra_below) / self.below
        offset = np.array([kit.mim_ff(0.0, side, point.cap, point.temp) for point in self.points]) * 1e-15
        slope = np.array([kit.mim_ff(1.0, side, point.cap, point.temp) for point in self.points]) * 1e-15 - offset
        high_width = np.where(np.isfinite(high), (high - offset[:, None]) / slope[:, None], -np.inf).min(axis=0)
        low_width = np.where(np.isfinite(low) & (self.below > 0), (low - offset[:, None]) / slope[:, None], np.inf).max(axis=0)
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


def word_area(bits, size, side, width):
    bit_width, bit_height, _, _ = bitcell.geometry(side)
    nmos_row = activ(CLOCK_RATIO * size.wn, CLOCK_L_UM, CLOCK_RATIO * size.fingers_n) + activ(size.wn, size.l, size.fingers_n) \
        + activ(*SWITCH_UM, 1) + 1.0
    pmos_row = activ(CLOCK_RATIO * size.wp, CLOCK_L_UM, CLOCK_RATIO * size.fingers_p) + activ(size.wp, size.l, size.fingers_p) + 0.5
    plan = detector_floorplan.plan_for({"finger_n_um": size.wn / size.fingers_n, "finger_p_um": size.wp / size.fingers_p,
                               "latch_p_um": max(LATCH["forward_wp_um"], LATCH["keeper_wp_um"])})
    detector_width = 0.8 + width + 0.6 + 0.8 + 0.96 + max(nmos_row, pmos_row) + 2.36
    latch_width = latch_floorplan.FIRST_COLUMN + (len(latch_floorplan.COLUMNS) - 1) * latch_floorplan.COLUMN_PITCH \
        + 0.81 + latch_floorplan.EDGE
    height = max(bit_height, plan["height"])
    return (bits * bit_width + detector_width + latch_width) * height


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


def least_side(word, fit_sigma, mc_index, target, limit, area_cap=math.inf):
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
    sides = np.round(np.arange(kit.MIM_MIN_SIDE_UM, limit + 1e-9, SCAN_STEP_UM), 3)
    if sides[-1] < limit - 1e-9:
        sides = np.append(sides, limit)
    previous = None
    for side in sides:
        if word_area(word.bits, word.size, side, kit.MIM_MIN_SIDE_UM) >= area_cap:
            return None
        quick = quick_ratio(word, side, fit_sigma, mc_index)
        if quick is not None and quick[0] >= target * (1 - QUICK_SLACK):
            start = kit.MIM_MIN_SIDE_UM if previous is None else previous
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


def size(bits, vdd, target, folder=DATA, max_gate=MAX_GATE_UM2, max_c1=MAX_C1_FF, pairs=PAIRED):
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
    designs, best = [], None
    candidates = sorted(tables.sizes(), key=lambda size: (size.wn * (1 + size.ratio) * size.l, size))
    for candidate in candidates:
        if candidate.wn * candidate.l > max_gate + 1e-9:
            continue
        word = Word(bits, candidate, chosen, tables)
        sigma_trip = tables.sigma_fit(vdd, candidate.l).at(candidate.wn * candidate.l) * 1e-3
        area_cap = min((design.area for design in designs), default=math.inf)
        design = least_side(word, sigma_trip, mc_index, target, limit, area_cap)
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
        designs.append(design)

    if not designs:
        raise Infeasible(binding_reason(bits, vdd, target, best, max_c1, max_gate), best)
    chosen_design = least_area(designs)
    chosen_design.skewed = skewed_margins(chosen_design, tables)
    return chosen_design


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


def skewed_margins(design, tables):
    """Margins of the chosen design at the skewed MOS corners, which the fixed trip is not sized for."""
    found = []
    chosen = points(design.vdd, SKEWED, tables.supplies())
    word = Word(design.bits, design.size, chosen, tables)
    match, miss = word.levels(design.side, design.width)
    for index, point in enumerate(chosen):
        found.append((point, float(match[index] - word.trips[index]), float(word.trips[index] - miss[index])))
    return found


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
def command_line(bits, vdd, target):
    return f"isearchsizer size --bits {bits} --vdd {vdd:g} --target {target:g}"


def sizing_text(design):
    size = design.size
    cr_eff = (design.bits - 1) * design.c1_ff
    lines = [
        f"# generated by {command_line(design.bits, design.vdd, design.target)} (make sizing); do not edit",
        'status = "sized"',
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
        f"sum_to_mid_ns     = {design.delay:.3f}",
        f"area_um2          = {design.area:.1f}",
    ]
    return "\n".join(lines) + "\n"


def report_text(bits, vdd, target, design=None, infeasible=None):
    lines = [f"{command_line(bits, vdd, target)}", ""]
    if infeasible is not None:
        lines += [f"m = {bits} at {vdd:g} V is infeasible for margin/sigma {target:g}.", f"Binding reason: {infeasible}", ""]
        return "\n".join(lines) + "\n"
    size = design.size
    lines += [
        f"unit cap_cmim     {design.side:g} x {design.side:g} um, {design.c1_ff:.2f} fF at typ",
        f"drawn C_R         {design.width:g} x {design.side:g} um, {design.cr_ff:.2f} fF at typ "
        f"((m - 1) C_1 = {(bits - 1) * design.c1_ff:.2f} fF)",
        f"inverter          Wn {size.wn:g} / Wp {size.wp:g} / L {size.l:g} um, fingers {size.fingers_n} / {size.fingers_p}",
        f"worst margin      {design.margin * 1e3:.2f} mV at {design.worst}",
        f"sigma             {design.sigma * 1e3:.3f} mV (trip {design.sigma_trip * 1e3:.3f}, cap_cmim {design.sigma_cap * 1e3:.3f}) "
        f"at ss/wcs, {vdd:g} V, 27 C",
        f"margin/sigma      {design.ratio:.2f} (target {target:g})",
        f"SUM to MID        {design.delay:.3f} ns at {design.delay_at} (budget {DELAY_BUDGET_NS:g} ns, MID load {MID_LOAD_FF:g} fF)",
        f"area estimate     {design.area:.0f} um2",
        "",
        f"{'point':<28}{'trip V':>9}{'phi_F(0) V':>12}{'phi_F(1) V':>12}{'hi mV':>8}{'lo mV':>8}",
    ]
    for index, point in enumerate(design.points):
        lines.append(f"{str(point):<28}{design.trips[index]:>9.4f}{design.match[index]:>12.4f}{design.miss[index]:>12.4f}"
                     f"{(design.match[index] - design.trips[index]) * 1e3:>8.2f}{(design.trips[index] - design.miss[index]) * 1e3:>8.2f}")
    if design.skewed:
        lines += ["", "Skewed MOS corners, which the fixed trip is not sized for:"]
        for point, high, low in design.skewed:
            lines.append(f"{str(point):<28}{'':>33}{high * 1e3:>8.2f}{low * 1e3:>8.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isearchsizer size", description="Size a word's unit capacitor and inverter.")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--target", type=float, required=True, help="margin/sigma to meet")
    parser.add_argument("--detector", choices=["fixed", "autozero"], default="fixed")
    parser.add_argument("--data", default=str(DATA))
    parser.add_argument("--out", default=str(SIZING))
    args = parser.parse_args(argv)

    if args.detector == "autozero":
        print("size: the autozeroed detector's sizing (equations 5 to 7) is not built yet", file=sys.stderr)
        return 2
    out = Path(args.out)
    report = out / f"m{args.bits}_report.txt"
    try:
        design = size(args.bits, args.vdd, args.target, args.data)
    except Infeasible as verdict:
        out.mkdir(parents=True, exist_ok=True)
        report.write_text(report_text(args.bits, args.vdd, args.target, infeasible=verdict.reason))
        print(f"size: m = {args.bits} infeasible: {verdict.reason}", file=sys.stderr)
        return 1
    except (SizerError, TableError, BalanceError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    (out / f"m{args.bits}.toml").write_text(sizing_text(design))
    report.write_text(report_text(args.bits, args.vdd, args.target, design))
    print(report.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
