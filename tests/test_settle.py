# ==============================================================================
# test_settle.py: the settling loop, its passes, and infeasible widths
# ==============================================================================
import dataclasses
import tomllib
from pathlib import Path

import pytest

from isearchsizer import cells, cli, settle, sizer
from isearchsizer.sizer import Infeasible
from isearchsizer.wiring import Wiring

ROOT = Path(__file__).resolve().parent.parent
SUPPLY, TARGET = 1.08, 4.0


@pytest.fixture(scope="module")
def design4():
    return sizer.size(4, SUPPLY, TARGET)


def fake_extract(calls):
    def extract(design, detector, folder):
        calls.append((design.side, Path(folder).name))
        return Wiring(design.bits, still=1.0 + len(calls), source=f"{folder}/fake.spice")
    return extract


def searcher(designs):
    """A sizer that returns the given designs one pass after the other."""
    queue = list(designs)

    def search(bits, vdd, target, data, wiring=None, floor=0.0):
        return queue.pop(0)
    return search


# ------------------------------------------------------------------------------
# The loop
# ------------------------------------------------------------------------------
def test_settles_in_two_passes(design4, monkeypatch, tmp_path):
    monkeypatch.setattr(settle, "size", searcher([design4, design4]))
    calls = []
    result = settle.settle(4, SUPPLY, TARGET, work=tmp_path, extract=fake_extract(calls))
    assert len(result.passes) == 2 and result.design is design4 and result.infeasible is None
    # one extraction, of pass 1's drawing, and the final sizing rests on it
    assert calls == [(design4.side, "pass1")]
    assert result.wiring.still == 2.0 and result.passes[0].wiring is None and result.passes[1].wiring is result.wiring


def test_a_sizing_that_moves_every_pass_is_refused(design4, monkeypatch, tmp_path):
    # two grid steps of the unit's side each pass: more than the loop takes as settled
    moved = [dataclasses.replace(design4, side=design4.side + 0.010 * (index % 2)) for index in range(4)]
    monkeypatch.setattr(settle, "size", searcher(moved))
    calls = []
    with pytest.raises(settle.Unsettled) as refused:
        settle.settle(4, SUPPLY, TARGET, work=tmp_path, extract=fake_extract(calls), max_passes=4)
    assert [step.number for step in refused.value.passes] == [1, 2, 3, 4] and len(calls) == 4


@pytest.mark.parametrize("order", ["larger_first", "smaller_first"])
def test_passes_a_grid_step_apart_in_side_and_c_r_end_in_a_sizing(design4, monkeypatch, tmp_path, order):
    # the case of the review: from pass 3 on, the unit's side and C_R alternate one 5 nm grid step apart
    step = 0.005 if order == "larger_first" else -0.005
    first = dataclasses.replace(design4, side=design4.side + 0.05)
    one = dataclasses.replace(design4, side=design4.side + step, width=design4.width + step)
    moved = [first, design4, one, design4, one, design4, one, design4]
    monkeypatch.setattr(settle, "size", searcher(moved))
    calls = []
    result = settle.settle(4, SUPPLY, TARGET, work=tmp_path, extract=fake_extract(calls))
    assert len(result.passes) == 3 and result.design is one and result.infeasible is None
    assert result.wiring is result.passes[-1].wiring and calls[-1] == (design4.side, "pass2")


def test_the_sizer_fault_cycle_of_three_passes_ends_in_a_sizing(design4, monkeypatch, tmp_path):
    # the passes of sizer_no_cgate's build: the unit 1.995, 2.005, 2 um and C_R 11.715, 11.805, 11.76 um in turn
    sides = [(1.145, 7.585), (1.995, 11.83), (1.995, 11.715), (2.005, 11.805), (2.0, 11.76), (1.995, 11.72)]
    moved = [dataclasses.replace(design4, side=side, width=width) for side, width in sides]
    monkeypatch.setattr(settle, "size", searcher(moved))
    result = settle.settle(4, SUPPLY, TARGET, work=tmp_path, extract=fake_extract([]))
    assert len(result.passes) == 3 and result.design.side == 1.995 and result.design.width == 11.715


