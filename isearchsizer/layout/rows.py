# ==============================================================================
# rows.py: transistor rows, gate straps, tracks and rings
# ==============================================================================
from isearchsizer.layout.draw import Box

# ------------------------------------------------------------------------------
# Rules used here (um)
# ------------------------------------------------------------------------------
STRAP_NEAR    = 0.15   # Activ edge to poly strap
STRAP_HEIGHT  = 0.33
PAD_INSET     = 0.05   # poly strap edge to Metal1 pad edge
PAD_LEAST     = 0.36   # poly strap width that holds a contact
TRACK_WIDTH   = 0.26
RING_WIDTH    = 0.36
PSD_OVER      = 0.03
LANDING       = 0.3    # least Activ height of a kit MOS PCell, its contact landings


def at_x(sheet, device, x, y):
    return sheet.device(device.model, _params(device), x, y)


def footprint(sheet, device):
    """Activ box of a device's PCell, lower left corner at the origin."""
    return sheet.footprint(device.model, _params(device))


def _params(device):
    return {"w": device.params["w"], "l": device.params["l"], "ng": device.params["ng"]}


def finger_width(device):
    return device.params["w"] / device.params["ng"]


def activ_height(finger):
    """Activ height of a row of fingers; the PCell draws narrow fingers on full-height landings."""
    return max(finger, LANDING)


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------
def strap(sheet, placed, side, shift=0.0):
    """Poly strap over the gate ends on one side, with a Metal1 pad, moved right by shift. Returns the pad."""
    gates, active = placed.gates, placed.active
    left = min(gate.x0 for gate in gates)
    right = max(gate.x1 for gate in gates)
    if right - left < PAD_LEAST:
        middle = (left + right) / 2
        left, right = middle - PAD_LEAST / 2, middle + PAD_LEAST / 2
    left, right = left + shift, right + shift

    # A moved strap leaves the gate's own end beside it, which runs the strap's full height to keep poly width.
    overlap = STRAP_HEIGHT if shift else 0.02
    if side == "top":
        y0 = active.y1 + STRAP_NEAR
        y1 = y0 + STRAP_HEIGHT
        for gate in gates:
            sheet.box("GatPoly", gate.x0, gate.y1 - 0.02, gate.x1, y0 + overlap)
    else:
        y1 = active.y0 - STRAP_NEAR
        y0 = y1 - STRAP_HEIGHT
        for gate in gates:
            sheet.box("GatPoly", gate.x0, y1 - overlap, gate.x1, gate.y0 + 0.02)
    poly = sheet.box("GatPoly", left, y0, right, y1)
    cuts = sheet.contacts(poly)
    grow = max(0.05, (0.09 / (poly.height - 2 * PAD_INSET + 0.02) - cuts.width) / 2 + 0.005)
    return sheet.box("Metal1", cuts.x0 - grow, poly.y0 + PAD_INSET - 0.01, cuts.x1 + grow, poly.y1 - PAD_INSET + 0.01)


# ------------------------------------------------------------------------------
# Source and drain strips
# ------------------------------------------------------------------------------
def extend(sheet, strip, y):
    """Metal1 from a strip to y."""
    return sheet.box("Metal1", strip.x0, min(strip.y0, y), strip.x1, max(strip.y1, y))


def tap_strip(sheet, strip, y):
    """A strip down or up to a Metal2 track at y, with its Via1."""
    extend(sheet, strip, y)
    sheet.cut("Via1", strip.cx, y, along="y")


def track(sheet, x0, x1, y, layer="Metal2", width=TRACK_WIDTH):
    return sheet.box(layer, x0, y - width / 2, x1, y + width / 2)


def vline(sheet, x, y0, y1, layer="Metal3", width=0.3):
    return sheet.box(layer, x - width / 2, y0, x + width / 2, y1)


# ------------------------------------------------------------------------------
# Taps and rings
# ------------------------------------------------------------------------------
def ptap_ring(sheet, outer, width=RING_WIDTH):
    """Closed p+ ring with contacts all round and Metal1 over it."""
    sheet.ring("Activ", outer, width)
    sheet.ring("pSD", outer.grown(PSD_OVER), width + 2 * PSD_OVER)
    sheet.ring("Metal1", outer, width)
    inner = outer.grown(-width)
    for box in (Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                Box(outer.x0, inner.y0 + 0.1, inner.x0, inner.y1 - 0.1), Box(inner.x1, inner.y0 + 0.1, outer.x1, inner.y1 - 0.1)):
        sheet.contacts(box)
    return inner


def ntap(sheet, box):
    """n+ tap in NWell: Activ without pSD, contacts and Metal1."""
    sheet.rect("Activ", box)
    sheet.contacts(box)
    sheet.rect("Metal1", box)


def ptap(sheet, box):
    sheet.rect("Activ", box)
    sheet.rect("pSD", box.grown(PSD_OVER))
    sheet.contacts(box)
    sheet.rect("Metal1", box)
