# ==============================================================================
# test_characterise.py: log reading, decks and the sigma fit
# ==============================================================================
import math

import numpy as np
import pytest

from isearchsizer import devices, characterise
from isearchsizer.characterise import CharacteriseError, parse_log
from isearchsizer.devices import DRAWN, Condition, FitError, Gate, Inverter, fit_sigma

GOOD_LOG = """
Circuit: * isearchsizer trip

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trip0               =  5.430699e-01
trip1               =  5.387245e-01
sum_injected        =  -1.2e-03 at=  5.000000e-09
"""


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
def test_reads_named_measures():
    values = parse_log(GOOD_LOG, ("trip0", "trip1", "sum_injected"), "good.log")
    assert values == {"trip0": pytest.approx(0.5430699), "trip1": pytest.approx(0.5387245), "sum_injected": pytest.approx(-1.2e-3)}


def test_missing_measure_fails():
    with pytest.raises(CharacteriseError, match="no value for trip2"):
        parse_log(GOOD_LOG, ("trip0", "trip1", "trip2"), "good.log")


def test_unparsed_value_fails():
    with pytest.raises(CharacteriseError, match="unparsed measure line"):
        parse_log(GOOD_LOG.replace("5.387245e-01", "5.38x245e-01"), ("trip0", "trip1"), "bad.log")


def test_unparsed_trailer_fails():
    with pytest.raises(CharacteriseError, match="unparsed measure line"):
        parse_log(GOOD_LOG.replace("5.387245e-01", "5.387245e-01 volts"), ("trip0", "trip1"), "bad.log")


def test_nan_measure_fails():
    with pytest.raises(CharacteriseError, match="unparsed|nan"):
        parse_log(GOOD_LOG.replace("5.387245e-01", "nan"), ("trip0", "trip1"), "bad.log")


def test_failed_measure_fails():
    log = GOOD_LOG.replace("trip1               =  5.387245e-01", "meas dc trip1 failed!")
    with pytest.raises(CharacteriseError, match="measure failed: trip1"):
        parse_log(log, ("trip0", "trip1"), "bad.log")


def test_ngspice_error_fails():
    with pytest.raises(CharacteriseError, match="ngspice reported"):
        parse_log(GOOD_LOG + "Error: unknown subckt: x1 inv\n", ("trip0", "trip1"), "bad.log")


def test_measure_printed_twice_fails():
    with pytest.raises(CharacteriseError, match="twice"):
        parse_log(GOOD_LOG + "trip0 = 0.5\n", ("trip0", "trip1"), "bad.log")


def test_empty_log_fails():
    with pytest.raises(CharacteriseError, match="no value"):
        parse_log("", ("trip0",), "empty.log")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_inverter_with_ng_for_the_mismatch_tables():
    size = Inverter(4, 1.75, 0.13)
    lines = size.ng_lines(0, "sum", "mid0")
    assert "w=7u l=0.13u ng=4" in lines[1] and "w=4u l=0.13u ng=2" in lines[2]
    assert "w=28u l=0.13u ng=16" in lines[0] and "w=16u l=0.13u ng=8" in lines[3]


def fingers_of(lines):
    """(device, width, count) of each line, m counted."""
    found = []
    for line in lines:
        fields = dict(item.split("=") for item in line.split()[6:] if "=" in item)
        found.append((line.split()[0].split("_")[0], fields["w"], int(fields["m"])))
    return found


def test_inverter_one_device_a_finger_as_drawn():
    # Wn 4 / Wp 7 in fingers of 2 / 1.75 um: 2 and 4 fingers, the clock devices 8 and 16
    lines = Inverter(4, 1.75, 0.13).lines(0, "sum", "mid0")
    counts = {}
    for device, width, count in fingers_of(lines):
        counts[device] = counts.get(device, 0) + count
        assert width in ("2u", "1.75u")
    assert counts == {"XMPC0": 16, "XMPI0": 4, "XMNI0": 2, "XMNC0": 8}
    assert all("ng=" not in line and "pre_layout=0" in line for line in lines)