def test_c_r_further_than_its_share_does_not_settle(design4, monkeypatch, tmp_path):
    one = dataclasses.replace(design4, side=2.0, width=10.0)
    other = dataclasses.replace(design4, side=2.0, width=10.2)
    monkeypatch.setattr(settle, "size", searcher([one, other, one, other]))
    with pytest.raises(settle.Unsettled):
        settle.settle(4, SUPPLY, TARGET, work=tmp_path, extract=fake_extract([]), max_passes=4)


def test_passes_a_step_apart_with_another_inverter_do_not_settle(design4, monkeypatch, tmp_path):
    other = dataclasses.replace(design4, size=dataclasses.replace(design4.size, wn=design4.size.wn * 2))
    monkeypatch.setattr(settle, "size", searcher([design4, other, design4, other]))
    with pytest.raises(settle.Unsettled):
        settle.settle(4, SUPPLY, TARGET, work=tmp_path, extract=fake_extract([]), max_passes=4)


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_a_width_refused_on_every_drawing_is_refused_not_unsettled(design4, monkeypatch, tmp_path, order):
    # the sweep's m = 12 at 1.08 V: every pass refused at a skewed corner, its best hopping between two inverters
    small = dataclasses.replace(design4, side=2.93, width=24.085)
    large = dataclasses.replace(design4, side=5.64, width=61.335,
                                size=dataclasses.replace(design4.size, wn=design4.size.wn * 4))
    designs = [small, large] * 2 if order == "small_first" else [large, small] * 2
    queue = list(designs)

    def refused(bits, vdd, target, data, wiring=None, floor=0.0):
        raise Infeasible(f"m = {bits} refused at pass {len(designs) - len(queue) + 1}", queue.pop(0))
    monkeypatch.setattr(settle, "size", refused)
    result = settle.settle(4, SUPPLY, TARGET, work=tmp_path, extract=fake_extract([]), max_passes=4)
    assert result.design is designs[-1] and result.wiring is result.passes[-1].wiring
    assert result.infeasible.startswith("m = 4 refused at pass 4") and "each of the 3 drawings" in result.infeasible


def test_a_width_served_on_one_drawing_that_does_not_settle_is_unsettled(design4, monkeypatch, tmp_path):
    moved = [dataclasses.replace(design4, side=design4.side + 0.010 * (index % 2)) for index in range(4)]
    queue = list(moved)

    def mostly_refused(bits, vdd, target, data, wiring=None, floor=0.0):
        design = queue.pop(0)
        if len(queue) != 1:
            raise Infeasible("refused by the test", design)
        return design
    monkeypatch.setattr(settle, "size", mostly_refused)
    with pytest.raises(settle.Unsettled):
        settle.settle(4, SUPPLY, TARGET, work=tmp_path, extract=fake_extract([]), max_passes=4)


def test_unsettled_command_writes_no_sizing(design4, monkeypatch, tmp_path):
    def never(*args, **kwargs):
        raise settle.Unsettled([settle.Pass(1, design4, None, None), settle.Pass(2, design4, None, None)])
    monkeypatch.setattr(settle, "settle", never)
    (tmp_path / "m4.toml").write_text("stale\n")
    status = settle.main(["--bits", "4", "--vdd", "1.08", "--target", "4", "--out", str(tmp_path)])
    assert status == settle.UNSETTLED and not (tmp_path / "m4.toml").exists()
    report = (tmp_path / "m4_report.txt").read_text()
    assert "did not settle within 2 passes" in report and report.count("pass ") >= 2


def test_too_few_passes_is_refused(tmp_path):
    with pytest.raises(sizer.SizerError, match="at least 2 passes"):
        settle.settle(4, SUPPLY, TARGET, work=tmp_path, max_passes=1)


def test_candidate_word_holds_every_cell_kind():
    for bits in (2, 4, 8, 13, 26):
        word = settle.candidate_word(bits)
        assert len(word) == bits and word[-1] == "x" and "1" in word
        assert bits == 2 or "0" in word
    with pytest.raises(sizer.SizerError):
        settle.candidate_word(1)


