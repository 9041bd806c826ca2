# ==============================================================================
# test_energy_point.py: phase-line charge of the extracted word, hand calculation
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest
from test_hand import LOV_N_UM, LOV_P_UM, TOX_N_M, TOX_P_M, cox_ff_per_um2

from isearchsizer import benches

ROOT    = Path(__file__).resolve().parents[1]
RUN     = ROOT / "build" / "signoff" / "carom"
NETLIST = RUN / "netlists" / "carom_azword8.spice"
LOG     = RUN / "spec" / "azenergy" / "tt" / "run.log"
VDD     = 1.2

TOX_M   = {"nmos": TOX_N_M, "pmos": TOX_P_M}
LOV_UM  = {"nmos": LOV_N_UM, "pmos": LOV_P_UM}

# Phase edges of the autozeroed cycle in ps from CLK rising; the complements move the other way at once
EDGES = {"rst": {benches.RST_FALL_PS: -1, benches.RST_RISE_PS: 1},
         "eval": {benches.EVAL_FALL_PS: -1, benches.EVAL_RISE_PS: 1},
         "lat": {benches.AZ_LAT_RISE_PS: 1, benches.LAT_FALL_PS: -1}}
EDGES.update({f"{line}b": {at: -move for at, move in moves.items()} for line, moves in list(EDGES.items())})
PHASES = tuple(EDGES)

pytestmark = pytest.mark.extracted


def read(path, what):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: this test reads {what} of the last signoff run (make signoff)")
    return path.read_text()


def simulated_fc():
    read(LOG, "the azenergy run at tt")
    spec = importlib.util.spec_from_file_location("word_post", ROOT / "benches" / "word_post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    found = post.read_log(LOG, re.compile(r"q_\w+_fc"))
    missing = [line for line in PHASES if f"q_{line}_fc" not in found]
    if missing:
        pytest.fail(f"{LOG.relative_to(ROOT)} holds no charge of {', '.join(missing)}")
    return {line: found[f"q_{line}_fc"] for line in PHASES}


def hand_fc(text):
    """Charge each phase source delivers on its rising edge: its wiring against what moves with it, and its gates.

    The gates are taken at their whole oxide capacitance over the full swing, which bounds the gate charge from
    above, and the wiring's far nets other than the phase lines as still.
    """
    charge = dict.fromkeys(PHASES, 0.0)
    rises = {line: next(at for at, move in moves.items() if move > 0) for line, moves in EDGES.items()}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].startswith("C"):
            ends, farads = (words[1].lower(), words[2].lower()), float(words[3])
            for own, other in (ends, ends[::-1]):
                if own in charge:
                    swing = 1 - EDGES.get(other, {}).get(rises[own], 0)
                    charge[own] += farads * 1e15 * VDD * swing
        elif len(words) >= 6 and words[0].startswith("X") and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            gate, kind = words[2].lower(), words[5][-4:]
            if gate in charge:
                width = float(re.search(r"\bw=([\d.]+)u", line)[1])
                length = float(re.search(r"\bl=([\d.]+)u", line)[1])
                oxide = cox_ff_per_um2(TOX_M[kind]) * width * (length + 2 * LOV_UM[kind])
                charge[gate] += oxide * VDD
    return charge


def test_phase_line_charge_against_hand():
    simulated, hand = simulated_fc(), hand_fc(read(NETLIST, "the extracted carom_azword8"))
    total_sim, total_hand = sum(simulated.values()), sum(hand.values())
    print("phase-line charge, simulated / hand (fC): "
          + ", ".join(f"{line} {simulated[line]:.1f} / {hand[line]:.1f}" for line in PHASES)
          + f"; total {total_sim:.1f} / {total_hand:.1f}")
    assert 0.6 <= total_sim / total_hand <= 1.0
    assert all(value > 0 for value in simulated.values())
