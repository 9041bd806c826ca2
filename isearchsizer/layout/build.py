# ==============================================================================
# build.py: GDS of every cell from the cell descriptions
# ==============================================================================
from pathlib import Path

from isearchsizer.layout import bitcell, draw

DRAWERS = {
    "carom_bit0": bitcell.draw,
    "carom_bit1": bitcell.draw,
    "carom_bitx": bitcell.draw,
}


def drawer(cell):
    if cell.name in DRAWERS:
        return DRAWERS[cell.name]
    import importlib
    for prefix, module in (("carom_det", "detector"), ("carom_latch", "latch"), ("carom_word", "word")):
        if cell.name.startswith(prefix):
            return importlib.import_module(f"isearchsizer.layout.{module}").draw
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
