# ==============================================================================
# cells.py: one description a cell, read by netlister and layout
# ==============================================================================
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from isearchsizer import kit

ROOT = Path(__file__).resolve().parent.parent
BIT_CELLS    = {"0": "carom_bit0", "1": "carom_bit1", "x": "carom_bitx"}
BIT_PLATE    = {"0": "BL", "1": "BLB", "x": "XL"}
AZ_BIT_CELLS = {"0": "carom_azbit0", "1": "carom_azbit1", "x": "carom_azbitx"}
AZ_BIT_PLATE = {"0": "BL", "1": "BLB", "x": "VDD"}
WIDEST_FINGER_UM = 2.0

# The specification's word is 8 bits wide, and its leaf cells keep the plan's names; the leaves of words of
# other widths (other unit caps and detectors) carry the width, so that libraries of several widths never clash.
SPEC_BITS = 8


def leaf(name, bits):
    return name if bits == SPEC_BITS else f"{name}_w{bits}"


# sizing files of each detector
SIZING_STEM = {"fixed": "m", "autozero": "az"}
AZ_TABLES   = ("unit_cap", "zero_cap", "inverter", "gate", "hold", "latch")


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
    groups: tuple = ()

    def device(self, name):
        return next(one for one in self.devices if one.name == name)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
def sizing_path(bits, folder=None, detector="fixed"):
    return Path(folder or ROOT / "sizing") / f"{SIZING_STEM[detector]}{bits}.toml"


def read_sizing(bits, folder=None, detector="fixed", infeasible_ok=False):
    """A sizing file; one marked infeasible only where infeasible_ok (the agreement and stretch benches' views)."""
    path = sizing_path(bits, folder, detector)
    if not path.is_file():
        kind = "" if detector == "fixed" else f"{detector} "
        raise FileNotFoundError(f"no {kind}sizing for {bits}-bit words: {path} is missing")
    with path.open("rb") as handle:
        sizing = tomllib.load(handle)
    if sizing.get("bits") != bits:
        raise ValueError(f"{path} is for {sizing.get('bits')} bits, not {bits}")
    if sizing.get("detector", "fixed") != detector:
        raise ValueError(f"{path} sizes the {sizing.get('detector')} detector, not the {detector} one")
    missing = [name for name in AZ_TABLES if name not in sizing]
    if detector == "autozero" and missing:
        raise ValueError(f"{path} lacks the table(s) {', '.join(f'[{name}]' for name in missing)}")
    status = sizing.get("status")
    if status == "infeasible" and not infeasible_ok:
        raise ValueError(f"{path}: m = {bits} is infeasible ({sizing.get('reason', 'no reason given')}); its best sizing "
                         f"is drawn only for the agreement and stretch benches (isearchsizer views --bench-view)")
    if status not in ("sized", "infeasible", "test case"):
        raise ValueError(f"{path}: status {status!r} is none of sized, infeasible")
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
    return Cell(leaf(BIT_CELLS[state], sizing["bits"]), ("SUM", "BL", "BLB", "XL"), [cmim("C1", "SUM", BIT_PLATE[state], side, side)])


def az_bit_cell(state, sizing):
    """A bit cell of the autozeroed word, whose don't-care plate sits on VDD in place of XL."""
    side = sizing["unit_cap"]["side_um"]
    return Cell(leaf(AZ_BIT_CELLS[state], sizing["bits"]), ("SUM", "BL", "BLB", "VDD"), [cmim("C1", "SUM", AZ_BIT_PLATE[state], side, side)])


