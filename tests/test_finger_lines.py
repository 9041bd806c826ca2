# ==============================================================================
# test_finger_lines.py: the tables' decks write the detector's devices as extraction writes the drawn word
# ==============================================================================
# Reads the extracted carom_word4, 8 and 16 of the last signoff run (their agreement benches at tt) and the
# committed sizings they were drawn from.
import os
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from isearchsizer import characterise
from isearchsizer.devices import Condition, Inverter

ROOT = Path(__file__).resolve().parents[1]
RUN  = Path(os.environ.get("CAROM_RUN", ROOT / "build" / "signoff" / "carom"))
# nets of the extracted word and of the charge deck's inverter 0, named alike
EXTRACTED = {"sum": "sum", "mid": "mid", "xd_n1": "n", "xd_p1": "p", "VDD": "vdd", "VSS": "0", "EVAL": "eval",
             "EVALB": "evalb", "RST": "rst"}
DECK      = {"s0": "sum", "mid0": "mid", "n0": "n", "p0": "p", "vdd": "vdd", "0": "0", "eval": "eval", "evalb": "evalb"}

pytestmark = pytest.mark.extracted


def length(text):
    return round(float(text.rstrip("pu")), 4)


def devices(lines, nets, gates):
    """Counter of (model, gate, W, L, {(net, area, perimeter) of drain and source}) over the MOS lines, m counted."""
    found = Counter()
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
            continue
        drain, gate, source = (nets.get(name, name) for name in fields[1:4])
        if gate not in gates:
            continue
        values = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        missing = [name for name in ("w", "l", "ad", "pd", "as", "ps") if name not in values]
        if missing:
            raise AssertionError(f"{fields[0]} has no {', '.join(missing)}: {line}")
        key = (fields[5], gate, length(values["w"]), length(values["l"]),
               frozenset({(drain, length(values["ad"]), length(values["pd"])),
                          (source, length(values["as"]), length(values["ps"]))}))
        found[key] += int(values.get("m", "1"))
    return found


def extracted_word(bits):
    path = RUN / "spec" / f"agree{bits}" / "tt" / "cells.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: this test reads the extracted carom_word{bits} of the last signoff run (make signoff)")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.lower().startswith(f".subckt carom_word{bits} "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside:
            lines.append(line)
    if not lines:
        pytest.fail(f"{path} holds no carom_word{bits}")
    return lines


def sized_inverter(bits):
    inverter = tomllib.loads((ROOT / "sizing" / f"m{bits}.toml").read_text())["inverter"]
    return Inverter(inverter["wn_um"], inverter["wp_um"] / inverter["wn_um"], inverter["l_um"])


@pytest.mark.parametrize("bits", [4, 8, 16])
def test_charge_deck_writes_the_extracted_inverter(bits):
    deck = characterise.charge_deck(Condition("tt", 1.2, 27), [sized_inverter(bits)]).splitlines()
    drawn = devices(extracted_word(bits), EXTRACTED, ("sum", "eval", "evalb"))
    written = devices(deck, DECK, ("sum", "eval", "evalb"))
    assert sum(drawn.values()) > 4 and written == drawn


@pytest.mark.parametrize("bits", [4, 8, 16])
def test_reset_switch_drawn_as_in_the_charge_deck(bits):
    drawn = [line for line in extracted_word(bits) if "sg13_lv_nmos" in line and (" RST sum " in line or " sum RST " in line)]
    assert len(drawn) == 1
    values = dict(item.split("=", 1) for item in drawn[0].split()[6:])
    width, gate_length = characterise.SWITCH_UM
    # the deck writes the single finger without junctions, and the kit's card gives it z1 = 0.34 um each side
    assert (length(values["w"]), length(values["l"])) == (width, gate_length)
    assert length(values["as"]) == length(values["ad"]) == round(width * 0.34, 4)
    assert length(values["ps"]) == length(values["pd"]) == round(2 * (width + 0.34), 4)


def test_one_device_a_type_with_ng_is_told_apart():
    # the writing that the tables had before: the same comparison must tell it from the drawn word
    deck = ["XMNI0 mid0 s0 n0 0 " + line.split(" ", 5)[5] for line in sized_inverter(16).ng_lines(0, "s0", "mid0")
            if line.startswith("XMNI")]
    deck = [line.replace("ng=", "ad=0p pd=0u as=0p ps=0u ng=") for line in deck]
    drawn = devices(extracted_word(16), EXTRACTED, ("sum",))
    assert devices(deck, DECK, ("sum",)) != drawn
