# ==============================================================================
# rom.py: ROM code files, search encoding and behavioural model
# ==============================================================================
from dataclasses import dataclass
from pathlib import Path

CELL_STATES = "01x"
SEARCH_BITS = "01"


class RomError(ValueError):
    """A ROM code file that can't be used, with the line that shows why."""

    def __init__(self, path, line, message):
        self.path, self.line = str(path), line
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {message}")


@dataclass(frozen=True)
class Rom:
    path: str
    words: tuple
    lines: tuple

    @property
    def width(self):
        return len(self.words[0])

    @property
    def depth(self):
        return len(self.words)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def read_rom(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RomError(path, 0, "no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RomError(path, 0, f"can't be read ({error})") from None

    words, lines = [], []
    for number, raw in enumerate(text.splitlines(), start=1):
        body = raw.split("#", 1)[0].strip()
        if not body:
            continue
        bad = sorted({char for char in body if char not in CELL_STATES})
        if bad:
            shown = " ".join(repr(char) for char in bad)
            raise RomError(path, number, f"character {shown} is not one of 0, 1, x")
        if words and len(body) != len(words[0]):
            raise RomError(path, number, f"word of {len(body)} bits, but line {lines[0]} has {len(words[0])}")
        words.append(body)
        lines.append(number)

    if not words:
        raise RomError(path, 0, "holds no word")
    if len(words[0]) < 2:
        raise RomError(path, lines[0], "a word needs at least 2 bits")
    return Rom(str(path), tuple(words), tuple(lines))


# ------------------------------------------------------------------------------
# Search encoding
# ------------------------------------------------------------------------------
def check_search(width, key, mask=None):
    mask = "0" * width if mask is None else mask
    for name, value in (("key", key), ("mask", mask)):
        if len(value) != width or any(char not in SEARCH_BITS for char in value):
            raise ValueError(f"{name} {value!r} is not {width} characters of 0 and 1")
    return key, mask


def bitlines(key, mask=None):
    """(BL, BLB) levels of each bit during evaluation, index 0 the least significant bit."""
    key, mask = check_search(len(key), key, mask)
    levels = []
    for bit in range(len(key)):
        k, m = key[-1 - bit] == "1", mask[-1 - bit] == "1"
        levels.append((m or not k, m or k))
    return levels


def plate_levels(word, key, mask=None):
    """Whether each bit's capacitor plate is driven high in evaluation, index 0 the least significant bit."""
    key, mask = check_search(len(word), key, mask)
    levels = []
    for bit, (bl, blb) in enumerate(bitlines(key, mask)):
        state = word[-1 - bit]
        levels.append({"0": bl, "1": blb, "x": True}[state])
    return levels


def mismatches(word, key, mask=None):
    """D_H: bits whose stored value differs from an unmasked search bit."""
    return sum(not high for high in plate_levels(word, key, mask))


def matches(word, key, mask=None):
    return mismatches(word, key, mask) == 0
