# ==============================================================================
# build.py: GDS of every cell from the cell descriptions
# ==============================================================================
from pathlib import Path

from isearchsizer.layout import draw

# cell name prefix: module and function that draw it
DRAWERS = {
    "carom_bit":     ("bitcell", "draw"),
    "carom_azbit":   ("bitcell", "draw"),
    "carom_det":     ("detector", "draw"),
    "carom_azdet":   ("detector", "draw_autozeroed"),
    "carom_latch":   ("latch", "draw"),
    "carom_azlatch": ("latch", "draw"),
    "carom_word":    ("word", "draw"),
    "carom_azword":  ("word", "draw"),
    "carom_bldrv":   ("logic", "draw"),
    "carom_xldrv":   ("logic", "draw"),
    "carom_ctrl":    ("logic", "draw"),
}


def drawer(cell):
    import importlib
    import re
    if re.fullmatch(r"carom_\d+x\d+", cell.name):
        return importlib.import_module("isearchsizer.layout.array").draw
    for prefix, (module, function) in DRAWERS.items():
        if cell.name.startswith(prefix):
            return getattr(importlib.import_module(f"isearchsizer.layout.{module}"), function)
    raise KeyError(f"no layout generator for {cell.name}")


def new_layout():
    draw.load_pcells()
    layout = draw.db().Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def draw_cell(layout, cell, known, drawn):
    """Draw a cell and, first, the cells it instantiates. Returns its Sheet."""
    if cell.name in drawn:
        return drawn[cell.name]
    for instance in cell.instances:
        draw_cell(layout, known[instance.cell], known, drawn)
    sheet = draw.Sheet(layout, cell.name)
    sheet.outline = drawer(cell)(sheet, cell, drawn) if cell.instances else drawer(cell)(sheet, cell)
    drawn[cell.name] = sheet
    return sheet


def write(cells, folder):
    """build/gds/{cell}.gds for each cell, each file holding the cell and all below it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    known = {cell.name: cell for cell in cells}
    paths = []
    for cell in cells:
        layout = new_layout()
        sheet = draw_cell(layout, cell, known, {})
        path = folder / f"{cell.name}.gds"
        sheet.cell.write(str(path))
        paths.append(path)
    return paths
