# ==============================================================================
# word.py: bit cells, detector and latch of one word
# ==============================================================================
from isearchsizer.layout import bitcell
from isearchsizer.layout.draw import Box


def draw(sheet, cell, drawn):
    bits = [one for one in cell.instances if one.name.startswith("XB")]
    detector = next(one for one in cell.instances if one.cell.startswith("carom_det"))
    latch = next(one for one in cell.instances if one.cell == "carom_latch")
    first = drawn[bits[0].cell]
    width, height, mim, lines = bitcell.geometry(_unit_side(first))

    # bit cells, most significant on the left
    x = 0.0
    for instance in sorted(bits, key=lambda one: -int(one.name[2:])):
        sheet.instance(drawn[instance.cell], x, 0)
        bit = instance.pins["BL"][2:]
        for net, line_x in lines.items():
            name = instance.pins[net]
            if net == "XL" and bit != "0":
                continue
            sheet.pin("Metal2", name, Box(x + line_x - 0.15, height - 0.4, x + line_x + 0.15, height))
        x += width

    # detector and latch
    det, lat = drawn[detector.cell], drawn[latch.cell]
    det_x = x
    sheet.instance(det, det_x, 0)
    latch_x = det_x + det.outline.x1
    sheet.instance(lat, latch_x, 0)
    top = det.outline.y1

    # RST of detector and latch joined over the top
    det_rst = _pin_x(det, "RST")
    latch_rst = _pin_x(lat, "RST")
    sheet.box("Metal3", det_x + det_rst - 0.15, top - 0.45, latch_x + latch_rst + 0.15, top - 0.15)

    # port labels in the top cell
    sum_y = bitcell.rail_y(mim)
    sheet.pin("TopMetal1", "SUM", Box(0, sum_y - 0.5, 1.0, sum_y + 0.5))
    for net in ("RST", "EVAL", "EVALB", "VDD", "VSS"):
        box = _pin_box(det, net)
        sheet.pin(_pin_layer(det, net), net, box.moved(det_x, 0))
    for net in ("LAT", "LATB", "MATCH"):
        sheet.pin(_pin_layer(lat, net), net, _pin_box(lat, net).moved(latch_x, 0))
    return Box(0, 0, latch_x + lat.outline.x1, top)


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
    """{net: (metal, box)} from the pin shapes and labels drawn in a cell's own top."""
    from isearchsizer.layout.draw import LABEL_DATATYPE, LAYERS, PIN_DATATYPE
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "TopMetal1"):
        number = LAYERS[metal][0]
        labels = sheet.layout.find_layer(number, LABEL_DATATYPE)
        pins = sheet.layout.find_layer(number, PIN_DATATYPE)
        if labels is None or pins is None:
            continue
        boxes = [shape.bbox() for shape in sheet.cell.shapes(pins).each()]
        for shape in sheet.cell.shapes(labels).each():
            point = shape.text.trans.disp
            for box in boxes:
                if box.contains(point):
                    found[shape.text.string] = (metal, Box(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return found


def _pin_box(sheet, net):
    return _pins(sheet)[net][1]


def _pin_layer(sheet, net):
    return _pins(sheet)[net][0]


def _pin_x(sheet, net):
    return _pin_box(sheet, net).cx
