# ==============================================================================
# detector.py: fixed-trip and autozeroed detectors round one inverter
# ==============================================================================
from isearchsizer.layout import bitcell, rows
from isearchsizer.layout.draw import Box, ceil_grid, floor_grid
from isearchsizer.layout.frame import NMOS_Y, TAP_HEIGHT, plan_for

# ------------------------------------------------------------------------------
# Floorplan (um); the transistor block sits inside the guard ring
# ------------------------------------------------------------------------------
CR_GAP        = 0.8    # C_R or C_Z plate to guard ring
VSS_RAIL      = (0.0, 0.6)
TRACK_N1      = 0.95
TRACK_MID_N   = 1.45
TRACK_SUM     = 1.95
RING_MARGIN   = 0.6
DEVICE_GAP    = 0.5
CR_TAB_INSET  = 1.0    # plate end to outer VSS tab of C_R
CR_TAB_PITCH  = 0.81
EVAL_SPACE    = 0.7    # EVALB line to EVAL line, clears their Metal2 via pads
SWITCH_CLEAR  = 0.33   # last MPI gate to MSW, keeps the RST pad off the MPI strap
PAD_SHIFT     = 0.2    # transmission gate pad right of its gate, clear of the SUM join
LINE_STEP     = 0.6    # gate pad to its control line, and RST line to RSTB line
LINE_CLEAR    = 0.6    # RSTB line to the hold device's ENB line
SUPPLY_X      = 0.4    # VDD drop from the bit cells' plate strap to the VDD rail


def layout_plan(cell):
    return plan_for(cell.frame)


# ------------------------------------------------------------------------------
# Cap beside the bit cells
# ------------------------------------------------------------------------------
def cap_row(sheet, w, l, side):
    """MIM box of a cap_cmim in the unit's row, and the TopMetal1 that its top plate needs besides the SUM strip."""
    # A cap shorter than the unit is centred on SUM, one as long or longer keeps the unit's bottom edge.
    unit_width, _, unit_mim, _ = bitcell.geometry(side)
    y0 = unit_mim.y0 + max(0.0, floor_grid((side - l) / 2))
    plate = sheet.footprint("cap_cmim", {"w": w, "l": l}, "TopMetal1").moved(bitcell.MIM_MARGIN, y0)
    strip = bitcell.sum_strip(unit_mim, 0, unit_width)
    unit_band = bitcell.band(sheet, side)
    shift, cover = 0.0, None
    if unit_band:
        cover = Box(0, unit_band.y0, plate.x1, unit_band.y1)
    elif plate.y0 < strip.y0 or plate.y1 > strip.y1:
        # A top plate standing out of the SUM strip is widened to TopMetal1's least width, and the cap moves
        # right until it keeps TopMetal1's least space from the last bit cell's plate.
        wide = plate.grown(max(0.0, ceil_grid((bitcell.TM1_LEAST - plate.width) / 2)), 0)
        unit_gap = unit_width - bitcell.top_plate(sheet, side, side).x1
        shift = max(0.0, ceil_grid(bitcell.TM1_LEAST - unit_gap - wide.x0))
        if wide.width > plate.width:
            cover = wide.moved(shift, 0)
    x0 = bitcell.MIM_MARGIN + shift
    return Box(x0, y0, x0 + w, y0 + l), cover


def place_cap(sheet, device, side):
    """Cap of the detector next to the bit cells. Returns its bottom plate (Metal5)."""
    w, l = device.params["w"], device.params["l"]
    mim, cover = cap_row(sheet, w, l, side)
    sheet.device("cap_cmim", {"w": w, "l": l}, mim.x0, mim.y0)
    if cover:
        sheet.rect("TopMetal1", cover)
    return mim.grown(bitcell.M5_ENCLOSURE)


def plate_tab(sheet, plate, x, metal):
    """Metal5 tab from a bottom plate down to a via stack from the given metal."""
    sheet.box("Metal5", x - 0.3, 0.05, x + 0.3, plate.y0 + 0.1)
    sheet.stack(metal, "Metal5", x, 0.3, along="y")


