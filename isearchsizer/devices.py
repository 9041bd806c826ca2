# ==============================================================================
# devices.py: detector device sizes, conditions and the sigma fit
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from isearchsizer import cells, kit

# ------------------------------------------------------------------------------
# Fixed sizes
# ------------------------------------------------------------------------------
CLOCK_RATIO   = 4
CLOCK_L_UM    = 0.13
SWITCH_UM     = (0.3, 0.13)
GATE_L_UM     = 0.13
HOLD_UM       = (0.3, 0.13)
LATCH         = {"forward_wn_um": 0.5, "forward_wp_um": 1.0, "keeper_wn_um": 0.3, "keeper_wp_um": 0.5, "l_um": 0.13}
# Extraction writes every MOS with pre_layout=0, which shortens the kit's overlap and charge lengths;
# a drawn inverter's gate charge is about a quarter under the schematic's, so the tables take the drawn device.
DRAWN         = "pre_layout=0"
# Source and drain strips of the kit's MOS PCell along the gate's length (the kit's z1 and z2): an edge strip
# is one device's alone, an inner strip is shared by two fingers and extraction gives each half of it.
EDGE_STRIP_UM  = 0.34
INNER_STRIP_UM = 0.38


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
@dataclass(frozen=True, order=True)
class Inverter:
    wn: float
    ratio: float
    l: float

    @property
    def wp(self):
        return kit.snap(self.wn * self.ratio)

    @property
    def fingers_n(self):
        return cells.finger_count(self.wn)

    @property
    def fingers_p(self):
        return cells.finger_count(self.wp)

    def ng_lines(self, tag, sum_net, mid_net, supply="vdd"):
        """The clocked inverter as one kit device a type with ng, as the mismatch and autozeroed tables still
        take it: the kit draws a width and length mismatch for each instance, and fingers grouped with m would
        share one draw where the extracted word's fingers draw their own."""
        n, p = self.fingers_n, self.fingers_p
        return [
            f"XMPC{tag} p{tag} evalb {supply} vdd sg13_lv_pmos w={CLOCK_RATIO * self.wp:g}u l={CLOCK_L_UM:g}u ng={CLOCK_RATIO * p} {DRAWN}",
            f"XMPI{tag} {mid_net} {sum_net} p{tag} vdd sg13_lv_pmos w={self.wp:g}u l={self.l:g}u ng={p} {DRAWN}",
            f"XMNI{tag} {mid_net} {sum_net} n{tag} 0 sg13_lv_nmos w={self.wn:g}u l={self.l:g}u ng={n} {DRAWN}",
            f"XMNC{tag} n{tag} eval 0 0 sg13_lv_nmos w={CLOCK_RATIO * self.wn:g}u l={CLOCK_L_UM:g}u ng={CLOCK_RATIO * n} {DRAWN}",
        ]

    def lines(self, tag, sum_net, mid_net, supply="vdd"):
        """The clocked inverter as kit devices, one device a finger with its junctions, as carom_det draws it and
        extraction writes it: the input pair's fingers have MID on their inner strips, the clock devices' fingers
        the supply on their outer ones."""
        n, p = self.fingers_n, self.fingers_p
        return [
            *finger_lines(f"XMPC{tag}", f"p{tag}", "evalb", supply, "vdd", "p", CLOCK_RATIO * self.wp, CLOCK_L_UM, CLOCK_RATIO * p),
            *finger_lines(f"XMPI{tag}", mid_net, sum_net, f"p{tag}", "vdd", "p", self.wp, self.l, p),
            *finger_lines(f"XMNI{tag}", mid_net, sum_net, f"n{tag}", "0", "n", self.wn, self.l, n),
            *finger_lines(f"XMNC{tag}", f"n{tag}", "eval", "0", "0", "n", CLOCK_RATIO * self.wn, CLOCK_L_UM, CLOCK_RATIO * n),
        ]


def strip(width_um, edge):
    """Area (pm2) and perimeter (um) of one finger's share of a source or drain strip, as extraction gives it."""
    if edge:
        return width_um * EDGE_STRIP_UM, 2 * width_um + 2 * EDGE_STRIP_UM
    return width_um * INNER_STRIP_UM / 2, width_um + INNER_STRIP_UM


