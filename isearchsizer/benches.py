# ==============================================================================
# benches.py: ngspice testbench decks for CAROM words
# ==============================================================================
import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from isearchsizer import array_bench, compiler, driver_benches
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
# Steps of 50 ps moved the history spread by 0.003 mV from 25 ps (extracted carom_azword8, ss, 1.08 V, -40 C) and
# ran 1.6 times faster. The 800 ns ramp sets an mc deck's run time, and a step of one edge there moved phi_F and
# the x* margins by under 0.01 mV from 25 ps (carom_word8 and carom_azword8, ss, 1.08 V, seed 1), 3.5 times faster.
MAX_STEP_PS     = 50
RAMP_STEP_PS    = 100
# A deck with a ramp lets ngspice's truncation error set its step up to 500 ps, which the slow ramp allows: on the
# signoff run's decks of 1960d61 at one point each (agree8 tt, mc, mc16 and azmc ss, 1.08 V, sample 1) the crossing's
# line level moved by 0.004 to 0.036 mV, SUM at the decisions by at most 0.03 mV, and the runs took 0.35 to 0.65
# of the time of a 100 ps bound.
RAMP_MAX_STEP_PS = 500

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

# Autozeroed word: lines high in reset, REF once the lines have fallen, LAT once REF has settled
REF_RISE_PS     = 800
AZ_LAT_RISE_PS  = 1200
REF_EDGES       = ((REF_RISE_PS,    False, 1), (PHI_FALL_PS, True,  0))
AZ_LAT_EDGES    = ((AZ_LAT_RISE_PS, False, 1), (LAT_FALL_PS, False, 0))
LINE_DROP_EDGES = ((PHI_RISE_PS,    False, 0), (PHI_FALL_PS, True,  1))
REF_EARLY_PS    = PHI_RISE_PS - 2 * EDGE_PS    # REF up before the lines fall
REF_LATE_PS     = AZ_LAT_RISE_PS + 4 * EDGE_PS  # REF up after LAT opens
STANDBY_PS      = 200000
AZ_SIZING       = Path(__file__).resolve().parent.parent / "sizing" / "az8.toml"

# Ramp of the mismatching bitline of a D_H = 1 cycle (levels in VDD, offsets in ps)
RAMP_LOW        = -2
RAMP_HIGH       = 3
RAMP_FALL_PS    = 1000
RAMP_START_PS   = 3000
RAMP_RISE_PS    = 800000
RAMP_BACK_PS    = 1000
RAMP_HOLD_PS    = RAMP_START_PS + RAMP_RISE_PS + RAMP_BACK_PS - LAT_FALL_PS

VDD_SAMPLE_PS   = LEAD_RESET_PS // 2
BAND            = 0.10     # MATCH within 10 % of VDD of its expected level (word_post.py)
FALSE_MATCH     = 0.50     # a D_H >= 1 word's MATCH above VDD/2 at any time in its cycle
VMIN_FLOOR_V    = 0.3      # lowest supply of the bisection
VMIN_PASSES     = 6        # bisection passes after the one at the corner's supply
ZERO_READ_PS    = 50       # SUM read this long before RST falls, at the end of the autozero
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


@dataclass(frozen=True)
class Style:
    """What the two detectors' cycles differ in."""
    prefix: str
    controls: tuple
    lat_edges: tuple
    lines_high_in_reset: bool


FIXED     = Style("", ("xl", "rst", "eval", "evalb", "lat", "latb"), LAT_EDGES, False)
AUTOZERO  = Style("az", ("rst", "rstb", "eval", "evalb", "ref", "enb", "lat", "latb"), AZ_LAT_EDGES, True)


@dataclass(frozen=True)
class Ramp:
    index: int
    bit: int
    line: str
    match: int
    dh1: int
    cycle: Search


# ------------------------------------------------------------------------------
# Search list
# ------------------------------------------------------------------------------
def _flip(key, bit, value=None):
    place = len(key) - 1 - bit
    value = value if value is not None else "01"[key[place] == "0"]
    return key[:place] + value + key[place + 1:]


