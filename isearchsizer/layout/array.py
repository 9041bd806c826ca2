# ==============================================================================
# array.py: tiler of words, line drivers and carom_ctrl
# ==============================================================================
from dataclasses import dataclass

from isearchsizer import cells
from isearchsizer.layout import bitcell, frame, word
from isearchsizer.layout.draw import Box, Sheet, ceil_grid, db, pin_shapes, um

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
TRACK_PITCH   = 0.6    # Metal3 tracks of the channel between the drivers and the words
TRACK_WIDTH   = 0.3
LINE_WIDTH    = 0.3    # Metal2 lines down from the words
PIN_WIDTH     = 0.2    # Metal4 lines up from the drivers, as wide as their pins
CHANNEL_CLEAR = 1.0    # driver row to the first track
TURN_CLEAR    = 0.8    # last track to the turn of the phase lines from Metal3 to Metal2
BUS_WIDTH     = 1.0    # Metal1 VSS bus under the words
BUS_CLEAR     = 0.6
WORD_CLEAR    = 1.0    # VSS bus to the lowest word's lower edge
ACROSS_Y      = {"KEN": 0.35, "PHI": 3.40}   # across lines of the driver row
DROP_STEP     = 1.0    # PHI and KEN drops in the gap between the last driver and carom_ctrl
GAP           = 3.0
STRAP_WIDTH   = 1.0    # Metal3 VDD strap at the right
STRAP_CLEAR   = 1.5
EDGE_CLEAR    = 1.5    # VDD strap to the right edge, where MATCH leaves
VSS_DROP_X    = -1.5   # Metal1 drop of the VSS bus to the driver row, left of the XL driver


@dataclass(frozen=True)
class Row:
    """Placement of one word: x offset, mirrored about its own x axis or not, y offset."""
    x: float
    mirrored: bool
    dy: float

    def y(self, local):
        return self.dy - local if self.mirrored else self.dy + local

    def span(self, low, high):
        ends = sorted((self.y(low), self.y(high)))
        return ends[0], ends[1]

    def box(self, local):
        y0, y1 = self.span(local.y0, local.y1)
        return Box(local.x0 + self.x, y0, local.x1 + self.x, y1)


def place(sheet, other, x, y, mirrored=False):
    klayout = db()
    sheet.cell.insert(klayout.CellInstArray(other.cell.cell_index(), klayout.Trans(0, mirrored, um(x), um(y))))


# ------------------------------------------------------------------------------
# Driver row
# ------------------------------------------------------------------------------
def driver_row(sheet, cell, drawn):
    """XL driver, column drivers from the most significant bit, a gap, carom_ctrl. Returns their x and pins."""
    width = len(cell.frame["columns"])
    by_name = {instance.name: instance for instance in cell.instances}
    order = ["XXL"] + [f"XC{bit}" for bit in reversed(range(width))]
    placed, x = {}, 0.0
    for name in order:
        part = drawn[by_name[name].cell]
        sheet.instance(part, x, 0)
        placed[name] = (x, part)
        x += part.outline.x1
    drivers_right = x
    ctrl = drawn[by_name["XCTRL"].cell]
    ctrl_x = drivers_right + GAP
    sheet.instance(ctrl, ctrl_x, 0)
    placed["XCTRL"] = (ctrl_x, ctrl)
    height = max(part.outline.y1 for _, part in placed.values())

    # rails across the gap; carom_ctrl's rows may stand lower than the drivers'
    rails = {net: boxes[0][1] for net, boxes in pin_shapes(ctrl, ("Metal1",)).items()}
    last = {net: boxes[0][1] for net, boxes in pin_shapes(placed[order[-1]][1], ("Metal1",)).items()}
    for net in ("VDD", "VSS"):
        sheet.box("Metal1", drivers_right, min(rails[net].y0, last[net].y0), ctrl_x, max(rails[net].y1, last[net].y1))
    return placed, drivers_right, ctrl_x + ctrl.outline.x1, height, rails


def bottom_terminals(cell, placed, drivers_right):
    """{net: [(x, start, across)]}: each Metal4 line up from the driver row, the height it starts at, and whether it
    starts on an across line of the drivers, which a Metal3 stub from the last driver reaches."""
    terminals = {}
    for name, (x, part) in placed.items():
        instance = next(one for one in cell.instances if one.name == name)
        for port, shapes in pin_shapes(part, ("Metal4",)).items():
            for metal, box in shapes:
                if box.y1 >= part.outline.y1 - 1e-6:
                    terminals.setdefault(instance.pins[port], []).append((x + box.cx, part.outline.y1, False))

    # PHI and KEN reach the drivers' across lines through the gap
    for step, net in enumerate(("PHI", "KEN"), start=1):
        terminals.setdefault(net, []).append((drivers_right + step * DROP_STEP - 0.2, ACROSS_Y[net], True))
    return terminals


