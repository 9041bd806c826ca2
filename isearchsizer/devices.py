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

    def lines(self, tag, sum_net, mid_net, supply="vdd"):
        """The clocked inverter as kit devices, as carom_det draws and extraction gives it."""
        n, p = self.fingers_n, self.fingers_p
        return [
            f"XMPC{tag} p{tag} evalb {supply} vdd sg13_lv_pmos w={CLOCK_RATIO * self.wp:g}u l={CLOCK_L_UM:g}u ng={CLOCK_RATIO * p} {DRAWN}",
            f"XMPI{tag} {mid_net} {sum_net} p{tag} vdd sg13_lv_pmos w={self.wp:g}u l={self.l:g}u ng={p} {DRAWN}",
            f"XMNI{tag} {mid_net} {sum_net} n{tag} 0 sg13_lv_nmos w={self.wn:g}u l={self.l:g}u ng={n} {DRAWN}",
            f"XMNC{tag} n{tag} eval 0 0 sg13_lv_nmos w={CLOCK_RATIO * self.wn:g}u l={CLOCK_L_UM:g}u ng={CLOCK_RATIO * n} {DRAWN}",
        ]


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
