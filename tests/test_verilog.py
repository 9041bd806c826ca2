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
ROM8 = ROOT / "tests" / "cases" / "rom8x8.rom"
SHIPPED = ROOT / "verilog" / "carom_8x8.v"
KEPT8 = ROOT / "data" / "wiring" / "rom8x8.json"
SETTLE_PS = 100     # a sample this long before an edge that the model moves on
CYCLE     = Cycle(4400, 4300, 1000)


def events(points):
    """(time in ps, level) at the middle of each edge of a pwl point list."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            found.append(((t0 + t1) // 2, 1 if v1 != "0" else 0))
    return [(0, 1 if points[0][1] != "0" else 0)] + found


def bench_text(name, found, width, depth):
    """A bench that drives the array bench's CLK, KEY and MASK and prints every MATCH at three points of each
    search: before the search time, after CLK falls, and before the next CLK rise."""
    drives = [(time, f"CLK = {level};") for time, level in events(array_bench.clock_points(found, CYCLE))]
    for bit in range(width):
        for column, port in (("key", "KEY"), ("mask", "MASK")):
            drives += [(time, f"{port}{bit} = {level};") for time, level in events(array_bench.input_points(found, bit, column, CYCLE))]
    starts, end = array_bench.starts(found, CYCLE)
    edge = array_bench.EDGE_PS // 2
    samples = []
    for search, start in zip(found, starts):
        rise = start + edge
        fall = rise + CYCLE.high_ps + search.hold_ps
        after = starts[search.index + 1] + edge if search.index + 1 < len(found) else end
        samples += [(rise + CYCLE.high_ps - SETTLE_PS, search.index, "early"),
                    (fall + round(verilog.CLEAR_NS * 1000) // 2, search.index, "held"),
                    (after - SETTLE_PS, search.index, "cleared")]
    matches = ", ".join(f"MATCH{row}" for row in range(depth))
    steps = sorted([(time, 0, text) for time, text in drives] +
                   [(time, 1, f'$display("sample {index} {kind} %b", {{{matches}}});') for time, index, kind in samples])
    lines = ["`timescale 1ns / 1ps", "module bench;", "    reg CLK;"]
    lines += [f"    reg KEY{bit}, MASK{bit};" for bit in range(width)]
    lines += [f"    wire MATCH{row};" for row in range(depth)]
    ports = ["CLK"] + [f"KEY{bit}" for bit in range(width)] + [f"MASK{bit}" for bit in range(width)] + \
            [f"MATCH{row}" for row in range(depth)]
    lines.append(f"    {name} dut ({', '.join(f'.{port}({port})' for port in ports)});")
    lines.append("    initial begin")
    now = 0
    for time, _, text in steps:
        if time > now:
            lines.append(f"        #{(time - now) / 1000:.3f};")
            now = time
        lines.append(f"        {text}")
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def simulate(folder, words):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    depth, width = len(words), len(words[0])
    name = cells.array_name(depth, width)
    found = array_bench.searches(words)
    (folder / "model.v").write_text(verilog.model(name, words, "test_verilog.py", CYCLE))
    (folder / "bench.v").write_text(bench_text(name, found, width, depth))
    built = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(folder / "bench.v"), str(folder / "model.v")],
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


@pytest.mark.parametrize("rom_name", ["rom8x8", "rom3x4", "rom16x8_mixed", "rom16x16_dontcare"])
def test_model_matches_rom_py_on_every_search(tmp_path, rom_name):
    words = rom.read_rom(ROOT / "tests" / "cases" / f"{rom_name}.rom").words
    found, seen = simulate(tmp_path, words)
    zeros = "0" * len(words)
    expected = {}
    for search in found:
        by_rom = "".join("1" if rom.matches(stored, search.key, search.mask) else "0" for stored in words)
        expected[search.index, "early"], expected[search.index, "held"], expected[search.index, "cleared"] = zeros, by_rom, zeros
    assert seen == expected


def two_word_bench(tmp_path, steps):
    """Runs the model of words 10 and 01 under a bench whose initial block holds steps; returns what it prints."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    (tmp_path / "model.v").write_text(verilog.model("carom_2x2", ("10", "01"), "test_verilog.py", Cycle(5000, 4000, 1000)))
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
    out = two_word_bench(tmp_path, ["#5 CLK = 1;", "#4.9 CLK = 0;", '#0.2 $display("short %b%b", MATCH1, MATCH0);'])
    assert "short xx" in out


