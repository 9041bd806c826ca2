# ==============================================================================
# array_bench.py: search list and deck of the array bench
# ==============================================================================
from dataclasses import dataclass

import numpy as np

from isearchsizer import cells, compiler, rom
from isearchsizer.driver_benches import GENERATOR, ns, pwl, rule

# ------------------------------------------------------------------------------
# Cycle (ps from each search's CLK rise): CLK high and low and the hold are the compile's stated cycle
# ------------------------------------------------------------------------------
EDGE_PS       = 50
FIRST_PS      = 10000    # reset before the first search
LONG_HOLD_PS  = 40000    # extra CLK high time of the long search
KEY_LAUNCH_PS = 50       # next key after CLK falls (review F1)
TAIL_PS       = 2000
# 100 ps moved the search time by 0.014 ns from 10 ps (tt, 1.08 V, 27 C, array of 079bd19) and ran 5.4 times faster.
STEP_PS       = 100
MATCH_LOAD    = "5f"
TABLE_TAG     = "*> search "
WAVES         = "array.dat"

# Standby: one search, then CLK parked low with every input static, the supply current averaged over two
# windows at the end so that the post script can tell that it has settled
STANDBY_STOP_PS  = 2000000
STANDBY_SPAN_PS  = 200000
STANDBY_STEP_PS  = 10000
STANDBY_TAG      = "*> standby "
STANDBY_STATE    = "standby.raw"


@dataclass(frozen=True)
class Search:
    index: int
    case: str
    key: str
    mask: str
    distances: tuple     # D_H of each word, word 0 first
    hold_ps: int = 0

    @property
    def expect(self):
        return "".join("1" if distance == 0 else "0" for distance in self.distances)


def _one_bit(width, bit, value):
    """Key and mask that search one bit for value and mask the rest."""
    place = width - 1 - bit
    key = "0" * place + value + "0" * bit
    mask = "1" * place + "0" + "1" * bit
    return key, mask


def energy_search(words):
    """(key, why) of the energy search, never masked: all-mismatch for every word where the ROM allows it,
    otherwise the key that leaves every word the most mismatching bits at once. Every key is tried, in
    blocks; the least D_H over the words, then their sum, is greatest, and the smallest such key is taken."""
    width = len(words[0])
    cared = np.array([int("".join("0" if state == "x" else "1" for state in stored), 2) for stored in words], dtype=np.uint32)
    stored = np.array([int(one.replace("x", "0"), 2) for one in words], dtype=np.uint32)
    best, best_score = None, None
    block = 1 << min(width, 20)
    for first in range(0, 1 << width, block):
        keys = np.arange(first, first + block, dtype=np.uint32)
        distances = np.bitwise_count((keys[None, :] ^ stored[:, None]) & cared[:, None]).astype(np.int32)
        score = distances.min(axis=0) * (len(words) * width + 1) + distances.sum(axis=0)
        index = int(np.argmax(score))
        if best_score is None or score[index] > best_score:
            best, best_score = first + index, int(score[index])

    key = format(best, f"0{width}b")
    found = [rom.mismatches(one, key) for one in words]
    blank = [row for row, one in enumerate(words) if set(one) == {"x"}]
    if blank:
        why = f"word {blank[0]} stores x in every bit and matches every search"
    elif min(found) == 0:
        why = "every key matches at least one word"
    elif all(distance == sum(state != "x" for state in one) for distance, one in zip(found, words)):
        return key, "all-mismatch for every word"
    else:
        why = "two words store opposite values in a column, so no key mismatches every cared bit of both"
    spread = f"{min(found)}" if min(found) == max(found) else f"{min(found)} to {max(found)}"
    return key, f"{why}; this key leaves every word the most mismatching bits at once (D_H {spread})"