def finger_lines(name, inner, gate, outer, bulk, kind, width_um, length_um, count):
    """A row of count fingers as kit devices, one finger each with its own junctions, as extraction writes it.

    The strips alternate outer, inner, outer, ... from the row's left end, so the row's ends are outer
    strips and, for an odd count, the right end is an inner one. Each finger's drain is its inner strip.
    Fingers with equal junctions are written once with the kit device's multiplier m, which the kit passes to
    the model as mult: in ngspice that gives the same charge and current as the fingers written one by one
    (study/finger_charge.sp, its third inverter), and keeps the tables' decks of hundreds of sizes small.
    """
    if int(count) != count or count < 1:
        raise ValueError(f"{name}: {count} fingers")
    finger = kit.snap(width_um / count)
    if abs(finger * count - width_um) > 1e-9:
        raise ValueError(f"{name}: {width_um} um does not split into {count} fingers on the grid")
    groups = {}
    for index in range(count):
        # finger index spans strips index and index + 1; the odd one of the two is the inner strip
        inner_strip = index + 1 if index % 2 == 0 else index
        outer_strip = index if index % 2 == 0 else index + 1
        junctions = strip(finger, inner_strip in (0, count)) + strip(finger, outer_strip in (0, count))
        groups[junctions] = groups.get(junctions, 0) + 1
    lines = []
    for number, ((ad, pd, source_area, source_perimeter), fingers) in enumerate(groups.items()):
        lines.append(f"{name}_{number} {inner} {gate} {outer} {bulk} sg13_lv_{kind}mos w={finger:g}u l={length_um:g}u "
                     f"ad={ad:.6g}p pd={pd:.6g}u as={source_area:.6g}p ps={source_perimeter:.6g}u m={fingers} {DRAWN}")
    return lines


@dataclass(frozen=True, order=True)
class Gate:
    """Transmission gate of the autozeroed detector, from SUM to MID on RST and RSTB."""
    wn: float
    wp: float
    l: float = GATE_L_UM

    def lines(self, tag, sum_net, mid_net):
        return [f"XMGN{tag} {sum_net} rst {mid_net} 0 sg13_lv_nmos w={self.wn:g}u l={self.l:g}u ng=1 {DRAWN}",
                f"XMGP{tag} {sum_net} rstb {mid_net} vdd sg13_lv_pmos w={self.wp:g}u l={self.l:g}u ng=1 {DRAWN}"]


@dataclass(frozen=True)
class Condition:
    mos: str
    vdd: float
    temp: float

    @property
    def name(self):
        return f"{self.mos}_v{self.vdd:g}_t{self.temp:g}".replace("-", "m").replace(".", "p")


# ------------------------------------------------------------------------------
# Sigma fit
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class SigmaFit:
    a_mv_um: float
    b_mv: float
    rms_mv: float
    worst_mv: float

    def at(self, area_um2):
        if area_um2 <= 0:
            raise ValueError(f"gate area {area_um2} um2 is not positive")
        return self.a_mv_um / math.sqrt(area_um2) + self.b_mv


def fit_sigma(areas_um2, sigmas_mv):
    """Least squares of sigma = A / sqrt(W L) + B, with its residual."""
    areas, sigmas = np.asarray(areas_um2, dtype=float), np.asarray(sigmas_mv, dtype=float)
    if len(areas) != len(sigmas) or len(areas) < 3:
        raise FitError(f"a sigma fit needs at least three points, not {len(areas)}")
    if np.any(areas <= 0) or np.any(sigmas <= 0) or not np.all(np.isfinite(sigmas)):
        raise FitError("a sigma fit needs positive areas and sigmas")
    design = np.column_stack([1 / np.sqrt(areas), np.ones_like(areas)])
    (a, b), *_ = np.linalg.lstsq(design, sigmas, rcond=None)
    residual = sigmas - design @ np.array([a, b])
    return SigmaFit(float(a), float(b), float(np.sqrt(np.mean(residual ** 2))), float(np.max(np.abs(residual))))
