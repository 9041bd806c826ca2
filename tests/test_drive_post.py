# ==============================================================================
# test_drive_post.py: ctrl and drivers post scripts on hand-made logs
# ==============================================================================
import sys
from pathlib import Path

import pytest

from isearchsizer import compiler, driver_benches

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ctrl_post                                          # noqa: E402
import drivers_post                                       # noqa: E402

ROM8 = ROOT / "tests" / "cases" / "rom8x8.rom"
VDD = 1.08

# Crossings in ns from each cycle's CLK rise, every ordering met by at least 70 ps
CROSSINGS = {
    "clk_rise": (0.02, 0.025, 0.03), "clk_fall": (5.03, 5.025, 5.02),
    "rst_fall": (0.3, 0.25, 0.2), "rst_rise": (6.5, 6.55, 6.6),
    "phi_rise": (0.5, 0.55, 0.6), "phi_fall": (5.6, 5.55, 5.5),
    "lat_rise": (0.5, 0.55, 0.6), "lat_fall": (5.2, 5.15, 5.1),
    "latb_rise": (5.25, 5.3, 5.35), "latb_fall": (0.6, 0.55, 0.5),
    "eval_rise": (-3.3, -3.25, -3.2), "eval_fall": (5.5, 5.45, 5.4),
    "evalb_rise": (5.42, 5.47, 5.52), "evalb_fall": (-3.2, -3.25, -3.3),
    "ken_rise": (6.6, 6.65, 6.7), "ken_fall": (0.2, 0.15, 0.1),
    "line_rise_p99": 1.5, "line_fall_p01": 6.3, "mask_take": -2.0, "chain_rise_p90": 2.5,
}
PERIOD_PS = 10000


@pytest.fixture(scope="module")
def ctrl_deck(tmp_path_factory):
    """The clock line of a ctrl deck with a 10 ns cycle at half duty, which the crossings above follow."""
    path = tmp_path_factory.mktemp("ctrl") / "ctrl.sp"
    path.write_text(f"*> clock period_ps={PERIOD_PS} high_ps=5000 edge_ps=50 first_ps=10000 cycles=3\n")
    return path


def ctrl_values(changes=None):
    """{measure: s} for cycles 1 and 2; changes maps (name, cycle) to a crossing in ns from the cycle start."""
    values = {"vdd_supply": VDD}
    for cycle in (1, 2):
        start = (cycle + 1) * PERIOD_PS / 1000
        for name, times in CROSSINGS.items():
            if isinstance(times, tuple):
                for level, time in zip(("p10", "p50", "p90"), times):
                    values[f"{name}_{level}_{cycle}"] = (start + time) * 1e-9
            else:
                values[f"{name}_{cycle}"] = (start + times) * 1e-9
        for (name, when), time in (changes or {}).items():
            if when == cycle:
                values[f"{name}_{cycle}"] = (start + time) * 1e-9
    return values


def run_ctrl(tmp_path, deck, values, capsys, drop=None, garble=None):
    lines = [f"{name} = {value:.9e}" for name, value in values.items() if name != drop]
    if garble:
        lines.append(f"{garble} = 1.0e-9ns")
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    status = ctrl_post.main(["--deck", str(deck), "--log", str(log)])
    out = capsys.readouterr().out
    return status, dict((name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines()))


def test_ctrl_all_met(tmp_path, ctrl_deck, capsys):
    status, figures = run_ctrl(tmp_path, ctrl_deck, ctrl_values(), capsys)
    assert status == 0 and figures["order_violations"] == 0
    assert figures["margin_rst_before_phi_ns"] == pytest.approx(0.2)
    assert figures["margin_eval_before_rst_ns"] == pytest.approx(0.2 + 3.2 - 1.0)
    assert figures["t_hold_ns"] == pytest.approx(0.125)


