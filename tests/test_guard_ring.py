# ==============================================================================
# test_guard_ring.py: guard ring rule on drawn and broken detectors
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from isearchsizer import cells, rom
from isearchsizer.layout import build, draw, rows
from isearchsizer.layout.draw import Box

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "guard_ring.py"
WORD   = rom.read_rom(ROOT / "tests" / "cases" / "word8.rom").words[0]
RING   = Box(0, 0, 8, 6)
GAP    = Box(7.5, 2.8, 8.1, 3.2)


def check(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def cut(sheet, layer, box):
    klayout = draw.db()
    shapes = sheet.cell.shapes(sheet.layer(layer))
    kept = klayout.Region(shapes) - klayout.Region(klayout.Box(*map(draw.um, (box.x0, box.y0, box.x1, box.y1))))
    shapes.clear()
    shapes.insert(kept)


def detector(folder, name="carom_det8", ring=True, gaps=(), net="VSS", gate_x=3.0):
    """A one-transistor cell with the project's p+ ring, broken as asked."""
    layout = draw.db().Layout()
    layout.dbu = 0.001
    sheet = draw.Sheet(layout, name)
    sheet.box("Activ", gate_x - 1, 2, gate_x + 1, 3)
    sheet.box("GatPoly", gate_x - 0.1, 1.8, gate_x + 0.1, 3.2)
    if ring:
        rows.ptap_ring(sheet, RING)
    for layer in gaps:
        cut(sheet, layer, GAP)
    sheet.label("Metal1", net, 0.18, 3.0)
    path = Path(folder) / f"{name}.gds"
    sheet.cell.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Passing rings
# ------------------------------------------------------------------------------
def test_drawn_detector_and_word_pass(tmp_path):
    build.write(cells.library(WORD, cells.read_sizing(8)), tmp_path)
    code, text = check(tmp_path)
    assert code == 0, text
    assert "carom_det8 in" in text and "carom_word8.gds: pass" in text


def test_plain_ring_passes(tmp_path):
    code, text = check(detector(tmp_path))
    assert code == 0, text


# ------------------------------------------------------------------------------
# Broken rings and inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("options, says", [
    ({"ring": False},                 "no p+ guard ring"),
    ({"gaps": ("Activ",)},            "p+ guard ring is open"),
    ({"gaps": ("pSD",)},              "p+ guard ring is open"),
    ({"gaps": ("Metal1",)},           "Metal1 over the p+ guard ring is open"),
    ({"net": "VDD"},                  "p+ guard ring is on net VDD, not on VSS"),
    ({"gate_x": 10.0},                "outside the p+ guard ring"),
])
def test_broken_ring_fails(tmp_path, options, says):
    code, text = check(detector(tmp_path, **options))
    assert code == 1 and says in text, text


def test_missing_file_fails(tmp_path):
    code, text = check(tmp_path / "carom_det8.gds")
    assert code == 1 and "no such file" in text, text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "carom_det8.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled\xff" * 8)
    code, text = check(tmp_path)
    assert code == 1 and "cannot read" in text, text


def test_folder_without_detector_fails(tmp_path):
    detector(tmp_path, name="carom_latch")
    code, text = check(tmp_path)
    assert code == 1 and "no carom_det" in text, text


def test_word_without_its_detector_file_fails(tmp_path):
    inner = detector(tmp_path)
    layout = draw.db().Layout()
    layout.read(str(inner))
    word = layout.create_cell("carom_word8")
    word.insert(draw.db().CellInstArray(layout.cell("carom_det8").cell_index(), draw.db().Trans()))
    word.write(str(tmp_path / "carom_word8.gds"))
    inner.unlink()
    code, text = check(tmp_path)
    assert code == 1 and "carom_det8.gds: missing" in text, text
