# ==============================================================================
# settle.py: sizing settled on the candidate word's own extraction
# ==============================================================================
# Architecture section 4 step 3: the sizer solves, the candidate word is drawn with the TopMetal1 VSS rails
# that the array puts on both sides, `signoff extract` gives its netlist, SUM's capacitances are grouped
# from it, and the sizer solves again until the drawn sizes stop changing. This module sits above the
# sizer and the layout generators; nothing below it calls signoff.
import argparse
import dataclasses
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from isearchsizer import cells, kit, netlist
from isearchsizer.layout import bitcell
from isearchsizer.detector import BalanceError
from isearchsizer.sizer import (DATA, Infeasible, SizerError, az_report_text, az_sizing_text, report_text,
                                 size, size_autozero, sizing_text)
from isearchsizer.tables import TableError
from isearchsizer.wiring import Wiring, WiringError, groups

ROOT       = Path(__file__).resolve().parent.parent
SIZING     = ROOT / "sizing"
WORK       = ROOT / "build" / "sizing"
MAX_PASSES = 8
SIGNOFF    = "signoff"
GENERATOR  = "isearchsizer size (settling loop)"
STEM       = {"fixed": "m", "autozero": "az"}

# exit statuses of `isearchsizer size`
SIZED, INFEASIBLE, REFUSED, UNSETTLED = 0, 1, 2, 3


class ExtractError(RuntimeError):
    pass


class Unsettled(Exception):
    def __init__(self, passes):
        super().__init__(f"the sizing did not settle within {len(passes)} passes")
        self.passes = passes


@dataclass
class Pass:
    number: int
    design: object
    wiring: object              # what this pass solved with (None: ideal parts)
    infeasible: str | None


@dataclass
class Settled:
    design: object              # None when no size balances the word at all
    infeasible: str | None
    wiring: object              # the extraction that the final sizing rests on
    passes: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Candidate word
# ------------------------------------------------------------------------------
def candidate_word(bits):
    """Stored bits of the candidate word, most significant first: 1 and 0 in turn, bit 0 a don't-care.

    Every bit cell kind is drawn, and the plates sit on BL and BLB alike, so that SUM's wiring by group is that
    of an ordinary ROM line.
    """
    if bits < 2:
        raise SizerError(f"a word needs a whole number of at least 2 bits, not {bits}")
    word = "".join("10"[index % 2] for index in range(bits))
    return word[:-1] + "x"


def drawn(design, detector):
    """What the layout takes from a design; the loop has settled when two passes draw the same word."""
    if design is None:
        return None
    if detector == "autozero":
        return design.size, design.gate, design.side, design.zero_side
    return design.size, design.side, design.width


# C_R is solved from the unit and the wiring, so it moves by more than a grid step when the unit moves by one
C_R_SHARE = 0.01


def within_a_step(one, other, detector="fixed"):
    """Two drawings with the same devices whose unit sides differ by at most one drawing grid step, as do the
    other lengths, except C_R of the fixed trip, which may differ by up to 1 % of its length."""
    if one is None or other is None or len(one) != len(other):
        return False
    for index, (a, b) in enumerate(zip(one, other)):
        if isinstance(a, (int, float)) and isinstance(b, (int, float)):
            allowed = kit.GRID_UM
            if detector == "fixed" and index == 2:
                allowed = max(kit.GRID_UM, C_R_SHARE * max(a, b))
            if abs(a - b) > allowed + 1e-9:
                return False
        elif a != b:
            return False
    return True


# ------------------------------------------------------------------------------
# Drawing and extraction
# ------------------------------------------------------------------------------
def sizing_of(design, detector):
    text = az_sizing_text(design) if detector == "autozero" else sizing_text(design)
    return tomllib.loads(text)


def library_of(design, detector, word):
    sizing = sizing_of(design, detector)
    return cells.az_library(word, sizing) if detector == "autozero" else cells.library(word, sizing)


def extract_config(folder, library, what, writer=GENERATOR):
    names = ", ".join(f'"{cell.name}"' for cell in library)
    return "\n".join([
        f"# extraction of {what}: written by {writer}",
        'kind = "analog"',
        'kit  = "ihp-sg13g2"',
        "",
        "[library]",
        f"cells     = [{names}]",
        f'layout    = "{folder.resolve() / "gds" / "{cell}.gds"}"',
        f'schematic = "{folder.resolve() / "spice" / "{cell}.spice"}"',
        "",
    ])