def _keys(word):
    """Stored bits, the all-match key (don't-care bits searched as 0) and the all-mismatch key."""
    cared = [bit for bit in range(len(word)) if word[len(word) - 1 - bit] != "x"]
    if not cared:
        raise ValueError(f"word {word} has no bit that can mismatch")
    match_key = word.replace("x", "0")
    mismatch_key = match_key
    for bit in cared:
        mismatch_key = _flip(mismatch_key, bit)
    return cared, match_key, mismatch_key


def word_searches(word):
    width = len(word)
    cared, match_key, mismatch_key = _keys(word)
    free = [bit for bit in range(width) if word[width - 1 - bit] == "x"]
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


def mc_searches(word, ramp_bits=None, paired=None):
    """All-match and D_H = 1 at each stored bit of paired (default every stored bit), then a ramp cycle for each
    of ramp_bits (the first stored bit)."""
    width = len(word)
    cared, match_key, mismatch_key = _keys(word)
    open_mask = "0" * width

    searches = []

    def add(kind, case, key, bit=None, hold_ps=0):
        after = searches[-1].index if searches else None
        searches.append(Search(len(searches), kind, case, key, open_mask, bit, mismatches(word, key, open_mask), after, hold_ps))
        return searches[-1].index

    add("all_mismatch", "lead_in", mismatch_key)
    pairs = {}
    for bit in cared if paired is None else paired:
        match = add("all_match", "main", match_key)
        pairs[bit] = (match, add("dh1", "main", _flip(match_key, bit), bit=bit))

    ramps = []
    for bit in cared[:1] if ramp_bits is None else ramp_bits:
        if bit not in cared:
            raise ValueError(f"bit {bit} of word {word} can't mismatch, so it can't be ramped")
        if bit not in pairs:
            raise ValueError(f"bit {bit} of word {word} has no all-match and D_H = 1 pair to ramp between")
        key = _flip(match_key, bit)
        line = f"{'bl' if word[width - 1 - bit] == '0' else 'blb'}{bit}"
        cycle = Search(len(searches) + len(ramps), "ramp", "ramp", key, open_mask, bit,
                       mismatches(word, key, open_mask), None, RAMP_HOLD_PS)
        ramps.append(Ramp(len(ramps), bit, line, *pairs[bit], cycle))
    return searches, ramps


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


def _pwl(name, node, initial, events, inverted=False, extra=()):
    """Logic levels at the events, and extra (time, value) points, written as given, where the line is low."""
    levels = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points, edges, state = [(0, levels[initial])], [], initial
    for time, value in sorted(events):
        if value != state:
            points += [(time, levels[state]), (time + EDGE_PS, levels[value])]
            edges.append((time, time + EDGE_PS))
            state = value

    for time, _ in extra:
        level = [value for at, value in points if at <= time][-1]
        if level != "0" or any(start <= time <= end for start, end in edges):
            raise ValueError(f"{name}: a written point at {ns(time)} falls on an edge or while the line is high")
    points = sorted(points + list(extra), key=lambda point: point[0])
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError(f"{name}: two points at one time")

    words = [f"{ns(time) if time else 0} {value}" for time, value in points]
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


