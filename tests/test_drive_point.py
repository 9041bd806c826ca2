# ==============================================================================
# test_drive_point.py: extracted XL settling against its on-resistance
# ==============================================================================
import math
from pathlib import Path

import pytest

from isearchsizer import compiler, drive

ROOT = Path(__file__).resolve().parents[1]
RUN  = ROOT / "build" / "signoff" / "carom" / "spec" / "drivers"
ROM8 = ROOT / "tests" / "cases" / "rom8x8.rom"

pytestmark = pytest.mark.extracted


def slow_point_figures():
    folders = [RUN / "ss_temp_-40_vdd_1.08"]
    if not (folders[0] / "post.log").is_file():
        pytest.fail(f"{RUN.relative_to(ROOT)} holds no single run at ss, 1.08 V, -40 C with a post.log: "
                    "this test reads the drivers bench of the last signoff run (make signoff)")
    figures = {}
    for line in (folders[0] / "post.log").read_text().splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return figures


def test_xl_settling_against_on_resistance():
    """XL rises through the stage's pMOS: t = t_50 + R_on C ln(0.5 / 0.01), t_50 from the table's run at that load."""
    chosen = compiler.compile_rom(ROM8).plan
    table = drive.read_table()
    xl = chosen.lines["XL"]
    delay = drive.interpolate(table.delay["line", xl.drive, "rise", drive.TEMP], xl.load_ff)
    hand = delay + table.r_on[xl.drive, "rise", drive.TEMP] * xl.load_ff * 1e-3 * math.log(0.5 / drive.BAND)
    extracted = slow_point_figures()["settle_xl_ns"]
    assert extracted == pytest.approx(hand, rel=0.3)
    assert extracted == pytest.approx(xl.settle_ns, rel=0.3)
