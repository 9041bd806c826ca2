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

MIM_FF_PER_UM2 = 1.5
MIM_FF_PER_UM = 0.04


def mim_ff(width_um, length_um):
    """cap_cmim at the typical corner, from the kit's area and fringe terms."""
    return MIM_FF_PER_UM2 * width_um * length_um + MIM_FF_PER_UM * 2 * (width_um + length_um)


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