def test_a_clk_low_shorter_than_stated_spoils_the_next_search(tmp_path):
    # the model of two_word_bench states CLK low of 4.0 ns
    out = two_word_bench(tmp_path, ["#5 CLK = 1;", "#5.2 CLK = 0;", "#3.9 CLK = 1;", '#5.1 $display("short %b%b", MATCH1, MATCH0);',
                                    "#0.1 CLK = 0;", "#4.0 CLK = 1;", '#5.1 $display("long %b%b", MATCH1, MATCH0);'])
    assert "short xx" in out and "long 01" in out


# ------------------------------------------------------------------------------
# The shipped view, sampled as the datasheet tells a consumer
# ------------------------------------------------------------------------------
def timed_block(steps):
    """An initial block that runs steps, (time in ps, text) in time order."""
    lines, now = ["    initial begin"], 0
    for time, text in steps:
        if time > now:
            lines.append(f"        #{(time - now) / 1000:.3f};")
            now = time
        lines.append(f"        {text}")
    return lines + ["    end"]


def flop_bench_text(name, found, width, depth, cycle):
    """The array bench's CLK, KEY and MASK at cycle, with every MATCH taken by a flop on CLK falling and printed
    before the next CLK rise. CLK has a process of its own, as a clock generator would."""
    clock = [(time, f"CLK = {level};") for time, level in events(array_bench.clock_points(found, cycle))]
    drives = []
    for bit in range(width):
        for column, port in (("key", "KEY"), ("mask", "MASK")):
            drives += [(time, f"{port}{bit} = {level};") for time, level in events(array_bench.input_points(found, bit, column, cycle))]
    starts, end = array_bench.starts(found, cycle)
    edge = array_bench.EDGE_PS // 2
    samples = [((starts[search.index + 1] + edge if search.index + 1 < len(found) else end) - SETTLE_PS, search.index)
               for search in found]
    stimulus = sorted([(time, 0, text) for time, text in drives] +
                      [(time, 1, f'$display("sample {index} flop %b", sampled);') for time, index in samples])
    matches = ", ".join(f"MATCH{row}" for row in range(depth))
    lines = ["`timescale 1ns / 1ps", "module bench;", "    reg CLK;"]
    lines += [f"    reg KEY{bit}, MASK{bit};" for bit in range(width)]
    lines += [f"    wire MATCH{row};" for row in range(depth)]
    lines += [f"    reg [{depth - 1}:0] sampled;", f"    always @(negedge CLK) sampled <= {{{matches}}};"]
    ports = ["CLK"] + [f"KEY{bit}" for bit in range(width)] + [f"MASK{bit}" for bit in range(width)] + \
            [f"MATCH{row}" for row in range(depth)]
    lines.append(f"    {name} dut ({', '.join(f'.{port}({port})' for port in ports)});")
    lines += timed_block(clock)
    lines += timed_block([(time, text) for time, _, text in stimulus] + [(end, "$finish;")])
    lines += ["endmodule", ""]
    return "\n".join(lines)


@pytest.mark.xfail(strict=True, reason="compiler:verilog_sample: at the stated least CLK high MATCH rises at the CLK "
                                       "fall itself, so a flop that samples on CLK falling reads every match as 0")
def test_shipped_model_sampled_on_clk_falling_at_the_stated_cycle(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    words = rom.read_rom(ROM8).words
    stated = search_cycle.from_record(json.loads(KEPT8.read_text())["cycle"])
    found = array_bench.searches(words)
    (tmp_path / "bench.v").write_text(flop_bench_text(cells.array_name(len(words), len(words[0])), found, len(words[0]),
                                                      len(words), stated))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "b.vvp"), str(tmp_path / "bench.v"), str(SHIPPED)],
                   check=True, timeout=120)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "b.vvp")], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    seen = {int(parts[1]): parts[3] for parts in map(str.split, ran.stdout.splitlines()) if parts[:1] == ["sample"]}
    expected = {search.index: "".join("1" if rom.matches(stored, search.key, search.mask) else "0" for stored in words)
                for search in found}
    assert seen == expected
