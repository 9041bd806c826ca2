# ==============================================================================
# kit.py: IHP SG13G2 facts used by the netlister and the layout
# ==============================================================================
import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_UM = 0.005
MOS_MIN_W_UM = 0.15

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# name: (terminals in netlist order, parameters that a netlist must give)
DEVICES = {
    "sg13_lv_nmos": (("d", "g", "s", "b"), ("w", "l", "ng")),
    "sg13_lv_pmos": (("d", "g", "s", "b"), ("w", "l", "ng")),
    "cap_cmim":     (("plus", "minus"), ("w", "l")),
}

# PCell of SG13_dev that draws each device
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}

# ------------------------------------------------------------------------------
# Corners and ranges
# ------------------------------------------------------------------------------
MOS_CORNERS   = ("tt", "ss", "ff", "sf", "fs")
CAP_CORNERS   = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
VDD_MAX_V     = 1.5      # lv MOS maximum drain-source voltage, cornerMOSlv.lib header

# ------------------------------------------------------------------------------
# cap_cmim (capacitors_mod.lib, cornerCAP.lib)
# ------------------------------------------------------------------------------
MIM_FF_PER_UM2  = 1.5
MIM_FF_PER_UM   = 0.04
MIM_TC1         = 3.6e-6
MIM_TC2         = 2e-9
MIM_MIN_SIDE_UM = 1.145  # MIM.a (1.14 um) and MIM.f (1.30 um2) on the 5 nm grid
MIM_MISMATCH    = 0.01   # relative sigma of one um2


def mim_ff(width_um, length_um, corner="typ", temp=27.0):
    """cap_cmim in fF. The cap corner scales the area term only; the fringe term stays put."""
    if corner not in CAP_CORNERS:
        raise ValueError(f"cap corner {corner!r} is not one of {', '.join(CAP_CORNERS)}")
    area = CAP_CORNERS[corner] * MIM_FF_PER_UM2 * width_um * length_um
    fringe = MIM_FF_PER_UM * 2 * (width_um + length_um)
    rise = temp - 27.0
    return (area + fringe) * (1 + MIM_TC1 * rise + MIM_TC2 * rise ** 2)


def mim_side_um(capacitance_ff, corner="typ"):
    """Side of the square cap_cmim holding a capacitance at 27 C, not snapped."""
    area = CAP_CORNERS[corner] * MIM_FF_PER_UM2
    fringe = 4 * MIM_FF_PER_UM
    return (-fringe + (fringe ** 2 + 4 * area * capacitance_ff) ** 0.5) / (2 * area)


def check_kit(name):
    if name != KIT:
        raise ValueError(f"kit {name!r} is not served: isearchsizer draws and simulates for {KIT} only")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise RuntimeError(f"PDK_ROOT must name a folder holding {KIT} (now {root!r})")
    return Path(root)


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)