# ------------------------------------------------------------------------------
# Inverter block
# ------------------------------------------------------------------------------
def place_inverter(sheet, cell, x0, pmos_y):
    """Clock pair on the left, input pair beside it. Returns the placed pMOS and nMOS."""
    names = ("MPC", "MPI", "MNC", "MNI")
    devices = {name: cell.device(name) for name in names}
    width = {name: rows.footprint(sheet, device).width for name, device in devices.items()}
    mpi_x = x0 + width["MPC"] + DEVICE_GAP
    mni_x = floor_grid(mpi_x + (width["MPI"] - width["MNI"]) / 2)
    shift = max(0.0, x0 + width["MNC"] + DEVICE_GAP - mni_x)
    p = {"MPC": rows.at_x(sheet, devices["MPC"], x0, pmos_y),
         "MPI": rows.at_x(sheet, devices["MPI"], mpi_x + shift, pmos_y)}
    n = {"MNC": rows.at_x(sheet, devices["MNC"], x0, NMOS_Y),
         "MNI": rows.at_x(sheet, devices["MNI"], mni_x + shift, NMOS_Y)}
    return p, n


def wire_inverter(sheet, plan, p, n):
    """Strips to rails and tracks, N1 and P1, and the gate straps. Returns the pads of EVAL, EVALB and SUM."""
    # nMOS strips: clock pair sources on VSS, N1 and MID on tracks
    for index, strip in enumerate(n["MNC"].strips):
        if index % 2 == 0:
            rows.extend(sheet, strip, 0.2)
        else:
            rows.tap_strip(sheet, strip, TRACK_N1)
    for index, strip in enumerate(n["MNI"].strips):
        rows.tap_strip(sheet, strip, TRACK_N1 if index % 2 == 0 else TRACK_MID_N)
    n1_strips = n["MNC"].strips[1::2] + n["MNI"].strips[0::2]
    rows.track(sheet, min(s.x0 for s in n1_strips) - 0.1, max(s.x1 for s in n1_strips) + 0.1, TRACK_N1)

    # pMOS strips: clock pair sources on VDD, P1 and MID on tracks
    for index, strip in enumerate(p["MPC"].strips):
        if index % 2 == 0:
            rows.extend(sheet, strip, plan["vdd_y"])
        else:
            rows.tap_strip(sheet, strip, plan["track_p1"])
    for index, strip in enumerate(p["MPI"].strips):
        rows.tap_strip(sheet, strip, plan["track_p1"] if index % 2 == 0 else plan["track_mid_p"])
    p1_strips = p["MPC"].strips[1::2] + p["MPI"].strips[0::2]
    rows.track(sheet, min(s.x0 for s in p1_strips) - 0.1, max(s.x1 for s in p1_strips) + 0.1, plan["track_p1"])

    # gate straps
    return {"EVAL": rows.strap(sheet, n["MNC"], "top"), "EVALB": rows.strap(sheet, p["MPC"], "bottom"),
            "SUM_N": rows.strap(sheet, n["MNI"], "top"), "SUM_P": rows.strap(sheet, p["MPI"], "bottom")}


def pmos_select(sheet, placed):
    """One pSD box over the whole pMOS row."""
    row = placed[0].active
    for one in placed[1:]:
        row = row.united(one.active)
    sheet.rect("pSD", row.grown(0.18, 0.3))


