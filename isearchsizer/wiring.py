# ==============================================================================
# wiring.py: SUM's wiring capacitance by group, from a word's extracted netlist
# ==============================================================================
import re
from dataclasses import dataclass, fields
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SIZE   = re.compile(r"\b([wl])=([-+\d.eE]+)u\b")

# Far nets of SUM's wiring that move from reset to the decision, by detector; every other net is still.
MOVING = {"fixed": ("mid", "rst", "lat", "latb"),
          "autozero": ("mid", "rst", "rstb", "lat", "latb", "ref")}


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Wiring:
    """SUM's extracted wiring capacitance in fF by how its far net moves from reset to the decision.

    plate:   to the nets that carry the bit capacitors' plates (a bit's own line, XL for a don't-care bit)
    counter: to the other bitline of each bit, which falls in a match of the autozeroed word (lines high in
             reset) and stays low in a match of the fixed-trip word, where it is counted as still
    still:   to every net that does not move (VSS and its rails, VDD, EVAL, the inverter's inner nodes)
    mid, rst, rstb, lat, latb, ref: to those nets
    """
    bits: int
    plate: float = 0.0
    counter: float = 0.0
    still: float = 0.0
    mid: float = 0.0
    rst: float = 0.0
    rstb: float = 0.0
    lat: float = 0.0
    latb: float = 0.0
    ref: float = 0.0
    source: str = "none (ideal parts: no wiring)"
    side: float = 0.0           # unit side of the extracted word (um); 0 for ideal parts
    rest: float = 0.0           # length of the extracted word beyond its bit cells (um)

    NOT_GROUPS = ("bits", "source", "side", "rest")

    @property
    def plate_per_bit(self):
        return self.plate / self.bits

    @property
    def total(self):
        return sum(getattr(self, one.name) for one in fields(self) if one.name not in self.NOT_GROUPS)

    def rows(self):
        """(group, fF) of every group, for reports."""
        return [(one.name, getattr(self, one.name)) for one in fields(self) if one.name not in self.NOT_GROUPS]


def cell_lines(path, cell=None):
    """(line number, line) of a netlist, only those inside .subckt CELL when a cell is named."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    lines = list(enumerate(path.read_text().splitlines(), start=1))
    if cell is None:
        return lines
    inside, kept = False, []
    for number, line in lines:
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            inside = len(words) > 1 and words[1] == cell.lower()
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            kept.append((number, line))
    if not kept:
        raise WiringError(f"{path}: no subcircuit {cell}")
    return kept


def sum_capacitors(path, cell=None):
    """{far net: farads} of every extracted wiring capacitor on SUM (net names in lower case)."""
    found = {}
    for line_number, line in cell_lines(path, cell):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4 or not NUMBER.fullmatch(words[3]):
            raise WiringError(f"{path}:{line_number}: unparsed capacitor {line.strip()!r}")
        first, second, value = words[1].lower(), words[2].lower(), float(words[3])
        if "sum" not in (first, second):
            continue
        other = second if first == "sum" else first
        if other == "sum":
            raise WiringError(f"{path}:{line_number}: capacitor from SUM to itself")
        found[other] = found.get(other, 0.0) + value
    if not found:
        raise WiringError(f"{path}: no wiring capacitor on SUM")
    return found


def plates(word, detector):
    """(plate nets, other bitlines) of a stored word, most significant bit first, in lower case."""
    own, other = set(), set()
    for bit, state in enumerate(reversed(word)):
        lines = {f"bl{bit}", f"blb{bit}"}
        if state == "x":
            own |= {"xl"} if detector == "fixed" else set()
            other |= lines
            continue
        line = f"bl{bit}" if state == "0" else f"blb{bit}"
        own.add(line)
        other |= lines - {line}
    if detector == "fixed":
        own.add("xl")
    return own, other


def groups(path, word, detector="fixed", cell=None):
    """Wiring of SUM in the extracted netlist of a word by group (fF)."""
    if detector not in MOVING:
        raise WiringError(f"no detector {detector!r}: fixed or autozero")
    own, other = plates(word, detector)
    values = {name: 0.0 for name in ("plate", "counter", "still") + MOVING[detector]}
    for net, farads in sum_capacitors(path, cell).items():
        if net in own:
            group = "plate"
        elif net in other:
            group = "counter" if detector == "autozero" else "still"
        elif net in MOVING[detector]:
            group = net
        else:
            group = "still"
        values[group] += farads * 1e15
    return Wiring(len(word), source=str(path), **values)


def capacitors(path, cell=None):
    """[(plus net, minus net, w um, l um)] of every cap_cmim in a netlist, net names in lower case."""
    found = []
    for line_number, line in cell_lines(path, cell):
        words = line.split()
        if len(words) < 4 or not words[0][0] in "Xx" or "cap_cmim" not in words:
            continue
        sizes = dict(SIZE.findall(line))
        if set(sizes) != {"w", "l"} or words.index("cap_cmim") != 3:
            raise WiringError(f"{path}:{line_number}: unparsed cap_cmim {line.strip()!r}")
        found.append((words[1].lower(), words[2].lower(), float(sizes["w"]), float(sizes["l"])))
    if not found:
        raise WiringError(f"{path}: no cap_cmim")
    return found
