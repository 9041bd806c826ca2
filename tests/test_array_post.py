# ==============================================================================
# test_array_post.py: array bench post script on hand-made waveforms
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import array_post                                         # noqa: E402

VDD      = 1.08
WORDS    = 2
PERIOD   = 10.0     # ns
STEP     = 0.01
LAT_FALL = 5.2      # ns from each CLK rise
RST_RISE = 6.0
MATCH_AT = 2.0      # MATCH of a match at 90 % of VDD, ns after CLK at 50 %


SOURCES  = ("vsupply", "vclk", "vkey0", "vkey1", "vmask0", "vmask1")


def deck(tmp_path, expects, high_ns=5.0, energy=-1):
    """A deck holding only the post script's table, one search a CLK period from 10 ns; the search at index
    energy is the energy search."""
    lines = []
    energy = energy % len(expects)
    for index, expect in enumerate(expects):
        dh = ",".join("0" if flag == "1" else "1" for flag in expect)
        case = "energy" if index == energy else "test"
        lines.append(f"*> search {index} key=01 mask=00 expect={expect} dh={dh} clk_ps={int((10 + index * PERIOD) * 1000)} "
                     f"high_ps={int(high_ns * 1000)} case={case}")
    stop = int((10 + len(expects) * PERIOD) * 1000)
    lines.append(f"*> cycle period_ps=10000 edge_ps=50 hold_ps=500 words={len(expects[0])} stop_ps={stop} cell=carom_2x2")
    path = tmp_path / "array.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def waves(tmp_path, expects, match_at=None, extra=None, drop=None, garble=False, currents=None):
    """Waveforms with ideal phases; MATCH of a match rises linearly so that it reaches 90 % at MATCH_AT, and is
    cleared 0.1 ns after RST rises. currents gives i(source) over time in ns, zero where not given."""
    match_at = match_at or {}
    count = len(expects)
    time = np.arange(0, 11 + count * PERIOD + STEP / 2, STEP)
    columns = {"time": time * 1e-9, "vdd": np.full_like(time, VDD)}
    clk, lat = np.zeros_like(time), np.zeros_like(time)
    rst = np.full_like(time, VDD)
    matches = [np.zeros_like(time) for _ in range(len(expects[0]))]
    for index, expect in enumerate(expects):
        start = 10 + index * PERIOD
        phase = time - start
        clk += np.clip((phase + 0.025) / 0.05, 0, 1) * np.clip((5.025 - phase) / 0.05, 0, 1) * VDD
        lat += ((phase > 0.4) & (phase < LAT_FALL)) * VDD
        rst[(phase > 0.2) & (phase < RST_RISE)] = 0.0
        for row, flag in enumerate(expect):
            if flag == "1":
                at = match_at.get((index, row), MATCH_AT)
                ramp = np.clip(phase / at * 0.9, 0, 1) * VDD
                matches[row] += np.where((phase >= 0) & (phase < RST_RISE + 0.1), ramp, 0)
    for (index, row), shape in (extra or {}).items():
        matches[row] += shape(time - (10 + index * PERIOD))
    columns.update({"clk": clk, "lat": lat, "rst": rst})
    columns.update({f"match{row}": match for row, match in enumerate(matches)})
    columns.update({f"i({source})": (currents or {}).get(source, lambda at: np.zeros_like(at))(time) for source in SOURCES})
    names = [name for name in columns if name != drop]
    header = " ".join(name if name == "time" or name.startswith("i(") else f"v({name})" for name in names)
    rows = np.column_stack([columns[name] for name in names])
    text = header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"
    if garble:
        text = text.replace("\n", "\n1.0e-9 x\n", 1)
    path = tmp_path / "array.dat"
    path.write_text(text)
    return path


def netlist(tmp_path, caps, nets=("sum0", "sum1")):
    lines = [".subckt carom_2x2 CLK VDD VSS"] + [f"X{index} {net} VSS cap_cmim l=1u w=1u" for index, net in enumerate(nets)]
    lines += [f"Cw{index} {one} {other} {value}" for index, (one, other, value) in enumerate(caps)]
    lines.append(".ends carom_2x2")
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, capsys, expects, caps=(("sum0", "sum1", "1e-17"),), nets=("sum0", "sum1"), energy=-1, **wave_options):
    code = array_post.main(["--deck", str(deck(tmp_path, expects, energy=energy)),
                            "--waves", str(waves(tmp_path, expects, **wave_options)),
                            "--netlist", str(netlist(tmp_path, caps, nets))])
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, out.err


SIXTEEN = ["10", "01"] * 8


# ------------------------------------------------------------------------------
# Wrong outputs
# ------------------------------------------------------------------------------
def test_sixteen_right_searches_give_no_wrong_output(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, SIXTEEN)
    assert code == 0 and figures["wrong_outputs"] == 0


def test_one_wrong_output_among_sixteen_searches_is_counted(tmp_path, capsys):
    # word 0 of search 9 sags to 0.85 VDD while held, just past the 10 % band
    sag = lambda phase: np.where((phase > 5.5) & (phase < 5.7), -0.15 * VDD, 0.0)
    code, figures, err = run(tmp_path, capsys, SIXTEEN, extra={(8, 0): sag})
    assert code == 0 and figures["wrong_outputs"] == 1
    assert "search 8" in err and "word 0" in err


