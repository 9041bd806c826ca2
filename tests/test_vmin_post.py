# ==============================================================================
# test_vmin_post.py: lowest passing supply of the vmin bench's bisection
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vmin_post                                          # noqa: E402


def run(tmp_path, capsys, passes, extra=""):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"vmin_pass {index} vdd={vdd} wrong={wrong}" for index, (vdd, wrong) in enumerate(passes)]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n" + extra)
    code = vmin_post.main(["--log", str(log)])
    out = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.out.splitlines())}
    return code, figures, out.err


def test_a_table_that_flips_once_gives_its_lowest_pass(tmp_path, capsys):
    passes = [(1.2, 0), (0.75, 14), (0.975, 0), (0.8625, 14), (0.91875, 0), (0.890625, 0), (0.8765625, 0)]
    code, figures, _ = run(tmp_path, capsys, passes)
    assert code == 0 and figures["vdd_min_v"] == pytest.approx(0.8766, abs=1e-4)
    assert figures["vdd_step_mv"] == pytest.approx(14.1, abs=0.1)


@pytest.mark.parametrize("passes", [[(1.2, 3)], [(1.2, 3), (0.75, 1)]], ids=["top_only", "two"])
def test_a_table_that_never_passes_is_refused(tmp_path, capsys, passes):
    code, figures, err = run(tmp_path, capsys, passes)
    assert code == 2 and not figures and "no pass without wrong outputs" in err


def test_a_table_that_never_fails_is_refused(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, [(1.2, 0), (0.75, 0), (0.525, 0)])
    assert code == 2 and not figures and "below the bisection" in err


@pytest.mark.parametrize("passes", [[(1.2, 0), (0.75, 0), (0.975, 2)], [(1.2, 0), (0.975, 2), (0.75, 0)]],
                         ids=["fail_last", "fail_first"])
def test_a_pass_below_a_fail_is_not_monotonic(tmp_path, capsys, passes):
    code, figures, err = run(tmp_path, capsys, passes)
    assert code == 2 and not figures and "not monotonic" in err


def test_a_garbled_pass_line_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, [(1.2, 0), (0.75, 14)], extra="vmin_pass 2 vdd=0.9x wrong=0\n")
    assert code == 2 and not figures and "can't read" in err


def test_passes_out_of_order_fail(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, [(1.2, 0)], extra="vmin_pass 3 vdd=0.75 wrong=14\n")
    assert code == 2 and "pass 3 where pass 1" in err


def test_an_ngspice_error_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, [(1.2, 0), (0.75, 14)], extra="Error: timestep too small\n")
    assert code == 2 and "ngspice reported" in err


def test_a_log_without_passes_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, [])
    assert code == 2 and "no vmin_pass" in err
