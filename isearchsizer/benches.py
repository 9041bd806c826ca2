# ==============================================================================
# benches.py: ngspice testbench decks for CAROM words
# ==============================================================================
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from isearchsizer.rom import RomError, bitlines, mismatches, read_rom

# ------------------------------------------------------------------------------
# Search cycle timing
# ------------------------------------------------------------------------------
# Offsets in ps from the CLK rise of each search
PERIOD_PS       = 10000
EDGE_PS         = 100
LEAD_RESET_PS   = 10000
TAIL_PS         = 1000
LONG_HOLD_PS    = 40000
MAX_STEP_PS     = 25

CLK_RISE_PS     = 0
RST_FALL_PS     = 200
PHI_RISE_PS     = 400
LAT_RISE_PS     = 400
LAT_FALL_PS     = 4400
EVAL_FALL_PS    = 4600
PHI_FALL_PS     = 4800
CLK_FALL_PS     = 5000
RST_RISE_PS     = 5100
EVAL_RISE_PS    = 5100

# Edges as (offset, moves with the long hold, level)
CLK_EDGES       = ((CLK_RISE_PS,  False, 1), (CLK_FALL_PS,  True, 0))
RST_EDGES       = ((RST_FALL_PS,  False, 0), (RST_RISE_PS,  True, 1))
EVAL_EDGES      = ((EVAL_FALL_PS, True,  0), (EVAL_RISE_PS, True, 1))
LAT_EDGES       = ((LAT_RISE_PS,  False, 1), (LAT_FALL_PS,  False, 0))
PHI_EDGES       = ((PHI_RISE_PS,  False, 1), (PHI_FALL_PS,  True, 0))

VDD_SAMPLE_PS   = LEAD_RESET_PS // 2
MATCH_LOAD      = "5f"
POINTS_PER_LINE = 4


@dataclass(frozen=True)
class Search:
    index: int
    kind: str
    case: str
    key: str
    mask: str
    bit: int | None
    dh: int
    after: int | None
    hold_ps: int

    @property
    def expect(self):
        return int(self.dh == 0)


# ------------------------------------------------------------------------------
# Search list
# ------------------------------------------------------------------------------
def _flip(key, bit, value=None):
    place = len(key) - 1 - bit
    value = value if value is not None else "01"[key[place] == "0"]
    return key[:place] + value + key[place + 1:]


