# ==============================================================================
# compiler.py: ROM reading, drive sizing and the compiled views
# ==============================================================================
import argparse
import hashlib
import json
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from isearchsizer import cells, drive, netlist, rom
from isearchsizer import cycle as search_cycle

GENERATOR = "make compile (isearchsizer compile)"
ROOT = Path(__file__).resolve().parent.parent
WIRING = ROOT / "build" / "views" / "compile" / "wiring"
KEPT_WIRING = ROOT / "data" / "wiring"      # committed wire of the settled drawing of each tests/cases ROM
WIRE_PASSES = 4
SIGNOFF = "signoff"


@dataclass(frozen=True)
class Compiled:
    rom: rom.Rom
    sizing: dict
    plan: drive.Plan
    passes: int = 0          # drawings extracted before the drives settled; 0 for the estimate alone
    wiring: dict = None      # {net: fF} of the settled drawing, None for the estimate alone
    source: str = "estimated"
    cycle: search_cycle.Cycle = None   # the stated search cycle of the settled drawing, None for the estimate alone

    @property
    def search_ps(self):
        """CLK rising to MATCH valid on the stated cycle's runs; None for the estimate alone."""
        if self.cycle is None:
            return None
        return search_cycle.search_under_high(self.cycle, float(self.sizing["predicted"]["sum_to_mid_ns"]))

    @property
    def cells(self):
        """Every cell of the array, leaves first."""
        width = self.rom.width
        leaves = [cells.bit_cell(state, self.sizing) for state in "01x"] + [cells.detector(self.sizing), cells.latch(self.sizing)]
        ctrl = self.plan.ctrl_cell()
        top = cells.array(self.rom.words, self.sizing, [self.plan.column(bit) for bit in range(width)],
                          self.plan.lines["XL"].drive, ctrl)
        return leaves + self.plan.driver_cells(width) + [ctrl, top]


# ------------------------------------------------------------------------------
# Reading and checking
# ------------------------------------------------------------------------------
def read(path, sizing_folder=None):
    """The ROM and the sizing of its width; RomError with the line that shows what is refused."""
    code = rom.read_rom(path)
    if code.depth > drive.MAX_WORDS:
        raise rom.RomError(path, code.lines[drive.MAX_WORDS],
                           f"word {drive.MAX_WORDS + 1}: an array holds at most {drive.MAX_WORDS} words")
    try:
        sizing = cells.read_sizing(code.width, sizing_folder)
    except FileNotFoundError as error:
        raise rom.RomError(path, code.lines[0], f"{code.width}-bit words have no sizing ({error}); "
                                                f"`isearchsizer size --bits {code.width}` writes one") from None
    except ValueError as error:
        raise rom.RomError(path, code.lines[0], f"{code.width}-bit words can't be compiled: {error}") from None
    return code, sizing


def row_pitch_um(word, sizing):
    """Height of one word between the centres of its two VSS rails, as the generator draws it."""
    from isearchsizer.layout import build
    library = cells.library(word, sizing)
    known = {cell.name: cell for cell in library}
    layout = build.new_layout()
    sheet = build.draw_cell(layout, library[-1], known, {})
    return round(sheet.outline.height, 4)


def compile_rom(path, sizing_folder=None, table_folder=None, row_um=None, driver_um=None, extract=True, fresh=False,
                kept=None):
    """Every check and choice of a compile; no view is written here.

    The drives are first chosen on estimated wire. With extract, the array is then drawn and extracted, and the
    drives are chosen again on each line's and phase's extracted wire, until a pass draws the array that it
    extracted. A ROM whose settled wire is kept under data/wiring takes it from there unless fresh is set, so
    that a build can draw the array without extracting it (the array faults' builds)."""
    code, sizing = read(path, sizing_folder)
    table = drive.read_table(table_folder or drive.DATA)
    row_um = row_um or row_pitch_um(code.words[0], sizing)

    def planned(wiring, note=""):
        try:
            return drive.plan(code.words, sizing, table, row_um, driver_um, wiring)
        except drive.DriveError as error:
            raise rom.RomError(path, 0, f"refused: {error}{note}") from None

    chosen = planned(None)
    if not extract:
        return Compiled(code, sizing, chosen)

    keeping = Path(kept or KEPT_WIRING) / f"{Path(path).stem}.json"
    if not fresh and keeping.is_file():
        # A record of another ROM of the same name lacks some nets or draws another array; either way it is passed by.
        record = json.loads(keeping.read_text())
        nets = record.get("nets", {})
        if set(chosen.lines) | set(cells.PHASES) <= set(nets):
            settled = planned(nets, f", on the wire kept in {keeping}")
            if record.get("key") == wiring_key(Compiled(code, sizing, settled)):
                kept_cycle = stated_cycle(Compiled(code, sizing, settled, 0, nets), path, record.get("cycle"))
                return Compiled(code, sizing, settled, 0, nets, str(keeping), kept_cycle)

    for number in range(1, WIRE_PASSES + 1):
        wiring = drawn_wiring(Compiled(code, sizing, chosen))
        again = planned(wiring, ", on the wire of the drawn array")
        settled = again.drives() == chosen.drives()
        chosen = again
        if settled:
            done = Compiled(code, sizing, chosen, number, wiring, "extraction of the drawn array")
            return Compiled(code, sizing, chosen, number, wiring, done.source, stated_cycle(done, path))
    raise rom.RomError(path, 0, f"refused: the drives still changed after {WIRE_PASSES} passes of drawing and extraction")