def sum_net(sheet, n, pads, track_end, ring, rail_y):
    """Input gates joined in the channel, down to the SUM track, up to the TopMetal1 strip across the cell."""
    sum_x = floor_grid(n["MNI"].active.cx)
    sum_n, sum_p = pads["SUM_N"], pads["SUM_P"]
    sheet.box("Metal1", sum_x - 0.15, sum_n.y0, sum_x + 0.15, sum_p.y1)
    sheet.stack("Metal1", "Metal3", sum_x, sum_n.cy)
    rows.vline(sheet, sum_x, TRACK_SUM - 0.15, sum_n.cy + 0.15)
    sheet.cut("Via2", sum_x, TRACK_SUM)
    rows.track(sheet, sum_x - 0.2, track_end, TRACK_SUM)
    sheet.stack("Metal2", "TopMetal1", sum_x, TRACK_SUM)
    tm_bottom = TRACK_SUM - 0.21 - 0.42 - 0.1
    sheet.box("TopMetal1", sum_x - 0.82, tm_bottom, sum_x + 0.82, rail_y)
    sheet.box("TopMetal1", 0, rail_y - bitcell.SUM_WIDTH / 2, ring.x1, rail_y + bitcell.SUM_WIDTH / 2)
    sheet.pin("TopMetal1", "SUM", Box(0, rail_y - bitcell.SUM_WIDTH / 2, 1.0, rail_y + bitcell.SUM_WIDTH / 2))
    return sum_x


def mid_net(sheet, plan, n, p, sum_x, p_end, ring):
    """Both MID tracks joined on Metal3, out to the right on Metal2."""
    mid_x = sum_x - 0.75
    mid_strips_n = n["MNI"].strips[1::2]
    mid_strips_p = p["MPI"].strips[1::2]
    rows.track(sheet, min(mid_x - 0.2, mid_strips_n[0].x0 - 0.1), ring.x1, TRACK_MID_N)
    rows.track(sheet, min(mid_x - 0.2, mid_strips_p[0].x0 - 0.1), max(p_end, mid_strips_p[-1].x1 + 0.1), plan["track_mid_p"])
    sheet.cut("Via2", mid_x, TRACK_MID_N)
    sheet.cut("Via2", mid_x, plan["track_mid_p"])
    rows.vline(sheet, mid_x, TRACK_MID_N - 0.15, plan["track_mid_p"] + 0.15)
    sheet.pin("Metal2", "MID", Box(ring.x1 - 0.4, TRACK_MID_N - 0.13, ring.x1, TRACK_MID_N + 0.13))


def control_line(sheet, net, x, top, pad=None, reach=False):
    """Full-height Metal3 line of a control net, down to a gate pad if given; reach draws Metal1 from the pad to the line."""
    if reach:
        sheet.box("Metal1", pad.x0, pad.y0, x + 0.15, pad.y1)
    if pad:
        sheet.stack("Metal1", "Metal3", x, pad.cy)
    line = rows.vline(sheet, x, 0, top)
    sheet.pin("Metal3", net, Box(line.x0, top - 0.5, line.x1, top))


def clock_lines(sheet, p, n, pads, top):
    evalb_x = p["MPC"].active.x0 + 1.0
    control_line(sheet, "EVALB", evalb_x, top, pads["EVALB"])
    control_line(sheet, "EVAL", floor_grid(max(n["MNC"].active.cx, evalb_x + EVAL_SPACE)), top, pads["EVAL"])


def supplies(sheet, plan, ring, vdd_x0):
    """NWell with its VDD tap and rail, and the p+ guard ring on VSS. Returns the VDD rail."""
    nwell = Box(ring.x0 + rows.RING_WIDTH + 0.3, plan["pmos_y"] - rows.PSD_OVER - 0.28, ring.x1 - rows.RING_WIDTH - 0.3, plan["nwell_top"])
    sheet.rect("NWell", nwell)
    tap = Box(nwell.x0 + 0.35, plan["tap_y"], nwell.x1 - 0.35, plan["tap_y"] + TAP_HEIGHT)
    rows.ntap(sheet, tap)
    vdd = sheet.box("Metal2", vdd_x0, tap.y0, ring.x1, tap.y1)
    for x in range(int(tap.x0) + 1, int(tap.x1), 2):
        sheet.cut("Via1", x, tap.cy)
    sheet.pin("Metal2", "VDD", Box(ring.x1 - 0.4, vdd.y0, ring.x1, vdd.y1))

    # guard ring on VSS
    rows.ptap_ring(sheet, ring)
    sheet.pin("Metal1", "VSS", Box(0, VSS_RAIL[0], 1.0, VSS_RAIL[1]))
    return vdd


