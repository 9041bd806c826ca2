# ==============================================================================
# word.py: bit cells, detector and latch of one word
# ==============================================================================
from isearchsizer.layout import bitcell, frame
from isearchsizer.layout.detector import VSS_RAIL
from isearchsizer.layout.draw import Box, pin_shapes


def draw(sheet, cell, drawn):
    bits = [one for one in cell.instances if one.name.startswith("XB")]
    detector = next(one for one in cell.instances if one.name == "XD")
    latch = next(one for one in cell.instances if one.name == "XL0")
    first = drawn[bits[0].cell]
    width, _, mim, _ = bitcell.geometry(_unit_side(first))

    # bit cells, most significant on the left
    x = 0.0
    for instance in sorted(bits, key=lambda one: -int(one.name[2:])):
        sheet.instance(drawn[instance.cell], x, 0)
        bit = instance.pins["BL"][2:]
        for net, (metal, box) in _pins(drawn[instance.cell]).items():
            name = instance.pins[net]
            if net == "SUM" or name == "VDD" or (net == "XL" and bit != "0"):
                continue
            sheet.pin(metal, name, box.moved(x, 0))
        x += width

    # detector and latch
    det, lat = drawn[detector.cell], drawn[latch.cell]
    det_x = x
    sheet.instance(det, det_x, 0)
    latch_x = det_x + det.outline.x1
    sheet.instance(lat, latch_x, 0)
    top = det.outline.y1

    # RST of detector and latch joined over the top, on Metal4 where other detector lines lie between
    det_pins, latch_pins = _pins(det), _pins(lat)
    det_rst, latch_rst = det_pins["RST"][1].cx, latch_pins["RST"][1].cx
    between = [net for net, (metal, box) in det_pins.items() if metal == "Metal3" and box.cx > det_rst]
    join = "Metal4" if between else "Metal3"
    sheet.box(join, det_x + det_rst - 0.15, top - 0.45, latch_x + latch_rst + 0.15, top - 0.15)
    if between:
        for x in (det_x + det_rst, latch_x + latch_rst):
            sheet.cut("Via3", x, top - 0.3, along="y")

    right = latch_x + lat.outline.x1
    bottom, upper = vss_rails(sheet, det_x, right, top)

    # port labels in the top cell
    sum_y = bitcell.rail_y(mim)
    sheet.pin("TopMetal1", "SUM", Box(0, sum_y - 0.5, 1.0, sum_y + 0.5))
    for net in cell.ports:
        if net in det_pins:
            metal, box = det_pins[net]
            sheet.pin(metal, net, box.moved(det_x, 0))
        elif net in latch_pins:
            metal, box = latch_pins[net]
            sheet.pin(metal, net, box.moved(latch_x, 0))
    return Box(-frame.TIE_WIDTH, bottom, right, upper)


def vss_rails(sheet, det_x, right, top):
    """TopMetal1 VSS rails centred on the word's lower and upper edges, tied to VSS at its left end.

    The VSS rail of the detector runs on Metal1 under the bit cells (which draw no Metal1) to a strap in the
    tie column, and the strap climbs to each rail on a via stack. Returns the edges (bottom, top).
    """
    shapes = _boxes(sheet, "TopMetal1", 0)
    bottom, upper = frame.rail_edges(min(box.y0 for box in shapes), max(box.y1 for box in shapes), top)
    half = frame.RAIL_WIDTH / 2
    for edge in (bottom, upper):
        sheet.box("TopMetal1", -frame.TIE_WIDTH, edge - half, right, edge + half)
        sheet.stack("Metal1", "TopMetal1", frame.TIE_X, edge)
    sheet.box("Metal1", frame.TIE_X - 0.3, bottom - 0.3, frame.TIE_X + 0.3, upper + 0.3)
    sheet.box("Metal1", frame.TIE_X - 0.3, VSS_RAIL[0], det_x + 0.5, VSS_RAIL[1])
    return bottom, upper


def _unit_side(sheet):
    mim = _boxes(sheet, "MIM", 0)
    return round(mim[0].width, 3)


def _boxes(sheet, layer, datatype):
    from isearchsizer.layout.draw import LAYERS, db
    index = sheet.layout.find_layer(LAYERS[layer][0], datatype)
    found = []
    for polygon in db().Region(sheet.cell.begin_shapes_rec(index)).each():
        box = polygon.bbox()
        found.append(Box(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return found


def _pins(sheet):
    """{net: (metal, box)} from the pin shapes and labels drawn in a cell's own top, the last where a net has several."""
    return {net: shapes[-1] for net, shapes in pin_shapes(sheet, ("Metal1", "Metal2", "Metal3", "TopMetal1")).items()}