def stated_cycle(compiled, path, record=None, signoff=SIGNOFF):
    """The kept cycle where a record holds one, else the cycle of the ctrl runs on the settled drawing."""
    try:
        if record:
            found = search_cycle.from_record(record)
        else:
            found = search_cycle.measure(compiled, path, signoff, wiring_key(compiled), GENERATOR)
        search_cycle.search_under_high(found, float(compiled.sizing["predicted"]["sum_to_mid_ns"]))
        return found
    except search_cycle.CycleError as error:
        raise rom.RomError(path, 0, f"refused: {error}") from None


def wiring_record(compiled):
    """The settled wire of a compile, as data/wiring keeps it."""
    return json.dumps({"generator": f"{GENERATOR} --fresh --wiring-out; do not edit", "rom": compiled.rom.path,
                       "key": wiring_key(compiled), "cycle": compiled.cycle.record(),
                       "nets": {net: round(value, 4) for net, value in sorted(compiled.wiring.items())}}, indent=1) + "\n"


# ------------------------------------------------------------------------------
# Wire of the drawn array
# ------------------------------------------------------------------------------
def wiring_key(compiled):
    """The drawing depends only on the words, the sizing and the drives."""
    text = json.dumps([compiled.rom.words, compiled.sizing, compiled.plan.drives()], sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def drawn_wiring(compiled, work=None, signoff=SIGNOFF):
    """{net: fF} of every line and phase in the extraction of the array that compiled draws, kept by its key."""
    work = Path(work or WIRING)
    kept = work / f"{wiring_key(compiled)}.json"
    if kept.is_file():
        return json.loads(kept.read_text())

    from isearchsizer import settle
    work.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="pass-", dir=work))
    try:
        extracted = settle.draw_and_extract_library(compiled.cells, folder, "the compiled array",
                                                    f"{compiled.rom.path}, for its wire", signoff, GENERATOR)
        wiring = net_wiring(extracted, list(compiled.plan.lines) + list(cells.PHASES))
    except settle.ExtractError as error:
        raise rom.RomError(compiled.rom.path, 0, str(error)) from None
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    partial = kept.with_suffix(f".{os.getpid()}")
    partial.write_text(json.dumps(wiring, sort_keys=True, indent=1))
    os.replace(partial, kept)
    return wiring


def net_wiring(path, nets):
    """{net: fF}: every extracted capacitor on each net, its far side counted as still."""
    wanted = {net.lower(): net for net in nets}
    totals = dict.fromkeys(nets, 0.0)
    seen = set()
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        for node in parts[1:]:
            if node.lower() in wanted:
                seen.add(wanted[node.lower()])
        if len(parts) >= 4 and parts[0][0] in "cC":
            ends = {node.lower() for node in parts[1:3]}
            for end in ends & set(wanted):
                totals[wanted[end]] += float(parts[3]) * 1e15
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"{path} has no net {', '.join(missing)}")
    return totals


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(compiled):
    chosen = compiled.plan
    lines = [f"# drives of {compiled.rom.path}: generated by {GENERATOR}; do not edit",
             f"rom        = \"{compiled.rom.path}\"",
             f"words      = {compiled.rom.depth}",
             f"bits       = {compiled.rom.width}",
             f"row_um     = {chosen.row_um:.3f}",
             f"point      = \"{drive.MOS}, {drive.VDD:g} V, the slower of {' and '.join(f'{t:g}' for t in drive.TEMPS)} C, cap {drive.CAP}\"",
             f"delay_pairs = {chosen.delay_pairs}",
             f"wire       = \"{compiled.source}\"",
             f"passes     = {compiled.passes}",
             f"line_ns    = {drive.LINE_WINDOW_NS:g}",
             f"phase_ns   = {drive.PHASE_WINDOW_NS:g}",
             f"slowest    = \"{chosen.slowest_line().name}\"",
             f"cells      = [{', '.join(repr(cell.name).replace(chr(39), chr(34)) for cell in compiled.cells)}]", ""]
    if compiled.cycle is not None:
        stated = compiled.cycle
        points = ", ".join(f"{process} at {temp} C" for process, temp in search_cycle.POINTS)
        lines += ["[cycle]", f"# the least CLK high and low and the KEY and MASK hold, from the ctrl bench at {points}, {search_cycle.VDD:g} V",
                  f"high_ns   = {stated.high_ps / 1000:g}", f"low_ns    = {stated.low_ps / 1000:g}",
                  f"hold_ns   = {stated.hold_ps / 1000:g}",
                  "# CLK rising to MATCH at 90 %: the slowest line, the sizing's SUM to MID and the latch, at the worst point",
                  f"search_ns = {compiled.search_ps / 1000:g}", ""]
        for point, figures in sorted(stated.points.items()):
            lines += [f"[cycle.points.\"{point}\"]"] + [f"{name:<13} = {value:.3f}" for name, value in sorted(figures.items())] + [""]
    for title, choices in (("line", chosen.lines), ("phase", chosen.phases)):
        for name, choice in choices.items():
            lines += [f"[{title}.{name}]", f"load_ff   = {choice.load_ff:.2f}", f"drive     = {choice.drive}",
                      f"settle_ns = {choice.settle_ns:.4f}"]
            if title == "line":
                lines.append(f"plates    = {choice.plates}")
            lines.append("")
    return "\n".join(lines)


