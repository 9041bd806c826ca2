# ==============================================================================
# test_tiler.py: arrays of other shapes compiled and judged by drc and lvs
# ==============================================================================
import subprocess
from pathlib import Path

import pytest

from isearchsizer import compiler

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", ["rom16x8_mixed", "rom3x4"])
def test_array_of_another_shape_is_clean(tmp_path, name):
    views = tmp_path / "views"
    status = compiler.main([str(CASES / f"{name}.rom"), "--spice", str(views / "spice"), "--gds", str(views / "gds"),
                            "--lef", str(views / "lef"), "--verilog", str(views / "verilog"), "--kept", str(CASES / "wiring"),
                            "--report", str(views / "report.toml")])
    assert status == 0
    names = sorted(path.stem for path in (views / "spice").glob("*.spice"))
    top = next((views / "lef").glob("*.lef")).stem
    assert (views / "verilog" / f"{top}.v").is_file()
    config = tmp_path / "check.toml"
    config.write_text("\n".join(['include = "signoff/carom.limits.toml"', "[library]",
                                 "cells = [" + ", ".join(f'"{cell}"' for cell in names) + "]",
                                 f'layout = "{views}/gds/{{cell}}.gds"', f'schematic = "{views}/spice/{{cell}}.spice"',
                                 "[[cell]]", f'name = "{top}"', f'lef = "{views}/lef/{top}.lef"', ""]))
    run = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs,lef", "-j", "1", "--out", str(tmp_path / "signoff")],
                         cwd=ROOT, capture_output=True, text=True)
    verdict = run.stdout.strip().splitlines()[-1] if run.stdout.strip() else run.stderr
    assert "PASS  drc" in run.stdout and "PASS  lvs" in run.stdout and "PASS  lef" in run.stdout, run.stdout[-2000:]
    assert "SIGNOFF PARTIAL" in verdict


@pytest.mark.parametrize("name", ["rom16x8_mixed", "rom3x4"])
def test_the_tiler_roms_take_their_kept_wire(name, monkeypatch):
    """The records in tests/cases/wiring must match today's drawing, or the test above extracts the array and runs
    its ctrl decks (three minutes more on two cores); a drawing change is followed by
    `isearchsizer compile ROM --fresh --wiring-out tests/cases/wiring/ROM.json`."""
    def drawn(compiled, work=None, signoff=None):
        raise AssertionError(f"{name}: the kept record's key is not today's drawing's")

    monkeypatch.setattr(compiler, "drawn_wiring", drawn)
    compiled = compiler.compile_rom(CASES / f"{name}.rom", kept=CASES / "wiring")
    assert compiled.source == str(CASES / "wiring" / f"{name}.json")
