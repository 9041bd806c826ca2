# ==============================================================================
# agreement.py: the sizer's model of one extracted word at one corner
# ==============================================================================
# Read by benches/agree_post.py, which sets the model's margins beside the x* margins of ngspice on the
# same extracted netlist (architecture sections 1.3, 4 and 6.2).
import re
import tomllib
from pathlib import Path

from isearchsizer import kit
from isearchsizer.sizer import Point, Word
from isearchsizer.tables import DATA, load
from isearchsizer.wiring import capacitors, groups

MOS_LINE  = re.compile(r"(?im)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)\s*$")
CAP_LINE  = re.compile(r"(?im)^\.lib\s+\S*cornerCAP\.lib\s+cap_(\w+)\s*$")
TEMP_LINE = re.compile(r"(?im)^\.temp\s+(\S+)\s*$")
VDD_LINE  = re.compile(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$")
SIZE_TOL  = 1e-6


class AgreementError(ValueError):
    pass


def run_point(deck_path):
    """Point (MOS and cap corner, VDD, temperature) of the deck that signoff ran."""
    path = Path(deck_path)
    if not path.is_file():
        raise AgreementError(f"the run's deck {path} is missing")
    text = path.read_text()
    found = {}
    for name, pattern in (("mos", MOS_LINE), ("cap", CAP_LINE), ("temp", TEMP_LINE), ("vdd", VDD_LINE)):
        # signoff states the supply again below the deck's own lines; every statement must agree
        matches = {match.lower() for match in pattern.findall(text)}
        if len(matches) != 1:
            raise AgreementError(f"{path}: the lines that give the {name} of the run give {sorted(matches) or 'none'}, not one value")
        found[name] = matches.pop()
    if found["mos"] not in kit.MOS_CORNERS or found["cap"] not in kit.CAP_CORNERS:
        raise AgreementError(f"{path}: mos_{found['mos']} with cap_{found['cap']} is no corner pair of the kit")
    try:
        return Point(found["mos"], found["cap"], float(found["vdd"]), float(found["temp"]))
    except ValueError:
        raise AgreementError(f"{path}: VDD {found['vdd']!r} or temperature {found['temp']!r} is not a number") from None


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"the sizing {path} is missing")
    try:
        with path.open("rb") as stream:
            sizing = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise AgreementError(f"{path}: {error}") from None
    if sizing.get("detector", "fixed") != "fixed":
        raise AgreementError(f"{path} sizes the {sizing['detector']} detector; the agreement benches run the fixed trip")
    for table, keys in (("unit_cap", ("side_um",)), ("reference_cap", ("w_um", "l_um")), ("inverter", ("wn_um", "wp_um", "l_um"))):
        if any(key not in sizing.get(table, {}) for key in keys):
            raise AgreementError(f"{path} lacks [{table}] {', '.join(keys)}")
    return sizing


def check_drawn(sizing, netlist, cell, word):
    """The extracted units and C_R must be the sizing's: a stale sizing is no model of the netlist."""
    side, ref = sizing["unit_cap"]["side_um"], sizing["reference_cap"]
    units = [(w, l) for plus, minus, w, l in capacitors(netlist, cell) if "sum" in (plus, minus) and "vss" not in (plus, minus)]
    references = [(w, l) for plus, minus, w, l in capacitors(netlist, cell) if {plus, minus} == {"sum", "vss"}]
    if len(units) != len(word):
        raise AgreementError(f"{netlist}: {len(units)} unit capacitors on SUM, not {len(word)}")
    for w, l in units:
        if abs(w - side) > SIZE_TOL or abs(l - side) > SIZE_TOL:
            raise AgreementError(f"{netlist}: a unit of {w:g} x {l:g} um, where the sizing gives {side:g} um")
    if len(references) != 1 or any(abs(a - b) > SIZE_TOL for a, b in zip(references[0], (ref["w_um"], ref["l_um"]))):
        raise AgreementError(f"{netlist}: C_R {references} is not the sizing's {ref['w_um']:g} x {ref['l_um']:g} um")


def inverter_of(sizing, tables):
    inv = sizing["inverter"]
    for size in tables.sizes():
        if abs(size.wn - inv["wn_um"]) < SIZE_TOL and abs(size.wp - inv["wp_um"]) < SIZE_TOL and abs(size.l - inv["l_um"]) < SIZE_TOL:
            return size
    raise AgreementError(f"the tables hold no inverter of Wn {inv['wn_um']:g} / Wp {inv['wp_um']:g} / L {inv['l_um']:g} um")


def predict(sizing_path, netlist, cell, word, point, data=DATA):
    """(hi, lo, wiring) of the sizer's model at the point, in V, read as the bench reads ngspice: (1 - x*) step and
    x* step (Word.line_margins), not phi_F(0) - trip and trip - phi_F(1)."""
    sizing = read_sizing(sizing_path)
    if sizing.get("bits") != len(word):
        raise AgreementError(f"{sizing_path} sizes {sizing.get('bits')} bits, and the word {word} has {len(word)}")
    check_drawn(sizing, netlist, cell, word)
    wiring = groups(netlist, word, "fixed", cell)
    tables = load(data)
    model = Word(len(word), inverter_of(sizing, tables), [point], tables, wiring)
    hi, lo = model.line_margins(sizing["unit_cap"]["side_um"], sizing["reference_cap"]["w_um"])
    return float(hi[0]), float(lo[0]), wiring


def error_pct(predicted, simulated):
    """100 |predicted - simulated| / |simulated| of one signed margin; a zero simulated margin has none."""
    if simulated == 0:
        raise AgreementError("the simulated margin is zero, so no error can be taken against it")
    return 100 * abs(predicted - simulated) / abs(simulated)


def worst_error(predicted, simulated):
    """(larger error, its side) over the hi and lo sides, each given as {side: margin}."""
    errors = {side: error_pct(predicted[side], simulated[side]) for side in ("hi", "lo")}
    side = max(errors, key=lambda name: errors[name])
    return errors[side], side, errors
