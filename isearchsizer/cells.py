# ==============================================================================
# cells.py: one description a cell, read by netlister and layout
# ==============================================================================
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from isearchsizer import kit

ROOT = Path(__file__).resolve().parent.parent
BIT_CELLS = {"0": "carom_bit0", "1": "carom_bit1", "x": "carom_bitx"}
BIT_PLATE = {"0": "BL", "1": "BLB", "x": "XL"}
WIDEST_FINGER_UM = 2.0


@dataclass
class Device:
    name: str
    model: str
    pins: dict
    params: dict

    def __post_init__(self):
        if self.model not in kit.DEVICES:
            raise ValueError(f"{self.name}: {self.model} is not a device of {kit.KIT} that isearchsizer draws")
        terminals, needed = kit.DEVICES[self.model]
        if set(self.pins) != set(terminals):
            raise ValueError(f"{self.name}: {self.model} takes terminals {terminals}, not {tuple(self.pins)}")
        missing = [name for name in needed if name not in self.params]
        if missing:
            raise ValueError(f"{self.name}: {self.model} needs {missing}")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    labels: tuple = ()
    frame: dict = field(default_factory=dict)

    def device(self, name):
        return next(one for one in self.devices if one.name == name)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
def read_sizing(bits, folder=None):
    path = Path(folder or ROOT / "sizing") / f"m{bits}.toml"
    if not path.is_file():
        raise FileNotFoundError(f"no sizing for {bits}-bit words: {path} is missing")
    with path.open("rb") as handle:
        sizing = tomllib.load(handle)
    if sizing.get("bits") != bits:
        raise ValueError(f"{path} is for {sizing.get('bits')} bits, not {bits}")
    return sizing


def finger_count(width_um, widest_um=WIDEST_FINGER_UM):
    """Fewest fingers of at most widest_um that put each finger on the drawing grid."""
    if abs(kit.snap(width_um) - width_um) > 1e-9:
        raise ValueError(f"width {width_um} um is off the {kit.GRID_UM} um grid")
    count = max(1, math.ceil(width_um / widest_um - 1e-9))
    while abs(kit.snap(width_um / count) - width_um / count) > 1e-9:
        count += 1
    return count


def fingers(width_um, count):
    """Finger count of a device, checked against the kit's least width and the drawing grid."""
    if int(count) != count or count < 1:
        raise ValueError(f"finger count {count} is not a positive whole number")
    finger = width_um / count
    if finger < kit.MOS_MIN_W_UM - 1e-9:
        raise ValueError(f"width {width_um} um in {count} fingers gives {finger:.4f} um, under the kit's least width of {kit.MOS_MIN_W_UM} um")
    if abs(kit.snap(finger) - finger) > 1e-9:
        raise ValueError(f"width {width_um} um in {count} fingers gives {finger:.6f} um, off the {kit.GRID_UM} um grid")
    return int(count)


def nmos(name, d, g, s, w, l, ng=1):
    return Device(name, "sg13_lv_nmos", {"d": d, "g": g, "s": s, "b": "VSS"}, {"w": w, "l": l, "ng": ng})


def pmos(name, d, g, s, w, l, ng=1):
    return Device(name, "sg13_lv_pmos", {"d": d, "g": g, "s": s, "b": "VDD"}, {"w": w, "l": l, "ng": ng})


def cmim(name, plus, minus, w, l):
    return Device(name, "cap_cmim", {"plus": plus, "minus": minus}, {"w": w, "l": l})


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
def bit_cell(state, sizing):
    side = sizing["unit_cap"]["side_um"]
    return Cell(BIT_CELLS[state], ("SUM", "BL", "BLB", "XL"), [cmim("C1", "SUM", BIT_PLATE[state], side, side)])


