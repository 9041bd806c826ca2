# ==============================================================================
# test_agreement.py: the sizer's model of a word against equation (3) and a sum written out here
# ==============================================================================
import re
from pathlib import Path
from types import SimpleNamespace

import pytest
from scipy.optimize import brentq

from isearchsizer import kit, settle, wiring
from isearchsizer.detector import Curve
from isearchsizer.devices import Inverter
from isearchsizer.sizer import Point, Word
from isearchsizer.wiring import Wiring

ROOT = Path(__file__).resolve().parent.parent


def ideal_tables(point, trip):
    """Tables of an inverter with no gate, switch or injected charge and its trip at the given level."""
    flat = Curve((-3.0, 4.0), (0.0, 0.0), "flat")
    size = Inverter(1.0, 2.5, 0.18)
    key = (point.condition, size)
    return SimpleNamespace(trips={key: trip}, gates={key: flat}, mids={key: flat},
                           switches={point.condition: flat}, injected={point.condition: 0.0}), size


def test_ideal_four_bit_margin_is_equation_three():
    # C_R,eff = (m - 1) C_1 and the trip at VDD/2 give margins of VDD / (2 (2m - 1)) on both sides
    bits, side, vdd = 4, 2.0, 1.08
    point = Point("tt", "typ", vdd, 27)
    loaded, size = ideal_tables(point, vdd / 2)
    word = Word(bits, size, [point], loaded, Wiring(bits))
    unit = kit.mim_ff(side, side)
    width = brentq(lambda w: kit.mim_ff(w, side) - (bits - 1) * unit, 0.5, 50.0, xtol=1e-12)
    match, miss = word.levels(side, width)
    ideal = vdd / (2 * (2 * bits - 1))
    assert match[0] - vdd / 2 == pytest.approx(ideal, rel=1e-6)
    assert vdd / 2 - miss[0] == pytest.approx(ideal, rel=1e-6)
    assert ideal * 1e3 == pytest.approx(77.14, abs=0.01)


def test_quiet_wiring_stretches_with_the_word_and_is_exact_at_its_side():
    extracted = Wiring(8, still=10.0, side=2.0, rest=40.0)
    from isearchsizer.sizer import quiet_wiring
    from isearchsizer.layout import bitcell
    assert quiet_wiring(extracted, 8, 2.0) == pytest.approx(10e-15)
    longer = (8 * bitcell.geometry(2.5)[0] + 40.0) / (8 * bitcell.geometry(2.0)[0] + 40.0)
    assert quiet_wiring(extracted, 8, 2.5) == pytest.approx(10e-15 * longer)
    assert quiet_wiring(Wiring(8, still=10.0), 8, 2.5) == pytest.approx(10e-15)


# ------------------------------------------------------------------------------
# SUM's groups against a sum, written out here, of the extracted word's capacitors
# ------------------------------------------------------------------------------
@pytest.mark.extracted
def test_sum_groups_against_a_written_out_sum_of_the_extracted_word4():
    path = ROOT / "build" / "signoff" / "carom" / "netlists" / "carom_word4.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: this test reads the word that signoff extracted (make signoff)")
    word = [line for line in (ROOT / "tests" / "cases" / "word4.rom").read_text().splitlines()
            if line and not line.startswith("#")][0]
    on_sum = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and "sum" in (fields[1].lower(), fields[2].lower()):
            far = fields[2] if fields[1].lower() == "sum" else fields[1]
            on_sum[far.lower()] = on_sum.get(far.lower(), 0.0) + float(fields[3]) * 1e15
    # word 1x01: bit 3 stores 1 (BLB3), bit 2 is a don't-care (XL), bit 1 stores 0 (BL1), bit 0 stores 1 (BLB0)
    plates = on_sum.pop("blb3") + on_sum.pop("xl") + on_sum.pop("bl1") + on_sum.pop("blb0")
    moving = {net: on_sum.pop(net, 0.0) for net in ("mid", "rst", "lat", "latb")}
    grouped = wiring.groups(path, word, "fixed", "carom_word4")
    assert grouped.plate == pytest.approx(plates, rel=1e-9)
    assert grouped.still == pytest.approx(sum(on_sum.values()), rel=1e-9)
    for net, value in moving.items():
        assert getattr(grouped, net) == pytest.approx(value, rel=1e-9)
    # the rails put most of the still wiring on VSS
    assert on_sum["vss"] > 0.5 * grouped.still


def test_committed_sizings_name_their_own_extraction():
    for bits in (4, 8, 16):
        text = (ROOT / "sizing" / f"m{bits}.toml").read_text()
        netlist = re.search(r'(?m)^netlist = "([^"]+)"', text)[1]
        passes = int(re.search(r"(?m)^passes  = (\d+)", text)[1])
        # the final pass solved on the extraction of the pass before it, which drew the same word
        assert netlist == f"build/sizing/m{bits}/pass{passes - 1}/extracted/carom_word{bits}.spice"
        assert re.search(rf'(?m)^word    = "{settle.candidate_word(bits)}"', text)


# ------------------------------------------------------------------------------
# The agreement rows as signoff ran them: a failing corner is a listed miss
# ------------------------------------------------------------------------------
# No width misses since the model reads its margins as the bench does (Word.line_margins, doc/sizer.rst, 5.3)
MISSES = {}
CASES = [pytest.param(bits, corner, marks=pytest.mark.xfail(strict=True, reason=MISSES[bits, corner]))
         if (bits, corner) in MISSES else (bits, corner)
         for bits in (4, 8, 16) for corner in ("tt", "ss", "ff", "sf", "fs")]


@pytest.mark.extracted
@pytest.mark.parametrize("bits, corner", CASES)
def test_agreement_within_fifteen_percent(bits, corner):
    log = ROOT / "build" / "signoff" / "carom" / "spec" / f"agree{bits}" / corner / "post.log"
    if not log.is_file():
        pytest.fail(f"{log.relative_to(ROOT)} is missing: this test reads the agreement runs of signoff (make signoff)")
    found = re.search(r"(?m)^margin_error_pct = (\S+)$", log.read_text())
    assert found, f"{log.relative_to(ROOT)} prints no margin_error_pct"
    assert float(found[1]) <= 15