def test_finger_junctions_by_hand():
    # three fingers of 2 um, strips outer|inner|outer|inner: the first finger has the left end (0.34 um, 2 W + 0.68)
    # and half an inner strip (0.19 um, W + 0.38); the last has its drain on the right end
    lines = devices.finger_lines("XM", "d", "g", "s", "0", "n", 6, 0.18, 3)
    junctions = [tuple(item for item in line.split() if item[:3] in ("ad=", "pd=", "as=", "ps=", "m=1", "m=2")) for line in lines]
    assert junctions == [("ad=0.38p", "pd=2.38u", "as=0.68p", "ps=4.68u", "m=1"),
                         ("ad=0.38p", "pd=2.38u", "as=0.38p", "ps=2.38u", "m=1"),
                         ("ad=0.68p", "pd=4.68u", "as=0.38p", "ps=2.38u", "m=1")]
    assert [line.split()[1] for line in lines] == ["d", "d", "d"]


def test_finger_count_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="fingers"):
        devices.finger_lines("XM", "d", "g", "s", "0", "n", 1.001, 0.18, 2)


def test_trip_deck_measures_every_size():
    deck = characterise.trip_deck(Condition("ss", 1.08, -40), [Inverter(1, 2, 0.13), Inverter(2, 2, 0.25)])
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp -40" in deck
    assert "meas dc trip1 when v(mid1)=0.54" in deck and "set num_threads=1" in deck


def test_mismatch_deck_has_its_seed():
    deck = characterise.trip_deck(Condition("ss", 1.08, 27), [Inverter(1, 2, 0.13)] * 3, "mos_ss_mismatch", 4101)
    assert ".options seed=4101" in deck and "mos_ss_mismatch" in deck


def test_ramp_is_integrated_with_sign():
    # 1 uA drawn out of the source's plus node for 1 ns puts 1 fC on the node
    time = [0.0, 0.5e-9, 1e-9]
    current = [-1e-6, -1e-6, -1e-6]
    assert characterise.integrate(np.array(time), np.array(current))[-1] == pytest.approx(1e-15)


# ------------------------------------------------------------------------------
# Sigma fit
# ------------------------------------------------------------------------------
AREAS = [0.13, 0.26, 0.52, 1.04, 2.08]


def test_fit_recovers_its_law():
    sigmas = [2.0 / math.sqrt(area) + 0.5 for area in AREAS]
    fit = fit_sigma(AREAS, sigmas)
    assert fit.a_mv_um == pytest.approx(2.0) and fit.b_mv == pytest.approx(0.5)
    assert fit.rms_mv == pytest.approx(0.0, abs=1e-9) and fit.at(0.52) == pytest.approx(sigmas[2])


def test_fit_same_in_either_order():
    sigmas = [2.0 / math.sqrt(area) + 0.5 + 0.1 * (-1) ** k for k, area in enumerate(AREAS)]
    forward = fit_sigma(AREAS, sigmas)
    backward = fit_sigma(AREAS[::-1], sigmas[::-1])
    assert (forward.a_mv_um, forward.b_mv) == pytest.approx((backward.a_mv_um, backward.b_mv))
    assert forward.rms_mv > 0.05


def test_fit_refuses_two_points():
    with pytest.raises(FitError, match="three points"):
        fit_sigma([1.0, 2.0], [3.0, 2.0])


def test_fit_refuses_negative_sigma():
    with pytest.raises(FitError, match="positive"):
        fit_sigma([1.0, 2.0, 4.0], [3.0, -2.0, 1.0])


def test_fit_refuses_zero_area():
    with pytest.raises(ValueError, match="not positive"):
        fit_sigma(AREAS, [2.0 / math.sqrt(area) for area in AREAS]).at(0.0)


# ------------------------------------------------------------------------------
# Autozeroed detector decks
# ------------------------------------------------------------------------------
AZ_SIZE = Inverter(1, 1.75, 0.13)
GATE = Gate(0.15, 0.3)


def test_gate_drawn_between_sum_and_mid():
    lines = GATE.lines(3, "s3", "m3")
    assert lines[0].startswith("XMGN3 s3 rst m3 0 sg13_lv_nmos w=0.15u l=0.13u")
    assert lines[1].startswith("XMGP3 s3 rstb m3 vdd sg13_lv_pmos w=0.3u l=0.13u")
    assert all(DRAWN in line for line in lines)


def test_self_biased_inverter_on_its_own_ammeter():
    deck = characterise.az_trip_deck(Condition("tt", 1.2, 27), [AZ_SIZE])
    assert "Va0 vdd a0 0" in deck and "XMPC0 p0 evalb a0 vdd" in deck and "XMNI0 x0 x0 n0 0" in deck
    assert "meas dc icb0 find i(va0) at=0" in deck and "set num_threads=1" in deck


