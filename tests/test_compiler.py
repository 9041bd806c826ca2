# ==============================================================================
# test_compiler.py: ROM refusals and drives sized from each line's load
# ==============================================================================
import json
from pathlib import Path

import pytest

from isearchsizer import cells, compiler, drive, rom

ROOT = Path(__file__).resolve().parent.parent
ROM8 = ROOT / "tests" / "cases" / "rom8x8.rom"
ROW_UM = 10.27


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def refused(path, tmp_path, capsys):
    """Runs the compile command into an empty folder; returns its message, which must name nothing written."""
    out = tmp_path / "out"
    status = compiler.main([str(path), "--spice", str(out / "spice"), "--gds", str(out / "gds"), "--lef", str(out / "lef"),
                            "--verilog", str(out / "verilog"), "--report", str(out / "drives.toml")])
    message = capsys.readouterr().err
    assert status == 1
    assert "nothing written" in message
    assert not out.exists()
    return message


# ------------------------------------------------------------------------------
# ROM reader
# ------------------------------------------------------------------------------
def test_seventeen_words_refused_at_the_seventeenth(tmp_path, capsys):
    text = "# too deep\n" + "10110010\n" * 17
    message = refused(write(tmp_path, "deep.rom", text), tmp_path, capsys)
    assert "deep.rom:18:" in message and "at most 16 words" in message


def test_sixteen_words_read():
    code, sizing = compiler.read(ROM8)
    assert (code.depth, code.width, sizing["bits"]) == (8, 8, 8)


def test_width_without_sizing_refused(tmp_path, capsys):
    message = refused(write(tmp_path, "five.rom", "\n10x01\n01100\n"), tmp_path, capsys)
    assert "five.rom:2:" in message and "5-bit words have no sizing" in message


def test_infeasible_sizing_refused(tmp_path, capsys):
    assert cells.read_sizing(32, infeasible_ok=True)["status"] == "infeasible"
    message = refused(write(tmp_path, "wide.rom", "# 32 bits\n" + "1" * 31 + "x\n"), tmp_path, capsys)
    assert "wide.rom:2:" in message and "infeasible" in message


@pytest.mark.parametrize("text, line, words", [
    ("10110010\n1011z010\n", 2, "'z' is not one of 0, 1, x"),
    ("10110010\n1011001\n", 2, "word of 7 bits"),
    ("# nothing\n\n", 0, "holds no word"),
])
def test_garbled_rom_refused(tmp_path, capsys, text, line, words):
    message = refused(write(tmp_path, "bad.rom", text), tmp_path, capsys)
    assert words in message
    assert f"bad.rom:{line}:" in message if line else "bad.rom: holds no word" in message


def test_rom8x8_holds_every_state_in_every_column():
    code = rom.read_rom(ROM8)
    for bit in range(code.width):
        assert {word[bit] for word in code.words} == set("01x")


# ------------------------------------------------------------------------------
# Drive sizing
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def table():
    return drive.read_table()


@pytest.fixture(scope="module")
def sizing():
    return cells.read_sizing(8)


def unequal(heavy_first):
    """16 words whose heavy column (all zeros) is bit 7 or bit 6, the other holding one zero."""
    heavy, light = ["0"] * 16, ["0"] + ["1"] * 15
    first, second = (heavy, light) if heavy_first else (light, heavy)
    return tuple(f"{first[row]}{second[row]}{'010101' if row % 2 else '101010'}" for row in range(16))


@pytest.mark.parametrize("heavy_first", [True, False])
def test_each_column_sized_for_its_own_line(table, sizing, heavy_first):
    words = unequal(heavy_first)
    chosen = drive.plan(words, sizing, table, ROW_UM)
    heavy, light = (7, 6) if heavy_first else (6, 7)
    assert chosen.lines[f"BL{heavy}"].plates == 16 and chosen.lines[f"BL{light}"].plates == 1
    assert chosen.lines[f"BL{heavy}"].drive > chosen.lines[f"BL{light}"].drive
    assert chosen.lines[f"BL{heavy}"].load_ff > chosen.lines[f"BL{light}"].load_ff
    settles = sorted((choice.settle_ns, name) for name, choice in chosen.lines.items())
    assert settles[-1][0] > settles[-2][0] or settles[-1][1] == chosen.slowest_line().name
    assert chosen.slowest_line().settle_ns == settles[-1][0]
    for choice in chosen.lines.values():
        assert choice.settle_ns <= drive.LINE_WINDOW_NS * drive.LINE_TABLE_SHARE
        smaller = [one for one in cells.DRIVES if one < choice.drive]
        if smaller:
            assert table.settling("line", smaller[-1], choice.load_ff) > drive.LINE_WINDOW_NS * drive.LINE_TABLE_SHARE
    names = {cell.name for cell in chosen.driver_cells(8)}
    assert cells.bldrv_name(*chosen.column(heavy)) in names and cells.bldrv_name(*chosen.column(light)) in names


