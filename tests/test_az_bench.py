# ==============================================================================
# test_az_bench.py: autozeroed word decks and their post scripts
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from isearchsizer import benches
from isearchsizer.benches import (AZ_LAT_RISE_PS, EDGE_PS, PHI_FALL_PS, PHI_RISE_PS, REF_RISE_PS, azmc_bench, azword_bench,
                                  cycle_starts, mc_searches, word_searches)
from isearchsizer.rom import bitlines, read_rom

ROOT = Path(__file__).resolve().parents[1]
ROM = "tests/cases/word8.rom"
WORD_POST = ROOT / "benches" / "word_post.py"
MC_POST = ROOT / "benches" / "mc_post.py"


@pytest.fixture(scope="module")
def word():
    return read_rom(ROOT / ROM).words[0]


@pytest.fixture()
def deck(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    return azword_bench(ROM, tmp_path / "azword.sp").read_text()


def source(deck, name):
    """The pwl points of one source as (time in ps, level text)."""
    text = re.search(rf"^{name}\s.*?(?=^[^+])", deck, re.S | re.M)[0]
    body = text[text.index("pwl(") + 4:text.rindex(")")].replace("\n+", " ")
    words = body.split()
    return [(round(float(time.rstrip("n")) * 1000) if time != "0" else 0, level) for time, level in zip(words[::2], words[1::2])]


def level_at(points, time):
    return [level for at, level in points if at <= time][-1]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_ports_of_the_autozeroed_word(deck):
    ports = re.search(r"^Xdut (.*) carom_azword8$", deck, re.M)[1].split()
    assert ports[16:] == ["rst", "rstb", "eval", "evalb", "ref", "enb", "lat", "latb", "match", "vdd", "0"]
    assert not re.search(r"^Vxl\s", deck, re.M)
    assert re.search(r"^Venb\s+enb\s+0\s+0$", deck, re.M)


def test_lines_high_in_reset_and_mismatching_plates_fall(deck, word):
    searches = word_searches(word)
    starts, _ = cycle_starts(searches)
    for bit in range(len(word)):
        for side, node in enumerate((f"bl{bit}", f"blb{bit}")):
            points = source(deck, f"V{node}")
            assert points[0][1] == "{vdd}"
            for search, start in zip(searches, starts):
                evaluating = level_at(points, start + PHI_RISE_PS + EDGE_PS + 500)
                assert evaluating == ("{vdd}" if bitlines(search.key, search.mask)[bit][side] else "0")
                assert level_at(points, start + PHI_FALL_PS + search.hold_ps + EDGE_PS + 50) == "{vdd}"


def test_ref_after_the_lines_and_lat_after_ref(deck, word):
    searches = word_searches(word)
    starts, _ = cycle_starts(searches)
    ref, lat = source(deck, "Vref"), source(deck, "Vlat")
    for search, start in zip(searches, starts):
        assert level_at(ref, start + PHI_RISE_PS + EDGE_PS) == "0"
        assert level_at(ref, start + REF_RISE_PS + EDGE_PS) == "{vdd}"
        assert level_at(lat, start + REF_RISE_PS + EDGE_PS) == "0"
        assert level_at(lat, start + AZ_LAT_RISE_PS + EDGE_PS) == "{vdd}"
        assert REF_RISE_PS - PHI_RISE_PS >= 2 * EDGE_PS and AZ_LAT_RISE_PS - REF_RISE_PS >= 2 * EDGE_PS
        assert level_at(ref, start + PHI_FALL_PS + search.hold_ps + EDGE_PS) == "0"


def test_rstb_is_the_complement_of_rst(deck):
    rst, rstb = source(deck, "Vrst"), source(deck, "Vrstb")
    assert [at for at, _ in rst] == [at for at, _ in rstb]
    assert all({one, other} == {"0", "{vdd}"} for (_, one), (_, other) in zip(rst, rstb))


def test_azmc_ramps_the_low_line(tmp_path, monkeypatch, word):
    monkeypatch.chdir(ROOT)
    deck = azmc_bench(ROM, tmp_path / "azmc.sp").read_text()
    searches, (ramp,) = mc_searches(word)
    starts, _ = cycle_starts(list(searches) + [ramp.cycle])
    points = source(deck, f"V{ramp.line}")
    start = starts[-1]
    assert level_at(points, start + PHI_RISE_PS + EDGE_PS + 100) == "0"
    assert level_at(points, start + benches.RAMP_START_PS) == f"{{{benches.RAMP_LOW}*vdd}}"
    assert level_at(points, start + benches.RAMP_START_PS + benches.RAMP_RISE_PS) == f"{{{benches.RAMP_HIGH}*vdd}}"
    assert points[-1][1] == "{vdd}"


# ------------------------------------------------------------------------------
# Post scripts on the autozeroed decks
# ------------------------------------------------------------------------------
def run(post, deck, log, tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(post), "--deck", str(deck), "--log", str(path)],
                          capture_output=True, text=True, env=env, cwd=tmp_path)