@pytest.mark.parametrize("shift, violations", [(-0.001, 1), (0.001, 0)])
def test_ctrl_ordering_by_one_ps(tmp_path, ctrl_deck, capsys, shift, violations):
    """PHI reaching 10 % 1 ps before RST is down to 10 % is a violation; 1 ps after is not."""
    values = ctrl_values({("phi_rise_p10", 2): CROSSINGS["rst_fall"][0] + shift})
    status, figures = run_ctrl(tmp_path, ctrl_deck, values, capsys)
    assert status == 0
    assert figures["order_violations"] == violations
    assert figures["margin_rst_before_phi_ns"] == pytest.approx(shift, abs=1e-4)


@pytest.mark.parametrize("late_cycle", [1, 2])
def test_ctrl_least_margin_over_cycles_in_both_orders(tmp_path, ctrl_deck, capsys, late_cycle):
    values = ctrl_values({("line_fall_p01", late_cycle): 6.45})
    status, figures = run_ctrl(tmp_path, ctrl_deck, values, capsys)
    assert status == 0 and figures["margin_lines_before_rst_ns"] == pytest.approx(0.05)


@pytest.mark.parametrize("shift, violations", [(-0.001, 0), (0.001, 1)], ids=["in_time", "too_late"])
def test_ctrl_ken_closing_just_after_and_before_the_latch_takes_its_mask(tmp_path, ctrl_deck, capsys, shift, violations):
    values = ctrl_values({("mask_take", 1): CROSSINGS["ken_fall"][1] + shift})
    status, figures = run_ctrl(tmp_path, ctrl_deck, values, capsys)
    assert status == 0 and figures["order_violations"] == violations
    assert figures["margin_ken_takes_mask_ns"] == pytest.approx(-shift, abs=1e-4)


@pytest.mark.parametrize("shift, violations", [(-0.001, 0), (0.001, 1)], ids=["in_time", "too_late"])
def test_ctrl_chain_passing_phi_just_before_and_after_clk_falls(tmp_path, ctrl_deck, capsys, shift, violations):
    values = ctrl_values({("chain_rise_p90", 2): CROSSINGS["clk_fall"][1] + shift})
    status, figures = run_ctrl(tmp_path, ctrl_deck, values, capsys)
    assert status == 0 and figures["order_violations"] == violations
    assert figures["margin_chain_before_fall_ns"] == pytest.approx(-shift, abs=1e-4)
    assert figures["t_chain_ns"] == pytest.approx(5.0 + shift, abs=1e-4)


def test_ctrl_least_clk_low_is_set_by_the_later_of_eval_and_ken(tmp_path, ctrl_deck, capsys):
    # CLK low is 5 ns: KEN closes 2.15 ns after the latch, EVAL's rule leaves 2.6 ns
    status, figures = run_ctrl(tmp_path, ctrl_deck, ctrl_values(), capsys)
    assert status == 0 and figures["t_low_min_ns"] == pytest.approx(5.0 - 2.15)
    assert figures["t_ken_take_ns"] == pytest.approx(10.0 - 2.0 - 5.025)
    values = ctrl_values({("mask_take", cycle): -4.0 for cycle in (1, 2)})
    status, figures = run_ctrl(tmp_path, ctrl_deck, values, capsys)
    assert status == 0 and figures["t_low_min_ns"] == pytest.approx(-3.2 - 5.025 + 10 + 1.0 - 0.175)


def test_ctrl_lines_after_rst_counted(tmp_path, ctrl_deck, capsys):
    values = ctrl_values({("line_fall_p01", 1): 6.501})
    status, figures = run_ctrl(tmp_path, ctrl_deck, values, capsys)
    assert status == 0 and figures["order_violations"] == 1


@pytest.mark.parametrize("drop", ["rst_rise_p10_2", "line_fall_p01_1", "ken_fall_p50_1", "mask_take_2", "chain_rise_p90_1"])
def test_ctrl_missing_edge_fails(tmp_path, ctrl_deck, capsys, drop):
    status, _ = run_ctrl(tmp_path, ctrl_deck, ctrl_values(), capsys, drop=drop)
    assert status == 2