def searches(words):
    """Search list of an array: a lead-in, both values of every bit alone, a long search and three more, the
    last of them the energy search.

    The value whose D_H = 1 words matched the search before goes first, so that for rom8x8 each D_H = 1 of a
    word follows a match of that word, and the other group's words match on both sides of it."""
    width = len(words[0])
    found = []

    def add(case, key, mask, hold_ps=0):
        distances = tuple(rom.mismatches(stored, key, mask) for stored in words)
        found.append(Search(len(found), case, key, mask, distances, hold_ps))

    add("lead_in", words[-1].replace("x", "0"), "0" * width)
    for bit in range(width):
        def after_match(value):
            previous = found[-1].distances
            return sum(1 for row, stored in enumerate(words)
                       if stored[width - 1 - bit] not in (value, "x") and previous[row] == 0)
        first = max("01", key=lambda value: (after_match(value), value == "0"))
        for value in (first, "10"[int(first)]):
            add(f"bit{bit}_{value}", *_one_bit(width, bit, value))

    # Long CLK high on word 0's full match, then a D_H = 1 of word 0 to show MATCH clears, then every word matching
    match_key = words[0].replace("x", "0")
    add("long_hold", match_key, "0" * width, LONG_HOLD_PS)
    cared = [bit for bit in range(width) if words[0][width - 1 - bit] != "x"]
    if cared:
        add("after_long_hold", *_one_bit(width, cared[0], "10"[int(match_key[width - 1 - cared[0]])]))
    add("all_masked", "0" * width, "1" * width)
    add("energy", energy_search(words)[0], "0" * width)
    return found


def starts(found, cycle):
    """CLK rise of each search, in ps."""
    times, time = [], FIRST_PS
    for search in found:
        times.append(time)
        time += cycle.period_ps + search.hold_ps
    return times, time


def input_points(found, bit, column, cycle):
    """KEY or MASK of one bit: each search's value from 50 ps after the CLK fall before it, complemented once the
    stated hold after CLK rising has passed (review case 3)."""
    level = lambda value: "{vdd}" if value == "1" else "0"
    value_of = lambda search: (search.key if column == "key" else search.mask)[len(search.key) - 1 - bit]
    times, _ = starts(found, cycle)
    current = level(value_of(found[0]))
    points = [(0, current)]
    for search, start in zip(found, times):
        value = value_of(search)
        if search.index > 0:
            fall = times[search.index - 1] + cycle.high_ps + found[search.index - 1].hold_ps
            launch = fall + EDGE_PS // 2 + KEY_LAUNCH_PS
            points += [(launch, current), (launch + EDGE_PS, level(value))]
        # the complement's edge is half way through its 50 ps at the stated hold after CLK's own
        points += [(start + cycle.hold_ps, level(value)), (start + cycle.hold_ps + EDGE_PS, level("01"[value == "0"]))]
        current = points[-1][1]
    return points


def sources(width):
    """The ideal sources, whose sourced charge makes the energy of a search."""
    return ["vsupply", "vclk"] + [f"vkey{bit}" for bit in range(width)] + [f"vmask{bit}" for bit in range(width)]


def clock_points(found, cycle):
    times, _ = starts(found, cycle)
    points = [(0, "0")]
    for search, start in zip(found, times):
        fall = start + cycle.high_ps + search.hold_ps
        points += [(start, "0"), (start + EDGE_PS, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_PS, "0")]
    return points


def dut_lines(name, depth, width):
    """The array under test, its supply and a load on every MATCH."""
    ports = " ".join(port.lower() if port not in ("VDD", "VSS") else {"VDD": "vdd", "VSS": "0"}[port]
                     for port in cells.array_ports(depth, width))
    return [f"Xdut {ports} {name}", "Vsupply vdd 0 {vdd}"] + [f"Cmatch{row} match{row} 0 {MATCH_LOAD}" for row in range(depth)]


# The handshakes of carom_ctrl leave the operating point to the loop; the reset state is given as a hint.
NODESET = [".nodeset v(xdut.rst)={vdd} v(xdut.eval)={vdd} v(xdut.latb)={vdd} v(xdut.ken)={vdd} "
           "v(xdut.phi)=0 v(xdut.evalb)=0 v(xdut.lat)=0", ""]