# ------------------------------------------------------------------------------
# Infeasible widths keep their best sizing
# ------------------------------------------------------------------------------
@pytest.fixture()
def infeasible_file(design4, monkeypatch, tmp_path):
    def refused(bits, vdd, target, data, wiring=None, floor=0.0):
        raise Infeasible(f"m = {bits} refused by the test", design4)
    monkeypatch.setattr(settle, "size", refused)
    monkeypatch.setattr(settle, "draw_and_extract", fake_extract([]))
    out = tmp_path / "sizing"
    status = settle.main(["--bits", "4", "--vdd", "1.08", "--target", "4", "--out", str(out), "--work", str(tmp_path)])
    assert status == settle.INFEASIBLE
    return out


def test_infeasible_width_writes_its_best_sizing_marked(infeasible_file, design4):
    sizing = tomllib.loads((infeasible_file / "m4.toml").read_text())
    assert sizing["status"] == "infeasible" and sizing["reason"] == "m = 4 refused by the test"
    assert sizing["unit_cap"]["side_um"] == design4.side and sizing["extraction"]["passes"] == 2
    report = (infeasible_file / "m4_report.txt").read_text()
    assert "Binding reason: m = 4 refused by the test" in report and "Best sizing" in report


def test_product_view_of_an_infeasible_sizing_is_refused(infeasible_file, tmp_path, capsys):
    with pytest.raises(ValueError, match="infeasible"):
        cells.read_sizing(4, infeasible_file)
    args = ["views", "--rom", str(ROOT / "tests" / "cases" / "word4.rom"), "--sizing", str(infeasible_file),
            "--views", "spice", "--spice", str(tmp_path / "spice")]
    assert cli.main(args) == 1
    assert "infeasible" in capsys.readouterr().err and not (tmp_path / "spice" / "carom_word4.spice").exists()


def test_bench_view_of_an_infeasible_sizing_is_drawn(infeasible_file, tmp_path):
    args = ["views", "--bench-view", "--rom", str(ROOT / "tests" / "cases" / "word4.rom"), "--sizing", str(infeasible_file),
            "--views", "spice", "--spice", str(tmp_path / "spice")]
    assert cli.main(args) == 0
    assert (tmp_path / "spice" / "carom_word4.spice").is_file()


def test_garbled_status_is_refused(tmp_path):
    text = (ROOT / "sizing" / "m4.toml").read_text().replace('status = "sized"', 'status = "nearly"')
    (tmp_path / "m4.toml").write_text(text)
    with pytest.raises(ValueError, match="none of sized"):
        cells.read_sizing(4, tmp_path)


# ------------------------------------------------------------------------------
# The committed sizings rest on the extraction that they record
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("stem, detector", [("m4", "fixed"), ("m8", "fixed"), ("m16", "fixed"), ("az8", "autozero")])
def test_committed_sizing_is_solved_again_from_its_recorded_extraction(stem, detector):
    path = ROOT / "sizing" / f"{stem}.toml"
    recorded = settle.recorded_wiring(path)
    search = sizer.size_autozero if detector == "autozero" else sizer.size
    written = tomllib.loads(path.read_text())
    try:
        again = search(recorded.bits, SUPPLY, TARGET, wiring=recorded)
        assert written["status"] == "sized"
    except Infeasible as verdict:
        # a width that is not served records its best sizing, which the search finds again with the same reason
        assert written["status"] == "infeasible" and written["reason"] == verdict.reason
        again = verdict.best
    inverter = written["inverter"]
    assert (again.size.wn, again.size.wp, again.size.l) == (inverter["wn_um"], inverter["wp_um"], inverter["l_um"])
    assert again.side == written["unit_cap"]["side_um"]
    if detector == "autozero":
        assert (again.zero_side, again.gate.wn, again.gate.wp) == (written["zero_cap"]["w_um"], written["gate"]["wn_um"],
                                                                   written["gate"]["wp_um"])
    else:
        assert again.width == written["reference_cap"]["w_um"]


def test_sizing_without_an_extraction_table_is_refused(tmp_path):
    text = (ROOT / "sizing" / "m4.toml").read_text().split("[extraction]")[0]
    (tmp_path / "m4.toml").write_text(text)
    with pytest.raises(ValueError, match="records no extraction"):
        settle.recorded_wiring(tmp_path / "m4.toml")