def inverter(sizing):
    """Clocked neuron inverter on SUM driving MID, common to both detectors."""
    inv = sizing["inverter"]
    ratio, wn, wp = inv["clock_ratio"], inv["wn_um"], inv["wp_um"]
    count_n, count_p = inv["fingers_n"], inv["fingers_p"]
    return [
        nmos("MNC", "N1", "EVAL", "VSS", ratio * wn, inv["clock_l_um"], fingers(ratio * wn, ratio * count_n)),
        nmos("MNI", "MID", "SUM", "N1", wn, inv["l_um"], fingers(wn, count_n)),
        pmos("MPI", "MID", "SUM", "P1", wp, inv["l_um"], fingers(wp, count_p)),
        pmos("MPC", "P1", "EVALB", "VDD", ratio * wp, inv["clock_l_um"], fingers(ratio * wp, ratio * count_p)),
    ]


def detector(sizing):
    bits = sizing["bits"]
    ref, switch = sizing["reference_cap"], sizing["switch"]
    devices = [
        cmim("CR", "SUM", "VSS", ref["w_um"], ref["l_um"]),
        nmos("MSW", "SUM", "RST", "VSS", switch["w_um"], switch["l_um"]),
        *inverter(sizing),
    ]
    return Cell(f"carom_det{bits}", ("SUM", "RST", "EVAL", "EVALB", "MID", "VDD", "VSS"), devices, frame=frame(sizing))


def single_finger(name, width_um):
    """Width of a switch drawn as one finger, refused over the widest finger."""
    if width_um > WIDEST_FINGER_UM + 1e-9:
        raise ValueError(f"{name}: width {width_um} um is over the {WIDEST_FINGER_UM} um that one finger is drawn at")
    fingers(width_um, 1)
    return width_um


def az_detector(sizing):
    bits = sizing["bits"]
    zero, gate, hold = sizing["zero_cap"], sizing["gate"], sizing["hold"]
    if min(zero["w_um"], zero["l_um"]) < kit.MIM_MIN_SIDE_UM - 1e-9:
        raise ValueError(f"C_Z of {zero['w_um']} x {zero['l_um']} um is under the kit's least cap_cmim "
                         f"({kit.MIM_MIN_SIDE_UM} um a side); the sizer must give a larger one, the generators never enlarge it")
    devices = [
        cmim("CZ", "SUM", "REF", zero["w_um"], zero["l_um"]),
        nmos("MTN", "SUM", "RST", "MID", single_finger("MTN", gate["wn_um"]), gate["l_um"]),
        pmos("MTP", "SUM", "RSTB", "MID", single_finger("MTP", gate["wp_um"]), gate["l_um"]),
        *inverter(sizing),
        nmos("MNH", "MID", "ENB", "VSS", single_finger("MNH", hold["w_um"]), hold["l_um"]),
    ]
    ports = ("SUM", "RST", "RSTB", "EVAL", "EVALB", "REF", "ENB", "MID", "VDD", "VSS")
    # C_Z is not a unit long, so the frame carries the unit's side, which sets the height of SUM.
    return Cell(f"carom_azdet{bits}", ports, devices, frame=dict(frame(sizing), unit_side_um=sizing["unit_cap"]["side_um"]))


def latch(sizing, name="carom_latch"):
    name = leaf(name, sizing["bits"])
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
    return Cell(name, ("MID", "LAT", "LATB", "RST", "MATCH", "VDD", "VSS"), devices, frame=frame(sizing))


def frame(sizing):
    """Row sizes that detector and latch share, so that rails and MID line up."""
    inv, size = sizing["inverter"], sizing["latch"]
    return {"finger_n_um": inv["wn_um"] / inv["fingers_n"],
            "finger_p_um": inv["wp_um"] / inv["fingers_p"],
            "latch_p_um":  max(size["forward_wp_um"], size["keeper_wp_um"])}


def word_ports(bits):
    return tuple([f"BL{i}" for i in range(bits)] + [f"BLB{i}" for i in range(bits)]
                 + ["XL", "RST", "EVAL", "EVALB", "LAT", "LATB", "MATCH", "VDD", "VSS"])


def az_word_ports(bits):
    return tuple([f"BL{i}" for i in range(bits)] + [f"BLB{i}" for i in range(bits)]
                 + ["RST", "RSTB", "EVAL", "EVALB", "REF", "ENB", "LAT", "LATB", "MATCH", "VDD", "VSS"])