def test_a_sag_inside_the_band_is_no_wrong_output(tmp_path, capsys):
    sag = lambda phase: np.where((phase > 5.5) & (phase < 5.7), -0.09 * VDD, 0.0)
    code, figures, _ = run(tmp_path, capsys, SIXTEEN, extra={(8, 0): sag})
    assert figures["wrong_outputs"] == 0


def test_a_false_match_before_the_decision_counts(tmp_path, capsys):
    # word 1 of search 0 (D_H >= 1) rises above VDD/2 and returns before LAT falls
    glitch = lambda phase: np.where((phase > 2.0) & (phase < 2.5), 0.55 * VDD, 0.0)
    code, figures, err = run(tmp_path, capsys, SIXTEEN, extra={(0, 1): glitch})
    assert figures["wrong_outputs"] == 1 and "D_H = 1" in err


def test_a_mismatching_glitch_under_half_vdd_before_the_decision_passes(tmp_path, capsys):
    glitch = lambda phase: np.where((phase > 2.0) & (phase < 2.5), 0.45 * VDD, 0.0)
    code, figures, _ = run(tmp_path, capsys, SIXTEEN, extra={(0, 1): glitch})
    assert figures["wrong_outputs"] == 0


# ------------------------------------------------------------------------------
# Search time
# ------------------------------------------------------------------------------
def test_search_time_is_clk_to_match_at_ninety_percent(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, SIXTEEN)
    assert figures["t_search_ns"] == pytest.approx(MATCH_AT, abs=0.02)


@pytest.mark.parametrize("slow", [0, 1])
def test_the_slowest_of_two_matching_words_is_reported(tmp_path, capsys, slow):
    expects = ["11", "11"]
    times = {(1, slow): 3.1, (1, 1 - slow): 2.4}
    code, figures, err = run(tmp_path, capsys, expects, match_at=times, energy=0)
    assert figures["t_search_ns"] == pytest.approx(3.1, abs=0.02)
    assert f"search 1 (test), word {slow}" in err


def test_a_search_just_past_five_ns_prints_its_time(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, ["11", "10"], match_at={(0, 1): 5.05})
    assert figures["t_search_ns"] == pytest.approx(5.05, abs=0.02)


def test_searches_without_a_match_give_no_search_time(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, ["00", "00"])
    assert code == 0 and "t_search_ns" not in figures and "no search expects a match" in err


def test_a_match_that_never_rises_is_timed_to_its_cycle_end(tmp_path, capsys):
    never = lambda phase: np.where((phase >= 0) & (phase < RST_RISE + 0.1), -0.9 * VDD, 0.0)
    code, figures, _ = run(tmp_path, capsys, ["11", "10"], extra={(0, 0): never})
    assert figures["wrong_outputs"] == 1 and figures["t_search_ns"] > 5


# ------------------------------------------------------------------------------
# SUM-to-SUM capacitance
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_sum_pair_is_summed_over_its_pieces(tmp_path, capsys, order):
    pairs = [("sum0", "sum1", "2e-17"), ("sum1", "sum0", "1e-17"), ("sum1", "sum2", "2.5e-17")]
    caps = pairs if order == 0 else pairs[::-1]
    code, figures, err = run(tmp_path, capsys, SIXTEEN, caps=caps, nets=("sum0", "sum1", "sum2"))
    assert figures["sum_sum_ff"] == pytest.approx(0.03)
    assert "SUM0 and SUM1" in err


def test_suffixed_capacitance_is_read(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, SIXTEEN, caps=(("sum0", "sum1", "12.5a"),))
    assert figures["sum_sum_ff"] == pytest.approx(0.0125)


def test_a_garbled_capacitance_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, SIXTEEN, caps=(("sum0", "sum1", "1e-17F2"),))
    assert code == 2 and "capacitance" in err


def test_a_netlist_without_every_sum_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, SIXTEEN, caps=(), nets=("sum0", "mid0"))
    assert code == 2 and "1 of the 2 SUM nets" in err


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_garbled_waveforms_fail(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, SIXTEEN, garble=True)
    assert code == 2 and "array.dat:2" in err


def test_a_missing_match_column_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, SIXTEEN, drop="match1")
    assert code == 2 and "match1" in err


def test_missing_waveforms_fail(tmp_path, capsys):
    path = deck(tmp_path, SIXTEEN)
    code = array_post.main(["--deck", str(path), "--waves", str(tmp_path / "none.dat"),
                            "--netlist", str(netlist(tmp_path, ()))])
    assert code == 2 and "can't read the waveforms" in capsys.readouterr().err


def test_waveforms_that_stop_early_fail(tmp_path, capsys):
    short = waves(tmp_path, SIXTEEN[:4])
    code = array_post.main(["--deck", str(deck(tmp_path, SIXTEEN)), "--waves", str(short),
                            "--netlist", str(netlist(tmp_path, ()))])
    assert code == 2 and "before the deck's" in capsys.readouterr().err