def test_sigma_deck_seeds_each_sample():
    deck, cases = characterise.sigma_word_deck(Condition("ss", 1.08, 27), [AZ_SIZE], [GATE], 5107)
    assert ".options seed=5107" in deck and ".lib cornerMOSlv.lib mos_ss_mismatch" in deck
    assert [distance for *_, distance in cases] == [0, 1]
    assert "Cf1 s1 line 4.5f" in deck and "Cf0 " not in deck
    assert "Ch0 s0 vdd 36f" in deck and "Ch1 s1 vdd 31.5f" in deck and "Cz0 s0 ref 2.25f" in deck


def test_inject_deck_loads_and_kicks():
    deck, cases = characterise.inject_deck(Condition("ss", 1.08, -40), [AZ_SIZE], [GATE], (25, 100))
    assert len(cases) == 2 and "Cs1 s1 0 99f" in deck and "Ck1 s1 kick 1f" in deck
    assert "meas tran off0 integ i(vr0)" in deck


def exponential(tau_ns, start_v=-0.5, final_v=0.55, stop_ns=40.0):
    time = np.arange(0, stop_ns, 0.01) * 1e-9
    edge = (characterise.WAKE_AT_NS + characterise.AZ_EDGE_NS / 2) * 1e-9
    level = np.where(time < edge, final_v + start_v, final_v + start_v * np.exp(-(time - edge) / (tau_ns * 1e-9)))
    return time, level


def test_settling_of_an_exponential():
    wake, reset, tail, final = characterise.settling(*exponential(1.0), "exp")
    assert wake == pytest.approx(math.log(500), abs=0.02)
    assert reset == pytest.approx(math.log(50), abs=0.02)
    assert tail == pytest.approx(1.0, abs=0.01) and final == pytest.approx(0.55)


def test_settling_fails_while_sum_still_moves():
    with pytest.raises(CharacteriseError, match="still moves"):
        characterise.settling(*exponential(6.0), "slow")


# ------------------------------------------------------------------------------
# Search history deck
# ------------------------------------------------------------------------------
def test_history_deck_runs_the_search_order():
    deck, cases, unit = characterise.history_deck(Condition("ss", 1.08, -40), [AZ_SIZE], [GATE], 45)
    assert cases == [(AZ_SIZE, GATE)] and unit == pytest.approx((45 - 5.5 - 0.8) / 8.5)
    one = next(line for line in deck.splitlines() if line.startswith("Vone"))
    rest = next(line for line in deck.splitlines() if line.startswith("Vrest"))
    # plate of bit 0 falls in every search but the matches, the other seven in the all-mismatch only
    assert [f"{start}.40n 1.08 {start}.50n 0" in one for start in (10, 20, 30, 40, 50, 60, 70)] == \
        [True, True, False, True, True, False, False]
    assert "10.40n 1.08 10.50n 0" in rest and "20.40n" not in rest
    assert "Vrst   rst    0  pwl(0.00n 1.08 10.20n 1.08 10.30n 0 15.10n 0 15.20n 1.08" in deck
    assert "XMNR0 q0 rst 0 0 sg13_lv_nmos" in deck and "Cq0 q0 0 5f" in deck
    assert deck.count("meas tran phi0_") == 7 and "find v(s0) at=74.45n" in deck and "set num_threads=1" in deck


def test_history_spreads_leave_out_the_first_search():
    phi = [0.2, 0.510, 0.580, 0.512, 0.5105, 0.581, 0.5835]
    spreads = characterise.history_spreads(phi)
    assert spreads[1] == pytest.approx(0.002) and spreads[0] == pytest.approx(0.0035) and set(spreads) == {0, 1}


def test_every_own_run_is_one_thread(tmp_path):
    # ngspice takes two OpenMP threads unless told; the run's .spiceinit tells it, whatever the deck says
    deck = "* one thread\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    job = characterise.Job(tmp_path / "one", deck, ())
    characterise.run(job, characterise.kit_environment())
    init = (tmp_path / "one" / ".spiceinit").read_text().splitlines()
    assert init[-1] == "set num_threads=1" and any(line.startswith("osdi") for line in init)
