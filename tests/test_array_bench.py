# ==============================================================================
# test_array_bench.py: behavioural model, search list and stimulus of the array bench
# ==============================================================================
from pathlib import Path

import pytest

from isearchsizer import array_bench, rom
from isearchsizer.cycle import Cycle

ROOT  = Path(__file__).resolve().parent.parent
ROM8  = ROOT / "tests" / "cases" / "rom8x8.rom"
CYCLE = Cycle(4400, 4300, 1000)


@pytest.fixture(scope="module")
def words():
    return rom.read_rom(ROM8).words


@pytest.fixture(scope="module")
def found(words):
    return array_bench.searches(words)


# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
def test_one_search_gives_each_words_distance(words):
    # bit 3 searched for 0, the rest masked: the even words hold 0 there, the odd ones 1 but word 3 holds x
    distances = [rom.mismatches(stored, "00000000", "11110111") for stored in words]
    assert distances == [0, 1, 0, 0, 0, 1, 0, 1]


def test_a_whole_key_counts_every_cared_bit(words):
    distances = [rom.mismatches(stored, "10110010", "00000000") for stored in words]
    assert distances == [0, 7, 0, 7, 0, 7, 0, 7]


# ------------------------------------------------------------------------------
# Search list of rom8x8
# ------------------------------------------------------------------------------
def test_every_word_misses_by_one_at_every_cared_bit(words, found):
    for row, stored in enumerate(words):
        for bit in range(8):
            if stored[7 - bit] == "x":
                continue
            assert any(search.distances[row] == 1 and search.mask[7 - bit] == "0" for search in found), (row, bit)


def test_every_dont_care_is_searched_both_ways(words, found):
    for row, stored in enumerate(words):
        bit = 7 - stored.index("x")
        values = {search.key[7 - bit] for search in found if search.mask[7 - bit] == "0" and search.distances[row] == 0}
        assert values == {"0", "1"}, row


def test_each_miss_by_one_follows_a_match_of_that_word(found):
    for search in found[1:]:
        before = found[search.index - 1]
        for row, distance in enumerate(search.distances):
            if distance == 1 and search.case.startswith("bit"):
                assert before.distances[row] == 0, (search.index, row)


def test_a_miss_by_one_lies_between_two_matching_words(found):
    between = [(search.index, row) for search in found for row in range(1, 7)
               if search.distances[row] == 1 and search.distances[row - 1] == 0 and search.distances[row + 1] == 0]
    assert len(between) >= 16


def test_the_list_holds_the_long_search_mask_and_mismatch(found):
    cases = {search.case: search for search in found}
    assert cases["long_hold"].hold_ps == array_bench.LONG_HOLD_PS and 0 in cases["long_hold"].distances
    assert set(cases["all_masked"].distances) == {0}
    assert max(max(search.distances) for search in found) == 7
    assert 16 <= len(found) <= 24


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def test_each_key_arrives_after_the_clk_fall_and_turns_after_the_hold(found):
    points = array_bench.input_points(found, 0, "mask", CYCLE)
    starts, _ = array_bench.starts(found, CYCLE)
    for index in range(1, len(found)):
        fall = starts[index - 1] + CYCLE.high_ps + found[index - 1].hold_ps + array_bench.EDGE_PS // 2
        launch = fall + array_bench.KEY_LAUNCH_PS
        assert any(time == launch for time, _ in points), index
        assert any(time == starts[index] + CYCLE.hold_ps for time, _ in points), index
    times = [time for time, _ in points]
    assert times == sorted(set(times))


def test_the_clock_runs_the_stated_cycle(found):
    points = array_bench.clock_points(found, CYCLE)
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == "0"]
    assert rises[1] - rises[0] == CYCLE.period_ps


def test_the_deck_runs_the_roms_stated_cycle():
    from isearchsizer import compiler
    cycle = compiler.compile_rom(ROM8).cycle
    text = array_bench.deck(ROM8)
    assert f"period_ps={cycle.period_ps} " in text and f"hold_ps={cycle.hold_ps} " in text
    assert f"high_ps={cycle.high_ps} case=lead_in" in text


def test_the_deck_lists_every_search_with_its_expectation(found):
    text = array_bench.deck(ROM8)
    lines = [line for line in text.splitlines() if line.startswith(array_bench.TABLE_TAG)]
    assert len(lines) == len(found)
    assert "expect=10101010" in lines[1] and "dh=0,1,0,1,0,1,0,1" in lines[1]
    assert "Xdut clk key0" in text and "match7 vdd 0 carom_8x8" in text


def test_a_rom_of_another_shape_gets_a_list(tmp_path):
    path = tmp_path / "small.rom"
    path.write_text("1x01\n0110\n")
    found = array_bench.searches(rom.read_rom(path).words)
    assert {search.case for search in found} >= {"lead_in", "long_hold", "all_masked"}
    assert all(len(search.distances) == 2 for search in found)


# ------------------------------------------------------------------------------
# Energy search
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("words, key", [(("01x1", "0xx1"), "1000"), (("10x0", "1xx0"), "0101")], ids=["ones", "zeros"])
def test_a_rom_that_allows_it_gets_an_all_mismatch_search(words, key):
    found, why = array_bench.energy_search(words)
    assert found[:2] + found[3] == key[:2] + key[3] and why == "all-mismatch for every word"
    assert [rom.mismatches(stored, found) for stored in words] == [3, 2]


def test_rom8x8_gets_the_key_that_leaves_every_word_four_mismatches(words):
    key, why = array_bench.energy_search(words)
    assert [rom.mismatches(stored, key) for stored in words] == [4] * 8
    assert "opposite values" in why and "D_H 4" in why


@pytest.mark.parametrize("words", [("0000", "0000", "1111"), ("1111", "0000", "0000")], ids=["odd_last", "odd_first"])
def test_the_least_distance_is_raised_before_the_sum(words):
    # the column majority's complement (1111) would match the odd word; the chosen key mismatches all three
    key, _ = array_bench.energy_search(words)
    distances = [rom.mismatches(stored, key) for stored in words]
    assert min(distances) == 2 and key == "0011"


def test_a_word_of_only_dont_cares_is_named(tmp_path):
    key, why = array_bench.energy_search(("xxxx", "0101"))
    assert key == "1010" and "word 0 stores x in every bit" in why


def test_the_energy_search_ends_the_list(found):
    assert found[-1].case == "energy" and found[-1].mask == "00000000" and min(found[-1].distances) == 4


def test_a_rom_whose_words_cover_every_key_is_named():
    key, why = array_bench.energy_search(("0x", "1x"))
    assert key == "00" and "every key matches" in why
