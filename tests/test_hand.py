# ==============================================================================
# test_hand.py: table figures against hand calculations and reruns
# ==============================================================================
import csv
import math
from pathlib import Path

import pytest

from isearchsizer import characterise, detector, tables
from isearchsizer.characterise import Job
from isearchsizer.devices import Condition, Gate, Inverter

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Kit figures (sg13g2_moslv_parm.lib at pre_layout=0, sg13g2_moslv_mismatch.lib)
# ------------------------------------------------------------------------------
EPSILON_OX   = 3.9 * 8.854e-12        # F/m
TOX_N_M      = 2.2404e-9
TOX_P_M      = 1.9704e-9
LOV_N_UM     = (29.423 - 9.0) * 1e-3  # lov, less 9 nm at pre_layout=0
LOV_P_UM     = (25.254 - 8.85) * 1e-3
DLQ_P_UM     = (-95.922 - 30.0) * 1e-3
AVT_N_MV_UM  = 3.9
AVT_P_MV_UM  = 2.2


@pytest.fixture(scope="module")
def loaded():
    return tables.load(ROOT / "data")


def cox_ff_per_um2(tox_m):
    return EPSILON_OX / tox_m * 1e3


def test_gate_charge_against_oxide_capacitance(loaded):
    # At SUM = 0.36 V (1.2 V, tt) the long pMOS is inverted from 0 V up, the nMOS is nearly off,
    # so Q_g/V is the pMOS channel over its charge length plus both devices' overlaps.
    size = Inverter(4, 6, 0.5)
    channel = cox_ff_per_um2(TOX_P_M) * size.wp * (size.l + DLQ_P_UM)
    overlaps = 2 * cox_ff_per_um2(TOX_N_M) * LOV_N_UM * size.wn + 2 * cox_ff_per_um2(TOX_P_M) * LOV_P_UM * size.wp
    hand_ff = channel + overlaps
    table_ff = loaded.gates[Condition("tt", 1.2, 27), size](0.36) / 0.36 * 1e15
    # oxide capacitance bounds the inversion capacitance from above
    assert 0.7 <= table_ff / hand_ff <= 1.0, f"table {table_ff:.1f} fF, hand {hand_ff:.1f} fF"


@pytest.mark.parametrize("wn, ratio, length", [(4, 1.75, 0.13), (4, 6, 0.5)])
def test_sigma_fit_against_pelgrom(loaded, wn, ratio, length):
    # Near the trip both devices carry one current, so each threshold counts about half.
    size = Inverter(wn, ratio, length)
    sigma_n = AVT_N_MV_UM / math.sqrt(size.wn * size.l)
    sigma_p = AVT_P_MV_UM / math.sqrt(size.wp * size.l)
    hand_mv = 0.5 * math.hypot(sigma_n, sigma_p)
    fitted_mv = loaded.sigma_fit(1.08, length).at(size.wn * size.l)
    assert 0.7 <= fitted_mv / hand_mv <= 1.4, f"fit {fitted_mv:.2f} mV, hand {hand_mv:.2f} mV"


def test_sigma_fit_through_its_own_points(loaded):
    points = loaded.sigma_points[1.08, 0.25]
    fit = loaded.sigma_fit(1.08, 0.25)
    for size, sigma in points:
        assert abs(fit.at(size.wn * size.l) - sigma) <= 3 * fit.rms_mv + 1e-9


# ------------------------------------------------------------------------------
# Autozeroed detector tables, by hand and by a second simulation
# ------------------------------------------------------------------------------
NOMINAL   = Condition("tt", 1.2, 27)
AZ_SIZE   = Inverter(1, 1.75, 0.13)
WIDE_GATE = Gate(0.6, 1.2)
FF        = 1e-15


@pytest.fixture(scope="module")
def az_loaded():
    return tables.load_autozero(ROOT / "data")


@pytest.fixture(scope="module")
def spiceinit():
    return characterise.kit_environment()


def table_rows(name, **match):
    path = ROOT / "data" / name
    with path.open() as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    return [row for row in rows if all(float(row[key]) == value if key != "mos" else row[key] == value
                                       for key, value in match.items())]


def nominal_deck(title, lines, measures, analysis):
    vdd = NOMINAL.vdd
    return "\n".join([f"* {title}", ".lib cornerMOSlv.lib mos_tt", ".temp 27", "", f"Vdd vdd 0 {vdd:g}",
                      f"Veval eval 0 {vdd:g}", "Vevalb evalb 0 0", "Venb enb 0 0"] + lines
                     + [".control", "set num_threads=1", analysis] + measures + [".endc", ".end"]) + "\n"