# ------------------------------------------------------------------------------
# Tiler
# ------------------------------------------------------------------------------
def draw(sheet, cell, drawn):
    words = cell.frame["words"]
    depth, width = len(words), len(words[0])
    rows_of = [cells.array_row(words, row, cell.frame["sizing"]) for row in range(depth)]

    # word rows, drawn once each
    row_sheets = []
    for row_cell in rows_of:
        row_sheet = Sheet(sheet.layout, row_cell.name)
        row_sheet.outline = word.draw(row_sheet, row_cell, drawn)
        row_sheets.append(row_sheet)
    outline = row_sheets[0].outline
    pitch = outline.height

    # driver row and the channel above it
    placed, drivers_right, ctrl_right, driver_height, rails = driver_row(sheet, cell, drawn)
    terminals = bottom_terminals(cell, placed, drivers_right)
    phases = cells.ARRAY_PHASES
    top_nets = [f"BL{bit}" for bit in range(width)] + [f"BLB{bit}" for bit in range(width)] + ["XL"] + list(phases)
    nets = top_nets + [net for net in ("PHI", "KEN") if net not in top_nets]
    tracks = {net: driver_height + CHANNEL_CLEAR + index * TRACK_PITCH for index, net in enumerate(nets)}
    turn_y = max(tracks.values()) + TURN_CLEAR
    bus = Box(0, turn_y + BUS_CLEAR, 0, turn_y + BUS_CLEAR + BUS_WIDTH)
    base = ceil_grid(bus.y1 + WORD_CLEAR + frame.RAIL_WIDTH / 2)

    # words: right edge over carom_ctrl's, mirrored in pairs so that neighbours share a rail
    word_right = outline.x1
    array_x = ceil_grid(ctrl_right - word_right)
    placements = []
    for row, row_sheet in enumerate(row_sheets):
        mirrored = row % 2 == 1
        dy = base + row * pitch + (outline.y1 if mirrored else -outline.y0)
        place(sheet, row_sheet, array_x, dy, mirrored)
        placements.append(Row(array_x, mirrored, dy))

    # vertical lines: bit lines on Metal2, phase lines on Metal3, joined across the rows' gaps
    side = word._unit_side(drawn[next(one.cell for one in cell.instances if one.name == "XR0XB0")])
    bit_width, bit_height, _, lines = bitcell.geometry(side)
    verticals = {}
    for bit in range(width):
        x0 = (width - 1 - bit) * bit_width
        for net, x in lines.items():
            name = "XL" if net == "XL" else f"{net}{bit}"
            verticals.setdefault(name, []).append(("Metal2", x0 + x, 0.0, bit_height, LINE_WIDTH))
    row_pins = pin_shapes(row_sheets[0])
    for net in phases:
        metal, box = row_pins[net][0]
        verticals[net] = [(metal, box.cx, 0.0, box.y1, box.width)]
    for net, pieces in verticals.items():
        for metal, x, low, high, line_width in pieces:
            spans = sorted(place_.span(low, high) for place_ in placements)
            for (_, upper), (lower, _) in zip(spans, spans[1:]):
                if lower > upper:
                    sheet.box(metal, array_x + x - line_width / 2, upper, array_x + x + line_width / 2, lower)

    # down into the channel: one XL line is enough, the words' straps join the rest
    first_bottom = placements[0].y(0.0)
    for net in top_nets:
        metal, x, _, _, line_width = verticals[net][0] if net != "XL" else min(verticals["XL"], key=lambda piece: piece[1])
        x += array_x
        track = tracks[net]
        if metal == "Metal3":
            sheet.box("Metal3", x - line_width / 2, turn_y, x + line_width / 2, first_bottom)
            sheet.cut("Via2", x, turn_y, along="y")
            sheet.box("Metal2", x - LINE_WIDTH / 2, track, x + LINE_WIDTH / 2, turn_y)
        else:
            sheet.box("Metal2", x - line_width / 2, track, x + line_width / 2, first_bottom)
        sheet.cut("Via2", x, track)
        terminals.setdefault(net, []).append((x, None, False))

    # up from the drivers, and the tracks between
    for net in nets:
        if net not in terminals:
            raise ValueError(f"{cell.name}: no driver or word reaches {net}")
        track = tracks[net]
        xs = [x for x, _, _ in terminals[net]]
        sheet.box("Metal3", min(xs) - 0.2, track - TRACK_WIDTH / 2, max(xs) + 0.2, track + TRACK_WIDTH / 2)
        for x, start, across in terminals[net]:
            if start is None:
                continue
            sheet.box("Metal4", x - PIN_WIDTH / 2, start, x + PIN_WIDTH / 2, track + 0.1)
            sheet.cut("Via3", x, track)
            if across:
                sheet.cut("Via3", x, start)
                sheet.box("Metal3", drivers_right, start - 0.1, x + 0.15, start + 0.1)

    # VSS: Metal1 bus under the words, down the left side to the driver row's rail
    left = VSS_DROP_X - 0.3
    sheet.box("Metal1", left, bus.y0, array_x + frame.TIE_X + 0.3, bus.y1)
    sheet.box("Metal1", array_x + frame.TIE_X - 0.3, bus.y1 - 0.1, array_x + frame.TIE_X + 0.3, placements[0].y(outline.y0) + 0.1)
    sheet.box("Metal1", left, rails["VSS"].y0, VSS_DROP_X + 0.3, bus.y1)
    sheet.box("Metal1", left, rails["VSS"].y0, 0.0, rails["VSS"].y1)
    sheet.pin("Metal1", "VSS", Box(left, bus.y0, left + 1.0, bus.y1))

    # VDD: Metal3 strap at the right, from the driver row's rail to every word's
    strap_x = ceil_grid(max(ctrl_right, array_x + word_right) + STRAP_CLEAR)
    row_vdd = row_pins["VDD"][0][1]
    row_match = row_pins["MATCH"][0][1]
    top_vdd = max(place_.box(row_vdd).cy for place_ in placements)
    sheet.box("Metal3", strap_x - STRAP_WIDTH / 2, rails["VDD"].y0, strap_x + STRAP_WIDTH / 2, top_vdd + row_vdd.height / 2 + 0.2)
    sheet.box("Metal1", ctrl_right, rails["VDD"].y0, strap_x + 0.5, rails["VDD"].y1)
    sheet.stack("Metal1", "Metal3", strap_x, rails["VDD"].cy, columns=2)
    sheet.pin("Metal3", "VDD", Box(strap_x - STRAP_WIDTH / 2, rails["VDD"].y0, strap_x + STRAP_WIDTH / 2, rails["VDD"].y0 + 1.0))
    right = strap_x + STRAP_WIDTH / 2 + EDGE_CLEAR
    for row, place_ in enumerate(placements):
        vdd = place_.box(row_vdd)
        sheet.box("Metal2", vdd.x1 - 0.2, vdd.y0, strap_x + 0.3, vdd.y1)
        sheet.cut("Via2", strap_x, vdd.cy, along="x")
        match = place_.box(row_match)
        sheet.box("Metal2", match.x1 - 0.2, match.y0, right, match.y1)
        sheet.pin("Metal2", f"MATCH{row}", Box(right - 0.4, match.y0, right, match.y1))

    # ports of the driver row
    for name, (x, part) in placed.items():
        instance = next(one for one in cell.instances if one.name == name)
        for port, shapes in pin_shapes(part, ("Metal4",)).items():
            for metal, box in shapes:
                if box.y0 <= 1e-6 and instance.pins[port] in cell.ports:
                    sheet.pin(metal, instance.pins[port], box.moved(x, 0))

    # probes: every SUM and the phase lines, labelled in the top cell
    sum_pin = row_pins["SUM"][0][1]
    for row, place_ in enumerate(placements):
        sheet.pin("TopMetal1", f"SUM{row}", place_.box(sum_pin))
    for net in phases:
        metal, box = row_pins[net][0]
        sheet.pin(metal, net, placements[0].box(box))
    ctrl_x, ctrl = placed["XCTRL"]
    for net, shapes in pin_shapes(ctrl, ("Metal4",)).items():
        if net in ("PHI", "KEN"):
            sheet.pin("Metal4", net, shapes[0][1].moved(ctrl_x, 0))

    top = base + depth * pitch
    return Box(min(left, array_x + outline.x0), 0.0, right, top + frame.RAIL_WIDTH / 2)