def draw_and_extract_library(library, folder, what, source, signoff=SIGNOFF, writer=GENERATOR, also=()):
    """Netlists and GDS of a library under folder, then `signoff extract` of its last cell and of the cells
    named in also, each into folder/extracted. Returns the last cell's extracted netlist; ExtractError names
    what could not be extracted. writer names the command in the files' first lines."""
    from isearchsizer.layout import build
    folder = Path(folder)
    top = library[-1].name
    netlist.write(library, folder / "spice", f"{writer} from {source}")
    build.write(library, folder / "gds")
    config = folder / "extract.toml"
    config.write_text(extract_config(folder, library, what, writer))
    command = [signoff, "extract", str(config.resolve()), top, *also, "-j", "1",
               "--out", str((folder / "signoff").resolve()), "--to", str((folder / "extracted").resolve())]
    # signoff bounds its own tools' time; the callers bound themselves by their passes
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractError(f"{signoff} is not on PATH, so {what} can't be extracted") from None
    output = run.stdout + run.stderr
    (folder / "extract.log").write_text(output)
    extracted = folder / "extracted" / f"{top}.spice"
    if run.returncode != 0 or not all((folder / "extracted" / f"{name}.spice").is_file() for name in (top, *also)):
        last = output.strip().splitlines()[-1] if output.strip() else "no output"
        raise ExtractError(f"signoff extract of {top} failed (status {run.returncode}): {last}")
    return extracted


def draw_and_extract(design, detector, folder, signoff=SIGNOFF):
    """Draw the design's candidate word under folder, extract it with signoff, and group SUM's wiring."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    word = candidate_word(design.bits)
    library = library_of(design, detector, word)
    top = library[-1].name
    extracted = draw_and_extract_library(library, folder, "the sizer's candidate word", f"the candidate word {word}", signoff)
    wiring = groups(extracted, word, detector, top)
    return dataclasses.replace(wiring, side=design.side, rest=word_length(folder / "gds" / f"{top}.gds") -
                               design.bits * bitcell.geometry(design.side)[0])


def word_length(gds):
    """Width of a drawn word's outline in um."""
    import klayout.db
    layout = klayout.db.Layout()
    layout.read(str(gds))
    return layout.top_cell().dbbox().width()


# ------------------------------------------------------------------------------
# The loop
# ------------------------------------------------------------------------------
def settle(bits, vdd, target, detector="fixed", data=DATA, work=WORK, extract=None, max_passes=MAX_PASSES):
    """Solve, draw, extract and solve again until two passes draw the same word.

    Pass 1 solves with ideal parts; each later pass solves with the extraction of the word that the pass
    before it drew. The loop has settled when a pass draws the same word as the pass before it, or one whose
    unit side and every other length lie within one drawing grid step of it and whose C_R, which the balance
    solves from the unit, lies within 1 % of its length (a cycle of one grid step, whose wiring differs by less
    than the extraction resolves); the sizing is that pass's, solved on the extraction of the pass before. A pass that draws again what the pass two before it drew,
    further apart than that, has found a cycle of two drawings, each the least that meets the target on the
    other's wiring; the passes after it try no unit side under the larger of the two.
    When max_passes end without two equal drawings, a width refused on the extraction of every drawing tried
    is refused with the last pass's reason and best sizing; otherwise Unsettled is raised with every pass.
    """
    if int(max_passes) != max_passes or max_passes < 2:
        raise SizerError(f"the settling loop needs at least 2 passes, not {max_passes}")
    search = size_autozero if detector == "autozero" else size
    extract = extract or draw_and_extract
    work = Path(work) / f"{STEM[detector]}{bits}"
    passes, wiring, floor = [], None, 0.0
    for number in range(1, max_passes + 1):
        try:
            design, infeasible = search(bits, vdd, target, data, wiring=wiring, floor=floor), None
        except Infeasible as verdict:
            design, infeasible = verdict.best, verdict.reason
        passes.append(Pass(number, design, wiring, infeasible))
        if design is None:
            return Settled(None, infeasible, wiring, passes)
        if number > 1 and within_a_step(drawn(design, detector), drawn(passes[-2].design, detector), detector):
            return Settled(design, infeasible, wiring, passes)
        if number > 2 and drawn(design, detector) == drawn(passes[-3].design, detector):
            floor = max(design.side, passes[-2].design.side)
        wiring = extract(design, detector, work / f"pass{number}")
    # A width that the sizer refused on the extraction of every drawing it tried is refused, not unsettled: its
    # best sizing moves with the wiring, but no wiring serves it (m = 12 at 1.08 V hopped between two inverters)
    extracted = passes[1:]
    if extracted and all(step.infeasible for step in extracted):
        last = passes[-1]
        reason = (f"{last.infeasible} (refused on the extraction of each of the {len(extracted)} drawings tried; "
                  f"the best sizing, the last pass's, did not settle)")
        return Settled(last.design, reason, last.wiring, passes)
    raise Unsettled(passes)


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
def relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def pass_line(step, detector):
    design = step.design
    if design is None:
        return f"pass {step.number}: no size balances the word"
    if detector == "autozero":
        sizes = (f"C_1 {design.side:g} um, C_Z {design.zero_side:g} um, inverter {design.size.wn:g} / {design.size.wp:g} / "
                 f"{design.size.l:g} um, gate {design.gate.wn:g} / {design.gate.wp:g} um")
    else:
        sizes = (f"C_1 {design.side:g} um, C_R {design.width:g} um, inverter {design.size.wn:g} / {design.size.wp:g} / "
                 f"{design.size.l:g} um")
    basis = "ideal parts" if step.wiring is None else f"{step.wiring.total:.2f} fF of wiring on SUM"
    verdict = " (infeasible)" if step.infeasible else ""
    return (f"pass {step.number}: {sizes}; worst margin {design.margin * 1e3:.2f} mV, margin/sigma {design.ratio:.2f}"
            f"{verdict}, on {basis}")


