# ==============================================================================
# test_vmin_bench.py: the vmin deck's bisection, run in ngspice on a stand-in word
# ==============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from isearchsizer import benches

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vmin_post                                          # noqa: E402



def stand_in(threshold, expect_match):
    """A MATCH that is right at or above the threshold supply and wrong below it, for one search."""
    search = benches.Search(0, "all_match" if expect_match else "dh1", "test", "10110010", "00000000", None,
                            0 if expect_match else 1, None, 0)
    starts, end = benches.cycle_starts([search])
    right, wrong = ("v(vdd)", "0") if expect_match else ("0", "v(vdd)")
    lines = ["* vmin stand-in", ".param vdd=1.2", "Vsupply vdd 0 {vdd}",
             f"Bmatch match 0 v = v(vdd) >= {threshold} ? {right} : {wrong}"]
    lines += benches.vmin_lines([search], starts, end + benches.TAIL_PS)
    return "\n".join(lines + [".end"]) + "\n"


def bisect(tmp_path, threshold, expect_match=True):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "vmin.sp"
    deck.write_text(stand_in(threshold, expect_match))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    log = tmp_path / "run.log"
    log.write_text(done.stdout)
    return vmin_post.read_passes(log)


@pytest.mark.parametrize("expect_match", [True, False], ids=["match", "mismatch"])
def test_the_bisection_closes_on_the_threshold(tmp_path, expect_match):
    passes = bisect(tmp_path, 0.8, expect_match)
    assert len(passes) == benches.VMIN_PASSES + 1 and passes[0] == (1.2, 0)
    lowest, step = vmin_post.lowest_supply(passes)
    assert 0.8 <= lowest < 0.8 + step
    assert step == pytest.approx((1.2 - benches.VMIN_FLOOR_V) / 2 ** benches.VMIN_PASSES, rel=1e-3)


def test_a_word_that_fails_at_the_corners_supply_stops_after_one_pass(tmp_path):
    passes = bisect(tmp_path, 1.3)
    assert passes == [(1.2, 1)]


def test_the_deck_runs_every_search_of_the_word_bench(tmp_path):
    path = benches.vmin_bench(ROOT / "tests" / "cases" / "word8.rom", tmp_path / "vmin.sp")
    text = path.read_text()
    searches = benches.word_searches(benches.rom_word(ROOT / "tests" / "cases" / "word8.rom"))
    assert text.count("let vmin_decided") == len(searches)
    assert text.count("let vmin_cycle") == sum(search.dh >= 1 for search in searches)
    assert "alterparam vdd = $&vmin_try" in text and "meas " not in text