def largest_load(table):
    """Load at which the largest drive settles in exactly the line window, by bisection on the table."""
    low, high = 1.0, drive.LOADS_FF[-1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if table.settling("line", cells.DRIVES[-1], middle) <= drive.LINE_WINDOW_NS else (low, middle)
    return low


def test_load_just_past_the_largest_drive_refused(table):
    limit = largest_load(table)
    assert drive.least_drive(table, "line", "BL0", 0.99 * limit, drive.LINE_WINDOW_NS).drive == cells.DRIVES[-1]
    with pytest.raises(drive.DriveError) as caught:
        drive.least_drive(table, "line", "BL0", 1.01 * limit, drive.LINE_WINDOW_NS)
    message = str(caught.value)
    assert "BL0" in message and f"{1.01 * limit:.1f} fF" in message and "largest drive (16)" in message


def test_rom_past_the_window_refused_with_its_line(tmp_path, capsys, monkeypatch):
    """Sixteen plates on BL7 over rows stretched to 1 mm need more than the largest drive; the heaviest line is named."""
    monkeypatch.setattr(compiler, "row_pitch_um", lambda word, sizing: 1000.0)
    path = write(tmp_path, "tall.rom", "".join("0" + ("1010101" if row % 2 else "0101010") + "\n" for row in range(16)))
    message = refused(path, tmp_path, capsys)
    assert "refused: BL7: load" in message and "with the largest drive (16)" in message
    # the table's share of the line's 1 ns window (drive.LINE_TABLE_SHARE)
    assert f"over its {drive.LINE_WINDOW_NS * drive.LINE_TABLE_SHARE:g} ns window at ss, 1.08 V, -40 and 125 C" in message


def test_load_past_the_table_refused(table):
    with pytest.raises(drive.DriveError, match="beyond the delay table's largest load"):
        drive.least_drive(table, "line", "XL", 2 * drive.LOADS_FF[-1], drive.LINE_WINDOW_NS)


# ------------------------------------------------------------------------------
# Delay table against a hand calculation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("temp", drive.TEMPS)
def test_settling_against_on_resistance(table, edge, temp):
    """Past its 50 % point the output stage settles as R_on C: t = t_50 + R_on C ln(0.5 / 0.01)."""
    load = 1000.0
    delay = drive.interpolate(table.delay["line", 1, edge, temp], load)
    settle = drive.interpolate(table.settle["line", 1, edge, temp], load)
    hand = delay + table.r_on[1, edge, temp] * load * 1e-3 * 3.912
    assert hand == pytest.approx(settle, rel=0.25)


def test_phi_carries_two_gates_a_column_and_the_xl_driver(table):
    """PHI's gate load is 2 m + 1 OAI21 C inputs (nMOS 0.5 um, pMOS 1.0 um at s = 1), not m + 1."""
    drivers = [cells.bldrv(1, 1)] * 8 + [cells.xldrv(1)]
    per_input = 0.5 * table.gate_ff_per_um["n"] + 1.0 * table.gate_ff_per_um["p"]
    assert drive.net_gate_ff(drivers, "PHI", table) == pytest.approx(17 * per_input)
    assert drive.net_gate_ff(drivers, "KEN", table) == pytest.approx(8 * 3 * (0.5 * table.gate_ff_per_um["n"] + table.gate_ff_per_um["p"]))


def test_signoff_lists_every_cell_of_the_rom8x8_compile():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "carom.toml").read_text())
    listed = set(config["library"]["cells"])
    compiled = compiler.compile_rom(ROM8)
    assert {cell.name for cell in compiled.cells} <= listed
    assert {name for name in listed if name.startswith(("carom_bldrv", "carom_xldrv", "carom_ctrl"))} == \
        {cell.name for cell in compiled.cells if cell.name.startswith(("carom_bldrv", "carom_xldrv", "carom_ctrl"))}
    assert "carom_8x8" in listed


