# ==============================================================================
# cli.py: isearchsizer command line
# ==============================================================================
import argparse
import sys

from isearchsizer import cells, netlist, rom

GENERATOR = "make views (isearchsizer views)"


def views(args):
    code = rom.read_rom(args.rom)
    if code.depth != 1:
        raise SystemExit(f"{args.rom}: a word file holds one word, not {code.depth}")
    stored, bits = code.words[0], code.width
    fixed = sizing_file(args.sizing, bits, "fixed")
    build_views(args, cells.library(stored, cells.read_sizing(bits, fixed.parent, infeasible_ok=args.bench_view)), fixed)

    autozero = sizing_file(args.sizing, bits, "autozero")
    if not autozero.is_file():
        print(f"isearchsizer: {autozero} is missing, so the autozeroed cells "
              f"(carom_azdet{bits}, carom_azword{bits} and their parts) are not built")
        return 0
    build_views(args, cells.az_library(stored, cells.read_sizing(bits, autozero.parent, "autozero", args.bench_view)),
                autozero)
    return 0


def sizing_file(folder, bits, detector):
    """The sizing in folder, else the committed one, so that a trial folder may hold one detector only."""
    trial = cells.sizing_path(bits, folder, detector)
    committed = cells.sizing_path(bits, "sizing", detector)
    return trial if trial.is_file() else committed


def build_views(args, library, source):
    wanted = [cell for cell in library if not args.cells or cell.name in args.cells]
    if "spice" in args.views:
        netlist.write(library, args.spice, f"{GENERATOR} from {args.rom} and {source}")
    if "gds" in args.views:
        from isearchsizer.layout import build
        build.write(wanted if args.cells else library, args.gds)


# Commands with their own parsers
DELEGATED = {
    "characterise": ("isearchsizer.characterise", "the sizer's ngspice tables under data/"),
    "size":         ("isearchsizer.settle", "size a word's unit capacitor and inverter on its own extraction"),
    "characterise-drive": ("isearchsizer.drive", "the drivers' settling table under data/"),
    "compile":      ("isearchsizer.compiler", "read a ROM, size its drivers and phases, write their views"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in DELEGATED:
        import importlib
        return importlib.import_module(DELEGATED[argv[0]][0]).main(argv[1:])

    parser = argparse.ArgumentParser(prog="isearchsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in DELEGATED.items():
        commands.add_parser(name, help=text, add_help=False)

    one = commands.add_parser("views", help="netlists and layouts of one word's cells")
    one.add_argument("--rom", default="tests/cases/word8.rom")
    one.add_argument("--sizing", default="sizing", help="folder holding m{bits}.toml, az{bits}.toml or both")
    one.add_argument("--views", nargs="+", default=["spice", "gds"], choices=["spice", "gds"])
    one.add_argument("--spice", default="spice")
    one.add_argument("--gds", default="build/gds")
    one.add_argument("--cells", nargs="*", default=[])
    one.add_argument("--bench-view", action="store_true",
                     help="views for the agreement and stretch benches only, which may read a sizing marked infeasible")
    one.set_defaults(run=views)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (rom.RomError, FileNotFoundError, ValueError) as error:
        print(f"isearchsizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