def summary(compiled):
    chosen = compiled.plan
    slowest, phase = chosen.slowest_line(), chosen.slowest_phase()
    words = "word" if compiled.rom.depth == 1 else "words"
    stated = "" if compiled.cycle is None else (f"; cycle: CLK high {compiled.cycle.high_ps / 1000:g} ns, low "
                                                 f"{compiled.cycle.low_ps / 1000:g} ns, hold {compiled.cycle.hold_ps / 1000:g} ns")
    return (f"compile: {compiled.rom.path}: {compiled.rom.depth} {words} of {compiled.rom.width} bits, "
            f"row {chosen.row_um:.2f} um; slowest line {slowest.name} ({slowest.load_ff:.1f} fF, drive {slowest.drive}, "
            f"{slowest.settle_ns:.3f} ns), slowest phase {phase.name} ({phase.load_ff:.1f} fF, drive {phase.drive}, "
            f"{phase.settle_ns:.3f} ns){stated}; cells {', '.join(cell.name for cell in compiled.cells)}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
VIEWS = ("spice", "gds", "lef", "verilog")


def port_kinds(ports):
    """(port, LEF direction, LEF use) of each port of an array."""
    kinds = {"CLK": ("INPUT", "CLOCK"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    return [(port, *kinds.get(port, ("OUTPUT", "SIGNAL") if port.startswith("MATCH") else ("INPUT", "SIGNAL")))
            for port in ports]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isearchsizer compile",
                                     description="Read a ROM code file, size its line and phase drivers, write their views.")
    parser.add_argument("rom", nargs="?", default="tests/cases/rom8x8.rom")
    parser.add_argument("--sizing", default=None, help="folder holding m{bits}.toml (default sizing/)")
    parser.add_argument("--spice", default="build/views/spice")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/views/lef")
    parser.add_argument("--verilog", default="build/views/verilog")
    parser.add_argument("--report", default=None, help="drive report (default build/views/compile/{rom}.toml)")
    parser.add_argument("--views", nargs="+", default=list(VIEWS), choices=VIEWS,
                        help="the array's LEF is read from its GDS, so lef needs gds")
    parser.add_argument("--fresh", action="store_true", help="extract the drawn array even where data/wiring keeps its wire")
    parser.add_argument("--kept", default=None, help="folder of kept wire records in place of data/wiring")
    parser.add_argument("--wiring-out", default=None, help="write the settled wire here, as data/wiring keeps it")
    args = parser.parse_args(argv)
    if "lef" in args.views and "gds" not in args.views:
        parser.error("--views lef needs gds: the LEF is read from the array's GDS")

    try:
        compiled = compile_rom(args.rom, args.sizing, fresh=args.fresh, kept=args.kept)
    except (rom.RomError, drive.TableError) as error:
        print(f"isearchsizer compile: {error}; nothing written", file=sys.stderr)
        return 1

    library = compiled.cells
    if "spice" in args.views:
        netlist.write(library, args.spice, f"{GENERATOR} from {args.rom}")
    if "gds" in args.views:
        from isearchsizer.layout import build
        build.write(library, args.gds)
    top = library[-1]
    if "lef" in args.views:
        from isearchsizer.views import lef
        lef.write(Path(args.gds) / f"{top.name}.gds", top.name, port_kinds(top.ports), args.lef, f"{GENERATOR} from {args.rom}")
    if "verilog" in args.views:
        from isearchsizer.views import verilog
        verilog.write(top.name, compiled.rom.words, args.verilog, f"{GENERATOR} from {args.rom}", compiled.cycle,
                      compiled.search_ps)
    out = Path(args.report or f"build/views/compile/{Path(args.rom).stem}.toml")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(compiled))
    if args.wiring_out:
        Path(args.wiring_out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.wiring_out).write_text(wiring_record(compiled))
    print(summary(compiled))
    return 0


if __name__ == "__main__":
    sys.exit(main())
