# ==============================================================================
# detector.py: C_R, reset switch and clocked neuron inverter
# ==============================================================================
from isearchsizer.layout import bitcell, rows
from isearchsizer.layout.draw import Box, ceil_grid, floor_grid

# ------------------------------------------------------------------------------
# Floorplan (um); the transistor block sits inside the guard ring
# ------------------------------------------------------------------------------
CR_GAP        = 0.8    # C_R plate to guard ring
VSS_RAIL      = (0.0, 0.6)
TRACK_N1      = 0.95
TRACK_MID_N   = 1.45
TRACK_SUM     = 1.95
NMOS_Y        = 2.45
CHANNEL       = 1.2
ZONE_GAP      = 0.5    # pMOS Activ top to first pMOS track
TRACK_PITCH   = 0.5
RING_MARGIN   = 0.6
DEVICE_GAP    = 0.5
NWELL_OVER    = 0.31
TAP_HEIGHT    = 0.36
CR_TAB_INSET  = 1.0    # plate end to outer VSS tab of C_R
CR_TAB_PITCH  = 0.81
EVAL_SPACE    = 0.7    # EVALB line to EVAL line, clears their Metal2 via pads
SWITCH_CLEAR  = 0.33   # last MPI gate to MSW, keeps the RST pad off the MPI strap


def layout_plan(cell):
    return plan_for(cell.frame)


def plan_for(frame):
    """Heights of the detector rows, shared with the latch so that rails line up."""
    from isearchsizer.layout import latch   # latch reads this module at import

    nmos_top = NMOS_Y + rows.activ_height(frame["finger_n_um"])
    pmos_y = nmos_top + CHANNEL
    pmos_top = pmos_y + rows.activ_height(frame["finger_p_um"])
    track_p1 = pmos_top + ZONE_GAP
    track_mid_p = track_p1 + TRACK_PITCH
    tap_y = max(track_mid_p + 0.45, latch.tap_least(frame["latch_p_um"]))
    nwell_top = tap_y + TAP_HEIGHT + NWELL_OVER
    ring_y = nwell_top + 0.3
    return {"nmos_top": nmos_top, "pmos_y": pmos_y, "pmos_top": pmos_top,
            "track_p1": track_p1, "track_mid_p": track_mid_p, "tap_y": tap_y, "nwell_top": nwell_top,
            "height": ring_y + rows.RING_WIDTH, "vdd_y": tap_y + TAP_HEIGHT / 2}


def reference_row(sheet, reference):
    """MIM box of C_R in the unit's row, and the TopMetal1 that its top plate needs besides the SUM strip."""
    w, l = reference.params["w"], reference.params["l"]
    unit_width, _, unit_mim, _ = bitcell.geometry(l)
    plate = bitcell.top_plate(sheet, w, l)
    strip = bitcell.sum_strip(unit_mim, 0, unit_width)
    unit_band = bitcell.band(sheet, l)
    shift, cover = 0.0, None
    if unit_band:
        cover = Box(0, unit_band.y0, plate.x1, unit_band.y1)
    elif plate.y0 < strip.y0 or plate.y1 > strip.y1:
        # A top plate standing out of the SUM strip is widened to TopMetal1's least width, and C_R moves
        # right until it keeps TopMetal1's least space from the last bit cell's plate.
        wide = plate.grown(max(0.0, ceil_grid((bitcell.TM1_LEAST - plate.width) / 2)), 0)
        unit_gap = unit_width - bitcell.top_plate(sheet, l, l).x1
        shift = max(0.0, ceil_grid(bitcell.TM1_LEAST - unit_gap - wide.x0))
        if wide.width > plate.width:
            cover = wide.moved(shift, 0)
    x0 = bitcell.MIM_MARGIN + shift
    return Box(x0, unit_mim.y0, x0 + w, unit_mim.y0 + l), cover


