# ==============================================================================
# test_energy.py: energy per search as sourced charge times VDD
# ==============================================================================
import os
import re
import shutil
import subprocess

import pytest

from isearchsizer import benches

VDD       = 1.2
LOAD_F    = 10e-15
SUPPLY_R  = 1e6
WINDOW_PS = (1000, 9000)
EDGES     = {"rise_first": "pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)",
             "fall_first": "pwl(0 {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd})"}


def run_ngspice(folder, deck):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    path = folder / "energy.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+\d.eE]+)\s*$", done.stdout, re.M)}


def rc_deck(line_wave):
    """A line source on a capacitor through 1 kohm, and the supply on a 1 Mohm load."""
    lines = ["* energy_lines on an RC line", f".param vdd={VDD}", "Vsupply vdd 0 {vdd}", f"Rload vdd 0 {SUPPLY_R:g}",
             f"Vline line 0 {line_wave}", "Rline line far 1k", f"Cline far 0 {LOAD_F:g}", ".control",
             "tran 5p 10n 0 5p", "meas tran vdd_supply find v(vdd) at=0.5n"]
    lines += benches.energy_lines([("vsupply", "vdd"), ("vline", "line")], *WINDOW_PS)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.mark.parametrize("order", list(EDGES))
def test_a_line_that_sources_and_sinks_counts_its_rising_edge(tmp_path, order):
    values = run_ngspice(tmp_path, rc_deck(EDGES[order]))
    window_s = (WINDOW_PS[1] - WINDOW_PS[0]) * 1e-12
    supply_fc = VDD / SUPPLY_R * window_s * 1e15
    line_fc = LOAD_F * VDD * 1e15
    assert values["q_line_fc"] == pytest.approx(line_fc, rel=0.01)
    assert values["q_vdd_fc"] == pytest.approx(supply_fc, rel=0.01)
    hand_pj = VDD * (supply_fc + line_fc) * 1e-3
    assert values["e_word_mismatch_pj"] == pytest.approx(hand_pj, rel=0.01)
    # the net V times I of the line source would have left only the supply's load
    assert values["e_word_mismatch_pj"] > 2 * values["e_supply_pj"]


def test_supply_must_be_listed():
    with pytest.raises(ValueError, match="vsupply"):
        benches.energy_lines([("vline", "line")], *WINDOW_PS)


@pytest.mark.parametrize("window", [(9000, 1000), (1000, 1000)], ids=["reversed", "empty"])
def test_window_must_open_before_it_closes(window):
    with pytest.raises(ValueError, match="window"):
        benches.energy_lines([("vsupply", "vdd")], *window)
