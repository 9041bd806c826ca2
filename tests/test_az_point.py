# ==============================================================================
# test_az_point.py: equation (5) on the extracted autozeroed word
# ==============================================================================
import importlib.util
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from isearchsizer import benches, characterise, kit, tables, wiring
from isearchsizer.characterise import Job
from isearchsizer.devices import Condition, Gate, Inverter
from isearchsizer.detector import ZeroedNode, zeroed_phi

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "signoff" / "carom" / "netlists" / "carom_azword8.spice"
LOG = ROOT / "build" / "signoff" / "carom" / "spec" / "azword" / "tt" / "run.log"
DECK = ROOT / "benches" / "azword.sp"
SIZING = ROOT / "sizing" / "az8.toml"
VDD = 1.2
TOLERANCE = 0.05

# Searches 1 and 2 of the word bench: all-match, then D_H = 1 at bit 1 (BLB1 falls)
MATCH, DH1, FALLING = 1, 2, "blb1"

# Swing of the far net of a wiring capacitor from reset to the decision, in VDD
SWINGS = {"ref": 1, "rst": -1, "rstb": 1, "lat": 1, "latb": -1}

pytestmark = pytest.mark.extracted


def extracted():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: this test reads the word that signoff extracted (make signoff)")
    return NETLIST.read_text()


def mim_on_sum(text):
    """{far net: farads} of the cap_cmim devices whose PLUS is SUM, at typ."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[3] != "cap_cmim" or words[1].lower() != "sum":
            continue
        size = dict(re.findall(r"(\w+)=([\d.]+)u", line))
        farads = kit.mim_ff(float(size["w"]), float(size["l"]), "typ") * 1e-15
        found[words[2].lower()] = found.get(words[2].lower(), 0.0) + farads
    if not found:
        pytest.fail(f"{NETLIST} holds no cap_cmim on SUM")
    return found


def predicted_rises():
    """phi_F - V_T of searches 1 and 2 at tt, 1.2 V, 27 C from equation (5)."""
    text = extracted()
    with SIZING.open("rb") as handle:
        sizing = tomllib.load(handle)
    inverter = sizing["inverter"]
    size = Inverter(inverter["wn_um"], round(inverter["wp_um"] / inverter["wn_um"], 6), inverter["l_um"])
    gate = Gate(sizing["gate"]["wn_um"], sizing["gate"]["wp_um"], sizing["gate"]["l_um"])
    condition = Condition("tt", VDD, 27)
    loaded = tables.load_autozero(ROOT / "data")

    plates = mim_on_sum(text)
    wires = wiring.sum_capacitors(NETLIST)
    miller = wires.pop("mid", 0.0)
    load = sum(plates.values()) + sum(wires.values())
    injected = loaded.injected[condition, size, gate]
    charge = float(np.interp(load * 1e15, sorted(injected), [injected[key] for key in sorted(injected)]))

    rises = []
    for falling in (set(), {FALLING}):
        couplings = [(farads, VDD if net == "ref" else -VDD if net in falling else 0.0) for net, farads in plates.items()]
        couplings += [(farads, VDD * SWINGS.get(net, 0) if net not in falling else -VDD) for net, farads in wires.items()]
        couplings.append((loaded.gate_off[condition, gate], 0.0))
        trip = loaded.trips[condition, size]
        node = ZeroedNode(VDD, trip, couplings, loaded.gates[condition, size], charge, miller, loaded.mids[condition, size])
        rises.append(zeroed_phi(node) - trip)
    return rises


def post_module():
    post = importlib.util.spec_from_file_location("word_post", ROOT / "benches" / "word_post.py")
    module = importlib.util.module_from_spec(post)
    post.loader.exec_module(module)
    return module


def simulated_rises():
    """phi_F of searches 1 and 2 less v(SUM) just before RST falls in search 1, from signoff's azword run at tt."""
    if not LOG.is_file():
        pytest.fail(f"{LOG.relative_to(ROOT)} is missing: this test reads the azword run of the last signoff run")
    values = post_module().read_log(LOG, re.compile(r"sum_(?:lat|zero)_\d+"))
    names = (f"sum_lat_{MATCH}", f"sum_lat_{DH1}", f"sum_zero_{MATCH}")
    missing = [name for name in names if name not in values]
    if missing:
        pytest.fail(f"{LOG.relative_to(ROOT)} holds no {', '.join(missing)}")
    return [values[f"sum_lat_{MATCH}"] - values[f"sum_zero_{MATCH}"], values[f"sum_lat_{DH1}"] - values[f"sum_zero_{MATCH}"]]


def test_equation_five_against_the_extracted_word():
    predicted = predicted_rises()
    simulated = simulated_rises()
    print(f"phi_F - V_T, predicted {[f'{rise * 1000:.2f}' for rise in predicted]} mV, "
          f"simulated {[f'{rise * 1000:.2f}' for rise in simulated]} mV")
    assert simulated[0] > 0 > simulated[1]
    for expected, value in zip(predicted, simulated):
        assert np.sign(expected) == np.sign(value)
        assert expected == pytest.approx(value, rel=TOLERANCE)


# ------------------------------------------------------------------------------
# History at the slowest reset
# ------------------------------------------------------------------------------
def test_history_at_ss_cold_low(tmp_path):
    extracted()
    body = DECK.read_text().splitlines()[1:]
    deck = "\n".join(["* azword bench on the extracted carom_azword8 at ss/wcs, 1.08 V, -40 C", ".lib cornerMOSlv.lib mos_ss",
                      ".lib cornerCAP.lib cap_wcs", ".temp -40", ".param vdd=1.08", f".include {NETLIST}"] + body) + "\n.end\n"
    searches = benches.word_searches(benches.rom_word(ROOT / "tests" / "cases" / "word8.rom"))
    names = tuple(f"sum_lat_{search.index}" for search in searches)
    values = characterise.run(Job(tmp_path / "cold", deck, names), characterise.kit_environment()).values
    table = {search.index: {"key": search.key, "mask": search.mask, "after": search.after} for search in searches}
    assert post_module().history(table, values) <= 2.0