def detector(sizing):
    bits = sizing["bits"]
    ref, inv, switch = sizing["reference_cap"], sizing["inverter"], sizing["switch"]
    ratio, wn, wp = inv["clock_ratio"], inv["wn_um"], inv["wp_um"]
    count_n, count_p = inv["fingers_n"], inv["fingers_p"]
    devices = [
        cmim("CR", "SUM", "VSS", ref["w_um"], ref["l_um"]),
        nmos("MSW", "SUM", "RST", "VSS", switch["w_um"], switch["l_um"]),
        nmos("MNC", "N1", "EVAL", "VSS", ratio * wn, inv["clock_l_um"], fingers(ratio * wn, ratio * count_n)),
        nmos("MNI", "MID", "SUM", "N1", wn, inv["l_um"], fingers(wn, count_n)),
        pmos("MPI", "MID", "SUM", "P1", wp, inv["l_um"], fingers(wp, count_p)),
        pmos("MPC", "P1", "EVALB", "VDD", ratio * wp, inv["clock_l_um"], fingers(ratio * wp, ratio * count_p)),
    ]
    return Cell(f"carom_det{bits}", ("SUM", "RST", "EVAL", "EVALB", "MID", "VDD", "VSS"), devices, frame=frame(sizing))


def latch(sizing):
    size = sizing["latch"]
    l, fn, fp, kn, kp = size["l_um"], size["forward_wn_um"], size["forward_wp_um"], size["keeper_wn_um"], size["keeper_wp_um"]
    devices = [
        # forward clocked inverter, MATCH = !MID while LAT is high
        pmos("MPF1", "PF1", "LATB", "VDD", fp, l),
        pmos("MPF2", "MATCH", "MID", "PF1", fp, l),
        nmos("MNF2", "MATCH", "MID", "NF1", fn, l),
        nmos("MNF1", "NF1", "LAT", "VSS", fn, l),
        # keeper inverter
        pmos("MPK", "MB", "MATCH", "VDD", kp, l),
        nmos("MNK", "MB", "MATCH", "VSS", kn, l),
        # clocked feedback, off while LAT is high, pull-up off while RST is high
        pmos("MPB1", "PB1", "RST", "VDD", kp, l),
        pmos("MPB2", "PB2", "LAT", "PB1", kp, l),
        pmos("MPB3", "MATCH", "MB", "PB2", kp, l),
        nmos("MNB2", "MATCH", "MB", "NB1", kn, l),
        nmos("MNB1", "NB1", "LATB", "VSS", kn, l),
        # clear
        nmos("MNR", "MATCH", "RST", "VSS", kn, l),
    ]
    return Cell("carom_latch", ("MID", "LAT", "LATB", "RST", "MATCH", "VDD", "VSS"), devices, frame=frame(sizing))


def frame(sizing):
    """Row sizes that detector and latch share, so that rails and MID line up."""
    inverter, size = sizing["inverter"], sizing["latch"]
    return {"finger_n_um": inverter["wn_um"] / inverter["fingers_n"],
            "finger_p_um": inverter["wp_um"] / inverter["fingers_p"],
            "latch_p_um":  max(size["forward_wp_um"], size["keeper_wp_um"])}


def word_ports(bits):
    return tuple([f"BL{i}" for i in range(bits)] + [f"BLB{i}" for i in range(bits)]
                 + ["XL", "RST", "EVAL", "EVALB", "LAT", "LATB", "MATCH", "VDD", "VSS"])


def word(stored, sizing):
    """A word from one ROM line, most significant bit first."""
    bits = len(stored)
    if bits != sizing["bits"]:
        raise ValueError(f"a {bits}-bit word needs m{bits}.toml, not m{sizing['bits']}.toml")
    instances = []
    for bit in range(bits):
        state = stored[bits - 1 - bit]
        instances.append(Instance(f"XB{bit}", BIT_CELLS[state], {"SUM": "SUM", "BL": f"BL{bit}", "BLB": f"BLB{bit}", "XL": "XL"}))
    instances.append(Instance("XD", f"carom_det{bits}", {name: name for name in detector(sizing).ports}))
    instances.append(Instance("XL0", "carom_latch", {name: name for name in latch(sizing).ports}))
    return Cell(f"carom_word{bits}", word_ports(bits), [], instances, labels=("SUM",))


def library(stored, sizing):
    """Every cell that a word needs, leaves first."""
    cells = [bit_cell(state, sizing) for state in "01x"]
    cells += [detector(sizing), latch(sizing), word(stored, sizing)]
    return cells
