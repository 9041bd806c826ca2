# ==============================================================================
# bitcell.py: unit capacitor bit cells
# ==============================================================================
from isearchsizer.layout.draw import Box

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


def geometry(side):
    """Cell size and the x of each vertical line for a unit MIM of the given side."""
    width = side + 2 * MIM_MARGIN
    mim = Box(MIM_MARGIN, TAB_BOTTOM + 0.75 + M5_ENCLOSURE, MIM_MARGIN + side, TAB_BOTTOM + 0.75 + M5_ENCLOSURE + side)
    height = mim.y1 + M5_ENCLOSURE + TOP_MARGIN
    middle = width / 2
    lines = {"BL": middle - LINE_SPACE, "BLB": middle, "XL": middle + LINE_SPACE}
    return width, height, mim, lines


def draw(sheet, cell):
    device = cell.device("C1")
    side = device.params["w"]
    width, height, mim, lines = geometry(side)
    plate_net = device.pins["minus"]

    # unit capacitor
    sheet.device("cap_cmim", {"w": side, "l": device.params["l"]}, mim.x0, mim.y0)
    plate = mim.grown(M5_ENCLOSURE)

    # plate to its line
    x = lines[plate_net]
    sheet.box("Metal5", x - 0.3, TAB_BOTTOM, x + 0.3, plate.y0 + 0.1)
    sheet.stack("Metal2", "Metal5", x, VIA_Y, along="y")

    # vertical lines
    for net, x in lines.items():
        line = sheet.box("Metal2", x - LINE_WIDTH / 2, 0, x + LINE_WIDTH / 2, height)
        sheet.pin("Metal2", net, Box(line.x0, height - 0.4, line.x1, height))

    # XL strap joins the don't-care lines of a word
    strap_y = plate.cy
    sheet.box("Metal3", 0, strap_y - STRAP_WIDTH / 2, width, strap_y + STRAP_WIDTH / 2)
    sheet.cut("Via2", lines["XL"], strap_y, along="y")

    # SUM strip on TopMetal1
    sum_box = sheet.box("TopMetal1", 0, mim.cy - SUM_WIDTH / 2, width, mim.cy + SUM_WIDTH / 2)
    sheet.pin("TopMetal1", "SUM", Box(sum_box.x0, sum_box.y0, sum_box.x0 + 1.0, sum_box.y1))
    return Box(0, 0, width, height)