def word(stored, sizing):
    """A word from one ROM line, most significant bit first, for the detector that the sizing is for."""
    bits = len(stored)
    autozeroed = sizing.get("detector", "fixed") == "autozero"
    stem = SIZING_STEM["autozero" if autozeroed else "fixed"]
    if bits != sizing["bits"]:
        raise ValueError(f"a {bits}-bit word needs {stem}{bits}.toml, not {stem}{sizing['bits']}.toml")
    if autozeroed:
        names, third, ports = AZ_BIT_CELLS, "VDD", az_word_ports(bits)
        parts, name = (az_detector(sizing), latch(sizing, "carom_azlatch")), f"carom_azword{bits}"
    else:
        names, third, ports = BIT_CELLS, "XL", word_ports(bits)
        parts, name = (detector(sizing), latch(sizing)), f"carom_word{bits}"
    instances = []
    for bit in range(bits):
        state = stored[bits - 1 - bit]
        instances.append(Instance(f"XB{bit}", leaf(names[state], bits), {"SUM": "SUM", "BL": f"BL{bit}", "BLB": f"BLB{bit}", third: third}))
    for instance, part in zip(("XD", "XL0"), parts):
        instances.append(Instance(instance, part.name, {net: net for net in part.ports}))
    return Cell(name, ports, [], instances, labels=("SUM",))


def library(stored, sizing):
    """Every cell that a word needs, leaves first."""
    cells = [bit_cell(state, sizing) for state in "01x"]
    cells += [detector(sizing), latch(sizing), word(stored, sizing)]
    return cells


def az_library(stored, sizing):
    """Every cell of the autozeroed word, leaves first, under names of its own."""
    cells = [az_bit_cell(state, sizing) for state in "01x"]
    cells += [az_detector(sizing), latch(sizing, "carom_azlatch"), word(stored, sizing)]
    return cells


# ------------------------------------------------------------------------------
# Logic gates of the drivers and carom_ctrl
# ------------------------------------------------------------------------------
# Each gate is a group of devices that the logic generator places as one column block, left to right.
LOGIC_L_UM    = 0.13
LOGIC_WN_UM   = 0.5
LOGIC_WP_UM   = 1.0
STAGE_WN_UM   = 1.0      # one finger of an output stage
STAGE_WP_UM   = 2.0
DRIVES        = (1, 2, 3, 4, 6, 8, 12, 16)
PRE_FANOUT    = 4        # output-stage drive per unit of the stage before it
DELAY_L_UM    = 1.0      # channel length of the delay chain's inverters
EVAL_HOLD_STAGES = 3     # inverters that hold EVAL low past PHI falling, the first long-channel, for a full swing of EVAL and EVALB


@dataclass(frozen=True)
class Group:
    name: str
    devices: tuple


def pre_scale(drive):
    """Scale of the gate that feeds an output stage of the given drive."""
    return max(1, math.ceil(drive / PRE_FANOUT))


def logic_n(name, d, g, s, scale=1):
    return nmos(name, d, g, s, scale * LOGIC_WN_UM, LOGIC_L_UM, scale)


def logic_p(name, d, g, s, scale=1):
    return pmos(name, d, g, s, scale * LOGIC_WP_UM, LOGIC_L_UM, scale)


def inv(name, a, y, scale=1):
    return Group(name, (logic_n(f"{name}_N", y, a, "VSS", scale), logic_p(f"{name}_P", y, a, "VDD", scale)))


def stage(name, a, y, drive):
    """Output inverter of k fingers."""
    if drive not in DRIVES:
        raise ValueError(f"{name}: drive {drive} is not one of the drawn drives {DRIVES}")
    return Group(name, (nmos(f"{name}_N", y, a, "VSS", drive * STAGE_WN_UM, LOGIC_L_UM, drive),
                        pmos(f"{name}_P", y, a, "VDD", drive * STAGE_WP_UM, LOGIC_L_UM, drive)))


