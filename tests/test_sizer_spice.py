# ==============================================================================
# test_sizer_spice.py: the charge balance against ngspice transients
# ==============================================================================
import tomllib
from pathlib import Path

import pytest

from isearchsizer import cells, characterise, kit, netlist, tables
from isearchsizer.characterise import Job
from isearchsizer.devices import Condition, Inverter, finger_lines
from isearchsizer.detector import SumNode, phi_f

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "unequal4.toml"
VDD = 1.2
TOLERANCE_V = 2e-3

# ------------------------------------------------------------------------------
# Search cycle of the check deck (ns)
# ------------------------------------------------------------------------------
RST_FALL = 2.0
PLATES_RISE = 3.0
SAMPLE = 7.0
EDGE = 0.1


@pytest.fixture(scope="module")
def loaded():
    return tables.load(ROOT / "data")


@pytest.fixture(scope="module")
def spiceinit():
    return characterise.kit_environment()


def read_case():
    with CASE.open("rb") as handle:
        return tomllib.load(handle)


def side_of(capacitance_ff):
    return kit.snap(kit.mim_side_um(capacitance_ff))


def drawn(subcircuit):
    """MOS lines as extraction writes the drawn detector and as the charge table was taken: one device a finger
    with its junctions (devices.finger_lines, the drain on the inner strips), pre_layout=0."""
    lines = []
    for line in subcircuit.splitlines():
        fields = line.split()
        if not (line.startswith("X") and len(fields) > 5 and fields[5].startswith("sg13_lv_")):
            lines.append(line)
            continue
        values = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        lines += finger_lines(fields[0], *fields[1:5], fields[5][len("sg13_lv_")], float(values["w"].rstrip("u")),
                              float(values["l"].rstrip("u")), int(values.get("ng", "1")))
    return "\n".join(lines) + "\n"


def check_deck(detector, sides, states, cap_corner):
    """One detector copy for each state (a set of mismatched bits), their bit caps as cap_cmim."""
    lines = [f"* sizer check: {detector.name} with bit caps {', '.join(f'{side:g}' for side in sides)} um, cap_{cap_corner}",
             ".lib cornerMOSlv.lib mos_tt", f".lib cornerCAP.lib cap_{cap_corner}", ".temp 27", "",
             drawn(netlist.subcircuit(detector, {})),
             f"Vdd    vdd    0  {VDD:g}", f"Veval  eval   0  {VDD:g}", "Vevalb evalb  0  0",
             f"Vrst   rst    0  pwl(0 {VDD:g} {RST_FALL:g}n {VDD:g} {RST_FALL + EDGE:g}n 0)",
             f"Vhigh  high   0  pwl(0 0 {PLATES_RISE:g}n 0 {PLATES_RISE + EDGE:g}n {VDD:g})"]
    for copy, mismatched in enumerate(states):
        lines.append(f"Xd{copy} sum{copy} rst eval evalb mid{copy} vdd 0 {detector.name}")
        for bit, side in enumerate(sides):
            plate = "0" if bit in mismatched else "high"
            lines.append(f"XC{copy}_{bit} sum{copy} {plate} cap_cmim w={side:g}u l={side:g}u")
    lines += [".control", "set num_threads=1", f"tran 10p {SAMPLE + 0.5:g}n 0 10p"]
    lines += [f"meas tran phi{copy} find v(sum{copy}) at={SAMPLE:g}n" for copy in range(len(states))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(tmp_path, name, deck, count, spiceinit):
    job = Job(tmp_path / name, deck, tuple(f"phi{copy}" for copy in range(count)))
    values = characterise.run(job, spiceinit).values
    return [values[f"phi{copy}"] for copy in range(count)]


def predicted(loaded, size, sides, reference, mismatched, cap_corner):
    condition = Condition("tt", VDD, 27)
    couplings = [(kit.mim_ff(side, side, cap_corner) * 1e-15, 0.0 if bit in mismatched else VDD) for bit, side in enumerate(sides)]
    couplings.append((kit.mim_ff(reference["w_um"], reference["l_um"], cap_corner) * 1e-15, 0.0))
    node = SumNode(VDD, couplings, loaded.gates[condition, size], loaded.switches[condition], loaded.injected[condition])
    return phi_f(node)


def inverter_of(sizing):
    inverter = sizing["inverter"]
    return Inverter(inverter["wn_um"], round(inverter["wp_um"] / inverter["wn_um"], 6), inverter["l_um"])


# ------------------------------------------------------------------------------
# Unequal capacitor sets, in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["forward", "backward"])
def test_unequal_caps_against_ngspice(tmp_path, loaded, spiceinit, order):
    case = read_case()
    sides = [side_of(value) for value in case["bit_caps_ff"][order]]
    states = [set()] + [{bit} for bit in range(len(sides))]
    detector = cells.detector(case)
    simulated = simulate(tmp_path, order, check_deck(detector, sides, states, "typ"), len(states), spiceinit)
    for state, value in zip(states, simulated):
        expected = predicted(loaded, inverter_of(case), sides, case["reference_cap"], state, "typ")
        assert expected == pytest.approx(value, abs=TOLERANCE_V), f"{order}, mismatched {sorted(state)}"


def test_unequal_orders_agree_with_each_other(tmp_path, loaded):
    case = read_case()
    size = inverter_of(case)
    forward = [side_of(value) for value in case["bit_caps_ff"]["forward"]]
    backward = [side_of(value) for value in case["bit_caps_ff"]["backward"]]
    for bit in range(4):
        one = predicted(loaded, size, forward, case["reference_cap"], {bit}, "typ")
        other = predicted(loaded, size, backward, case["reference_cap"], {3 - bit}, "typ")
        assert one == pytest.approx(other, abs=1e-9)


# ------------------------------------------------------------------------------
# Cap corners on the sized 8-bit word (design-review R2)
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cap_corner", ["typ", "bcs", "wcs"])
def test_cap_corners_against_ngspice(tmp_path, loaded, spiceinit, cap_corner):
    sizing = cells.read_sizing(8)
    side = sizing["unit_cap"]["side_um"]
    sides = [side] * sizing["bits"]
    states = [set(), {0}]
    detector = cells.detector(sizing)
    simulated = simulate(tmp_path, cap_corner, check_deck(detector, sides, states, cap_corner), len(states), spiceinit)
    for state, value in zip(states, simulated):
        expected = predicted(loaded, inverter_of(sizing), sides, sizing["reference_cap"], state, cap_corner)
        assert expected == pytest.approx(value, abs=TOLERANCE_V), f"cap_{cap_corner}, D_H = {len(state)}"
