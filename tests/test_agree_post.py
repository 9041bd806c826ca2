# ==============================================================================
# test_agree_post.py: the agreement post script's errors, worst side and refusals
# ==============================================================================
import sys
from pathlib import Path

import pytest

from isearchsizer import agreement
from isearchsizer.wiring import Wiring

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import agree_post                                         # noqa: E402
import mc_post                                            # noqa: E402
import word_post                                          # noqa: E402

DECK = ROOT / "benches" / "agree4.sp"
SIZING = ROOT / "sizing" / "m4.toml"
VDD = 1.2
STEP = 0.060
RUN_DECK = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include cells.spice
.param vdd=1.2
"""


def write_log(folder, x_star, extra=""):
    """A log of the agree4 deck whose x* margins are (1 - x*) STEP and x* STEP."""
    searches = word_post.read_table(DECK)
    ramp = mc_post.read_ramps(DECK, searches)[0]
    lines = [f"vdd_supply = {VDD}"]
    for index, search in searches.items():
        high = VDD if search["expect"] == 1 else 0.0
        level = 0.62 if index == ramp["match"] else 0.62 - STEP if index == ramp["dh1"] else 0.1
        lines += [f"match_lat_{index} = {high}", f"match_min_{index} = {high}", f"match_max_{index} = {high}",
                  f"match_cyc_{index} = {high}", f"sum_lat_{index} = {level}"]
    lines += [f"ramp_mid_0 = {VDD}", f"ramp_line_0 = {x_star * VDD}", "ramp_sum_0 = 0.6"]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    (folder / "run.sp").write_text(RUN_DECK)
    return folder


def run(folder, monkeypatch, predicted=None, capsys=None):
    if predicted is not None:
        hi, lo = predicted
        monkeypatch.setattr(agreement, "predict", lambda *args, **kwargs: (hi / 1e3, lo / 1e3, Wiring(4, still=1.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = agree_post.main(["--deck", str(DECK), "--sizing", str(SIZING)])
    figures = {}
    if capsys is not None:
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures


# ------------------------------------------------------------------------------
# A case just past the limit on each side, and the larger side in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("side", ["hi", "lo"])
def test_error_just_past_the_limit_on_each_side(tmp_path, monkeypatch, capsys, side):
    write_log(tmp_path, 0.5)                          # 30 mV simulated on each side
    past = 30 * 1.1501
    status, figures = run(tmp_path, monkeypatch, (past, 30.0) if side == "hi" else (30.0, past), capsys)
    assert status == 0 and figures["margin_error_pct"] > 15
    assert figures["margin_error_pct"] == pytest.approx(15.01, abs=1e-3)
    assert figures[f"error_{side}_pct"] == pytest.approx(15.01, abs=1e-3)


def test_error_just_inside_the_limit(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, 0.5)
    status, figures = run(tmp_path, monkeypatch, (30 * 1.1499, 30 * 0.8501), capsys)
    assert status == 0 and figures["margin_error_pct"] < 15
    assert figures["margin_error_pct"] == pytest.approx(14.99, abs=1e-3)


@pytest.mark.parametrize("predicted, worse", [((31.5, 33.6), "lo"), ((33.6, 31.5), "hi")])
def test_larger_side_is_reported_in_both_orders(tmp_path, monkeypatch, capsys, predicted, worse):
    write_log(tmp_path, 0.5)
    status, figures = run(tmp_path, monkeypatch, predicted, capsys)
    assert status == 0 and figures["margin_error_pct"] == pytest.approx(12.0, abs=1e-6)
    assert figures[f"error_{worse}_pct"] == pytest.approx(12.0, abs=1e-6)
    assert figures["error_hi_pct" if worse == "lo" else "error_lo_pct"] == pytest.approx(5.0, abs=1e-6)


def test_signed_margins_are_compared(tmp_path, monkeypatch, capsys):
    # x* past 1: the match side is negative in ngspice, and a positive prediction is far off
    write_log(tmp_path, 1.25)
    status, figures = run(tmp_path, monkeypatch, (15.0, 75.0), capsys)
    assert figures["simulated_hi_mv"] == pytest.approx(-15.0) and figures["error_hi_pct"] == pytest.approx(200.0)


# ------------------------------------------------------------------------------
# Runs that give no figure
# ------------------------------------------------------------------------------
def test_zero_simulated_margin_fails(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, 0.0)                          # x* = 0: the D_H = 1 side is zero
    status, figures = run(tmp_path, monkeypatch, (30.0, 30.0), capsys)
    assert status == 2 and not figures


def test_ramp_without_a_crossing_fails(tmp_path, monkeypatch):
    write_log(tmp_path, 0.5)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace(f"ramp_line_0 = {0.5 * VDD}", "ramp_line_0 = failed"))
    assert run(tmp_path, monkeypatch, (30.0, 30.0))[0] == 2


def test_crossing_outside_the_ramp_fails(tmp_path, monkeypatch):
    write_log(tmp_path, 3.5)
    assert run(tmp_path, monkeypatch, (30.0, 30.0))[0] == 2


def test_garbled_log_fails(tmp_path, monkeypatch):
    write_log(tmp_path, 0.5)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("ramp_sum_0 = 0.6", "ramp_sum_0 = 0.6.1"))
    assert run(tmp_path, monkeypatch, (30.0, 30.0))[0] == 2


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, 0.5)                          # the real model, with no cells.spice in the run folder
    assert run(tmp_path, monkeypatch)[0] == 2
    assert "cells.spice is missing" in capsys.readouterr().err


def test_missing_sizing_fails(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, 0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert agree_post.main(["--deck", str(DECK), "--sizing", str(tmp_path / "m4.toml")]) == 2
    assert "m4.toml is missing" in capsys.readouterr().err


def test_run_deck_with_two_supplies_fails(tmp_path, monkeypatch):
    write_log(tmp_path, 0.5)
    (tmp_path / "run.sp").write_text(RUN_DECK.replace(".param vdd=1.2\n.include", ".param vdd=1.08\n.include"))
    assert run(tmp_path, monkeypatch, (30.0, 30.0))[0] == 2


def test_run_deck_names_the_point(tmp_path):
    write_log(tmp_path, 0.5)
    point = agreement.run_point(tmp_path / "run.sp")
    assert (point.mos, point.cap, point.vdd, point.temp) == ("tt", "typ", 1.2, 27.0)


def test_error_of_a_zero_margin_is_refused():
    with pytest.raises(agreement.AgreementError, match="zero"):
        agreement.error_pct(1.0, 0.0)
    assert agreement.error_pct(-10.0, -8.0) == pytest.approx(25.0)