# ------------------------------------------------------------------------------
# Fixed trip: C_R on VSS, reset nMOS from SUM to VSS
# ------------------------------------------------------------------------------
def draw(sheet, cell):
    plan = layout_plan(cell)
    top = plan["height"]
    side = cell.device("CR").params["l"]
    rail_y = bitcell.rail_y(bitcell.geometry(side)[2])

    # reference capacitor, same rows as the bit cells
    plate = place_cap(sheet, cell.device("CR"), side)
    tabs = (plate.x0 + CR_TAB_INSET, plate.cx, plate.x1 - CR_TAB_INSET)
    if plate.width < 2 * (CR_TAB_INSET + CR_TAB_PITCH):
        tabs = (plate.cx,)
    for x in map(floor_grid, tabs):
        plate_tab(sheet, plate, x, "Metal1")
    ring_x = plate.x1 + CR_GAP
    sheet.box("Metal1", 0, VSS_RAIL[0], ring_x + 0.1, VSS_RAIL[1])

    # transistors
    p, n = place_inverter(sheet, cell, ring_x + rows.RING_WIDTH + RING_MARGIN, plan["pmos_y"])
    switch = cell.device("MSW")
    switch_y = plan["nmos_top"] - rows.activ_height(rows.finger_width(switch))
    switch_x = max(n["MNI"].active.x1 + DEVICE_GAP, p["MPI"].gates[-1].x1 + SWITCH_CLEAR)
    n["MSW"] = rows.at_x(sheet, switch, switch_x, switch_y)
    right = max(n["MSW"].active.x1, p["MPI"].active.x1) + 1.4
    ring = Box(ring_x, 0, right + RING_MARGIN + rows.RING_WIDTH, top)

    # inverter, and the switch on SUM and VSS
    pads = wire_inverter(sheet, plan, p, n)
    pmos_select(sheet, [p["MPC"], p["MPI"]])
    switch_sum, switch_vss = n["MSW"].strips
    rows.tap_strip(sheet, switch_sum, TRACK_SUM)
    rows.extend(sheet, switch_vss, 0.2)

    # RST pad on a poly jog above the switch
    gate = n["MSW"].gates[0]
    sheet.box("GatPoly", gate.x0, gate.y1 - 0.02, gate.x1, gate.y1 + 0.3)
    rst_poly = sheet.box("GatPoly", gate.x0, gate.y1 + 0.25, gate.x0 + 0.5, gate.y1 + 0.58)
    rst_cut = sheet.contacts(Box(rst_poly.x0 + 0.1, rst_poly.y0, rst_poly.x1, rst_poly.y1))
    rst_pad = sheet.box("Metal1", rst_cut.x0 - 0.05, rst_cut.y0 - 0.07, rst_cut.x1 + 0.05, rst_cut.y1 + 0.07)

    # SUM, MID, control lines
    sum_x = sum_net(sheet, n, pads, switch_sum.x1 + 0.1, ring, rail_y)
    mid_net(sheet, plan, n, p, sum_x, 0.0, ring)
    clock_lines(sheet, p, n, pads, top)
    control_line(sheet, "RST", rst_pad.cx + LINE_STEP, top, rst_pad, reach=True)

    supplies(sheet, plan, ring, ring.x0 - 0.1)
    return Box(0, 0, ring.x1, top)