def nor(name, inputs, y, scale=1):
    """NOR of two or three inputs: parallel nMOS, series pMOS from VDD down to y."""
    devices = [logic_n(f"{name}_N{index}", y, net, "VSS", scale) for index, net in enumerate(inputs)]
    upper = "VDD"
    for index, net in enumerate(inputs):
        lower = y if index == len(inputs) - 1 else f"{name}_p{index}"
        devices.append(logic_p(f"{name}_P{index}", lower, net, upper, scale))
        upper = lower
    return Group(name, tuple(devices))


def oai21(name, a, b, c, y, scale=1):
    """y = !((a | b) & c)."""
    node_n, node_p = f"{name}_n", f"{name}_p"
    return Group(name, (logic_n(f"{name}_NA", node_n, a, "VSS", scale), logic_n(f"{name}_NB", node_n, b, "VSS", scale),
                        logic_n(f"{name}_NC", y, c, node_n, scale),
                        logic_p(f"{name}_PA", node_p, a, "VDD", scale), logic_p(f"{name}_PB", y, b, node_p, scale),
                        logic_p(f"{name}_PC", y, c, "VDD", scale)))


def clocked_inv(name, a, y, on, off):
    """Inverter from a to y, driving while `on` is high and `off` is low."""
    node_n, node_p = f"{name}_n", f"{name}_p"
    return Group(name, (logic_n(f"{name}_NA", node_n, a, "VSS"), logic_n(f"{name}_NE", y, on, node_n),
                        logic_p(f"{name}_PA", node_p, a, "VDD"), logic_p(f"{name}_PE", y, off, node_p)))


def latch_on(name, d, q, qb, enable, enable_b):
    """D latch transparent while `enable` is high; qb = !d, q = d."""
    return [clocked_inv(f"{name}I", d, qb, enable, enable_b), inv(f"{name}Q", qb, q),
            clocked_inv(f"{name}F", q, qb, enable_b, enable)]


def delay_inv(name, a, y):
    """Long-channel inverter of the RST handshake's delay chain."""
    return Group(name, (nmos(f"{name}_N", y, a, "VSS", LOGIC_WN_UM, DELAY_L_UM, 1),
                        pmos(f"{name}_P", y, a, "VDD", LOGIC_WP_UM, DELAY_L_UM, 1)))


def logic_cell(name, ports, groups, frame=None):
    devices = [device for group in groups for device in group.devices]
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: device names repeat")
    return Cell(name, tuple(ports), devices, frame=dict(frame or {}),
                groups=tuple(Group(group.name, tuple(device.name for device in group.devices)) for group in groups))


# ------------------------------------------------------------------------------
# Column drivers, XL driver and phase generator
# ------------------------------------------------------------------------------
BLDRV_PORTS = ("KEN", "KEY", "MASK", "PHI", "BL", "BLB", "VDD", "VSS")
XLDRV_PORTS = ("PHI", "XL", "VDD", "VSS")
CTRL_PORTS  = ("CLK", "RST", "PHI", "EVAL", "EVALB", "LAT", "LATB", "KEN", "VDD", "VSS")
PHASES      = ("RST", "PHI", "EVAL", "EVALB", "LAT", "LATB", "KEN")

# Port sides for the logic generator: "across" nets run the cell's width at one height shared by every
# driver, so that drivers abut; "top" and "bottom" leave on that edge.
BLDRV_SIDES = {"KEN": "across", "PHI": "across", "BL": "top", "BLB": "top", "KEY": "bottom", "MASK": "bottom"}
XLDRV_SIDES = {"PHI": "across", "XL": "top"}
CTRL_SIDES  = {"CLK": "bottom", **{phase: "top" for phase in PHASES}}


def bldrv_name(drive_bl, drive_blb):
    return f"carom_bldrv_{drive_bl}_{drive_blb}"


