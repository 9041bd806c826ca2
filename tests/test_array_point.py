# ==============================================================================
# test_array_point.py: extracted search time against a sum of stage delays
# ==============================================================================
import math
import re
import tomllib
from pathlib import Path

import pytest

from isearchsizer import compiler, drive

ROOT  = Path(__file__).resolve().parents[1]
SPEC  = ROOT / "build" / "signoff" / "carom" / "spec"
POINT = "ss_temp_-40_vdd_1.08"
ROM8  = ROOT / "tests" / "cases" / "rom8x8.rom"
MATCH_LOAD_FF = 5.0

pytestmark = pytest.mark.extracted


def figures(bench):
    path = SPEC / bench / POINT / "post.log"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: this test reads the {bench} bench of the last signoff run "
                    "(make signoff)")
    found = {}
    for line in path.read_text().splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            found[name.strip()] = float(value)
    return found


def match_wire_ff():
    """MATCH0's capacitance to every other net in the extracted array, in fF."""
    netlist = SPEC / "array" / POINT / "cells.spice"
    total = 0.0
    for line in netlist.read_text().splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0].lower().startswith("c") and "MATCH0" in (parts[1], parts[2]):
            total += float(parts[3]) * 1e15
    return total


def test_search_time_against_stage_delays():
    """CLK to PHI from the ctrl bench, PHI to the slowest line at 50 % from the drive table, SUM to MID from the
    sizer's delay table, and MID to MATCH at 90 % through the latch's two series pMOS (each half a drive-1 stage
    pMOS) on MATCH's load."""
    plan = compiler.compile_rom(ROM8).plan
    table = drive.read_table()
    line = plan.slowest_line()
    ctrl = figures("ctrl")["t_phi_ns"]
    to_line = drive.interpolate(table.delay["line", line.drive, "rise", drive.TEMP], line.load_ff)
    with (ROOT / "sizing" / "m8.toml").open("rb") as handle:
        sizing = tomllib.load(handle)
    sum_to_mid = float(re.search(r"[\d.]+", str(sizing["predicted"]["sum_to_mid_ns"]))[0])

    # forward pMOS pair of the latch, each 1 um against the stage's 2 um
    latch_p = sizing["latch"]["forward_wp_um"]
    r_pair = 2 * table.r_on[1, "rise", drive.TEMP] * (cells_stage_wp_um() / latch_p)
    load = MATCH_LOAD_FF + match_wire_ff() + table.gate_ff_per_um["n"] * sizing["latch"]["keeper_wn_um"] \
        + table.gate_ff_per_um["p"] * sizing["latch"]["keeper_wp_um"]
    latch = r_pair * load * 1e-3 * math.log(10)

    hand = ctrl + to_line + sum_to_mid + latch
    simulated = figures("array")["t_search_ns"]
    assert simulated == pytest.approx(hand, rel=0.35), (ctrl, to_line, sum_to_mid, latch, hand)


def cells_stage_wp_um():
    from isearchsizer import cells
    return cells.STAGE_WP_UM
