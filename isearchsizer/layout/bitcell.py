# ==============================================================================
# bitcell.py: unit capacitor bit cells
# ==============================================================================
from isearchsizer import kit
from isearchsizer.layout.draw import Box, floor_grid

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
MIM_MARGIN    = 0.8    # cell edge to MIM, leaves M5 space between neighbours
M5_ENCLOSURE  = 0.6
TAB_BOTTOM    = 0.25   # Metal5 tab reaching down to the bitline via
VIA_Y         = 0.55
LINE_WIDTH    = 0.3
STRAP_WIDTH   = 0.3
SUM_WIDTH     = 1.8
TOP_MARGIN    = 0.2
LINE_SPACE    = 1.1
TAB_WIDTH     = 0.6
M5_SPACE      = 0.21
TM1_LEAST     = 1.64   # TopMetal1 least width and space


def geometry(side):
    """Cell size and the x of each vertical line for a unit MIM of the given side."""
    width = side + 2 * MIM_MARGIN
    mim = Box(MIM_MARGIN, TAB_BOTTOM + 0.75 + M5_ENCLOSURE, MIM_MARGIN + side, TAB_BOTTOM + 0.75 + M5_ENCLOSURE + side)
    height = mim.y1 + M5_ENCLOSURE + TOP_MARGIN
    middle = floor_grid(width / 2)

    # small units pull BL and XL in, so that the plate tabs of neighbouring cells keep their space
    space = min(LINE_SPACE, floor_grid((width - TAB_WIDTH - M5_SPACE) / 2))
    lines = {"BL": middle - space, "BLB": middle, "XL": middle + space}
    return width, height, mim, lines


def rail_y(mim):
    """Height of the SUM strip and the XL strap, on the grid whatever the unit's side."""
    return kit.snap(mim.cy)


def sum_strip(mim, x0, x1):
    return Box(x0, rail_y(mim) - SUM_WIDTH / 2, x1, rail_y(mim) + SUM_WIDTH / 2)


def top_plate(sheet, w, l):
    """TopMetal1 that the PCell draws on a cap_cmim, in the cell's coordinates when the MIM sits in the unit's row."""
    _, _, mim, _ = geometry(l)
    return sheet.footprint("cap_cmim", {"w": w, "l": l}, "TopMetal1").moved(MIM_MARGIN, mim.y0)


def band(sheet, side):
    """TopMetal1 across the cell over the unit's top plate, or None where the SUM strip will do."""
    # At some sides the PCell's top plate stands out of the SUM strip and reaches past the MIM, and the
    # plates of neighbouring cells would leave a notch under TopMetal1's least space.
    width, _, mim, _ = geometry(side)
    plate = top_plate(sheet, side, side)
    strip = sum_strip(mim, 0, width)
    if strip.y0 <= plate.y0 and plate.y1 <= strip.y1:
        return None
    if plate.x0 + width - plate.x1 >= TM1_LEAST:
        return None
    return Box(0, plate.y0, width, plate.y1)


def line_nets(cell, lines):
    """Lines of a bit cell named by its ports; the third carries XL, or VDD in the autozeroed word."""
    return dict(zip(cell.ports[1:], lines.values()))


def draw(sheet, cell):
    device = cell.device("C1")
    side = device.params["w"]
    width, height, mim, lines = geometry(side)
    lines = line_nets(cell, lines)
    plate_net = device.pins["minus"]

    # unit capacitor
    sheet.device("cap_cmim", {"w": side, "l": device.params["l"]}, mim.x0, mim.y0)
    plate = mim.grown(M5_ENCLOSURE)

    # plate to its line
    x = lines[plate_net]
    sheet.box("Metal5", x - TAB_WIDTH / 2, TAB_BOTTOM, x + TAB_WIDTH / 2, plate.y0 + 0.1)
    sheet.stack("Metal2", "Metal5", x, VIA_Y, along="y")

    # vertical lines
    for net, x in lines.items():
        line = sheet.box("Metal2", x - LINE_WIDTH / 2, 0, x + LINE_WIDTH / 2, height)
        sheet.pin("Metal2", net, Box(line.x0, height - 0.4, line.x1, height))

    # strap joins the don't-care lines of a word
    strap_y = rail_y(mim)
    sheet.box("Metal3", 0, strap_y - STRAP_WIDTH / 2, width, strap_y + STRAP_WIDTH / 2)
    sheet.cut("Via2", list(lines.values())[2], strap_y, along="y")

    # SUM strip on TopMetal1
    sum_box = sheet.rect("TopMetal1", sum_strip(mim, 0, width))
    cover = band(sheet, side)
    if cover:
        sheet.rect("TopMetal1", cover)
    sheet.pin("TopMetal1", "SUM", Box(sum_box.x0, sum_box.y0, sum_box.x0 + 1.0, sum_box.y1))
    return Box(0, 0, width, height)