def test_a_deck_whose_expectation_disagrees_with_its_distance_fails(tmp_path, capsys):
    path = deck(tmp_path, SIXTEEN)
    path.write_text(path.read_text().replace("expect=10 dh=0,1", "expect=10 dh=1,1", 1))
    code = array_post.main(["--deck", str(path), "--waves", str(waves(tmp_path, SIXTEEN)),
                            "--netlist", str(netlist(tmp_path, ()))])
    assert code == 2 and "disagrees" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Energy of the energy search
# ------------------------------------------------------------------------------
def energy_limit():
    import tomllib
    with (ROOT / "signoff" / "carom.limits.toml").open("rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "energy")


def supply_for(energy_pj):
    """A constant supply current over the whole energy cycle (search 15) that gives energy_pj a word."""
    current = energy_pj * 1e-12 * WORDS / (VDD * PERIOD * 1e-9)
    start = 10 + 15 * PERIOD
    return {"vsupply": lambda at: np.where((at >= start) & (at <= start + PERIOD), -current, 0.0)}


@pytest.mark.parametrize("share, fails", [(1.001, True), (0.999, False)], ids=["past", "inside"])
def test_energy_just_past_and_inside_the_limit(tmp_path, capsys, share, fails):
    limit = energy_limit()
    code, figures, _ = run(tmp_path, capsys, SIXTEEN, currents=supply_for(share * limit))
    assert code == 0
    assert figures["e_word_mismatch_pj"] == pytest.approx(share * limit, rel=2e-3)
    assert (figures["e_word_mismatch_pj"] > limit) == fails


def test_energy_counts_only_the_energy_searchs_cycle(tmp_path, capsys):
    # the same current one cycle earlier lies outside the window
    early = {"vsupply": lambda at: np.where((at >= 150) & (at <= 160), -1e-4, 0.0)}
    code, figures, _ = run(tmp_path, capsys, SIXTEEN, currents=early)
    assert code == 0 and figures["e_word_mismatch_pj"] == pytest.approx(0.0, abs=1e-3)


def pulse(start, width, level):
    return lambda at: np.where((at >= start) & (at <= start + width), level, 0.0)


@pytest.mark.parametrize("order", ["sources_first", "sinks_first"])
def test_a_source_that_sources_and_sinks_counts_only_its_sourcing(tmp_path, capsys, order):
    start = 10 + 15 * PERIOD
    first, second = (-2e-4, 2e-4) if order == "sources_first" else (2e-4, -2e-4)
    shape = lambda at: pulse(start + 1, 1.0, first)(at) + pulse(start + 6, 1.0, second)(at)
    code, figures, _ = run(tmp_path, capsys, SIXTEEN, currents={"vkey0": shape})
    # 0.2 mA for 1 ns, and the edges of the pulse add a sliver of one step
    assert code == 0 and figures["q_inputs_fc"] == pytest.approx(200, rel=0.02)
    assert figures["e_word_mismatch_pj"] == pytest.approx(VDD * 200e-3 / WORDS, rel=0.02)


@pytest.mark.parametrize("values, sourced", [((-2.0, 2.0), 0.5), ((2.0, -2.0), 0.5), ((-2.0, -2.0), 2.0), ((2.0, 2.0), 0.0),
                                             ((0.0, -2.0), 1.0), ((-1.0, 3.0), 0.125)])
def test_a_step_that_crosses_zero_counts_its_sourcing_part(values, sourced):
    time = np.array([0.0, 1.0])
    assert array_post.sourced_charge(time, np.array(values), 0.0, 1.0) == pytest.approx(sourced)


def test_an_energy_window_outside_the_waveforms_fails():
    with pytest.raises(array_post.PostError, match="window"):
        array_post.sourced_charge(np.array([0.0, 1.0]), np.array([-1.0, -1.0]), 0.5, 1.5)


def test_a_missing_source_current_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, SIXTEEN, drop="i(vmask1)")
    assert code == 2 and "vmask1" in err


def test_a_deck_without_an_energy_search_fails(tmp_path, capsys):
    path = deck(tmp_path, SIXTEEN)
    path.write_text(path.read_text().replace("case=energy", "case=test"))
    code = array_post.main(["--deck", str(path), "--waves", str(waves(tmp_path, SIXTEEN)),
                            "--netlist", str(netlist(tmp_path, (("sum0", "sum1", "1e-17"),)))])
    assert code == 2 and "energy" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# MATCH hold after CLK falls
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("early", [0, 1])
def test_the_shortest_match_hold_of_two_words_is_reported(tmp_path, capsys, early):
    # both words match in search 3; one leaves 90 % 0.03 ns after RST starts to rise, the other with the clear
    drop = lambda phase: np.where((phase > 6.03) & (phase < 6.1), -VDD, 0.0)
    code, figures, err = run(tmp_path, capsys, ["10", "01", "01", "11"] + ["10"] * 2, extra={(3, early): drop})
    assert code == 0 and figures["wrong_outputs"] == 0
    assert figures["t_match_hold_ns"] == pytest.approx(6.03 - 5.0, abs=0.02)
    assert f"search 3 (test), word {early}" in err
