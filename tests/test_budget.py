# ==============================================================================
# test_budget.py: the agreement error by term (isearchsizer/budget.py) and the model's margin reading
# ==============================================================================
import re
from pathlib import Path

import pytest

from isearchsizer import budget, characterise
from isearchsizer.detector import SumNode, phi_f

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "agree4.sp"


# ------------------------------------------------------------------------------
# Three-rate fit and the corner fit
# ------------------------------------------------------------------------------
def crossings(x0, k, leak, rates):
    return [(rate, x0 + k * rate + leak / rate) for rate in rates]


@pytest.mark.parametrize("rates", [(1 / 400, 1 / 800, 1 / 1600), (1 / 1600, 1 / 400, 1 / 800)])
def test_rate_fit_finds_a_known_quasi_static_crossing_in_either_order(rates):
    x0, k, leak = budget.rate_fit(crossings(0.6017, 0.12, -2e-8, rates))
    assert x0 == pytest.approx(0.6017, abs=1e-12)
    assert k == pytest.approx(0.12, rel=1e-9) and leak == pytest.approx(-2e-8, rel=1e-6)


@pytest.mark.parametrize("rows, message", [
    ([(0.0025, 0.6), (0.00125, 0.6)], "three"),
    ([(0.0025, 0.6), (0.0025, 0.61), (0.001, 0.6)], "distinct positive"),
    ([(0.0025, 0.6), (-0.001, 0.61), (0.001, 0.6)], "distinct positive"),
    ([(0.0025, 0.6), (0.00125, float("nan")), (0.001, 0.6)], "not a number"),
])
def test_rate_fit_refuses_what_it_cannot_fit(rows, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.rate_fit(rows)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_corner_fit_separates_a_constant_from_a_share_of_the_trip_offset(order):
    rows = [(0.0, -1.4), (30.0, -1.4 + 0.34 * 30), (-28.0, -1.4 - 0.34 * 28)]
    constant, share = budget.corner_fit([rows[index] for index in order])
    assert constant == pytest.approx(-1.4) and share == pytest.approx(0.34)


def test_corner_fit_needs_two_offsets():
    with pytest.raises(budget.BudgetError, match="two or more"):
        budget.corner_fit([(0.0, 1.0), (0.0, 2.0)])


# ------------------------------------------------------------------------------
# Probe decks from a run deck
# ------------------------------------------------------------------------------
RUN = """* run at tt, 1.2 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include cells.spice
Xdut bl0 blb0 xl rst eval evalb lat latb match vdd 0 carom_word1
Vlat     lat    0  pwl(0 0 40.4n 0 40.5n {vdd} 44.4n {vdd}  44.5n 0)
Vlatb    latb   0  pwl(0 {vdd} 40.4n {vdd} 40.5n 0 44.4n 0  44.5n {vdd})
Vbl0     bl0    0  pwl(0 0 30.4n 0 30.5n {vdd} 34.8n {vdd}  34.9n 0)
Vblb0    blb0   0  pwl(0 0 41n 0 43n {-2*vdd} 843n {3*vdd}  844n 0)
.control
tran 100p 850.6n 0 500p
meas tran sum_lat_1 find v(xdut.sum) at=24.45n
meas tran ramp_line_0 find v(blb0) when v(xdut.mid)=v(half) fall=1 from=43n to=843n
.endc
.end
"""


def test_a_slower_ramp_moves_only_what_follows_the_ramp():
    deck = budget.ramp_over(RUN, 1600)
    assert "43n {-2*vdd} 1643n {3*vdd}  1644n 0" in deck and "to=1643n" in deck and "tran 100p 1650.6n" in deck
    assert "44.5n 0)" in deck and "at=24.45n" in deck
    faster = budget.ramp_over(RUN, 400)
    assert "443n {3*vdd}" in faster and "to=443n" in faster
    with pytest.raises(budget.BudgetError, match="does not end"):
        budget.ramp_over(RUN.replace("843n", "842n"), 400)


def test_lat_held_keeps_the_decision_level_and_lines_low_grounds_every_line():
    held = budget.held_at_decision(budget.held_at_decision(RUN, "Vlat"), "Vlatb")
    assert "44.4n {vdd})" in held and "44.4n 0)" in held and "44.5n" not in held.split("Vbl0")[0]
    low = budget.lines_low(RUN)
    assert re.search(r"(?m)^Vbl0 bl0 0 0$", low) and re.search(r"(?m)^Vblb0 blb0 0 0$", low)
    assert "ramp_line_0" not in low and "sum_lat_1" in low
    with pytest.raises(budget.BudgetError, match="no pwl source Vxl"):
        budget.held_at_decision(RUN, "Vxl")


def test_the_dc_deck_forces_sum_on_the_word_with_sum_brought_out():
    cells = ".subckt carom_word1 BL0 BLB0 XL RST EVAL EVALB LAT LATB MATCH VDD VSS\nX0 sum BL0 cap_cmim l=1u w=1u\n.ends\n"
    assert ".subckt carom_word1 BL0 BLB0 XL RST EVAL EVALB LAT LATB MATCH VDD VSS sum" in budget.with_sum_port(cells, "carom_word1")
    with pytest.raises(budget.BudgetError, match="no .subckt carom_word9"):
        budget.with_sum_port(cells, "carom_word9")
    deck = budget.dc_deck(RUN, "carom_word1", 1.2)
    assert "vdd 0 sum carom_word1" in deck and "Vrst rst 0 0" in deck and "Veval eval 0 1.2" in deck
    assert "Vlatb latb 0 1.2" in deck and "dc Vsum 0 1.2" in deck and "meas dc trip_dc" in deck


def test_a_missing_or_garbled_probe_log_fails(tmp_path):
    probes = {"held": ("", ["sum_lat_1"]), "dc": ("", ["trip_dc"])}
    (tmp_path / "held").mkdir()
    (tmp_path / "held" / "deck.log").write_text("sum_lat_1           =  6.630975e-01\n")
    with pytest.raises(budget.BudgetError, match="no log"):
        budget.read_runs(tmp_path, probes)
    (tmp_path / "dc").mkdir()
    (tmp_path / "dc" / "deck.log").write_text("trip_dc             =  6.01x7379e-01\n")
    with pytest.raises(characterise.CharacteriseError):
        budget.read_runs(tmp_path, probes)
    (tmp_path / "dc" / "deck.log").write_text("trip_dc             =  6.017379e-01\n")
    assert budget.read_runs(tmp_path, probes)["dc"]["trip_dc"] == pytest.approx(0.6017379)


# ------------------------------------------------------------------------------
# The terms add up to the error of the bench's reading
# ------------------------------------------------------------------------------
def test_terms_close_on_the_error_of_the_bench_reading():
    table = {"ramp": 0, "match": 1, "dh1": 2, "low": -2.0, "high": 3.0}

    def run(line, crossing, phi0=0.663, phi1=0.542):
        values = {"vdd_supply": 1.2, "sum_lat_1": phi0, "sum_lat_2": phi1, "ramp_line_0": line * 1.2,
                  "ramp_sum_0": crossing}
        values.update({f"sum_rst_{i}": -0.0123 for i in range(4)})
        return values
    runs = {"held": run(0.50, 0.6020), "fine": run(0.5001, 0.6020), "lat_held": run(0.51, 0.6021),
            "rate_400": run(0.52, 0.6022), "rate_1600": run(0.49, 0.6019), "dc": {"trip_dc": 0.6017},
            "lines_low": {"sum_lat_1": 0.175, "vdd_supply": 1.2}}
    model = budget.Model(phi0=0.661, phi1=0.540, low=0.172, trip=0.6017, hi=0.0607, lo=0.0603)
    found = budget.terms(model, runs, table)
    assert found["closes"] < 1e-9
    assert found["error_hi"] == pytest.approx((0.0607 - 0.5 * 0.121) * 1e3)
    assert found["error_lo"] == pytest.approx((0.0603 - 0.5 * 0.121) * 1e3)
    assert found["phi0"] == pytest.approx(-2.0) and found["low"] == pytest.approx(-3.0)
    assert found["resolution"] == pytest.approx(0.0121, abs=1e-6)


# ------------------------------------------------------------------------------
# The model's injection term against a known charge taken from SUM (review G4), by a second simulation
# ------------------------------------------------------------------------------
def test_the_injection_term_has_the_sign_and_size_of_a_charge_taken_from_sum(tmp_path):
    plate, ground, taken, vdd = 20e-15, 30e-15, 0.5e-15, 1.2
    # 0.5 fC leaves SUM over 1 ns while every plate is at its reset level, then the plate rises by VDD
    deck = "\n".join([
        "* known charge taken from SUM, then one plate rises",
        f"Cplate sum plate {plate}", f"Cground sum 0 {ground}", "Rkeep sum 0 1e15",
        f"Iinj sum 0 pwl(0 0 1n 0 1.001n {taken / 1e-9} 2n {taken / 1e-9} 2.001n 0)",
        f"Vplate plate 0 pwl(0 0 4n 0 4.1n {vdd})",
        ".ic v(sum)=0", ".control", "tran 10p 8n uic", "meas tran phi find v(sum) at=7n", ".endc", ".end"])
    values = characterise.run(characterise.Job(tmp_path / "inj", deck, ("phi",)), characterise.kit_environment()).values
    model = phi_f(SumNode(vdd, [(plate, vdd), (ground, 0.0)], injected=taken))
    hand = (plate * vdd - taken) / (plate + ground)
    assert values["phi"] == pytest.approx(hand, abs=0.1e-3)
    assert model == pytest.approx(values["phi"], abs=0.2e-3)
    assert phi_f(SumNode(vdd, [(plate, vdd), (ground, 0.0)], injected=-taken)) > values["phi"] + 15e-3


# ------------------------------------------------------------------------------
# phi_F of a held-lines run against the model at one point (extracted carom_word16, tt, signoff's agree16 run)
# ------------------------------------------------------------------------------
@pytest.mark.extracted
def test_held_phi_f_against_the_model_at_one_point():
    folder = ROOT / "build" / "signoff" / "carom" / "spec" / "agree16" / "tt"
    log = folder / "run.log"
    if not log.is_file():
        pytest.fail(f"{log.relative_to(ROOT)} is missing: this test reads the agreement runs of signoff (make signoff)")
    values = characterise.parse_log(log.read_text(errors="replace"), ("sum_lat_1", "sum_lat_2"), log)
    word = re.search(r"(?m)^\*> word ([01x]+)\s*$", (ROOT / "benches" / "agree16.sp").read_text())[1]
    from isearchsizer import agreement
    model = budget.model(ROOT / "sizing" / "m16.toml", folder / "cells.spice", "carom_word16", word,
                         agreement.run_point(folder / "run.sp"))
    assert abs(model.phi0 - values["sum_lat_1"]) < 0.5e-3
    assert abs(model.phi1 - values["sum_lat_2"]) < 0.5e-3


# ------------------------------------------------------------------------------
# The model's line reading: equal to the SUM reading when SUM's capacitance is linear, and apart when the gate's is not
# ------------------------------------------------------------------------------
def test_line_margins_are_the_sum_margins_only_for_a_linear_sum(monkeypatch):
    from isearchsizer import detector, sizer, tables
    loaded = tables.load(ROOT / "data")
    size = sorted(loaded.sizes())[0]
    points = [sizer.Point("sf", "typ", 1.2, 27)]
    word = sizer.Word(4, size, points, loaded)
    side, width = 1.625, 1.145
    hi, lo = word.line_margins(side, width)
    match, miss = word.levels(side, width)
    assert hi[0] + lo[0] == pytest.approx(match[0] - miss[0], abs=1e-12)
    apart = abs(lo[0] - (word.trips[0] - miss[0]))
    assert apart > 0.2e-3

    # With a gate of constant capacitance, x* lies where SUM's straight line from phi_F(1) to phi_F(0) meets the trip
    def straight(curve):
        volts = curve._volts
        slope = (curve._values[-1] - curve._values[0]) / (volts[-1] - volts[0])
        return detector.Curve(tuple(volts), tuple(curve._values[0] + slope * (volts - volts[0])), curve.name)
    word.gates = [straight(curve) for curve in word.gates]
    word.switches = [straight(curve) for curve in word.switches]
    hi, lo = word.line_margins(side, width)
    match, miss = word.levels(side, width)
    assert lo[0] == pytest.approx(word.trips[0] - miss[0], abs=1e-9)
    assert hi[0] == pytest.approx(match[0] - word.trips[0], abs=1e-9)


@pytest.mark.parametrize("name, limit", [("closes", 0.2), ("resolution", 0.1), ("history", 0.2)])
def test_each_limit_of_the_budget_fails_just_past_it(name, limit):
    found = {"closes": 0.0, "resolution": 0.0, "history": 0.0}
    assert budget.verdict(found) == []
    found[name] = limit
    assert budget.verdict(found) == []
    found[name] = limit + 0.001
    assert len(budget.verdict(found)) == 1 and budget.verdict(found)[0].startswith(name)
    found[name] = float("nan")
    assert budget.verdict(found)