def test_injection_against_a_held_sum(tmp_path, az_loaded, spiceinit):
    # SUM held at V_T by a source: the charge it takes in as the gate opens is the charge left on SUM
    trip = az_loaded.trips[NOMINAL, AZ_SIZE]
    vdd = NOMINAL.vdd
    lines = [f"Vrst rst 0 pwl(0 {vdd:g} 1n {vdd:g} 1.1n 0)", f"Vrstb rstb 0 pwl(0 0 1n 0 1.1n {vdd:g})",
             f"Vsum s 0 {trip:.7f}", "Cm m 0 5f"] + AZ_SIZE.ng_lines(0, "s", "m") + WIDE_GATE.lines(0, "s", "m") \
        + [characterise.hold_line(0, "m")]
    deck = nominal_deck("held SUM", lines, ["meas tran q integ i(vsum) from=0.9n to=4n"], "tran 5p 4.1n 0 5p")
    held = characterise.run(Job(tmp_path / "held", deck, ("q",)), spiceinit).values["q"]
    table = az_loaded.injected[NOMINAL, AZ_SIZE, WIDE_GATE]
    for load, charge in table.items():
        assert charge > 0 and held > 0
        assert 0.85 <= charge / held <= 1.15, f"table {charge / FF:.4f} fC at {load:g} fF, held {held / FF:.4f} fC"


def test_trip_crowbar_and_conductance_by_a_forced_node(tmp_path, az_loaded, spiceinit):
    trip = az_loaded.trips[NOMINAL, AZ_SIZE]
    lines = ["Va vdd a 0", f"Vx x 0 {trip:.7f}"] + AZ_SIZE.ng_lines(0, "x", "x", supply="a")
    measures = [f"meas dc i_low find i(vx) at={trip - 2e-3:.7f}", f"meas dc i_high find i(vx) at={trip + 2e-3:.7f}",
                f"meas dc i_trip find i(vx) at={trip:.7f}", f"meas dc supply find i(va) at={trip:.7f}"]
    deck = nominal_deck("forced trip", lines, measures, f"dc Vx {trip - 3e-3:.7f} {trip + 3e-3:.7f} 0.0005")
    values = characterise.run(Job(tmp_path / "forced", deck, ("i_low", "i_high", "i_trip", "supply")), spiceinit).values
    conductance = abs(values["i_high"] - values["i_low"]) / 4e-3
    assert conductance == pytest.approx(az_loaded.conductance[NOMINAL, AZ_SIZE], rel=0.03)
    assert abs(values["i_trip"]) / conductance < 0.2e-3
    assert values["supply"] == pytest.approx(az_loaded.crowbar[NOMINAL, AZ_SIZE], rel=0.01)


def test_gate_charge_slope_against_the_kick(az_loaded):
    # SUM's small-signal capacitance from the kick of the injection deck, less its load and the open gate
    trip = az_loaded.trips[NOMINAL, AZ_SIZE]
    gate = az_loaded.gates[NOMINAL, AZ_SIZE]
    slope = (gate(trip + 0.004) - gate(trip - 0.004)) / 0.008
    for row in table_rows("az_inject.csv", mos="tt", vdd_v=1.2, temp_c=27, l_um=0.13, gate_wn_um=0.15):
        kicked = (float(row["c_sum_ff"]) - float(row["load_ff"]) - float(row["c_gate_off_ff"])) * FF
        assert kicked == pytest.approx(slope, rel=0.1)


def test_wake_against_c_over_g(az_loaded):
    # Wide gate and large load: the SUM pole dominates and settles as one time constant from VSS
    point = Condition("ss", 1.08, -40)
    row, = table_rows("az_wake.csv", mos="ss", vdd_v=1.08, temp_c=-40, l_um=0.13, gate_wn_um=0.6, load_ff=120)
    gate_ff = cox_ff_per_um2(TOX_N_M) * (AZ_SIZE.wn + AZ_SIZE.wp) * AZ_SIZE.l
    total = (120 + characterise.AZ_MID_LOAD_FF + gate_ff) * FF
    tau = total / az_loaded.conductance[point, AZ_SIZE]
    hand_ns = tau * math.log(float(row["trip_v"]) / (characterise.WAKE_BAND_MV * 1e-3)) * 1e9
    assert 0.75 <= float(row["wake_ns"]) / hand_ns <= 1.33, f"table {row['wake_ns']} ns, hand {hand_ns:.2f} ns"
    assert 0.75 <= float(row["tail_ns"]) / (tau * 1e9) <= 1.33