def draw(sheet, cell):
    plan = layout_plan(cell)
    top = plan["height"]
    _, _, mim_unit, _ = bitcell.geometry(cell.device("CR").params["l"])
    rail_y = bitcell.rail_y(mim_unit)

    # reference capacitor, same rows as the bit cells
    reference = cell.device("CR")
    mim, cover = reference_row(sheet, reference)
    sheet.device("cap_cmim", {"w": reference.params["w"], "l": reference.params["l"]}, mim.x0, mim.y0)
    if cover:
        sheet.rect("TopMetal1", cover)
    plate = mim.grown(bitcell.M5_ENCLOSURE)
    tabs = (plate.x0 + CR_TAB_INSET, plate.cx, plate.x1 - CR_TAB_INSET)
    if plate.width < 2 * (CR_TAB_INSET + CR_TAB_PITCH):
        tabs = (plate.cx,)
    for x in map(floor_grid, tabs):
        sheet.box("Metal5", x - 0.3, 0.05, x + 0.3, plate.y0 + 0.1)
        sheet.stack("Metal1", "Metal5", x, 0.3, along="y")
    ring_x = plate.x1 + CR_GAP
    sheet.box("Metal1", 0, VSS_RAIL[0], ring_x + 0.1, VSS_RAIL[1])

    # transistors
    x0 = ring_x + rows.RING_WIDTH + RING_MARGIN
    pmos_y = plan["pmos_y"]
    devices = {name: cell.device(name) for name in ("MPC", "MPI", "MNC", "MNI", "MSW")}
    width = {name: rows.footprint(sheet, device).width for name, device in devices.items()}
    mpi_x = x0 + width["MPC"] + DEVICE_GAP
    mni_x = floor_grid(mpi_x + (width["MPI"] - width["MNI"]) / 2)
    shift = max(0.0, x0 + width["MNC"] + DEVICE_GAP - mni_x)
    p = {"MPC": rows.at_x(sheet, devices["MPC"], x0, pmos_y),
         "MPI": rows.at_x(sheet, devices["MPI"], mpi_x + shift, pmos_y)}
    n = {"MNC": rows.at_x(sheet, devices["MNC"], x0, NMOS_Y),
         "MNI": rows.at_x(sheet, devices["MNI"], mni_x + shift, NMOS_Y)}
    switch_y = plan["nmos_top"] - rows.activ_height(rows.finger_width(devices["MSW"]))
    switch_x = max(n["MNI"].active.x1 + DEVICE_GAP, p["MPI"].gates[-1].x1 + SWITCH_CLEAR)
    n["MSW"] = rows.at_x(sheet, devices["MSW"], switch_x, switch_y)
    right = max(n["MSW"].active.x1, p["MPI"].active.x1) + 1.4
    ring = Box(ring_x, 0, right + RING_MARGIN + rows.RING_WIDTH, top)

    # nMOS strips: clock pair sources on VSS, N1 and MID on tracks
    for index, strip in enumerate(n["MNC"].strips):
        if index % 2 == 0:
            rows.extend(sheet, strip, 0.2)
        else:
            rows.tap_strip(sheet, strip, TRACK_N1)
    for index, strip in enumerate(n["MNI"].strips):
        rows.tap_strip(sheet, strip, TRACK_N1 if index % 2 == 0 else TRACK_MID_N)
    switch_sum, switch_vss = n["MSW"].strips
    rows.tap_strip(sheet, switch_sum, TRACK_SUM)
    rows.extend(sheet, switch_vss, 0.2)
    n1_strips = n["MNC"].strips[1::2] + n["MNI"].strips[0::2]
    rows.track(sheet, min(s.x0 for s in n1_strips) - 0.1, max(s.x1 for s in n1_strips) + 0.1, TRACK_N1)

    row = p["MPC"].active.united(p["MPI"].active)
    sheet.rect("pSD", row.grown(0.18, 0.3))

    # pMOS strips: clock pair sources on VDD, P1 and MID on tracks
    vdd_y = plan["vdd_y"]
    for index, strip in enumerate(p["MPC"].strips):
        if index % 2 == 0:
            rows.extend(sheet, strip, vdd_y)
        else:
            rows.tap_strip(sheet, strip, plan["track_p1"])
    for index, strip in enumerate(p["MPI"].strips):
        rows.tap_strip(sheet, strip, plan["track_p1"] if index % 2 == 0 else plan["track_mid_p"])
    p1_strips = p["MPC"].strips[1::2] + p["MPI"].strips[0::2]
    rows.track(sheet, min(s.x0 for s in p1_strips) - 0.1, max(s.x1 for s in p1_strips) + 0.1, plan["track_p1"])

    # gate straps
    eval_pad = rows.strap(sheet, n["MNC"], "top")
    evalb_pad = rows.strap(sheet, p["MPC"], "bottom")
    sum_n = rows.strap(sheet, n["MNI"], "top")
    sum_p = rows.strap(sheet, p["MPI"], "bottom")
    gate = n["MSW"].gates[0]
    sheet.box("GatPoly", gate.x0, gate.y1 - 0.02, gate.x1, gate.y1 + 0.3)
    rst_poly = sheet.box("GatPoly", gate.x0, gate.y1 + 0.25, gate.x0 + 0.5, gate.y1 + 0.58)
    rst_cut = sheet.contacts(Box(rst_poly.x0 + 0.1, rst_poly.y0, rst_poly.x1, rst_poly.y1))
    rst_pad = sheet.box("Metal1", rst_cut.x0 - 0.05, rst_cut.y0 - 0.07, rst_cut.x1 + 0.05, rst_cut.y1 + 0.07)

    # SUM: gates joined in the channel, down to its track, up to TopMetal1
    sum_x = floor_grid(n["MNI"].active.cx)
    sheet.box("Metal1", sum_x - 0.15, sum_n.y0, sum_x + 0.15, sum_p.y1)
    sheet.stack("Metal1", "Metal3", sum_x, sum_n.cy)
    rows.vline(sheet, sum_x, TRACK_SUM - 0.15, sum_n.cy + 0.15)
    sheet.cut("Via2", sum_x, TRACK_SUM)
    rows.track(sheet, sum_x - 0.2, switch_sum.x1 + 0.1, TRACK_SUM)
    sheet.stack("Metal2", "TopMetal1", sum_x, TRACK_SUM)
    tm_bottom = TRACK_SUM - 0.21 - 0.42 - 0.1
    sheet.box("TopMetal1", sum_x - 0.82, tm_bottom, sum_x + 0.82, rail_y)
    sheet.box("TopMetal1", 0, rail_y - bitcell.SUM_WIDTH / 2, ring.x1, rail_y + bitcell.SUM_WIDTH / 2)
    sheet.pin("TopMetal1", "SUM", Box(0, rail_y - bitcell.SUM_WIDTH / 2, 1.0, rail_y + bitcell.SUM_WIDTH / 2))

    # MID: both tracks joined on Metal3, out to the right on Metal2
    mid_x = sum_x - 0.75
    mid_strips_n = n["MNI"].strips[1::2]
    mid_strips_p = p["MPI"].strips[1::2]
    rows.track(sheet, min(mid_x - 0.2, mid_strips_n[0].x0 - 0.1), ring.x1, TRACK_MID_N)
    rows.track(sheet, min(mid_x - 0.2, mid_strips_p[0].x0 - 0.1), mid_strips_p[-1].x1 + 0.1, plan["track_mid_p"])
    sheet.cut("Via2", mid_x, TRACK_MID_N)
    sheet.cut("Via2", mid_x, plan["track_mid_p"])
    rows.vline(sheet, mid_x, TRACK_MID_N - 0.15, plan["track_mid_p"] + 0.15)
    sheet.pin("Metal2", "MID", Box(ring.x1 - 0.4, TRACK_MID_N - 0.13, ring.x1, TRACK_MID_N + 0.13))

    # control lines on Metal3, full height
    evalb_x = p["MPC"].active.x0 + 1.0
    lines = {"EVALB": (evalb_x, evalb_pad), "EVAL": (floor_grid(max(n["MNC"].active.cx, evalb_x + EVAL_SPACE)), eval_pad),
             "RST": (rst_pad.cx + 0.6, rst_pad)}
    for net, (x, pad) in lines.items():
        if net == "RST":
            sheet.box("Metal1", pad.x0, pad.y0, x + 0.15, pad.y1)
        sheet.stack("Metal1", "Metal3", x, pad.cy)
        line = rows.vline(sheet, x, 0, top)
        sheet.pin("Metal3", net, Box(line.x0, top - 0.5, line.x1, top))

    # wells, taps, supply
    nwell = Box(ring.x0 + rows.RING_WIDTH + 0.3, pmos_y - rows.PSD_OVER - 0.28, ring.x1 - rows.RING_WIDTH - 0.3, plan["nwell_top"])
    sheet.rect("NWell", nwell)
    tap = Box(nwell.x0 + 0.35, plan["tap_y"], nwell.x1 - 0.35, plan["tap_y"] + TAP_HEIGHT)
    rows.ntap(sheet, tap)
    vdd = sheet.box("Metal2", ring.x0 - 0.1, tap.y0, ring.x1, tap.y1)
    for x in range(int(tap.x0) + 1, int(tap.x1), 2):
        sheet.cut("Via1", x, tap.cy)
    sheet.pin("Metal2", "VDD", Box(ring.x1 - 0.4, vdd.y0, ring.x1, vdd.y1))

    # guard ring on VSS
    rows.ptap_ring(sheet, ring)
    sheet.pin("Metal1", "VSS", Box(0, VSS_RAIL[0], 1.0, VSS_RAIL[1]))
    return Box(0, 0, ring.x1, top)