def word_searches(word):
    width = len(word)
    cared = [bit for bit in range(width) if word[width - 1 - bit] != "x"]
    free = [bit for bit in range(width) if word[width - 1 - bit] == "x"]
    if not cared:
        raise ValueError(f"word {word} has no bit that can mismatch")

    match_key = word.replace("x", "0")
    mismatch_key = match_key
    for bit in cared:
        mismatch_key = _flip(mismatch_key, bit)
    open_mask = "0" * width

    searches = []

    def add(kind, case, key, mask=open_mask, bit=None, hold_ps=0):
        after = searches[-1].index if searches else None
        searches.append(Search(len(searches), kind, case, key, mask, bit, mismatches(word, key, mask), after, hold_ps))

    # All-match and D_H = 1 at each position
    for bit in cared:
        add("all_mismatch", "main", mismatch_key)
        add("all_match", "main", match_key)
        add("dh1", "main", _flip(match_key, bit), bit=bit)

    # History cases
    add("dh1", "dh1_after_dh1", _flip(match_key, cared[-1]), bit=cared[-1])
    add("all_match", "match_after_dh1", match_key)
    add("all_match", "match_after_match", match_key)

    # Don't-care cells both ways, then a masked mismatch
    for bit in free:
        for value in "01":
            add("dont_care", "dont_care", _flip(match_key, bit, value), bit=bit)
    masked = cared[-1]
    add("masked", "masked", _flip(match_key, masked), _flip(open_mask, masked, "1"), bit=masked)

    add("all_mismatch", "lead_in", mismatch_key)
    add("dh1", "dh1_after_mismatch", _flip(match_key, cared[0]), bit=cared[0])

    # Long CLK-high search, then a D_H = 1 to show MATCH clears after it
    add("all_mismatch", "lead_in", mismatch_key)
    add("all_match", "long_hold", match_key, hold_ps=LONG_HOLD_PS)
    add("dh1", "after_long_hold", _flip(match_key, cared[len(cared) // 2]), bit=cared[len(cared) // 2])
    return searches


def rom_word(rom_path):
    rom = read_rom(rom_path)
    if rom.depth != 1:
        raise RomError(rom_path, rom.lines[1], f"a word bench takes one word, and the file holds {rom.depth}")
    return rom.words[0]


def word_search_list(rom_path):
    return word_searches(rom_word(rom_path))


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def ns(ps):
    whole, part = divmod(int(ps), 1000)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return f"{text}n"


def cycle_starts(searches):
    starts, time = [], LEAD_RESET_PS
    for search in searches:
        starts.append(time)
        time += PERIOD_PS + search.hold_ps
    return starts, time


def _edges(searches, starts, changes, level=lambda search: True):
    """(time, level) of one line over the run; changes are (offset, moves with the long hold, level)."""
    events = []
    for search, start in zip(searches, starts):
        if level(search):
            events += [(start + offset + search.hold_ps * moves, value) for offset, moves, value in changes]
    return events


def _pwl(name, node, initial, events, inverted=False):
    levels = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points, state = [(0, initial)], initial
    for time, value in sorted(events):
        if value != state:
            points += [(time, state), (time + EDGE_PS, value)]
            state = value

    words = [f"{ns(time) if time else 0} {levels[value]}" for time, value in points]
    rows = [" ".join(words[i:i + POINTS_PER_LINE]) for i in range(0, len(words), POINTS_PER_LINE)]
    text = f"{name:<8} {node:<6} 0  pwl({rows[0]}"
    for row in rows[1:]:
        text += f"\n+ {row}"
    return text + ")"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _rule(title):
    line = "* " + "-" * 78
    return [line, f"* {title}", line]


def word_deck(word, searches, rom_label):
    width = len(word)
    cell = f"carom_word{width}"
    starts, end = cycle_starts(searches)
    stop = end + TAIL_PS
    lines = [f"* word bench on {cell}: generated by make benches (isearchsizer.benches) from {rom_label}; do not edit", ""]

    # Search table
    # Table lines start with *> because ngspice runs lines that start with *# as commands.
    lines += _rule("Search table, read by benches/word_post.py")
    lines.append(f"*> word {word}")
    for search, start in zip(searches, starts):
        after = "none" if search.after is None else search.after
        bit = "none" if search.bit is None else search.bit
        lines.append(f"*> search {search.index} key={search.key} mask={search.mask} expect={search.expect} "
                     f"dh={search.dh} after={after} kind={search.kind} case={search.case} bit={bit} "
                     f"start={ns(start)} hold={ns(search.hold_ps) if search.hold_ps else 0}")
    lines.append("")

    # Word under test
    bl_nodes = [f"bl{bit}" for bit in range(width)]
    blb_nodes = [f"blb{bit}" for bit in range(width)]
    ports = bl_nodes + blb_nodes + ["xl", "rst", "eval", "evalb", "lat", "latb", "match", "vdd", "0"]
    lines += _rule("Word under test")
    lines.append(f"Xdut {' '.join(ports)} {cell}")
    lines.append(f"Cmatch   match  0  {MATCH_LOAD}")
    lines.append("Vsupply  vdd    0  {vdd}")
    lines.append("")

    # Clock and phases
    clk = _edges(searches, starts, CLK_EDGES)
    rst = _edges(searches, starts, RST_EDGES)
    evaluate = _edges(searches, starts, EVAL_EDGES)
    lat = _edges(searches, starts, LAT_EDGES)
    phi = _edges(searches, starts, PHI_EDGES)

    lines += _rule("Clock and phases, CLK for reference only")
    lines.append(_pwl("Vclk", "clk", 0, clk))
    lines.append(_pwl("Vrst", "rst", 1, rst))
    lines.append(_pwl("Veval", "eval", 1, evaluate))
    lines.append(_pwl("Vevalb", "evalb", 1, evaluate, inverted=True))
    lines.append(_pwl("Vlat", "lat", 0, lat))
    lines.append(_pwl("Vlatb", "latb", 0, lat, inverted=True))
    lines.append(_pwl("Vxl", "xl", 0, phi))
    lines.append("")

    # Bitlines
    lines += _rule("Bitlines, BL = PHI & (MASK | !KEY), BLB = PHI & (MASK | KEY)")
    levels = [bitlines(search.key, search.mask) for search in searches]
    for bit in range(width):
        for side, node in enumerate((bl_nodes[bit], blb_nodes[bit])):
            drive = {search.index: level[bit][side] for search, level in zip(searches, levels)}
            events = _edges(searches, starts, PHI_EDGES, lambda search: drive[search.index])
            lines.append(_pwl(f"V{node}", node, 0, events))
    lines.append("")

    # Run and measures
    lines += _rule("Run and measures")
    lines.append(".control")
    lines.append(f"tran {MAX_STEP_PS}p {ns(stop)} 0 {MAX_STEP_PS}p")
    lines.append(f"meas tran vdd_supply find v(vdd) at={ns(VDD_SAMPLE_PS)}")
    for search, start in zip(searches, starts):
        k = search.index
        decide = ns(start + LAT_FALL_PS + EDGE_PS // 2)
        release = ns(start + RST_RISE_PS + search.hold_ps)
        cycle = (ns(start), ns(start + PERIOD_PS + search.hold_ps))
        lines.append(f"meas tran match_lat_{k:<3} find v(match) at={decide}")
        lines.append(f"meas tran match_min_{k:<3} min  v(match) from={decide} to={release}")
        lines.append(f"meas tran match_max_{k:<3} max  v(match) from={decide} to={release}")
        lines.append(f"meas tran match_cyc_{k:<3} max  v(match) from={cycle[0]} to={cycle[1]}")
        lines.append(f"meas tran sum_lat_{k:<5} find v(xdut.sum) at={decide}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def word_bench(rom_path, out_path):
    word = rom_word(rom_path)
    text = word_deck(word, word_searches(word), str(rom_path))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isearchsizer.benches", description="Write a testbench deck.")
    benches = parser.add_subparsers(dest="bench", required=True)
    word = benches.add_parser("word", help="search bench of one word")
    word.add_argument("--rom", default="tests/cases/word8.rom")
    word.add_argument("--out", default="benches/word.sp")
    args = parser.parse_args(argv)

    try:
        path = word_bench(args.rom, args.out)
    except (RomError, ValueError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    print(f"benches: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
