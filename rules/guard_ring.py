#!/usr/bin/env python3
# ==============================================================================
# guard_ring.py: p+ guard ring of the detector cells on VSS
# ==============================================================================
import re
import sys
from pathlib import Path

import klayout.db as db

from isearchsizer.layout.draw import CUTS, LABEL_DATATYPE, LAYERS, METALS

DETECTOR = re.compile(r"^carom_(az)?det\d+$")
SUPPLY   = "VSS"
SIDES    = ("bottom", "left", "right", "top")


class Failure(Exception):
    pass


# ------------------------------------------------------------------------------
# Shapes of a cell and all below it
# ------------------------------------------------------------------------------
def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, metal):
    index = layout.find_layer(LAYERS[metal][0], LABEL_DATATYPE)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


def where(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um"


# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------
def loops(shapes):
    """(polygon, hole) of every hole in a merged region."""
    found = []
    for polygon in shapes.merged().each():
        for number in range(polygon.holes()):
            found.append((polygon, db.Polygon(list(polygon.each_point_hole(number)))))
    return found


def enclosing(shapes, gates):
    """The loop whose hole holds the most gates, with the gates left outside it."""
    best = None
    for polygon, hole in loops(shapes):
        outside = gates.not_inside(db.Region(hole))
        if best is None or outside.count() < best[2].count():
            best = (polygon, hole, outside)
    return best


# ------------------------------------------------------------------------------
# Checks on one detector cell
# ------------------------------------------------------------------------------
def check(layout, cell):
    activ   = region(layout, cell, "Activ")
    psd     = region(layout, cell, "pSD")
    gatpoly = region(layout, cell, "GatPoly")
    cont    = region(layout, cell, "Cont")
    metal1  = region(layout, cell, "Metal1")

    gates = (gatpoly & activ).merged()
    if gates.is_empty():
        raise Failure("no transistor gates (GatPoly over Activ), so the ring cannot be checked")

    # p+ loop round every gate
    pplus = (activ & psd).merged()
    found = enclosing(pplus, gates)
    if found is None:
        if any(gates.bbox().inside(polygon.bbox()) for polygon in pplus.each()):
            raise Failure("p+ guard ring is open (gap in Activ or pSD), it does not close round the transistors")
        raise Failure("no p+ guard ring (Activ and pSD) round the transistors")
    ring, hole, outside = found
    if not outside.is_empty():
        raise Failure(f"{outside.count()} transistor gate(s) outside the p+ guard ring, first at "
                      f"{where(layout, next(iter(outside.each())).bbox())}")
    ring_shape = db.Region(ring)

    # Metal1 loop over the ring
    strap = enclosing(metal1 & ring_shape, gates)
    if strap is None or not strap[2].is_empty():
        raise Failure("Metal1 over the p+ guard ring is open, it does not close round the transistors")

    # contacts on each side
    outer, inner = ring.bbox(), hole.bbox()
    bands = {
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "left":   db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right":  db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top":    db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    cuts = cont.inside(ring_shape)
    bare = [side for side in SIDES if cuts.overlapping(db.Region(bands[side])).is_empty()]
    if bare:
        raise Failure(f"no Cont on the {', '.join(bare)} side(s) of the p+ guard ring")

    # net of the ring
    names = ring_net(layout, cell, next(iter(cuts.each())).bbox().center())
    if SUPPLY not in names:
        net = f"net {', '.join(sorted(names))}" if names else "an unlabelled net"
        raise Failure(f"p+ guard ring is on {net}, not on {SUPPLY}")
    if names != {SUPPLY}:
        raise Failure(f"p+ guard ring net {SUPPLY} is also labelled {', '.join(sorted(names - {SUPPLY}))}")
    count = gates.count()
    return f"ring closed in p+ and Metal1 round {count} gate{'' if count == 1 else 's'}, Cont on 4 sides, on {SUPPLY}"


def ring_net(layout, cell, point):
    """Label names of the net at a point of the ring's p+, through Cont and the metal stack."""
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)

    # Gates cut the diffusion so that a p+ source is not joined to its drain.
    pdiff = (region(layout, cell, "Activ") & region(layout, cell, "pSD")) - region(layout, cell, "GatPoly")
    stack = [("pdiff", pdiff), ("Cont", region(layout, cell, "Cont"))]
    for metal, cut in zip(METALS, CUTS + [None]):
        stack.append((metal, region(layout, cell, metal)))
        if cut:
            stack.append((cut, region(layout, cell, cut)))
    for name, shapes in stack:
        extractor.register(shapes, name)
        extractor.connect(shapes)
    for (_, lower), (_, upper) in zip(stack, stack[1:]):
        extractor.connect(lower, upper)

    # port labels
    for metal, shapes in stack:
        if metal in METALS:
            text = labels(layout, cell, metal)
            extractor.register(text, f"{metal}.label")
            extractor.connect(shapes, text)

    extractor.extract_netlist()
    net = extractor.probe_net(pdiff, point)
    if net is None:
        raise Failure("the ring's p+ could not be found in the extracted nets")
    return {name for name in net.name.split(",") if name}


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def gds_files(paths):
    """GDS files under the given folders and files, the folders, and the failures met finding them."""
    files, folders, failures = [], set(), []
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.rglob("*.gds"))
            if not found:
                failures.append(f"{path}: no GDS files")
            files += found
            folders.add(path)
        elif path.is_file():
            files.append(path)
        else:
            failures.append(f"{path}: no such file or folder")
    return files, folders, failures


def main(argv):
    if not argv:
        print("usage: guard_ring.py FOLDER_OR_GDS...", file=sys.stderr)
        return 1
    files, folders, failures = gds_files(argv)
    passes, seen = [], {}
    for path in files:
        layout = db.Layout()
        try:
            layout.read(str(path))
        except Exception as error:
            failures.append(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})")
            continue
        for cell in layout.each_cell():
            if not DETECTOR.match(cell.name):
                continue
            seen.setdefault(cell.name, []).append(path)
            try:
                passes.append(f"{cell.name} in {path}: pass, {check(layout, cell)}")
            except Failure as error:
                failures.append(f"{cell.name} in {path}: {error}")
            except Exception as error:
                failures.append(f"{cell.name} in {path}: check could not run ({type(error).__name__}: {error})")

    # A word's detector is also built on its own, next to the word.
    for name, holders in seen.items():
        for holder in holders:
            alone = holder.parent / f"{name}.gds"
            scanned = any(folder in holder.parents for folder in folders)
            if scanned and holder != alone and not alone.is_file():
                failures.append(f"{alone}: missing, though {holder.name} holds {name}")
    if files and not seen:
        failures.append(f"no carom_det or carom_azdet cell in {', '.join(argv)}")

    for line in passes:
        print(f"guard_ring: {line}")
    for line in failures:
        print(f"guard_ring: FAIL {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
