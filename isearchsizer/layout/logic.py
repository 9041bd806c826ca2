# ==============================================================================
# logic.py: two-row gates of the drivers and carom_ctrl
# ==============================================================================
from dataclasses import dataclass

from isearchsizer import cells
from isearchsizer.layout import rows
from isearchsizer.layout.draw import Box, ceil_grid, floor_grid

# ------------------------------------------------------------------------------
# Rules used here (um)
# ------------------------------------------------------------------------------
PITCH         = 0.51   # columns: strips, gate pads and Metal4 lines
EDGE          = 0.5    # cell edge to the first and the last column
STRIP_INSET   = 0.15   # PCell Activ edge to the centre of its outer strips
CUT           = 0.19   # Via1 to Via3
WIRE          = 0.2    # Metal2 to Metal4
WIRE_END      = 0.145  # wire end past a cut centre
WIRE_LEAST    = 0.72   # length of a 0.2 um wire with the least Metal2-4 area
WIRE_SPACE    = 0.21
STRIP_PAD     = (0.21, 0.29)
STACK_PAD     = 0.38   # Metal2 and Metal3 of a rail stack, square for least area
SLOT_PITCH    = 0.42
PIN_LENGTH    = 0.4

# gate straps: poly bar, one contact, a Metal1 pad holding the contact and a Via1
STRAP_NEAR    = 0.15
STRAP_HEIGHT  = 0.30
CONTACT       = 0.16
PAD_NEAR      = 0.18   # strip end to pad
PAD_WIDTH     = 0.26
PAD_HEIGHT    = 0.35
PAD_VIA       = PAD_NEAR + PAD_HEIGHT / 2

# ------------------------------------------------------------------------------
# Frame (um)
# ------------------------------------------------------------------------------
VSS_RAIL      = 0.48
VSS_TAP       = (0.09, 0.39)
VSS_TAP_INSET = 0.2
PSD_OVER      = 0.03
PSD_TO_GATE   = 0.3    # pSD.i, pSD.j
N_SLOT_BASE   = 0.35
CHANNEL       = 2 * (PAD_NEAR + PAD_HEIGHT) + PAD_NEAR
VDD_RAIL      = 0.62
TAP_HEIGHT    = 0.3
TAP_IN_WELL   = 0.24   # NW.e
VDD_TAP_INSET = 0.3
TAP_CLEAR     = 0.03   # pSD.d1
RAIL_CLEAR    = STACK_PAD / 2 + WIRE_SPACE + WIRE_END

BANDS         = ("n", "p")
HOME          = {"n": "VSS", "p": "VDD"}
ROW_OF        = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# Across nets of the driver family keep one slot each in every cell that has any of them, so that abutted
# drivers share the track: the first at the bottom of the n band, the next at the bottom of the p band.
# A cell without one of them leaves its slot empty, clear of the neighbour's track at the edge.
ACROSS_NETS   = tuple(dict.fromkeys(net for table in (cells.BLDRV_SIDES, cells.XLDRV_SIDES)
                                    for net, side in table.items() if side == "across"))