def healthy_log(searches, vdd=1.2):
    lines = [f"vdd_supply          =  {vdd:e}"]
    for search in searches:
        k, high = search.index, search.expect
        lines += [f"match_lat_{k:<9} =  {0.99 * vdd if high else 0.001:e}", f"match_min_{k:<9} =  {0.985 * vdd if high else 0.0:e}",
                  f"match_max_{k:<9} =  {vdd if high else 0.002:e}", f"match_cyc_{k:<9} =  {vdd if high else 0.003:e}",
                  f"sum_lat_{k:<11} =  {0.64 if high else 0.56:e}"]
    return "\n".join(lines) + "\nNote: Simulation executed from .control section\n"


def test_word_post_reads_the_azword_deck(tmp_path, monkeypatch, word):
    monkeypatch.chdir(ROOT)
    deck = azword_bench(ROM, tmp_path / "azword.sp")
    done = run(WORD_POST, deck, healthy_log(word_searches(word)), tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:2] == ["wrong_outputs = 0", "hold_errors = 0"]


@pytest.mark.parametrize("damage, reason", [
    (lambda log: re.sub(r"^sum_lat_3 .*\n", "", log, flags=re.M), "lacks sum_lat_3"),
    (lambda log: re.sub(r"^(match_lat_2 .*=  ).*$", r"\g<1>1.0e-03V", log, flags=re.M), "can't read"),
], ids=["missing_measure", "unparsed_value"])
def test_word_post_refuses_damaged_azword_logs(tmp_path, monkeypatch, word, damage, reason):
    monkeypatch.chdir(ROOT)
    deck = azword_bench(ROM, tmp_path / "azword.sp")
    done = run(WORD_POST, deck, damage(healthy_log(word_searches(word))), tmp_path)
    assert done.returncode != 0 and reason in done.stderr and "wrong_outputs" not in done.stdout


def test_word_post_refuses_a_garbled_azword_table(tmp_path, monkeypatch, word):
    monkeypatch.chdir(ROOT)
    deck = azword_bench(ROM, tmp_path / "azword.sp")
    deck.write_text(deck.read_text().replace("*> search 4 key=10010010 mask=00000000 expect=1 dh=0",
                                             "*> search 4 key=10010010 mask=00000000 expect=1 dh=1"))
    done = run(WORD_POST, deck, healthy_log(word_searches(word)), tmp_path)
    assert done.returncode != 0 and "disagrees" in done.stderr


def test_mc_post_reads_the_azmc_deck(tmp_path, monkeypatch, word):
    monkeypatch.chdir(ROOT)
    deck = azmc_bench(ROM, tmp_path / "azmc.sp")
    searches, _ = mc_searches(word)
    log = healthy_log(searches).replace("Note:", "ramp_mid_0          =  1.190000e+00\nramp_line_0         =  6.000000e-01\n"
                                                 "ramp_sum_0          =  6.000000e-01\nNote:")
    done = run(MC_POST, deck, log, tmp_path)
    assert done.returncode == 0, done.stderr
    assert "margin_lo_mv = 40.000" in done.stdout and "margin_hi_mv = 40.000" in done.stdout
    missing = run(MC_POST, deck, re.sub(r"^ramp_line_0 .*\n", "", log, flags=re.M), tmp_path)
    assert missing.returncode != 0 and "lacks ramp_line_0" in missing.stderr


# ------------------------------------------------------------------------------
# Wake, energy, standby and REF skew
# ------------------------------------------------------------------------------
def test_wake_deck_parks_the_word_until_en_rises(word):
    deck = benches.word_deck(word, benches.wake_searches(word), ROM, bench="azwake", style=benches.AUTOZERO,
                             post="word_post.py", wake_ps=2500)
    enable = benches.LEAD_RESET_PS - 2500
    enb, evaluate, rst = source(deck, "Venb"), source(deck, "Veval"), source(deck, "Vrst")
    assert level_at(enb, 0) == "{vdd}" and level_at(enb, enable + EDGE_PS) == "0"
    assert level_at(evaluate, enable - 1) == "0" and level_at(evaluate, enable + EDGE_PS) == "{vdd}"
    assert level_at(rst, enable) == "{vdd}"
    first = benches.wake_searches(word)[0]
    assert first.dh == 1 and [search.dh for search in benches.wake_searches(word)] == [1, 0, 1, 0]