def bldrv(drive_bl, drive_blb):
    """Column driver: KEY and MASK latches open on KEN, BL = PHI & (MASK | !KEY), BLB = PHI & (MASK | KEY)."""
    groups = [inv("KI", "KEN", "kenb"),
              *latch_on("K", "KEY", "kq", "kb", "KEN", "kenb"),
              *latch_on("M", "MASK", "mq", "mb", "KEN", "kenb"),
              oai21("GBL", "mq", "kb", "PHI", "blx", pre_scale(drive_bl)), stage("SBL", "blx", "BL", drive_bl),
              oai21("GBLB", "mq", "kq", "PHI", "blbx", pre_scale(drive_blb)), stage("SBLB", "blbx", "BLB", drive_blb)]
    return logic_cell(bldrv_name(drive_bl, drive_blb), BLDRV_PORTS, groups, {"drive_bl": drive_bl, "drive_blb": drive_blb, "sides": BLDRV_SIDES})


def xldrv(drive):
    """XL driver: the column driver's gate with MASK tied high, so that XL follows PHI on the bitlines' own path."""
    groups = [oai21("GXL", "VDD", "VDD", "PHI", "xlx", pre_scale(drive)), stage("SXL", "xlx", "XL", drive)]
    return logic_cell("carom_xldrv", XLDRV_PORTS, groups, {"drive": drive, "sides": XLDRV_SIDES})


def buffer(name, a, y, drive):
    return [inv(f"{name}A", a, f"{name.lower()}a", pre_scale(drive)), stage(f"{name}B", f"{name.lower()}a", y, drive)]


def sensed(name, line):
    """A phase line through two inverters, for the handshakes."""
    return [inv(f"{name}1", line, f"{name.lower()}1"), inv(f"{name}2", f"{name.lower()}1", f"{name.lower()}d")]


def delayed(name, line, pairs):
    """A phase line through pairs of long-channel inverters."""
    if int(pairs) != pairs or pairs < 1:
        raise ValueError(f"{name}: a delay chain needs a whole number of pairs, not {pairs}")
    groups, net = [], line
    for index in range(2 * pairs):
        out = f"{name.lower()}d" if index == 2 * pairs - 1 else f"{name.lower()}{index + 1}"
        groups.append(delay_inv(f"{name}{index + 1}", net, out))
        net = out
    return groups


def falls_of(name, line, stages):
    """The complement of a line through an odd number of inverters, sq1, sq2, ... in turn, the first of them a
    long-channel delay inverter.

    Five short inverters held EVAL low for 0.4 ns past PHI falling at ss, 1.08 V, -40 C, and a 16-word, 16-bit
    array's EVALB (548 fF at drive 16) never reached 90 % in that time."""
    groups, net = [], line
    for index in range(1, stages + 1):
        groups.append((delay_inv if index == 1 else inv)(f"{name}{index}", net, f"{name.lower()}{index}"))
        net = f"{name.lower()}{index}"
    return groups


