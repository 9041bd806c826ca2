# ==============================================================================
# test_rom.py: ROM reader, search encoding and kit name
# ==============================================================================
import pytest

from isearchsizer.benches import word_bench
from isearchsizer.kit import check_kit
from isearchsizer.rom import RomError, bitlines, matches, mismatches, plate_levels, read_rom

HEADER = "# test word\n"


def write(tmp_path, text, name="word.rom"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def test_reads_word_with_comments(tmp_path):
    rom = read_rom(write(tmp_path, HEADER + "10x1  # first\n\n01x0\n"))
    assert rom.words == ("10x1", "01x0")
    assert rom.lines == (2, 4)
    assert (rom.width, rom.depth) == (4, 2)


def test_reads_word8_case():
    rom = read_rom("tests/cases/word8.rom")
    assert rom.words == ("10x1001x",)


BAD_ROMS = [
    ("character", HEADER + "10x1\n10z1\n", 3, "'z'"),
    ("ragged", HEADER + "10x1\n10x\n", 3, "3 bits"),
    ("ragged_longer", HEADER + "10x1\n10x10\n", 3, "5 bits"),
    ("comments_only", HEADER + "# nothing here\n\n", 0, "holds no word"),
    ("empty", "", 0, "holds no word"),
    ("one_bit", HEADER + "1\n", 2, "at least 2 bits"),
]


@pytest.mark.parametrize("name, text, line, words", BAD_ROMS, ids=[case[0] for case in BAD_ROMS])
def test_refuses_bad_rom(tmp_path, name, text, line, words):
    path = write(tmp_path, text)
    with pytest.raises(RomError) as caught:
        read_rom(path)
    assert caught.value.line == line
    assert words in str(caught.value)
    if line:
        assert f"word.rom:{line}:" in str(caught.value)


@pytest.mark.parametrize("name, text, line, words", BAD_ROMS, ids=[case[0] for case in BAD_ROMS])
def test_bad_rom_writes_no_deck(tmp_path, name, text, line, words):
    out = tmp_path / "benches" / "word.sp"
    with pytest.raises(RomError):
        word_bench(write(tmp_path, text), out)
    assert not out.exists()
    assert not out.parent.exists()


def test_refuses_missing_file(tmp_path):
    out = tmp_path / "word.sp"
    with pytest.raises(RomError, match="no such file") as caught:
        read_rom(tmp_path / "absent.rom")
    assert caught.value.line == 0
    with pytest.raises(RomError):
        word_bench(tmp_path / "absent.rom", out)
    assert not out.exists()


def test_two_bits_is_enough(tmp_path):
    assert read_rom(write(tmp_path, "1x\n")).words == ("1x",)


# ------------------------------------------------------------------------------
# Search encoding
# ------------------------------------------------------------------------------
def test_bitlines_least_significant_first():
    assert bitlines("10", "00") == [(True, False), (False, True)]
    assert bitlines("01", "00") == [(False, True), (True, False)]
    assert bitlines("10", "01") == [(True, True), (False, True)]


def test_plates_follow_cell_state():
    assert plate_levels("10x", "100") == [True, True, True]
    assert plate_levels("10x", "011") == [True, False, False]


def test_mismatch_count():
    word = "10x1001x"
    assert mismatches(word, "10010010") == 0
    assert mismatches(word, "10110011") == 0
    assert mismatches(word, "00010010") == 1
    assert mismatches(word, "01001100") == 6
    assert mismatches(word, "00010010", "10000000") == 0
    assert matches(word, "10010010") and not matches(word, "00010010")


@pytest.mark.parametrize("key, mask", [("1001001", None), ("100100100", None), ("1001001x", None), ("10010010", "0000000")])
def test_refuses_bad_search(key, mask):
    with pytest.raises(ValueError):
        mismatches("10x1001x", key, mask)


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------
def test_refuses_unknown_kit():
    with pytest.raises(ValueError, match="nokit"):
        check_kit("nokit")
    assert check_kit("ihp-sg13g2") == "ihp-sg13g2"