def deck(rom_path):
    compiled = compiler.compile_rom(rom_path)
    words, width, depth = compiled.rom.words, compiled.rom.width, compiled.rom.depth
    name = cells.array_name(depth, width)
    found = searches(words)
    cycle = compiled.cycle
    times, end = starts(found, cycle)
    stop = end + TAIL_PS

    lines = [f"* array bench on {name}: generated by {GENERATOR} from {rom_path}; do not edit", ""]
    lines += rule(f"{name} of {rom_path} on its stated cycle, CLK high {ns(cycle.high_ps)} and low {ns(cycle.low_ps)}, "
                  f"hold {ns(cycle.hold_ps)}: only CLK, KEY, MASK and the supply are ideal")
    lines += dut_lines(name, depth, width) + [pwl("clk", "clk", clock_points(found, cycle))]
    for bit in range(width):
        lines += [pwl(f"key{bit}", f"key{bit}", input_points(found, bit, "key", cycle)),
                  pwl(f"mask{bit}", f"mask{bit}", input_points(found, bit, "mask", cycle))]
    lines.append("")

    lines += rule("Searches: key and mask from rom.py, expected MATCH of each word (word 0 first) and its D_H")
    for search, start in zip(found, times):
        lines.append(f"{TABLE_TAG}{search.index} key={search.key} mask={search.mask} expect={search.expect} "
                     f"dh={','.join(str(distance) for distance in search.distances)} clk_ps={start} "
                     f"high_ps={cycle.high_ps + search.hold_ps} case={search.case}")
    lines.append(f"*> cycle period_ps={cycle.period_ps} edge_ps={EDGE_PS} hold_ps={cycle.hold_ps} words={depth} stop_ps={stop} "
                 f"cell={name}")
    lines.append(f"* energy search, over its whole cycle: {energy_search(words)[1]}")
    lines.append("")

    lines += rule("Run: every MATCH, SUM and the phases that bound the decision, written for the post script")
    lines += NODESET
    probes = ["v(vdd)", "v(clk)", "v(xdut.lat)", "v(xdut.rst)"] + [f"v(match{row})" for row in range(depth)] \
        + [f"v(xdut.sum{row})" for row in range(depth)] + [f"i({source})" for source in sources(width)]
    # KLU ran the array 6 % faster than the default sparse solver with the same figures; on a word it runs slower.
    lines += [".option klu", ".control", "set num_threads=1", f"tran {ns(STEP_PS)} {ns(stop)}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {' '.join(probes)}",
              f"meas tran vdd_supply find v(vdd) at={ns(FIRST_PS // 2)}", ".endc", ""]
    return "\n".join(lines) + "\n"


def standby_deck(rom_path):
    """The lead-in search of the array bench, then CLK low and every input held at that search's level."""
    compiled = compiler.compile_rom(rom_path)
    words, width, depth = compiled.rom.words, compiled.rom.width, compiled.rom.depth
    name = cells.array_name(depth, width)
    first = searches(words)[0]
    fall = FIRST_PS + compiled.cycle.high_ps
    early = (STANDBY_STOP_PS - 2 * STANDBY_SPAN_PS, STANDBY_STOP_PS - STANDBY_SPAN_PS)
    late = (STANDBY_STOP_PS - STANDBY_SPAN_PS, STANDBY_STOP_PS)

    lines = [f"* standby bench on {name}: generated by {GENERATOR} from {rom_path}; do not edit", ""]
    lines += rule(f"{name} of {rom_path}: one search, then CLK low and every input static")
    lines += dut_lines(name, depth, width)
    lines.append(pwl("clk", "clk", [(0, "0"), (FIRST_PS, "0"), (FIRST_PS + EDGE_PS, "{vdd}"), (fall, "{vdd}"),
                                    (fall + EDGE_PS, "0")]))
    level = lambda value: "{vdd}" if value == "1" else "0"
    for bit in range(width):
        place = width - 1 - bit
        lines += [f"Vkey{bit} key{bit} 0 {level(first.key[place])}", f"Vmask{bit} mask{bit} 0 {level(first.mask[place])}"]
    lines.append("")
    lines.append(f"{STANDBY_TAG}words={depth} key={first.key} mask={first.mask} clk_fall_ps={fall} "
                 f"early_ps={early[0]},{early[1]} late_ps={late[0]},{late[1]} stop_ps={STANDBY_STOP_PS} cell={name}")
    lines.append("")

    lines += rule("Run: supply current over two windows, and every node at the end for the off-device count")
    lines += NODESET
    # The trapezoidal rule rings on the supply's current, by tens of uA from step to step, once the steps grow
    # long in standby; Gear's method does not.
    lines += [".option method=gear", ".control", "set num_threads=1",
              f"tran {ns(STEP_PS)} {ns(STANDBY_STOP_PS)} {ns(early[0])} {ns(STANDBY_STEP_PS)}",
              f"meas tran i_early avg i(vsupply) from={ns(early[0])} to={ns(early[1])}",
              f"meas tran i_late avg i(vsupply) from={ns(late[0])} to={ns(late[1])}",
              "set filetype=ascii", f"write {STANDBY_STATE}", ".endc", ""]
    return "\n".join(lines) + "\n"