def ctrl(drives, delay_pairs=1):
    """Phase generator. CLK's edges set the long phases; each non-overlap waits for the line it follows.

    RST rises only after PHI has fallen and the delay chain has covered the slowest line's settling, so that
    no bitline is still falling when the reset switch closes. KEN opens the drivers' KEY latches while CLK is
    low and RST is high, so that they close on CLK rising itself. PHI = !RST & (CLK | LAT) comes from the
    drivers' own gate and stage. EVAL = CLK | LAT | !PHI is low from LAT falling until a few gate delays
    after PHI has fallen, so that it swings fully and still rises well ahead of the next RST fall."""
    missing = [phase for phase in PHASES if phase not in drives]
    if missing:
        raise ValueError(f"carom_ctrl needs a drive for {', '.join(missing)}")
    groups = [inv("CI", "CLK", "clkb"),
              *delayed("SP", "PHI", delay_pairs), nor("NR", ("CLK", "spd"), "rstl"),
              *buffer("BUFR", "rstl", "RST", drives["RST"]),
              *sensed("SR", "RST"), nor("NL", ("clkb", "srd"), "latl"), *buffer("BUFL", "latl", "LAT", drives["LAT"]),
              inv("LI", "latl", "latbl"), *buffer("BUFLB", "latbl", "LATB", drives["LATB"]),
              nor("NK", ("CLK", "sr1"), "kenl"), *buffer("BUFK", "kenl", "KEN", drives["KEN"]),
              *sensed("SL", "LAT"), inv("SR3", "srd", "srn"),
              oai21("GP", "CLK", "sld", "srn", "phib", pre_scale(drives["PHI"])), stage("SPHI", "phib", "PHI", drives["PHI"]),
              *falls_of("SQ", "PHI", EVAL_HOLD_STAGES), nor("NE", ("CLK", "sld", f"sq{EVAL_HOLD_STAGES}"), "evbl"),
              inv("EI", "evbl", "evl"),
              *buffer("BUFE", "evl", "EVAL", drives["EVAL"]), *buffer("BUFEB", "evbl", "EVALB", drives["EVALB"])]
    return logic_cell("carom_ctrl", CTRL_PORTS, groups, {"drives": dict(drives), "delay_pairs": delay_pairs,
                                                         "sides": CTRL_SIDES})


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
ARRAY_PHASES = ("RST", "EVAL", "EVALB", "LAT", "LATB")


def array_name(depth, width):
    return f"carom_{depth}x{width}"


def array_ports(depth, width):
    return tuple(["CLK"] + [f"KEY{bit}" for bit in range(width)] + [f"MASK{bit}" for bit in range(width)]
                 + [f"MATCH{row}" for row in range(depth)] + ["VDD", "VSS"])


def array_row(words, row, sizing):
    """The word of one row, named for the array; drawn as a row of the array, never netlisted on its own."""
    one = word(words[row], sizing)
    return Cell(f"{array_name(len(words), len(words[0]))}_row{row}", one.ports, [], one.instances, labels=one.labels)


def array(words, sizing, columns, xl_drive, ctrl_cell):
    """Words, column drivers, XL driver and carom_ctrl of one ROM, at leaf level so that every SUM and MID is
    a net of the array itself. columns[bit] is the (BL, BLB) drive pair of each bit."""
    depth, width = len(words), len(words[0])
    if any(len(stored) != width for stored in words):
        raise ValueError("the words of an array must be of one width")
    if len(columns) != width:
        raise ValueError(f"{len(columns)} column drives for {width} bits")
    instances = []
    for row, stored in enumerate(words):
        for inner in word(stored, sizing).instances:
            pins = {net: {"SUM": f"SUM{row}", "MID": f"MID{row}", "MATCH": f"MATCH{row}"}.get(value, value)
                    for net, value in inner.pins.items()}
            instances.append(Instance(f"XR{row}{inner.name}", inner.cell, pins))
    for bit, pair in enumerate(columns):
        pins = {"KEN": "KEN", "KEY": f"KEY{bit}", "MASK": f"MASK{bit}", "PHI": "PHI",
                "BL": f"BL{bit}", "BLB": f"BLB{bit}", "VDD": "VDD", "VSS": "VSS"}
        instances.append(Instance(f"XC{bit}", bldrv_name(*pair), pins))
    instances.append(Instance("XXL", xldrv(xl_drive).name, {"PHI": "PHI", "XL": "XL", "VDD": "VDD", "VSS": "VSS"}))
    instances.append(Instance("XCTRL", ctrl_cell.name, {net: net for net in CTRL_PORTS}))
    labels = tuple(f"SUM{row}" for row in range(depth)) + ARRAY_PHASES + ("PHI", "KEN")
    return Cell(array_name(depth, width), array_ports(depth, width), [], instances, labels=labels,
                frame={"words": tuple(words), "sizing": sizing, "columns": tuple(columns), "xl_drive": xl_drive})
