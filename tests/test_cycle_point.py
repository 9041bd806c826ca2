# ==============================================================================
# test_cycle_point.py: rom8x8's stated CLK low against ctrl runs at it and 5 % under it
# ==============================================================================
from pathlib import Path

import pytest

from isearchsizer import compiler, cycle

ROOT     = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "signoff" / "carom" / "netlists"
ROM8     = ROOT / "tests" / "cases" / "rom8x8.rom"

pytestmark = pytest.mark.extracted


@pytest.mark.parametrize("share, fails", [(1.0, False), (0.95, True)], ids=["stated", "five_percent_short"])
def test_the_stated_clk_low_is_the_least(tmp_path, share, fails):
    compiled = compiler.compile_rom(ROM8)
    stated = compiled.cycle
    point = max(stated.points, key=lambda name: stated.points[name]["t_low_min_ns"])
    process, temp = point.split()
    parts = [cell.name for cell in compiled.cells if cell.name.startswith(("carom_ctrl", "carom_bldrv", "carom_xldrv"))]
    netlists = [NETLISTS / f"{name}.spice" for name in parts]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: this test reads the extracted netlists of the last signoff run (make signoff)")
    low = round(stated.low_ps * share)
    _, _, violations = cycle.ctrl_run(compiled, str(ROM8), tmp_path, [str(path) for path in netlists], process, int(temp),
                                      stated.high_ps, low)
    print(f"{point}, CLK low {low} ps: {violations or 'no violation'}")
    assert bool(violations) == fails
    if fails:
        assert all("ken_takes_mask" in line or "eval_before_rst" in line for line in violations)