def test_sixteen_bit_words_refused_while_their_fixed_trip_is_infeasible(tmp_path, capsys):
    # sizing/m16.toml is the best sizing of a width that the fixed trip does not serve (its skewed corners)
    message = refused(ROOT / "tests" / "cases" / "rom16x16_dontcare.rom", tmp_path, capsys)
    assert "16-bit words can't be compiled" in message and "m = 16 is infeasible" in message


def test_many_dont_cares_refused_on_xl(tmp_path, capsys):
    # The XL load of 256 don't-care plates, on the 16-bit word's best sizing taken as a test case
    sizing = tmp_path / "sizing"
    sizing.mkdir()
    text = (ROOT / "sizing" / "m16.toml").read_text()
    (sizing / "m16.toml").write_text(text.replace('status = "infeasible"', 'status = "test case"', 1))
    out = tmp_path / "out"
    status = compiler.main([str(ROOT / "tests" / "cases" / "rom16x16_dontcare.rom"), "--sizing", str(sizing),
                            "--spice", str(out / "spice"), "--gds", str(out / "gds"), "--lef", str(out / "lef"),
                            "--verilog", str(out / "verilog"), "--report", str(out / "drives.toml")])
    message = capsys.readouterr().err
    assert status == 1 and "nothing written" in message and not out.exists()
    assert "refused: XL: load" in message and "with the largest drive (16)" in message


@pytest.fixture()
def table_copy(tmp_path):
    for path in (ROOT / "data").glob("drive*.csv"):
        (tmp_path / path.name).write_text(path.read_text())
    return tmp_path


def test_drive_table_missing_garbled_or_short_fails(table_copy):
    assert drive.read_table(table_copy).pair_ns > 0
    settle = table_copy / "drive.csv"
    lines = settle.read_text().splitlines()
    settle.write_text("\n".join(lines[:5] + [lines[5].replace(lines[5].split(",")[-1], "fast")] + lines[6:]) + "\n")
    with pytest.raises(drive.TableError, match="drive.csv:6: settle_ns 'fast' is not a number"):
        drive.read_table(table_copy)
    settle.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(drive.TableError, match="does not hold the loads"):
        drive.read_table(table_copy)
    (table_copy / "drive_chain.csv").unlink()
    settle.write_text("\n".join(lines) + "\n")
    with pytest.raises(drive.TableError, match="drive_chain.csv is missing: run make drive-table"):
        drive.read_table(table_copy)


# ------------------------------------------------------------------------------
# Drives on the drawn array's wire
# ------------------------------------------------------------------------------
def test_rom8x8_drives_rest_on_its_extracted_array():
    compiled = compiler.compile_rom(ROM8)
    estimated = compiler.compile_rom(ROM8, extract=False)
    assert compiled.wiring is not None and compiled.source.endswith("rom8x8.json")
    # XL runs in every column and through the channel, which the estimate's one column misses
    assert compiled.plan.lines["XL"].load_ff > 2 * estimated.plan.lines["XL"].load_ff
    assert compiled.plan.lines["XL"].settle_ns <= drive.LINE_WINDOW_NS


def test_drives_that_never_settle_are_refused(monkeypatch, tmp_path):
    flips = iter(range(100))

    def alternating(compiled, work=None, signoff=None):
        load = 10.0 if next(flips) % 2 else 200.0
        return dict.fromkeys(list(compiled.plan.lines) + list(cells.PHASES), load)

    monkeypatch.setattr(compiler, "drawn_wiring", alternating)
    with pytest.raises(rom.RomError, match=f"after {compiler.WIRE_PASSES} passes"):
        compiler.compile_rom(ROM8, kept=tmp_path)


def test_wire_sums_every_capacitor_of_a_net(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt top XL KEN VSS\nCw0 XL VSS 1e-15\nCw1 blb7 xl 2.5e-15\nCw2 KEN VSS 4e-15\n"
                    "X0 sum0 XL cap_cmim l=1u w=1u\n.ends top\n")
    assert compiler.net_wiring(path, ["XL", "KEN"]) == pytest.approx({"XL": 3.5, "KEN": 4.0})
    with pytest.raises(ValueError, match="no net PHI"):
        compiler.net_wiring(path, ["XL", "PHI"])


