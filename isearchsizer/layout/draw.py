# ==============================================================================
# draw.py: layers, kit PCells, vias and labels on a KLayout cell
# ==============================================================================
import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass

from isearchsizer import kit

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "TEXT":      (63, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "Vmim":      (129, 0),
}
PIN_DATATYPE = 2
LABEL_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space, side enclosure below, end enclosure below, side above, end above
CUT_RULES = {
    "Via1":    (0.19, 0.22, 0.01, 0.05, 0.005, 0.05),
    "Via2":    (0.19, 0.22, 0.005, 0.05, 0.005, 0.05),
    "Via3":    (0.19, 0.22, 0.005, 0.05, 0.005, 0.05),
    "Via4":    (0.19, 0.22, 0.005, 0.05, 0.005, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.10, 0.42, 0.42),
}
CONT = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07


# ------------------------------------------------------------------------------
# KLayout and the kit's PCell library
# ------------------------------------------------------------------------------
_loaded = False


def load_pcells():
    global _loaded
    if _loaded:
        return
    python = kit.pdk_root() / kit.KIT / "libs.tech" / "klayout" / "python"
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    os.environ.setdefault("KLAYOUT_PATH", str(python.parent))
    import pya  # noqa: F401

    # The kit writes its preprocessed PCell modules under one fixed name in the temporary folder, so
    # builds running side by side (fault copies) overwrite each other's; each import gets a folder of its own.
    shared, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="isearchsizer-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared
    _loaded = True


def db():
    import klayout.db
    return klayout.db