ACROSS_SLOTS  = {net: (BANDS[index % 2], index // 2) for index, net in enumerate(ACROSS_NETS)}
# Slots of every cell with across nets: the busiest driver's need, so that all of them share one height.
DRIVER_SLOTS  = {"n": 7, "p": 7}


# ------------------------------------------------------------------------------
# Placement in x
# ------------------------------------------------------------------------------
@dataclass
class Spot:
    device: cells.Device
    row: str
    x: float          # Activ left edge
    strips: list      # (centre, net), left to right
    pad: float        # gate pad centre

    @property
    def last(self):
        return max(self.pad, self.strips[-1][0])


def columns(device, row, x, active_width):
    """Columns of one device: the home rail on the even strips, the gate pad over one of them or right of the device."""
    home = HOME[row]
    d, s = device.pins["d"], device.pins["s"]
    outer, inner = (d, s) if d == home else (s, d)
    fingers = int(device.params["ng"])
    step = (active_width - 2 * STRIP_INSET) / fingers
    strips = [(round(x + index * step, 6), outer if index % 2 == 0 else inner) for index in range(fingers + 1)]
    pad = x if outer == home else round(strips[-1][0] + PITCH, 6)
    return Spot(device, row, round(x - STRIP_INSET, 6), strips, pad)


def place(sheet, cell):
    """Each group as one block, left to right; inside it each row in description order. Returns the spots and the width."""
    devices = {device.name: device for device in cell.devices}
    spots, cursor = [], EDGE
    for group in cell.groups:
        ends = []
        for row in BANDS:
            x = cursor
            for name in group.devices:
                device = devices[name]
                if ROW_OF[device.model] != row:
                    continue
                spots.append(columns(device, row, x, rows.footprint(sheet, device).width))
                x = round(spots[-1].last + PITCH, 6)
            ends.append(x)
        cursor = max(ends)
    return spots, round(cursor - PITCH + EDGE, 6)


def terminals(spots):
    """{band: {net: [x]}} of every strip and gate pad that needs a track."""
    found = {band: {} for band in BANDS}
    for spot in spots:
        home = HOME[spot.row]
        for x, net in spot.strips + [(spot.pad, spot.device.pins["g"])]:
            if net != home:
                found[spot.row].setdefault(net, []).append(x)
    return found


# ------------------------------------------------------------------------------
# Routing plan
# ------------------------------------------------------------------------------
@dataclass
class Line:
    """Metal4 of a net: joins its two tracks, drops onto its own rail from the far band, or leaves at an edge."""
    x: float
    bands: tuple
    rail: bool
    side: str


def sides(cell):
    table = cell.frame.get("sides", {})
    missing = [port for port in cell.ports if port not in table and port not in HOME.values()]
    if missing:
        raise ValueError(f"{cell.name}: no side for port(s) {', '.join(missing)} in the cell's frame")
    unknown = [port for port, side in table.items() if side == "across" and port not in ACROSS_SLOTS]
    if unknown:
        raise ValueError(f"{cell.name}: across port(s) {', '.join(unknown)} have no slot in ACROSS_SLOTS")
    return table


def tracked(cell, found):
    """{net: bands holding a track of it}."""
    table, bands = sides(cell), {}
    for band in BANDS:
        for net in found[band]:
            bands.setdefault(net, set()).add(band)
    for net, side in table.items():
        if side == "across":
            bands.setdefault(net, set()).add(ACROSS_SLOTS[net][0])
    return {net: tuple(band for band in BANDS if band in held) for net, held in bands.items()}


def plan_lines(cell, found, bands, width):
    """Metal4 lines, each on a column of its own, as near as can be to the middle of the spans it joins."""
    table = sides(cell)
    wanted = {}
    for net, held in bands.items():
        side = table.get(net, "")
        rail = net in HOME.values()
        if len(held) == 2 or rail or side in ("top", "bottom"):
            spans = [(min(found[band][net]), max(found[band][net])) for band in held if net in found[band]]
            left, right = max(span[0] for span in spans), min(span[1] for span in spans)
            wanted[net] = ((left + right) / 2, max(span[1] for span in spans) - min(span[0] for span in spans), held, rail, side)
    columns = [round(EDGE + index * PITCH, 6) for index in range(int((width - 2 * EDGE) / PITCH + 1e-6) + 1)]
    lines, taken = {}, set()
    for net, (target, _, held, rail, side) in sorted(wanted.items(), key=lambda item: (item[1][1], item[0])):
        free = [x for x in columns if x not in taken]
        if not free:
            raise ValueError(f"{cell.name}: no free column for the Metal4 line of {net}")
        x = min(free, key=lambda column: (abs(column - target), column))
        taken.add(x)
        lines[net] = Line(x, held, rail, side)
    return lines


def intervals(cell, found, bands, lines, width):
    """{band: {net: (x0, x1)}} of the Metal3 tracks, across nets left out."""
    table, spans = sides(cell), {band: {} for band in BANDS}
    for net, held in bands.items():
        for band in held:
            if table.get(net) == "across" and ACROSS_SLOTS[net][0] == band:
                continue
            xs = list(found[band].get(net, []))
            if net in lines:
                xs.append(lines[net].x)
            x0, x1 = min(xs) - WIRE_END, max(xs) + WIRE_END
            short = WIRE_LEAST - (x1 - x0)
            if short > 0:
                x0, x1 = x0 - short / 2, x1 + short / 2
            shift = max(0.0, WIRE_SPACE / 2 - x0) - max(0.0, x1 - (width - WIRE_SPACE / 2))
            spans[band][net] = (floor_grid(x0 + shift), ceil_grid(x1 + shift))
    return spans


def left_edge(spans, pinned, blocked):
    """Slots by the left-edge rule, blocked slots left to the across tracks. Returns ({net: slot}, slot count)."""
    ends, slot_of = {}, dict(pinned)
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        slot = 0
        while slot in blocked or ends.get(slot, -1e9) + WIRE_SPACE > x0 + 1e-9:
            slot += 1
        ends[slot] = x1
        slot_of[net] = slot
    return slot_of, max([slot + 1 for slot in [*slot_of.values(), *blocked]], default=1)


def route(sheet, cell):
    """Everything that the drawing needs but the heights: spots, Metal4 lines, track spans and slots."""
    spots, width = place(sheet, cell)
    found = terminals(spots)
    bands = tracked(cell, found)
    lines = plan_lines(cell, found, bands, width)
    spans = intervals(cell, found, bands, lines, width)
    table = sides(cell)
    across = [net for net, side in table.items() if side == "across"]
    slots, counts = {}, {}
    for band in BANDS:
        pinned = {net: ACROSS_SLOTS[net][1] for net in across if ACROSS_SLOTS[net][0] == band}
        blocked = {slot for net, (home, slot) in ACROSS_SLOTS.items() if home == band} if across else set()
        slots[band], counts[band] = left_edge(spans[band], pinned, blocked)
    if across:
        over = [band for band in BANDS if counts[band] > DRIVER_SLOTS[band]]
        if over:
            raise ValueError(f"{cell.name} needs {counts} Metal3 slots, over the drivers' {DRIVER_SLOTS}")
        counts = dict(DRIVER_SLOTS)
    return {"spots": spots, "width": width, "found": found, "lines": lines, "spans": spans, "slots": slots,
            "counts": counts, "across": across}


# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------
def heights(cell, counts):
    """Row, slot, rail and well heights for the given slot counts."""
    tallest = {row: max([stage] + [rows.activ_height(rows.finger_width(device)) for device in cell.devices if ROW_OF[device.model] == row])
               for row, stage in (("n", cells.STAGE_WN_UM), ("p", cells.STAGE_WP_UM))}
    far_vss = any(ROW_OF[device.model] == "p" and "VSS" in (device.pins["d"], device.pins["g"], device.pins["s"])
                  for device in cell.devices)
    n_base = max(N_SLOT_BASE, VSS_RAIL / 2 + RAIL_CLEAR) if far_vss else N_SLOT_BASE
    n_slots = [round(n_base + index * SLOT_PITCH, 6) for index in range(counts["n"])]
    n_top = max(VSS_TAP[1] + PSD_OVER + PSD_TO_GATE + tallest["n"], n_slots[-1] - PAD_VIA)
    p_bottom = n_top + CHANNEL
    p_slots = [round(p_bottom - PAD_VIA + index * SLOT_PITCH, 6) for index in range(counts["p"])]
    p_top = p_bottom + tallest["p"]
    height = ceil_grid(max(p_top + PSD_TO_GATE + TAP_CLEAR + TAP_HEIGHT + TAP_IN_WELL, p_slots[-1] + VDD_RAIL / 2 + RAIL_CLEAR))
    return {"n_top": n_top, "p_bottom": p_bottom, "p_top": p_top, "height": height,
            "slots": {"n": n_slots, "p": p_slots},
            "rail": {"VSS": VSS_RAIL / 2, "VDD": height - VDD_RAIL / 2},
            "m2": {"n": (n_slots[0] - WIRE_END, n_top + PAD_VIA + WIRE_END),
                   "p": (p_bottom - PAD_VIA - WIRE_END, max(p_slots[-1], p_bottom + tallest["p"] / 2) + WIRE_END)},
            "well": ceil_grid((n_top + p_bottom) / 2)}


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def cut(sheet, name, x, y):
    sheet.box(name, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def stub(sheet, x, y0, y1, limits, down):
    """Metal2 from one cut to another, lengthened to the least area inside its band, towards the rail first."""
    lo, hi = min(y0, y1) - WIRE_END, max(y0, y1) + WIRE_END
    short = WIRE_LEAST - (hi - lo)
    if short > 0:
        if down:
            lo = min(lo, max(limits[0], lo - short))
            hi = max(hi, lo + WIRE_LEAST)
        else:
            hi = max(hi, min(limits[1], hi + short))
            lo = min(lo, hi - WIRE_LEAST)
    sheet.box("Metal2", x - WIRE / 2, lo, x + WIRE / 2, hi)


def strap(sheet, placed, pad, row):
    """Poly bar over the gate ends towards the channel, carried to the pad column. Returns the Via1 height."""
    gates, active = placed.gates, placed.active
    if row == "n":
        y0 = active.y1 + STRAP_NEAR
        pad_y0 = active.y1 + PAD_NEAR
    else:
        y0 = active.y0 - STRAP_NEAR - STRAP_HEIGHT
        pad_y0 = active.y0 - PAD_NEAR - PAD_HEIGHT
    half = STRAP_HEIGHT / 2
    left = min(min(gate.x0 for gate in gates), pad - half)
    right = max(max(gate.x1 for gate in gates), pad + half)
    sheet.box("GatPoly", left, y0, right, y0 + STRAP_HEIGHT)
    middle = y0 + half
    sheet.box("Cont", pad - CONTACT / 2, middle - CONTACT / 2, pad + CONTACT / 2, middle + CONTACT / 2)
    sheet.box("Metal1", pad - PAD_WIDTH / 2, pad_y0, pad + PAD_WIDTH / 2, pad_y0 + PAD_HEIGHT)
    via_y = pad_y0 + PAD_HEIGHT / 2
    cut(sheet, "Via1", pad, via_y)
    return via_y


def rail_stack(sheet, x, y):
    """Metal4 down to a rail's Metal1: Via3, Via2 and Via1 with square pads of the least area."""
    half = STACK_PAD / 2
    for cut_name, metal in (("Via3", "Metal3"), ("Via2", "Metal2"), ("Via1", None)):
        cut(sheet, cut_name, x, y)
        if metal:
            sheet.box(metal, x - half, y - half, x + half, y + half)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def draw(sheet, cell):
    plan = route(sheet, cell)
    size = heights(cell, plan["counts"])
    width, height = plan["width"], size["height"]
    track_y = {band: {net: size["slots"][band][slot] for net, slot in plan["slots"][band].items()} for band in BANDS}
    limits = size["m2"]
    rail_y = size["rail"]

    # devices, strips and gate pads
    for spot in plan["spots"]:
        device, row = spot.device, spot.row
        finger = rows.activ_height(rows.finger_width(device))
        y = size["n_top"] - finger if row == "n" else size["p_bottom"]
        placed = rows.at_x(sheet, device, spot.x, y)
        strips = placed.strips
        if [round(strip.cx, 3) for strip in strips] != [round(x, 3) for x, _ in spot.strips]:
            raise ValueError(f"{sheet.name}: {device.name}'s PCell strips are off the planned columns (l = {device.params['l']} um)")
        home = HOME[row]
        for strip, (x, net) in zip(strips, spot.strips):
            if net == home:
                rows.extend(sheet, strip, rail_y[home])
                continue
            sheet.box("Metal1", x - STRIP_PAD[0] / 2, strip.cy - STRIP_PAD[1] / 2, x + STRIP_PAD[0] / 2, strip.cy + STRIP_PAD[1] / 2)
            cut(sheet, "Via1", x, strip.cy)
            stub(sheet, x, strip.cy, track_y[row][net], limits[row], row == "n")
            cut(sheet, "Via2", x, track_y[row][net])
        gate = device.pins["g"]
        via_y = strap(sheet, placed, spot.pad, row)
        if gate == home:
            stub(sheet, spot.pad, via_y, rail_y[home], limits[row], row == "n")
            cut(sheet, "Via1", spot.pad, rail_y[home])
        else:
            stub(sheet, spot.pad, via_y, track_y[row][gate], limits[row], row == "n")
            cut(sheet, "Via2", spot.pad, track_y[row][gate])

    # Metal3 tracks
    for band in BANDS:
        for net, (x0, x1) in plan["spans"][band].items():
            y = track_y[band][net]
            sheet.box("Metal3", x0, y - WIRE / 2, x1, y + WIRE / 2)
    for net in plan["across"]:
        band, _ = ACROSS_SLOTS[net]
        y = track_y[band][net]
        sheet.box("Metal3", 0, y - WIRE / 2, width, y + WIRE / 2)
        for x0 in (0, width - PIN_LENGTH):
            sheet.pin("Metal3", net, Box(x0, y - WIRE / 2, x0 + PIN_LENGTH, y + WIRE / 2))

    # Metal4 lines
    for net, line in plan["lines"].items():
        ys = [track_y[band][net] for band in line.bands]
        for y in ys:
            cut(sheet, "Via3", line.x, y)
        if line.rail:
            ys.append(rail_y[net])
            rail_stack(sheet, line.x, rail_y[net])
        lo, hi = min(ys) - WIRE_END, max(ys) + WIRE_END
        if hi - lo < WIRE_LEAST:
            lo, hi = (lo + hi - WIRE_LEAST) / 2, (lo + hi + WIRE_LEAST) / 2
        lo, hi = (0.0 if line.side == "bottom" else lo), (height if line.side == "top" else hi)
        sheet.box("Metal4", line.x - WIRE / 2, lo, line.x + WIRE / 2, hi)
        if line.side == "top":
            sheet.pin("Metal4", net, Box(line.x - WIRE / 2, height - PIN_LENGTH, line.x + WIRE / 2, height))
        elif line.side == "bottom":
            sheet.pin("Metal4", net, Box(line.x - WIRE / 2, 0, line.x + WIRE / 2, PIN_LENGTH))

    # wells, implants, taps and rails
    p_row = Box(0, size["p_bottom"] - PSD_TO_GATE, width, size["p_top"] + PSD_TO_GATE)
    sheet.rect("pSD", p_row)
    sheet.box("NWell", 0, size["well"], width, height)
    tap_y = height - TAP_IN_WELL - TAP_HEIGHT
    rows.ntap(sheet, Box(VDD_TAP_INSET, tap_y, width - VDD_TAP_INSET, tap_y + TAP_HEIGHT))
    vdd = sheet.box("Metal1", 0, height - VDD_RAIL, width, height)
    rows.ptap(sheet, Box(VSS_TAP_INSET, VSS_TAP[0], width - VSS_TAP_INSET, VSS_TAP[1]))
    vss = sheet.box("Metal1", 0, 0, width, VSS_RAIL)
    sheet.pin("Metal1", "VDD", vdd)
    sheet.pin("Metal1", "VSS", vss)
    return Box(0, 0, width, height)