@pytest.mark.parametrize("wake_ps", [0, benches.LEAD_RESET_PS])
def test_wake_outside_the_lead_in_refused(word, wake_ps):
    with pytest.raises(ValueError, match="wake"):
        benches.word_deck(word, benches.wake_searches(word), ROM, style=benches.AUTOZERO, wake_ps=wake_ps)


def test_wake_needs_the_autozeroed_word(word):
    with pytest.raises(ValueError, match="autozeroed"):
        benches.word_deck(word, benches.wake_searches(word), ROM, wake_ps=2000)


@pytest.mark.parametrize("text, expected", [("[predicted]\nwake_ns = 2.31\n", 2400), ("[predicted]\nwake_ns = 3.0\n", 3000)])
def test_wake_time_rounded_up(tmp_path, text, expected):
    path = tmp_path / "az8.toml"
    path.write_text(text)
    assert benches.wake_time_ps(path) == expected


@pytest.mark.parametrize("text", ["[predicted]\nc1_ff = 2\n", "[predicted]\nwake_ns = -1\n", "wake_ns = = 2\n"],
                         ids=["missing", "negative", "garbled"])
def test_wake_time_refused(tmp_path, text):
    path = tmp_path / "az8.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="wake time"):
        benches.wake_time_ps(path)


@pytest.mark.parametrize("name", ["azenergy", "wordenergy"])
def test_energy_counts_every_source_over_one_cycle(tmp_path, monkeypatch, word, name):
    monkeypatch.chdir(ROOT)
    deck = benches.BENCHES[name](ROM, tmp_path / f"{name}.sp").read_text()
    sources = {line.split()[0].lower() for line in deck.splitlines() if re.match(r"V\w+\s+\w+\s+0\s", line)}
    counted = set(re.findall(r"^let i_out_\w+ = \(abs\(i\((\w+)\)\) - i\(\1\)\)/2$", deck, re.M))
    assert counted == sources - {"vclk"}
    starts, _ = cycle_starts(benches.energy_searches(word))
    window = f"from={benches.ns(starts[1])} to={benches.ns(starts[1] + benches.PERIOD_PS)}"
    assert all(window in line for line in deck.splitlines() if line.startswith("meas tran q_"))
    assert "let e_word_mismatch_pj = vdd_supply*(q_vdd + q_lines)*1e12" in deck
    assert all(search.kind == "all_mismatch" for search in benches.energy_searches(word))


def test_standby_deck_parks_every_input(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = benches.BENCHES["azstandby"](ROM, tmp_path / "azstandby.sp").read_text()
    levels = {match[1]: match[2] for match in re.finditer(r"^V(\w+)\s+\w+\s+0\s+(\S+)$", deck, re.M)}
    assert levels["enb"] == levels["rst"] == levels["evalb"] == levels["latb"] == "{vdd}"
    assert levels["eval"] == levels["rstb"] == levels["ref"] == levels["lat"] == "0"
    assert all(levels[f"{side}{bit}"] == "{vdd}" for side in ("bl", "blb") for bit in range(8))
    assert "print i_leak_word_na" in deck


def test_fixed_trip_standby_rests_in_reset(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = benches.BENCHES["wordstandby"](ROM, tmp_path / "wordstandby.sp").read_text()
    levels = {match[1]: match[2] for match in re.finditer(r"^V(\w+)\s+\w+\s+0\s+(\S+)$", deck, re.M)}
    assert levels["rst"] == levels["eval"] == levels["latb"] == "{vdd}"
    assert levels["evalb"] == levels["lat"] == levels["xl"] == "0"
    assert all(levels[f"{side}{bit}"] == "0" for side in ("bl", "blb") for bit in range(8))
    assert "Xdut" in deck and "carom_word8" in deck and "print i_leak_word_na" in deck


@pytest.mark.parametrize("name, before, after", [("azref_early", None, PHI_RISE_PS), ("azref_late", AZ_LAT_RISE_PS, None)])
def test_ref_skew(tmp_path, monkeypatch, word, name, before, after):
    monkeypatch.chdir(ROOT)
    deck = benches.BENCHES[name](ROM, tmp_path / f"{name}.sp").read_text()
    ref = source(deck, "Vref")
    starts, _ = cycle_starts(word_searches(word))
    rise = next(at for at, level in ref if level == "0" and at >= starts[0])
    offset = rise - starts[0]
    if after is not None:
        assert offset < after
    if before is not None:
        assert offset > before