def test_kept_wire_of_another_drawing_is_not_used(tmp_path, monkeypatch):
    record = json.loads((compiler.KEPT_WIRING / "rom8x8.json").read_text())
    nets = dict(record["nets"])
    record["key"] = "another drawing"
    (tmp_path / "rom8x8.json").write_text(json.dumps(record))
    calls = []

    def drawn(compiled, work=None, signoff=None):
        calls.append(compiled.plan.drives())
        return nets

    monkeypatch.setattr(compiler, "drawn_wiring", drawn)
    compiled = compiler.compile_rom(ROM8, kept=tmp_path)
    assert calls and compiled.source == "extraction of the drawn array"
    assert compiled.plan.drives() == compiler.compile_rom(ROM8).plan.drives()


def test_kept_wire_of_a_rom_of_another_width_and_the_same_name_is_passed_by(tmp_path, monkeypatch):
    (tmp_path / "rom8x8.rom").write_text("10x1\n")
    calls = []

    def drawn(compiled, work=None, signoff=None):
        calls.append(1)
        return dict.fromkeys(list(compiled.plan.lines) + list(cells.PHASES), 20.0)

    monkeypatch.setattr(compiler, "drawn_wiring", drawn)
    # The cycle of this made-up ROM is not what the test judges: rom8x8's kept cycle stands in for its ctrl runs
    kept_cycle = json.loads((compiler.KEPT_WIRING / "rom8x8.json").read_text())["cycle"]
    monkeypatch.setattr(compiler, "stated_cycle",
                        lambda compiled, path, record=None, signoff=None: compiler.search_cycle.from_record(kept_cycle))
    compiled = compiler.compile_rom(tmp_path / "rom8x8.rom")
    assert calls and compiled.source == "extraction of the drawn array" and "BL3" in compiled.plan.lines
    assert "BL4" not in compiled.plan.lines


def test_wire_past_the_largest_drive_is_refused_naming_the_drawn_array(tmp_path, monkeypatch):
    monkeypatch.setattr(compiler, "drawn_wiring",
                        lambda compiled, work=None, signoff=None: {**dict.fromkeys(cells.PHASES, 20.0),
                                                                  **dict.fromkeys(compiled.plan.lines, 20.0), "XL": 4000.0})
    with pytest.raises(rom.RomError, match="refused: XL: load .* with the largest drive .*on the wire of the drawn array"):
        compiler.compile_rom(ROM8, kept=tmp_path)


def test_a_rom_whose_cycle_passes_the_bound_is_refused(tmp_path, capsys, monkeypatch):
    from isearchsizer import cycle
    # rom8x8's kept cycle has a CLK low of 4.3 ns; under a bound of 2 ns it must be refused
    monkeypatch.setattr(cycle, "MAX_LOW_NS", 2.0)
    message = refused(ROOT / "tests" / "cases" / "rom8x8.rom", tmp_path, capsys)
    assert "passes the bound of 5 ns high and 2 ns low" in message


@pytest.mark.parametrize("high_ps, fails", [(4171, True), (4172, False)], ids=["search_at_high", "search_under_high"])
def test_a_kept_cycle_whose_search_time_reaches_clk_high_is_refused(tmp_path, high_ps, fails):
    # rom8x8's kept points and sizing give a search time of 4.171 ns
    record = json.loads((compiler.KEPT_WIRING / "rom8x8.json").read_text())
    record["cycle"]["high_ps"] = high_ps
    (tmp_path / "kept").mkdir()
    (tmp_path / "kept" / "rom8x8.json").write_text(json.dumps(record))
    if fails:
        with pytest.raises(rom.RomError, match="does not lie under the least CLK high of 4.171 ns"):
            compiler.compile_rom(ROM8, kept=tmp_path / "kept")
    else:
        assert compiler.compile_rom(ROM8, kept=tmp_path / "kept").search_ps == 4171


def test_a_kept_cycle_without_its_ctrl_points_is_refused(tmp_path, capsys):
    record = json.loads((compiler.KEPT_WIRING / "rom8x8.json").read_text())
    del record["cycle"]["points"]
    (tmp_path / "kept").mkdir()
    (tmp_path / "kept" / "rom8x8.json").write_text(json.dumps(record))
    status = compiler.main([str(ROM8), "--kept", str(tmp_path / "kept"), "--spice", str(tmp_path / "out" / "spice"),
                            "--views", "spice", "--report", str(tmp_path / "out" / "drives.toml")])
    message = capsys.readouterr().err
    assert status == 1 and "no ctrl run to state a search time from" in message and "nothing written" in message
    assert not (tmp_path / "out").exists()