def word_deck(word, searches, rom_label, ramps=(), bench="word", style=FIXED, post=None, ref_rise_ps=REF_RISE_PS,
              wake_ps=None, energy_cycle=None, vmin=False):
    """wake_ps: standby (ENB high, EVAL low) until that long before the first search; energy_cycle: the
    search whose whole cycle the energy of every source is integrated over; vmin: the searches run again at
    supplies found by bisection, in place of the measures."""
    width = len(word)
    cell = f"carom_{style.prefix}word{width}"
    cycles = list(searches) + [ramp.cycle for ramp in ramps]
    starts, end = cycle_starts(cycles)
    stop = end + TAIL_PS
    lines = [f"* {bench} bench on {cell}: generated by make benches (isearchsizer.benches) from {rom_label}; do not edit", ""]

    # Search table
    # Table lines start with *> because ngspice runs lines that start with *# as commands.
    lines += _rule(f"Search table, read by benches/{post or bench + '_post.py'}")
    lines.append(f"*> word {word}")
    for search, start in zip(searches, starts):
        after = "none" if search.after is None else search.after
        bit = "none" if search.bit is None else search.bit
        lines.append(f"*> search {search.index} key={search.key} mask={search.mask} expect={search.expect} "
                     f"dh={search.dh} after={after} kind={search.kind} case={search.case} bit={bit} "
                     f"start={ns(start)} hold={ns(search.hold_ps) if search.hold_ps else 0}")
    ramp_starts = starts[len(searches):]
    for ramp, start in zip(ramps, ramp_starts):
        lines.append(f"*> ramp {ramp.index} bit={ramp.bit} line={ramp.line} key={ramp.cycle.key} match={ramp.match} "
                     f"dh1={ramp.dh1} low={RAMP_LOW} high={RAMP_HIGH} start={ns(start + RAMP_START_PS)} "
                     f"rise={ns(RAMP_RISE_PS)}")
    lines.append("")

    # Word under test
    bl_nodes = [f"bl{bit}" for bit in range(width)]
    blb_nodes = [f"blb{bit}" for bit in range(width)]
    ports = bl_nodes + blb_nodes + list(style.controls) + ["match", "vdd", "0"]
    lines += _rule("Word under test")
    lines.append(f"Xdut {' '.join(ports)} {cell}")
    lines.append(f"Cmatch   match  0  {MATCH_LOAD}")
    lines.append("Vsupply  vdd    0  {vdd}")
    if ramps:
        lines.append("Vhalf    half   0  {vdd/2}")
    lines.append("")

    # Clock and phases
    clk = _edges(cycles, starts, CLK_EDGES)
    rst = _edges(cycles, starts, RST_EDGES)
    evaluate = _edges(cycles, starts, EVAL_EDGES)
    lat = _edges(cycles, starts, style.lat_edges)
    phi = _edges(cycles, starts, PHI_EDGES)

    lines += _rule("Clock and phases, CLK for reference only")
    lines.append(_pwl("Vclk", "clk", 0, clk))
    lines.append(_pwl("Vrst", "rst", 1, rst))
    if "rstb" in style.controls:
        lines.append(_pwl("Vrstb", "rstb", 1, rst, inverted=True))
    awake = 1
    if wake_ps is not None:
        if "enb" not in style.controls or not 0 < wake_ps < LEAD_RESET_PS - EDGE_PS:
            raise ValueError(f"a wake of {wake_ps} ps needs the autozeroed word and less than the lead-in reset")
        awake = 0
        evaluate = [(LEAD_RESET_PS - wake_ps, 1)] + evaluate
    lines.append(_pwl("Veval", "eval", awake, evaluate))
    lines.append(_pwl("Vevalb", "evalb", awake, evaluate, inverted=True))
    lines.append(_pwl("Vlat", "lat", 0, lat))
    lines.append(_pwl("Vlatb", "latb", 0, lat, inverted=True))
    if "xl" in style.controls:
        lines.append(_pwl("Vxl", "xl", 0, phi))
    if "ref" in style.controls:
        ref_edges = ((ref_rise_ps, False, 1),) + REF_EDGES[1:]
        lines.append(_pwl("Vref", "ref", 0, _edges(cycles, starts, ref_edges)))
        if wake_ps is None:
            lines.append("Venb     enb    0  0")
        else:
            lines.append(_pwl("Venb", "enb", 1, [(LEAD_RESET_PS - wake_ps, 0)]))
    lines.append("")

    # Bitlines, and the ramps on the mismatching line of their cycles
    if style.lines_high_in_reset:
        lines += _rule("Bitlines, BL = !PHI | MASK | !KEY, BLB = !PHI | MASK | KEY")
        changes, initial, moves = LINE_DROP_EDGES, 1, lambda level: not level
    else:
        lines += _rule("Bitlines, BL = PHI & (MASK | !KEY), BLB = PHI & (MASK | KEY)")
        changes, initial, moves = PHI_EDGES, 0, lambda level: level
    levels = [bitlines(cycle.key, cycle.mask) for cycle in cycles]
    for bit in range(width):
        for side, node in enumerate((bl_nodes[bit], blb_nodes[bit])):
            drive = {cycle.index: moves(level[bit][side]) for cycle, level in zip(cycles, levels)}
            events = _edges(cycles, starts, changes, lambda cycle: drive[cycle.index])
            extra = []
            for ramp, start in zip(ramps, ramp_starts):
                if ramp.line == node:
                    extra += ramp_points(start)
            lines.append(_pwl(f"V{node}", node, initial, events, extra=extra))
    lines.append("")

    if vmin:
        lines += _rule("Bisection of VDD: the searches at the corner's supply, then at each midpoint")
        lines += vmin_lines(searches, starts, stop)
        return "\n".join(lines) + "\n"

    # Run and measures
    lines += _rule("Run and measures")
    lines.append(".control")
    step, bound = (RAMP_STEP_PS, RAMP_MAX_STEP_PS) if ramps else (MAX_STEP_PS, MAX_STEP_PS)
    lines.append(f"tran {step}p {ns(stop)} 0 {bound}p")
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
        if style.lines_high_in_reset:
            lines.append(f"meas tran sum_zero_{k:<4} find v(xdut.sum) at={ns(start + RST_FALL_PS - ZERO_READ_PS)}")
    if energy_cycle is not None:
        start = starts[energy_cycle]
        sources = [line.split()[:2] for line in lines if re.match(r"V\w+\s+\w+\s+0\s", line) and not line.startswith("Vclk")]
        lines += energy_lines([(name.lower(), node) for name, node in sources], start, start + PERIOD_PS)
    for ramp, start in zip(ramps, ramp_starts):
        k, rise = ramp.index, (ns(start + RAMP_START_PS), ns(start + RAMP_START_PS + RAMP_RISE_PS))
        crossing = f"when v(xdut.mid)=v(half) fall=1 from={rise[0]} to={rise[1]}"
        lines.append(f"meas tran ramp_mid_{k:<4} find v(xdut.mid) at={rise[0]}")
        lines.append(f"meas tran ramp_line_{k:<3} find v({ramp.line}) {crossing}")
        lines.append(f"meas tran ramp_sum_{k:<4} find v(xdut.sum) {crossing}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def energy_lines(sources, start_ps, stop_ps):
    """VDD times the charge that each source delivers while sourcing over one cycle, the supply included.

    The net V times I of a source is never used: a source on a capacitive line takes back on the falling edge
    what it gave on the rising one, while a driver powered from VDD does not.
    """
    if ("vsupply", "vdd") not in sources:
        raise ValueError("the energy of a search needs the supply source vsupply on vdd")
    if not 0 <= start_ps < stop_ps:
        raise ValueError(f"the energy window from {start_ps} ps to {stop_ps} ps does not open before it closes")
    window = f"from={ns(start_ps)} to={ns(stop_ps)}"
    lines = []
    for name, node in sources:
        # i(V) flows into the source's + node, so the source delivers charge while i(V) is negative.
        lines.append(f"let i_out_{node} = (abs(i({name})) - i({name}))/2")
        lines.append(f"meas tran q_{node} integ i_out_{node} {window}")
    inputs = [f"q_{node}" for name, node in sources if name != "vsupply"]
    lines += [f"let q_lines = {' + '.join(inputs) if inputs else '0'}",
              "let e_word_mismatch_pj = vdd_supply*(q_vdd + q_lines)*1e12",
              "let e_supply_pj = vdd_supply*q_vdd*1e12", "let q_lines_fc = q_lines*1e15"]
    lines += [f"let q_{node}_fc = q_{node}*1e15" for _, node in sources]
    lines.append("print e_word_mismatch_pj e_supply_pj q_lines_fc " + " ".join(f"q_{node}_fc" for _, node in sources))
    return lines


def vmin_lines(searches, starts, stop):
    """A control block that runs the deck at the corner's VDD, then bisects VDD between VMIN_FLOOR_V and the
    lowest supply that has passed, with alterparam and reset between passes. Each pass echoes its VDD and
    its wrong outputs by word_post.py's rules, a lost hold included."""
    # v(match) is read on the uniform grid that linearize gives, because a measure would print a value under
    # the same name in every pass.
    index = lambda ps: f"{ps}e-12/vmin_step"
    lines = [".control", f"let vmin_lo = {VMIN_FLOOR_V}", "let vmin_hi = 0", "let vmin_try = 0", "let vmin_pass = 0",
             f"while vmin_pass lt {VMIN_PASSES + 1}",
             "  if vmin_pass gt 0",
             "    let vmin_try = (vmin_lo + vmin_hi)/2",
             "    alterparam vdd = $&vmin_try",
             "    reset",
             "  end",
             f"  tran {MAX_STEP_PS}p {ns(stop)} 0 {MAX_STEP_PS}p",
             "  linearize v(match) v(vdd)",
             "  let vmin_step = time[1] - time[0]",
             f"  let vmin_vdd = v(vdd)[{index(VDD_SAMPLE_PS)}]",
             f"  let vmin_band = {BAND}*vmin_vdd",
             "  let vmin_wrong = 0"]
    for search, start in zip(searches, starts):
        decide, release = start + LAT_FALL_PS + EDGE_PS // 2, start + RST_RISE_PS + search.hold_ps
        checks = ["(abs(vmin_decided - vmin_level) gt vmin_band)", "(vecmin(vmin_held) lt (vmin_level - vmin_band))",
                  "(vecmax(vmin_held) gt (vmin_level + vmin_band))"]
        lines += [f"  let vmin_level = {'vmin_vdd' if search.expect else '0'}",
                  f"  let vmin_decided = v(match)[{index(decide)}]",
                  f"  let vmin_held = v(match)[{index(decide)},{index(release)}]"]
        if search.dh >= 1:
            lines.append(f"  let vmin_cycle = v(match)[{index(start)},{index(start + PERIOD_PS + search.hold_ps)}]")
            checks.append(f"(vecmax(vmin_cycle) gt {FALSE_MATCH}*vmin_vdd)")
        lines.append(f"  let vmin_wrong = vmin_wrong + (({' + '.join(checks)}) gt 0)")
    lines += ['  echo "vmin_pass $&vmin_pass vdd=$&vmin_vdd wrong=$&vmin_wrong"',
              "  if vmin_pass eq 0",
              "    let vmin_hi = vmin_vdd",
              "    if vmin_wrong gt 0",
              "      break",
              "    end",
              "  else",
              "    if vmin_wrong eq 0",
              "      let vmin_hi = vmin_try",
              "    else",
              "      let vmin_lo = vmin_try",
              "    end",
              "  end",
              "  let vmin_pass = vmin_pass + 1",
              "end",
              ".endc"]
    return lines


def ramp_points(start):
    """The ramped line leaves 0 V after PHI rises, and is back at 0 V before PHI falls."""
    low, high = f"{{{RAMP_LOW}*vdd}}", f"{{{RAMP_HIGH}*vdd}}"
    return [(start + RAMP_FALL_PS, "0"), (start + RAMP_START_PS, low),
            (start + RAMP_START_PS + RAMP_RISE_PS, high), (start + RAMP_START_PS + RAMP_RISE_PS + RAMP_BACK_PS, "0")]


def _write(text, out_path):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def word_bench(rom_path, out_path):
    word = rom_word(rom_path)
    return _write(word_deck(word, word_searches(word), str(rom_path)), out_path)


def mc_bench(rom_path, out_path, bench="mc", width=None):
    word = width_word(rom_path, bench, width)
    searches, ramps = mc_searches(word)
    return _write(word_deck(word, searches, str(rom_path), ramps, bench=bench, post="mc_post.py"), out_path)


def agree_bench(rom_path, out_path, width):
    """The mc bench's x* ramp without its other searches: the ramped bit's all-match and D_H = 1 pair only."""
    bench = f"agree{width}"
    word = width_word(rom_path, bench, width)
    cared = _keys(word)[0]
    searches, ramps = mc_searches(word, paired=cared[:1])
    return _write(word_deck(word, searches, str(rom_path), ramps, bench=bench, post="agree_post.py"), out_path)


def width_word(rom_path, bench, width):
    """The ROM's word, refused unless it is as wide as the bench's cell."""
    word = rom_word(rom_path)
    if width is not None and len(word) != width:
        raise ValueError(f"the {bench} bench runs carom_word{width}, and {rom_path} holds a {len(word)}-bit word")
    return word


def azword_bench(rom_path, out_path):
    word = rom_word(rom_path)
    return _write(word_deck(word, word_searches(word), str(rom_path), bench="azword", style=AUTOZERO, post="word_post.py"),
                  out_path)


def azmc_bench(rom_path, out_path):
    word = rom_word(rom_path)
    searches, ramps = mc_searches(word)
    return _write(word_deck(word, searches, str(rom_path), ramps, bench="azmc", style=AUTOZERO, post="mc_post.py"), out_path)


def wake_searches(word):
    """The first search after standby is a D_H = 1 word, then match, D_H = 1 and match again, so that the match
    repeats after two different searches."""
    cared, match_key, _ = _keys(word)
    open_mask = "0" * len(word)
    keys = [_flip(match_key, cared[0]), match_key, _flip(match_key, cared[-1]), match_key]
    bits = [cared[0], None, cared[-1], None]
    kinds = ["dh1", "all_match", "dh1", "all_match"]
    return [Search(index, kind, "wake", key, open_mask, bit, mismatches(word, key, open_mask), index - 1 if index else None, 0)
            for index, (kind, key, bit) in enumerate(zip(kinds, keys, bits))]


def energy_searches(word):
    _, _, mismatch_key = _keys(word)
    open_mask = "0" * len(word)
    return [Search(index, "all_mismatch", "energy", mismatch_key, open_mask, None, mismatches(word, mismatch_key, open_mask),
                   index - 1 if index else None, 0) for index in range(3)]


def wake_time_ps(sizing_path=AZ_SIZING):
    """The sizer's wake time, rounded up to 100 ps."""
    try:
        with Path(sizing_path).open("rb") as handle:
            wake_ns = tomllib.load(handle)["predicted"]["wake_ns"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"no wake time in {sizing_path} ({error})") from None
    if not 0 < wake_ns:
        raise ValueError(f"{sizing_path} gives a wake time of {wake_ns} ns")
    return int(-(-round(wake_ns * 1000) // 100) * 100)


def azwake_bench(rom_path, out_path):
    word = rom_word(rom_path)
    deck = word_deck(word, wake_searches(word), str(rom_path), bench="azwake", style=AUTOZERO, post="word_post.py",
                     wake_ps=wake_time_ps())
    return _write(deck, out_path)


def azenergy_bench(rom_path, out_path):
    word = rom_word(rom_path)
    deck = word_deck(word, energy_searches(word), str(rom_path), bench="azenergy", style=AUTOZERO, post="word_post.py",
                     energy_cycle=1)
    return _write(deck, out_path)


def azref_bench(rom_path, out_path, rise_ps, name):
    word = rom_word(rom_path)
    deck = word_deck(word, word_searches(word), str(rom_path), bench=name, style=AUTOZERO, post="word_post.py",
                     ref_rise_ps=rise_ps)
    return _write(deck, out_path)


# Levels with CLK parked low: the fixed-trip word rests in reset with the detector enabled and its lines low, the
# autozeroed word with EN low, EVAL low and every line high
STANDBY_HIGH = {FIXED.prefix: ("rst", "eval", "latb"), AUTOZERO.prefix: ("rst", "evalb", "enb", "latb")}


def standby_bench(rom_path, out_path, style, bench):
    word = rom_word(rom_path)
    width = len(word)
    cell = f"carom_{style.prefix}word{width}"
    lines_high = [f"bl{bit}" for bit in range(width)] + [f"blb{bit}" for bit in range(width)] if style.lines_high_in_reset else []
    high = set(lines_high) | set(STANDBY_HIGH[style.prefix])
    ports = [f"bl{bit}" for bit in range(width)] + [f"blb{bit}" for bit in range(width)] + list(style.controls)
    parked = "parked with EN low" if "enb" in style.controls else "parked in reset with CLK low"
    lines = [f"* {bench} bench on {cell}: generated by make benches (isearchsizer.benches) from {rom_path}; do not edit", ""]
    lines += _rule(f"Word under test, {parked}")
    lines.append(f"Xdut {' '.join(ports + ['match', 'vdd', '0'])} {cell}")
    lines.append(f"Cmatch   match  0  {MATCH_LOAD}")
    lines.append("Vsupply  vdd    0  {vdd}")
    for node in ports:
        lines.append(f"V{node:<7} {node:<6} 0  {'{vdd}' if node in high else '0'}")
    lines.append("")
    lines += _rule("Run and measures")
    lines += [".control", f"tran 1n {ns(STANDBY_PS)}", f"meas tran i_supply avg i(vsupply) from={ns(STANDBY_PS // 2)} to={ns(STANDBY_PS)}",
              "let i_leak_word_na = -i_supply*1e9", "print i_leak_word_na", ".endc"]
    return _write("\n".join(lines) + "\n", out_path)


def vmin_bench(rom_path, out_path):
    word = rom_word(rom_path)
    deck = word_deck(word, word_searches(word), str(rom_path), bench="vmin", post="vmin_post.py", vmin=True)
    return _write(deck, out_path)


def wordenergy_bench(rom_path, out_path):
    word = rom_word(rom_path)
    deck = word_deck(word, energy_searches(word), str(rom_path), bench="wordenergy", post="word_post.py", energy_cycle=1)
    return _write(deck, out_path)


BENCHES = {"word": word_bench, "mc": mc_bench, "wordenergy": wordenergy_bench, "vmin": vmin_bench,
           "agree4": lambda rom, out: agree_bench(rom, out, 4), "agree8": lambda rom, out: agree_bench(rom, out, 8),
           "agree16": lambda rom, out: agree_bench(rom, out, 16),
           "mc16": lambda rom, out: mc_bench(rom, out, "mc16", 16),
           "wordstandby": lambda rom, out: standby_bench(rom, out, FIXED, "wordstandby"),
           "azword": azword_bench, "azmc": azmc_bench, "azwake": azwake_bench, "azenergy": azenergy_bench,
           "azstandby": lambda rom, out: standby_bench(rom, out, AUTOZERO, "azstandby"),
           "azref_early": lambda rom, out: azref_bench(rom, out, REF_EARLY_PS, "azref_early"),
           "azref_late": lambda rom, out: azref_bench(rom, out, REF_LATE_PS, "azref_late"),
           "drivers": lambda rom, out: _write(driver_benches.drivers_deck(rom, compiler.compile_rom(rom)), out),
           "ctrl": lambda rom, out: _write(driver_benches.ctrl_deck(rom, compiler.compile_rom(rom)), out),
           "array": lambda rom, out: _write(array_bench.deck(rom), out),
           "standby": lambda rom, out: _write(array_bench.standby_deck(rom), out)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isearchsizer.benches", description="Write a testbench deck.")
    benches = parser.add_subparsers(dest="bench", required=True)
    helps = {"word": "search bench of one word", "mc": "Monte Carlo bench of one word: searches and an x* ramp",
             "wordenergy": "energy of one all-mismatch search", "wordstandby": "supply current with CLK parked low",
             "azword": "search bench of one autozeroed word", "azmc": "Monte Carlo bench of one autozeroed word",
             "azwake": "first searches after EN rises", "azenergy": "energy of one all-mismatch search",
             "azstandby": "supply current with EN low", "azref_early": "REF rising before the lines fall",
             "azref_late": "REF rising after LAT opens",
             "agree4": "x* ramp of carom_word4 for the sizer's agreement", "agree8": "x* ramp of carom_word8 for the sizer's agreement",
             "agree16": "x* ramp of carom_word16 for the sizer's agreement", "mc16": "Monte Carlo bench of carom_word16",
             "drivers": "line settling of a ROM's heaviest column driver and its XL driver",
             "ctrl": "phase orderings of carom_ctrl on a ROM's phase loads",
             "array": "search list of a compiled array, every word in each search",
             "standby": "supply current of a compiled array with CLK parked low after one search",
             "vmin": "lowest supply at which the word bench passes, by bisection in one run"}
    for name, text in helps.items():
        bench = benches.add_parser(name, help=text)
        bench.add_argument("--rom", default="tests/cases/word8.rom")
        bench.add_argument("--out", default=f"benches/{name}.sp")
    args = parser.parse_args(argv)

    try:
        path = BENCHES[args.bench](args.rom, args.out)
    except (RomError, ValueError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    print(f"benches: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