def basis_toml(result):
    wiring = result.wiring
    lines = ["", "[extraction]", f'netlist = "{relative(wiring.source)}"', 'tool    = "signoff extract (Magic)"',
             f'word    = "{candidate_word(wiring.bits)}"', f"passes  = {len(result.passes)}"]
    lines += [f"{name + '_ff':<10} = {value:.4f}" for name, value in wiring.rows()]
    lines += [f"side_um    = {wiring.side:g}", f"rest_um    = {wiring.rest:.3f}"]
    return lines


def recorded_wiring(path):
    """The wiring that a sizing file's [extraction] table records, as the sizer's last pass solved with it."""
    path = Path(path)
    with path.open("rb") as stream:
        sizing = tomllib.load(stream)
    table = sizing.get("extraction")
    if table is None:
        raise WiringError(f"{path} records no extraction")
    names = [name for name, _ in Wiring(1).rows()]
    missing = [f"{name}_ff" for name in names if f"{name}_ff" not in table] + [key for key in ("side_um", "rest_um", "netlist")
                                                                            if key not in table]
    if missing:
        raise WiringError(f"{path}: [extraction] lacks {', '.join(missing)}")
    return Wiring(sizing["bits"], source=table["netlist"], side=table["side_um"], rest=table["rest_um"],
                  **{name: table[f"{name}_ff"] for name in names})


def basis_report(result, detector):
    lines = []
    if result.wiring is not None:
        lines += [f"Extraction        {relative(result.wiring.source)} (signoff extract) of the candidate word "
                  f"{candidate_word(result.wiring.bits)}, drawn with its TopMetal1 VSS rails",
                  "SUM's wiring (fF) " + ", ".join(f"{name} {value:.3f}" for name, value in result.wiring.rows() if value)]
    lines += [f"Settled in {len(result.passes)} passes:" if result.design is not None else "Passes:"]
    lines += ["  " + pass_line(step, detector) for step in result.passes]
    return lines


def write(args, result):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    stem = STEM[args.detector]
    sizing_path, report_path = out / f"{stem}{args.bits}.toml", out / f"{stem}{args.bits}_report.txt"
    report_of = az_report_text if args.detector == "autozero" else report_text
    sizing_of_text = az_sizing_text if args.detector == "autozero" else sizing_text
    report = report_of(args.bits, args.vdd, args.target, result.design, result.infeasible,
                       basis_report(result, args.detector))
    if sizing_path.exists():
        sizing_path.unlink()
    if result.design is not None:
        status = "infeasible" if result.infeasible else "sized"
        sizing_path.write_text(sizing_of_text(result.design, status, result.infeasible, basis_toml(result)))
    report_path.write_text(report)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isearchsizer size",
                                     description="Size a word's unit capacitor and inverter on its own extraction.")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--target", type=float, required=True, help="margin/sigma to meet")
    parser.add_argument("--detector", choices=["fixed", "autozero"], default="fixed")
    parser.add_argument("--data", default=str(DATA))
    parser.add_argument("--out", default=str(SIZING))
    parser.add_argument("--work", default=str(WORK), help="folder of the candidate words drawn and extracted")
    parser.add_argument("--passes", type=int, default=MAX_PASSES, help="most passes of the settling loop")
    args = parser.parse_args(argv)

    try:
        result = settle(args.bits, args.vdd, args.target, args.detector, args.data, args.work, max_passes=args.passes)
    except Unsettled as verdict:
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        stem = STEM[args.detector]
        (out / f"{stem}{args.bits}.toml").unlink(missing_ok=True)
        lines = [f"isearchsizer size --bits {args.bits} --vdd {args.vdd:g} --target {args.target:g}"
                 f"{' --detector autozero' if args.detector == 'autozero' else ''}", "",
                 f"Refused: {verdict}; no sizing is written.", "Passes:"]
        lines += ["  " + pass_line(step, args.detector) for step in verdict.passes]
        (out / f"{stem}{args.bits}_report.txt").write_text("\n".join(lines) + "\n")
        print(f"size: {verdict}", file=sys.stderr)
        return UNSETTLED
    except (SizerError, TableError, BalanceError, WiringError, ExtractError, ValueError) as error:
        print(f"size: {error}", file=sys.stderr)
        return REFUSED
    report = write(args, result)
    if result.infeasible:
        print(f"size: m = {args.bits} infeasible: {result.infeasible}", file=sys.stderr)
        return INFEASIBLE
    print(report, end="")
    return SIZED


if __name__ == "__main__":
    sys.exit(main())