def test_sigma_sample_reproduced(tmp_path, spiceinit):
    point = Condition(characterise.MC_CORNER, characterise.AZ_MC_SUPPLY, characterise.MC_TEMP)
    sizes = sorted({(float(row["wn_um"]), float(row["ratio"]), float(row["l_um"])) for row in table_rows("az_sigma.csv")},
                   key=lambda size: size[2])
    deck, cases = characterise.sigma_word_deck(point, [Inverter(*size) for size in sizes], characterise.gates(),
                                               characterise.AZ_SEED_BASE)
    measures = tuple(f"{name}{k}" for k in range(len(cases)) for name in ("reset", "decided"))
    values = characterise.run(Job(tmp_path / "sample0", deck, measures), spiceinit).values
    stored = {(float(row["l_um"]), float(row["gate_wn_um"]), int(row["distance"])): float(row["rise_mv"])
              for row in table_rows("az_sigma_samples.csv", sample=0)}
    for index, (size, gate, distance) in enumerate(cases):
        rise = (values[f"decided{index}"] - values[f"reset{index}"]) * 1e3
        assert rise == pytest.approx(stored[size.l, gate.wn, distance], abs=2e-4)


def test_sigma_between_injection_and_trip_mismatch(az_loaded):
    # the gate's channel-charge mismatch is a floor; the autozero must take out the inverter's own trip sigma
    condition, spread, total = az_loaded.sigma[AZ_SIZE, Gate(0.15, 0.3)]
    gate = Gate(0.15, 0.3)
    channel_n = cox_ff_per_um2(TOX_N_M) * gate.wn * gate.l * AVT_N_MV_UM / math.sqrt(gate.wn * gate.l) / 2
    channel_p = cox_ff_per_um2(TOX_P_M) * gate.wp * gate.l * AVT_P_MV_UM / math.sqrt(gate.wp * gate.l) / 2
    floor_mv = math.hypot(channel_n, channel_p) * FF / total
    trip_mv = [sigma for size, sigma in az_loaded.base.sigma_points[1.08, 0.13] if size.wn == 1][0]
    assert floor_mv <= spread * 1e3 <= trip_mv / 10


def test_equation_five_against_the_sigma_deck_mean(az_loaded):
    # the sigma deck's word: 8 x 4.5 fF, C_Z 2.25 fF, 5.5 fF still, 0.8 fF to MID
    condition = Condition("ss", 1.08, 27)
    for size, gate in az_loaded.candidates():
        row, = table_rows("az_sigma.csv", l_um=size.l, gate_wn_um=gate.wn)
        trip = az_loaded.trips[condition, size]
        still = [(characterise.AZ_STILL_FF * FF, 0.0), (az_loaded.gate_off[condition, gate], 0.0)]
        injected = az_loaded.injected[condition, size, gate][50.0]
        match, miss = detector.zeroed_levels([characterise.AZ_UNIT_FF * FF] * characterise.AZ_BITS,
                                             characterise.AZ_UNIT_FF / 2 * FF, condition.vdd, trip, still,
                                             gate=az_loaded.gates[condition, size], injected=injected,
                                             miller=characterise.AZ_MILLER_FF * FF, mid=az_loaded.mids[condition, size])
        assert (match - trip) * 1e3 == pytest.approx(float(row["mean_hi_mv"]), abs=0.6)
        assert (trip - miss[0]) * 1e3 == pytest.approx(float(row["mean_lo_mv"]), abs=0.6)


def test_history_entry_rerun_on_its_own(tmp_path, spiceinit):
    # alone in its deck the word takes its own time steps, which moves the spread by microvolts
    point = Condition("ss", 1.08, -40)
    row, = table_rows("az_history.csv", mos="ss", vdd_v=1.08, temp_c=-40, l_um=0.13, gate_wn_um=0.15, load_ff=45)
    deck, _, _ = characterise.history_deck(point, [AZ_SIZE], [Gate(0.15, 0.3)], 45)
    measures = tuple(f"phi0_{search}" for search in range(len(characterise.HISTORY_SEARCHES)))
    values = characterise.run(Job(tmp_path / "history", deck, measures), spiceinit).values
    spread = max(characterise.history_spreads([values[name] for name in measures]).values())
    assert spread * 1e3 == pytest.approx(float(row["history_mv"]), rel=0.03, abs=0.01)


@pytest.mark.xfail(strict=True, reason="azdetector:sizer:history_monotonic: with MID's extracted load the history spread "
                                       "at ss, 1.08 V, -40 C is not monotonic in the gate's width (2.44, 0.69, 2.20, "
                                       "1.34, 0.47 mV at 45 fF), so a gate can pass the table between loads where it rings")
def test_history_falls_with_a_wider_gate():
    # a wider gate settles SUM sooner in reset at the slowest point and the az8 load
    for load in (45, 50):
        rows = table_rows("az_history.csv", mos="ss", vdd_v=1.08, temp_c=-40, l_um=0.13, load_ff=load)
        spreads = [float(row["history_mv"]) for row in sorted(rows, key=lambda row: float(row["gate_wn_um"]))]
        assert len(spreads) == len(characterise.GATES_UM)
        assert all(wider < narrower for narrower, wider in zip(spreads, spreads[1:]))