@pytest.mark.parametrize("name", ["phi_fall_p50_3", "mask_take_1"])
def test_ctrl_garbled_and_failed_measures_fail(tmp_path, ctrl_deck, capsys, name):
    status, _ = run_ctrl(tmp_path, ctrl_deck, ctrl_values(), capsys, garble=name)
    assert status == 2
    log = tmp_path / "run.log"
    log.write_text(log.read_text() + "meas tran rst_fall_p10_1 when v(rst)=0.108 fall=1 td=20n failed!\n")
    assert ctrl_post.main(["--deck", str(ctrl_deck), "--log", str(log)]) == 2


def test_ctrl_missing_deck_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("vdd_supply = 1.08\n")
    assert ctrl_post.main(["--deck", str(tmp_path / "none.sp"), "--log", str(tmp_path / "run.log")]) == 2


# ------------------------------------------------------------------------------
# Drivers post script
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def drivers_deck(tmp_path_factory):
    path = tmp_path_factory.mktemp("drivers") / "drivers.sp"
    path.write_text(driver_benches.drivers_deck(ROM8, compiler.compile_rom(ROM8)))
    return path


def drivers_values(deck, settle=0.5, slow=None, wrong=None):
    """Every expected edge settling in `settle` ns, one in slow = (cycle, line, edge, ns), one level wrong."""
    cycles = drivers_post.read_cycles(deck)
    phases = drivers_post.read_phases(deck)
    values = {"vdd_supply": VDD}
    for cycle, expected in cycles.items():
        start = phases["first_ps"] + cycle * phases["cycle_ps"]
        for line, high in expected.items():
            level = VDD if high else 0.0
            if wrong == (cycle, line):
                level = VDD - level
            values[f"{line}_level_{cycle}"] = level
            if high:
                for edge, origin in (("rise", phases["phi_rise_ps"]), ("fall", phases["phi_fall_ps"])):
                    time = slow[3] if slow and slow[:3] == (cycle, line, edge) else settle
                    values[f"{line}_{edge}_{cycle}"] = (start + origin + time) * 1e-9
    return values


def run_drivers(tmp_path, deck, values, capsys, drop=None):
    log = tmp_path / "run.log"
    log.write_text("\n".join(f"{name} = {value:.9e}" for name, value in values.items() if name != drop) + "\n")
    status = drivers_post.main(["--deck", str(deck), "--log", str(log)])
    out = capsys.readouterr().out
    return status, dict((name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines()))


@pytest.mark.parametrize("slow", [(0, "bl", "rise", 0.9), (1, "blb", "fall", 0.9), (2, "xl", "fall", 0.9)])
def test_drivers_slowest_edge(tmp_path, drivers_deck, capsys, slow):
    status, figures = run_drivers(tmp_path, drivers_deck, drivers_values(drivers_deck, slow=slow), capsys)
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(0.9, abs=1e-4)
    assert figures[f"settle_{slow[1]}_ns"] == pytest.approx(0.9, abs=1e-4)
    assert figures["latch_errors"] == 0


def test_drivers_settle_just_past_the_row(tmp_path, drivers_deck, capsys):
    status, figures = run_drivers(tmp_path, drivers_deck, drivers_values(drivers_deck, slow=(3, "blb", "rise", 1.001)), capsys)
    assert status == 0 and figures["settle_ns"] > 1.0


def test_drivers_latch_error_counted(tmp_path, drivers_deck, capsys):
    status, figures = run_drivers(tmp_path, drivers_deck, drivers_values(drivers_deck, wrong=(3, "bl")), capsys)
    assert status == 0 and figures["latch_errors"] == 1


@pytest.mark.parametrize("drop", ["bl_rise_0", "xl_level_4"])
def test_drivers_missing_measure_fails(tmp_path, drivers_deck, capsys, drop):
    status, _ = run_drivers(tmp_path, drivers_deck, drivers_values(drivers_deck), capsys, drop=drop)
    assert status == 2


def test_drivers_edge_before_phi_fails(tmp_path, drivers_deck, capsys):
    values = drivers_values(drivers_deck, slow=(0, "bl", "rise", -0.2))
    status, _ = run_drivers(tmp_path, drivers_deck, values, capsys)
    assert status == 2
