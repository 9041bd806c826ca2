# ==============================================================================
# test_verilog.py: behavioural Verilog of the array against rom.py
# ==============================================================================
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from isearchsizer import array_bench, cells, rom
from isearchsizer import cycle as search_cycle
from isearchsizer.cycle import Cycle
from isearchsizer.views import verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SHIPPED = ROOT / "verilog" / "carom_8x8.v"
SETTLE_PS = 100     # a sample this long before an edge that the model moves on


def kept(record, bits):
    """The stated cycle of a kept wire record and its search time on the committed sizing of bits."""
    stated = search_cycle.from_record(json.loads(record.read_text())["cycle"])
    return stated, search_cycle.search_under_high(stated, float(cells.read_sizing(bits)["predicted"]["sum_to_mid_ns"]))


CYCLES = {"rom8x8": kept(ROOT / "data" / "wiring" / "rom8x8.json", 8),
          "rom3x4": kept(CASES / "wiring" / "rom3x4.json", 4),
          "rom16x8_mixed": kept(CASES / "wiring" / "rom16x8_mixed.json", 8),
          # 16-bit words are refused by the compile, so this ROM has no kept cycle of its own
          "rom16x16_dontcare": kept(ROOT / "data" / "wiring" / "rom8x8.json", 8)}


def events(points):
    """(time in ps, level) at the middle of each edge of a pwl point list."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            found.append(((t0 + t1) // 2, 1 if v1 != "0" else 0))
    return [(0, 1 if points[0][1] != "0" else 0)] + found


def timed_block(steps):
    """An initial block that runs steps, (time in ps, text) in time order."""
    lines, now = ["    initial begin"], 0
    for time, text in steps:
        if time > now:
            lines.append(f"        #{(time - now) / 1000:.3f};")
            now = time
        lines.append(f"        {text}")
    return lines + ["    end"]


def bench_text(name, found, width, depth, cycle, search_ps):
    """The array bench's CLK, KEY and MASK at cycle, printing every MATCH before the search time, between it and
    the CLK fall, after CLK falls and before the next CLK rise, and what a flop on CLK falling took. CLK has a process
    of its own, as a clock generator would."""
    clock = [(time, f"CLK = {level};") for time, level in events(array_bench.clock_points(found, cycle))]
    drives = []
    for bit in range(width):
        for column, port in (("key", "KEY"), ("mask", "MASK")):
            drives += [(time, f"{port}{bit} = {level};") for time, level in events(array_bench.input_points(found, bit, column, cycle))]
    starts, end = array_bench.starts(found, cycle)
    edge = array_bench.EDGE_PS // 2
    matches = ", ".join(f"MATCH{row}" for row in range(depth))
    samples = []
    for search, start in zip(found, starts):
        rise = start + edge
        fall = rise + cycle.high_ps + search.hold_ps
        after = starts[search.index + 1] + edge if search.index + 1 < len(found) else end
        samples += [(rise + search_ps - SETTLE_PS, search.index, "early", matches),
                    ((rise + search_ps + fall) // 2, search.index, "valid", matches),
                    (fall + round(verilog.CLEAR_NS * 1000) // 2, search.index, "held", matches),
                    (after - SETTLE_PS, search.index, "cleared", matches),
                    (after - SETTLE_PS, search.index, "flop", "sampled")]
    stimulus = sorted([(time, 0, text) for time, text in drives] +
                      [(time, 1, f'$display("sample {index} {kind} %b", {{{value}}});') for time, index, kind, value in samples])
    lines = ["`timescale 1ns / 1ps", "module bench;", "    reg CLK;"]
    lines += [f"    reg KEY{bit}, MASK{bit};" for bit in range(width)]
    lines += [f"    wire MATCH{row};" for row in range(depth)]
    lines += [f"    reg [{depth - 1}:0] sampled;", f"    always @(negedge CLK) sampled <= {{{matches}}};"]
    ports = ["CLK"] + [f"KEY{bit}" for bit in range(width)] + [f"MASK{bit}" for bit in range(width)] + \
            [f"MATCH{row}" for row in range(depth)]
    lines.append(f"    {name} dut ({', '.join(f'.{port}({port})' for port in ports)});")
    lines += timed_block(clock)
    lines += timed_block([(time, text) for time, _, text in stimulus] + [(end, "$finish;")])
    return "\n".join(lines + ["endmodule", ""])


def simulate(folder, words, model_path, cycle, search_ps):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    depth, width = len(words), len(words[0])
    found = array_bench.searches(words)
    (folder / "bench.v").write_text(bench_text(cells.array_name(depth, width), found, width, depth, cycle, search_ps))
    built = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(folder / "bench.v"), str(model_path)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    seen = {}
    for line in ran.stdout.splitlines():
        parts = line.split()
        if parts and parts[0] == "sample":
            seen[int(parts[1]), parts[2]] = parts[3]
    return found, seen


def expected(words, found):
    zeros = "0" * len(words)
    wanted = {}
    for search in found:
        by_rom = "".join("1" if rom.matches(stored, search.key, search.mask) else "0" for stored in words)
        wanted.update({(search.index, "early"): zeros, (search.index, "valid"): by_rom, (search.index, "held"): by_rom,
                       (search.index, "cleared"): zeros, (search.index, "flop"): by_rom})
    return wanted


@pytest.mark.parametrize("rom_name", list(CYCLES))
def test_model_matches_rom_py_on_every_search(tmp_path, rom_name):
    words = rom.read_rom(CASES / f"{rom_name}.rom").words
    stated, search_ps = CYCLES[rom_name]
    name = cells.array_name(len(words), len(words[0]))
    (tmp_path / "model.v").write_text(verilog.model(name, words, "test_verilog.py", stated, search_ps))
    found, seen = simulate(tmp_path, words, tmp_path / "model.v", stated, search_ps)
    assert seen == expected(words, found)


def test_shipped_model_sampled_on_clk_falling_at_the_stated_cycle(tmp_path):
    words = rom.read_rom(CASES / "rom8x8.rom").words
    stated, search_ps = CYCLES["rom8x8"]
    found, seen = simulate(tmp_path, words, SHIPPED, stated, search_ps)
    assert seen == expected(words, found)


TWO_WORD = Cycle(5000, 4000, 1000)   # with a search time of 4.5 ns


def two_word_bench(tmp_path, steps):
    """Runs the model of words 10 and 01 under a bench whose initial block holds steps; returns what it prints."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    (tmp_path / "model.v").write_text(verilog.model("carom_2x2", ("10", "01"), "test_verilog.py", TWO_WORD, 4500))
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns / 1ps", "module bench;", "    reg CLK = 0, KEY0 = 0, KEY1 = 1, MASK0 = 0, MASK1 = 0;",
        "    wire MATCH0, MATCH1;",
        "    carom_2x2 dut (.CLK(CLK), .KEY0(KEY0), .KEY1(KEY1), .MASK0(MASK0), .MASK1(MASK1), .MATCH0(MATCH0), .MATCH1(MATCH1));",
        "    initial begin"] + [f"        {step}" for step in steps] + ["        $finish;", "    end", "endmodule", ""]))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "b.vvp"), str(tmp_path / "bench.v"), str(tmp_path / "model.v")],
                   check=True, timeout=60)
    return subprocess.run(["vvp", "-n", str(tmp_path / "b.vvp")], capture_output=True, text=True, timeout=60).stdout


