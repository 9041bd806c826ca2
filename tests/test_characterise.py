# ==============================================================================
# test_characterise.py: log reading, decks and the sigma fit
# ==============================================================================
import math

import numpy as np
import pytest

from isearchsizer import characterise
from isearchsizer.characterise import CharacteriseError, Condition, Inverter, fit_sigma, parse_log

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
def test_inverter_drawn_as_the_detector():
    size = Inverter(4, 1.75, 0.13)
    lines = size.lines(0, "sum", "mid0")
    assert "w=7u l=0.13u ng=4" in lines[1] and "w=4u l=0.13u ng=2" in lines[2]
    assert "w=28u l=0.13u ng=16" in lines[0] and "w=16u l=0.13u ng=8" in lines[3]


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
    with pytest.raises(CharacteriseError, match="three points"):
        fit_sigma([1.0, 2.0], [3.0, 2.0])


def test_fit_refuses_negative_sigma():
    with pytest.raises(CharacteriseError, match="positive"):
        fit_sigma([1.0, 2.0, 4.0], [3.0, -2.0, 1.0])


def test_fit_refuses_zero_area():
    with pytest.raises(ValueError, match="not positive"):
        fit_sigma(AREAS, [2.0 / math.sqrt(area) for area in AREAS]).at(0.0)