def um(value):
    return int(round(value * 1000))


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def united(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


# ------------------------------------------------------------------------------
# Placed kit device
# ------------------------------------------------------------------------------
@dataclass
class Placed:
    """A kit PCell placed in a sheet, with its shapes in the sheet's coordinates."""
    name: str
    shapes: dict

    def boxes(self, layer):
        return sorted(self.shapes.get(layer, []), key=lambda box: (box.x0, box.y0))

    @property
    def active(self):
        return _bound(self.shapes["Activ"])

    @property
    def gates(self):
        """Poly fingers, left to right."""
        return [box for box in self.boxes("GatPoly")]

    @property
    def strips(self):
        """Source and drain Metal1 strips, left to right."""
        merged = {}
        for box in self.boxes("Metal1"):
            merged[(box.x0, box.x1)] = box if (box.x0, box.x1) not in merged else merged[(box.x0, box.x1)].united(box)
        return [merged[key] for key in sorted(merged)]


def _bound(boxes):
    first, *rest = boxes
    for box in rest:
        first = first.united(box)
    return first


# ------------------------------------------------------------------------------
# Sheet: one cell being drawn
# ------------------------------------------------------------------------------
class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(layer)).insert(db().Box(um(x0), um(y0), um(x1), um(y1)))
        return Box(x0, y0, x1, y1)

    def rect(self, layer, box):
        return self.box(layer, box.x0, box.y0, box.x1, box.y1)

    def ring(self, layer, outer, width):
        inner = outer.grown(-width)
        self.box(layer, outer.x0, outer.y0, outer.x1, inner.y0)
        self.box(layer, outer.x0, inner.y1, outer.x1, outer.y1)
        self.box(layer, outer.x0, inner.y0, inner.x0, inner.y1)
        self.box(layer, inner.x1, inner.y0, outer.x1, inner.y1)

    # kit devices ---------------------------------------------------------------
    def device(self, model, params, x, y):
        """Place the kit PCell of a device with the lower left corner of its Activ (MIM for cmim) at (x, y)."""
        pcell = self._pcell(model, params)
        klayout = db()
        origin = self._origin(pcell)
        trans = klayout.Trans(um(x) - origin[0], um(y) - origin[1])
        self.cell.insert(klayout.CellInstArray(pcell.cell_index(), trans))
        shapes = {}
        for name, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            region = klayout.Region(pcell.begin_shapes_rec(index)).transformed(trans)
            for polygon in region.each():
                box = polygon.bbox()
                shapes.setdefault(name, []).append(Box(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        placed = Placed(model, shapes)
        if model != "cap_cmim" and "Cont" not in shapes:
            self._mend_contacts(placed)
        return placed

    def footprint(self, model, params, layer=None):
        """Box of one layer of a device's PCell (default its Activ, MIM for cmim), placed as device() places it at (0, 0)."""
        pcell = self._pcell(model, params)
        left, bottom = self._origin(pcell)
        index = self.layout.find_layer(*LAYERS[layer or ("MIM" if model == "cap_cmim" else "Activ")])
        box = db().Region(pcell.begin_shapes_rec(index)).bbox()
        return Box((box.left - left) / 1000, (box.bottom - bottom) / 1000, (box.right - left) / 1000, (box.top - bottom) / 1000)

    def _pcell(self, model, params):
        load_pcells()
        pcell = self.layout.create_cell(kit.PCELLS[model], "SG13_dev", {key: param_text(key, value) for key, value in params.items()})
        if pcell is None:
            raise RuntimeError(f"the kit's PCell library has no {kit.PCELLS[model]}")
        return pcell

    def _mend_contacts(self, placed):
        # The kit's MOS PCell leaves out the contacts of fingers under 0.3 um that are odd multiples of
        # 5 nm. One cut on each strip's 0.3 um landing, with Metal1 end caps, puts them back.
        y0 = placed.active.y0 + CONT_ENCLOSURE
        for strip in placed.strips:
            self.box("Cont", strip.x0, y0, strip.x1, y0 + CONT)
            self.box("Metal1", strip.x0, y0 - 0.05, strip.x1, y0 + CONT + 0.05)

    def _origin(self, pcell):
        anchor = "MIM" if pcell.name.startswith("cmim") else "Activ"
        index = self.layout.find_layer(*LAYERS[anchor])
        box = db().Region(pcell.begin_shapes_rec(index)).bbox()
        return box.left, box.bottom

    def instance(self, other, x, y, mirror_x=False):
        klayout = db()
        trans = klayout.Trans(2 if mirror_x else 0, mirror_x, um(x), um(y))
        self.cell.insert(klayout.CellInstArray(other.cell.cell_index(), trans))

    # vias ----------------------------------------------------------------------
    def cut(self, name, x, y, columns=1, rows=1, along="x", grow=()):
        """An array of one cut layer centred at (x, y), with the metals above and below it."""
        size, space, side_below, end_below, side_above, end_above = CUT_RULES[name]
        pitch = size + space
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0, y0 = x - width / 2, y - height / 2
        for column in range(columns):
            for row in range(rows):
                cx, cy = x0 + column * pitch, y0 + row * pitch
                self.box(name, kit.snap(cx), kit.snap(cy), kit.snap(cx + size), kit.snap(cy + size))
        below, above = METALS[CUTS.index(name)], METALS[CUTS.index(name) + 1]
        for metal, side, end in ((below, side_below, end_below), (above, side_above, end_above)):
            ex, ey = (end, side) if along == "x" else (side, end)
            if name == "TopVia1":
                ex = ey = max(side, end)
            pad = Box(x0 - ex, y0 - ey, x0 + width + ex, y0 + height + ey)
            if metal in grow:
                pad = _min_area(metal, pad)
            self.rect(metal, _snapped(pad))
        return Box(x0, y0, x0 + width, y0 + height)

    def stack(self, bottom, top, x, y, columns=1, rows=1, along="x"):
        """Vias from one metal up to another at (x, y)."""
        first, last = METALS.index(bottom), METALS.index(top)
        between = METALS[first + 1:last]
        for index in range(first, last):
            self.cut(CUTS[index], x, y, columns, rows, along, grow=between)

    def contacts(self, box, layer_under=None):
        """Cont cuts filling a box, with Metal1 over them."""
        columns = max(1, int((box.width - 2 * CONT_ENCLOSURE + CONT_SPACE) // (CONT + CONT_SPACE)))
        rows = max(1, int((box.height - 2 * CONT_ENCLOSURE + CONT_SPACE) // (CONT + CONT_SPACE)))
        width = columns * CONT + (columns - 1) * CONT_SPACE
        height = rows * CONT + (rows - 1) * CONT_SPACE
        x0, y0 = kit.snap(box.cx - width / 2), kit.snap(box.cy - height / 2)
        for column in range(columns):
            for row in range(rows):
                cx, cy = x0 + column * (CONT + CONT_SPACE), y0 + row * (CONT + CONT_SPACE)
                self.box("Cont", kit.snap(cx), kit.snap(cy), kit.snap(cx + CONT), kit.snap(cy + CONT))
        return Box(x0, y0, x0 + width, y0 + height)

    # labels and pins -----------------------------------------------------------
    def pin(self, metal, net, box):
        """Pin shape on the metal's pin datatype and a label on its label datatype."""
        self.cell.shapes(self.layer(metal, PIN_DATATYPE)).insert(db().Box(um(box.x0), um(box.y0), um(box.x1), um(box.y1)))
        self.label(metal, net, box.cx, box.cy)

    def label(self, metal, net, x, y):
        klayout = db()
        self.cell.shapes(self.layer(metal, LABEL_DATATYPE)).insert(klayout.Text(net, klayout.Trans(um(x), um(y))))


def pin_shapes(sheet, metals=("Metal1", "Metal2", "Metal3", "Metal4", "TopMetal1")):
    """{net: [(metal, box), ...]} from the pin shapes and labels drawn in a cell's own top."""
    found = {}
    for metal in metals:
        number = LAYERS[metal][0]
        labels = sheet.layout.find_layer(number, LABEL_DATATYPE)
        shapes = sheet.layout.find_layer(number, PIN_DATATYPE)
        if labels is None or shapes is None:
            continue
        boxes = [shape.bbox() for shape in sheet.cell.shapes(shapes).each()]
        for shape in sheet.cell.shapes(labels).each():
            point = shape.text.trans.disp
            for box in boxes:
                if box.contains(point):
                    found.setdefault(shape.text.string, []).append(
                        (metal, Box(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)))
    return found


def param_text(key, value):
    """PCell parameter text: a count as it is, a size in um even when the sizing gives a whole number."""
    if key == "ng":
        return str(int(value))
    return f"{float(value):.6g}u"


def floor_grid(value):
    return kit.snap(math.floor(value / kit.GRID_UM + 1e-6) * kit.GRID_UM)


def ceil_grid(value):
    return kit.snap(math.ceil(value / kit.GRID_UM - 1e-6) * kit.GRID_UM)


def _snapped(box):
    return Box(kit.snap(box.x0), kit.snap(box.y0), kit.snap(box.x1), kit.snap(box.y1))


def _min_area(metal, box):
    least = {"Metal1": 0.09, "TopMetal1": 0.0}.get(metal, 0.144)
    while box.width * box.height < least:
        if box.width <= box.height:
            box = box.grown(0.005, 0)
        else:
            box = box.grown(0, 0.005)
    return box