# ------------------------------------------------------------------------------
# Autozeroed: C_Z on REF, transmission gate from SUM to MID, hold nMOS on MID
# ------------------------------------------------------------------------------
def draw_autozeroed(sheet, cell):
    plan = layout_plan(cell)
    top = plan["height"]
    side = cell.frame["unit_side_um"]
    rail_y = bitcell.rail_y(bitcell.geometry(side)[2])

    # C_Z, its plate on the REF line
    plate = place_cap(sheet, cell.device("CZ"), side)
    ref_x = floor_grid(plate.cx)
    plate_tab(sheet, plate, ref_x, "Metal3")
    control_line(sheet, "REF", ref_x, top)
    ring_x = plate.x1 + CR_GAP
    sheet.box("Metal1", 0, VSS_RAIL[0], ring_x + 0.1, VSS_RAIL[1])

    # transistors: the gate's pMOS over its nMOS, the hold nMOS right of the gate's lines
    p, n = place_inverter(sheet, cell, ring_x + rows.RING_WIDTH + RING_MARGIN, plan["pmos_y"])
    gate_n, gate_p, hold = (cell.device(name) for name in ("MTN", "MTP", "MNH"))
    gate_x = max(n["MNI"].active.x1, p["MPI"].active.x1) + DEVICE_GAP
    n["MTN"] = rows.at_x(sheet, gate_n, gate_x, plan["nmos_top"] - rows.activ_height(rows.finger_width(gate_n)))
    p["MTP"] = rows.at_x(sheet, gate_p, gate_x, plan["pmos_y"])
    rst_pad = rows.strap(sheet, n["MTN"], "top", shift=PAD_SHIFT)
    rstb_pad = rows.strap(sheet, p["MTP"], "bottom", shift=PAD_SHIFT)
    rst_x = ceil_grid(max(rst_pad.cx, rstb_pad.cx) + LINE_STEP)
    rstb_x = rst_x + LINE_STEP
    hold_gate = rows.footprint(sheet, hold).width / 2
    hold_x = ceil_grid(max(n["MTN"].active.x1 + DEVICE_GAP, rstb_x + LINE_CLEAR - hold_gate))
    n["MNH"] = rows.at_x(sheet, hold, hold_x, plan["nmos_top"] - rows.activ_height(rows.finger_width(hold)))
    enb_pad = rows.strap(sheet, n["MNH"], "top")
    right = max(n["MNH"].active.x1, p["MTP"].active.x1, enb_pad.x1) + 0.9
    ring = Box(ring_x, 0, right + RING_MARGIN + rows.RING_WIDTH, top)

    # inverter, and the transmission gate's SUM strips joined through the channel
    pads = wire_inverter(sheet, plan, p, n)
    pmos_select(sheet, [p["MPC"], p["MPI"], p["MTP"]])
    sum_strip_n, mid_strip_n = n["MTN"].strips
    sum_strip_p, mid_strip_p = p["MTP"].strips
    sheet.box("Metal1", sum_strip_n.x0, sum_strip_n.y1 - 0.05, sum_strip_n.x1, sum_strip_p.y0 + 0.05)
    rows.tap_strip(sheet, sum_strip_n, TRACK_SUM)
    rows.tap_strip(sheet, mid_strip_n, TRACK_MID_N)
    rows.tap_strip(sheet, mid_strip_p, plan["track_mid_p"])

    # hold nMOS from MID to VSS
    hold_mid, hold_vss = n["MNH"].strips
    rows.tap_strip(sheet, hold_mid, TRACK_MID_N)
    rows.extend(sheet, hold_vss, 0.2)

    # SUM, MID, control lines
    sum_x = sum_net(sheet, n, pads, sum_strip_n.x1 + 0.1, ring, rail_y)
    mid_net(sheet, plan, n, p, sum_x, mid_strip_p.x1 + 0.1, ring)
    clock_lines(sheet, p, n, pads, top)
    control_line(sheet, "RST", rst_x, top, rst_pad, reach=True)
    control_line(sheet, "RSTB", rstb_x, top, rstb_pad, reach=True)
    control_line(sheet, "ENB", floor_grid(enb_pad.cx), top, enb_pad)

    # The don't-care plates of the bit cells reach VDD through their strap, which meets this drop.
    vdd = supplies(sheet, plan, ring, 0.0)
    strap = bitcell.STRAP_WIDTH / 2
    sheet.box("Metal3", 0, rail_y - strap, SUPPLY_X + 0.15, rail_y + strap)
    rows.vline(sheet, SUPPLY_X, rail_y - strap, vdd.cy + 0.15)
    sheet.cut("Via2", SUPPLY_X, vdd.cy)
    return Box(0, 0, ring.x1, top)