def test_a_key_moved_inside_the_hold_spoils_the_search(tmp_path):
    out = two_word_bench(tmp_path, ["#5 CLK = 1;", "#0.9 KEY0 = 1;", '#4.6 $display("moved %b%b", MATCH1, MATCH0);',
                                    "#0.1 CLK = 0;", "#4.9 KEY0 = 0;", "#0.1 CLK = 1;", "#1.0 KEY0 = 1;",
                                    '#4.5 $display("kept %b%b", MATCH1, MATCH0);'])
    assert "moved xx" in out and "kept 01" in out


def test_a_clk_that_falls_before_the_search_time_gives_x(tmp_path):
    out = two_word_bench(tmp_path, ["#5 CLK = 1;", "#4.4 CLK = 0;", '#0.2 $display("short %b%b", MATCH1, MATCH0);'])
    assert "short xx" in out


def test_a_clk_high_just_short_of_stated_gives_x_after_the_search_time(tmp_path):
    out = two_word_bench(tmp_path, ["#5 CLK = 1;", "#4.999 CLK = 0;", '#0.2 $display("short %b%b", MATCH1, MATCH0);',
                                    "#4.801 CLK = 1;", "#5.0 CLK = 0;", '#0.2 $display("stated %b%b", MATCH1, MATCH0);'])
    assert "short xx" in out and "stated 01" in out


def test_a_search_time_at_the_least_clk_high_is_refused():
    with pytest.raises(ValueError, match="must lie under the least CLK high"):
        verilog.model("carom_2x2", ("10", "01"), "test_verilog.py", TWO_WORD, TWO_WORD.high_ps)
    assert "T_SEARCH = 4.999;" in verilog.model("carom_2x2", ("10", "01"), "test_verilog.py", TWO_WORD, TWO_WORD.high_ps - 1)


def test_a_clk_low_shorter_than_stated_spoils_the_next_search(tmp_path):
    # the model of two_word_bench states CLK low of 4.0 ns
    out = two_word_bench(tmp_path, ["#5 CLK = 1;", "#5.2 CLK = 0;", "#3.9 CLK = 1;", '#5.1 $display("short %b%b", MATCH1, MATCH0);',
                                    "#0.1 CLK = 0;", "#4.0 CLK = 1;", '#5.1 $display("long %b%b", MATCH1, MATCH0);'])
    assert "short xx" in out and "long 01" in out

