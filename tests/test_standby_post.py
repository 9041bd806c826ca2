# ==============================================================================
# test_standby_post.py: standby current a word from the standby bench's log
# ==============================================================================
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import standby_post                                       # noqa: E402

WORDS = 8


def limit():
    with (ROOT / "signoff" / "carom.limits.toml").open("rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "leakage")


def run(tmp_path, capsys, early_na, late_na, drop=None, garble=False, words=WORDS):
    deck = tmp_path / "standby.sp"
    deck.write_text(f"*> standby words={words} key=01 mask=00 clk_fall_ps=15000 early_ps=1,2 late_ps=2,3 stop_ps=3 cell=carom_8x8\n")
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in (("i_early", -early_na * 1e-9), ("i_late", -late_na * 1e-9)):
        if name != drop:
            lines.append(f"{name:<20}=  {value:.6e} from=  1.600000e-06 to=  1.800000e-06")
    if garble:
        lines[-1] = lines[-1].replace("e-", "x-", 1)
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    code = standby_post.main(["--deck", str(deck), "--log", str(log)])
    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    return code, figures, out.err


@pytest.mark.parametrize("share, fails", [(1.001, True), (0.999, False)], ids=["past", "inside"])
def test_a_current_just_past_and_inside_the_limit(tmp_path, capsys, share, fails):
    total = share * limit() * WORDS
    code, figures, _ = run(tmp_path, capsys, total, total)
    assert code == 0 and figures["i_leak_word_na"] == pytest.approx(share * limit(), rel=1e-4)
    assert (figures["i_leak_word_na"] > limit()) == fails


@pytest.mark.parametrize("early, late", [(12.0, 12.3), (12.3, 12.0)], ids=["rising", "falling"])
def test_a_current_still_moving_by_more_than_two_percent_fails(tmp_path, capsys, early, late):
    code, _, err = run(tmp_path, capsys, early, late)
    assert code == 2 and "not settled" in err


def test_a_current_moving_by_under_two_percent_passes_with_the_later_window(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, 12.2, 12.0)
    assert code == 0 and figures["i_leak_word_na"] == pytest.approx(12.0 / WORDS)


def test_a_supply_that_sinks_current_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, -3.0, -3.0)
    assert code == 2 and "not a standby current" in err


@pytest.mark.parametrize("drop", ["i_early", "i_late"])
def test_a_missing_measure_fails(tmp_path, capsys, drop):
    code, _, err = run(tmp_path, capsys, 12.0, 12.0, drop=drop)
    assert code == 2 and drop in err


def test_a_garbled_log_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, 12.0, 12.0, garble=True)
    assert code == 2 and "i_late" in err


def test_a_deck_without_its_standby_line_fails(tmp_path, capsys):
    run(tmp_path, capsys, 12.0, 12.0)
    (tmp_path / "standby.sp").write_text("* no table\n")
    code = standby_post.main(["--deck", str(tmp_path / "standby.sp"), "--log", str(tmp_path / "run.log")])
    assert code == 2 and "standby" in capsys.readouterr().err
