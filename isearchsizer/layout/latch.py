# ==============================================================================
# latch.py: clocked-CMOS match latch
# ==============================================================================
from isearchsizer.layout import rows
from isearchsizer.layout.draw import Box
from isearchsizer.layout.frame import LATCH_CHANNEL, LATCH_NMOS_TOP, LATCH_P_TRACKS, NWELL_OVER, TAP_HEIGHT, plan_for

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# Columns hold an nMOS under a pMOS; strips are (left, right) nets.
COLUMNS = [
    ("MNF1", ("VSS", "NF1"),   "MPF1", ("VDD", "PF1")),
    ("MNF2", ("NF1", "MATCH"), "MPF2", ("PF1", "MATCH")),
    ("MNR",  ("MATCH", "VSS"), "MPB3", ("MATCH", "PB2")),
    ("MNB1", ("VSS", "NB1"),   "MPB2", ("PB2", "PB1")),
    ("MNB2", ("NB1", "MATCH"), "MPB1", ("PB1", "VDD")),
    ("MNK",  ("VSS", "MB"),    "MPK",  ("VDD", "MB")),
]
PORT_LINES    = {"RST": 0.6, "LATB": 1.3, "LAT": 2.0}
FIRST_COLUMN  = 2.8
COLUMN_PITCH  = 1.3
N_TRACKS      = {"LAT": 0.95, "MID": 1.45, "LATB": 1.95, "RST": 2.45, "MB": 0.95, "MATCH": 1.45}
EDGE          = 1.0


def draw(sheet, cell):
    height = plan_for(cell.frame)
    pmos_y = LATCH_NMOS_TOP + LATCH_CHANNEL
    devices = {device.name: device for device in cell.devices}
    nets = {device.name: device.pins for device in cell.devices}

    # devices: nMOS tops aligned, pMOS bottoms aligned
    n, p = {}, {}
    for index, (n_name, _, p_name, _) in enumerate(COLUMNS):
        x = FIRST_COLUMN + index * COLUMN_PITCH
        n[n_name] = rows.at_x(sheet, devices[n_name], x, LATCH_NMOS_TOP - rows.activ_height(rows.finger_width(devices[n_name])))
        p[p_name] = rows.at_x(sheet, devices[p_name], x, pmos_y)
    right = FIRST_COLUMN + (len(COLUMNS) - 1) * COLUMN_PITCH + 0.81 + EDGE
    p_top = max(one.active.y1 for one in p.values())
    p_tracks = {net: p_top + offset for net, offset in LATCH_P_TRACKS.items()}
    vdd_y, tap_y = height["vdd_y"], height["tap_y"]

    # strips: rails, jumpers between neighbours, taps to tracks
    for row, placed, rail_y, tracks, jumper_y in (("n", n, 0.2, N_TRACKS, LATCH_NMOS_TOP - 0.15), ("p", p, vdd_y, p_tracks, pmos_y + 0.15)):
        names = [column[0 if row == "n" else 2] for column in COLUMNS]
        strip_nets = [column[1 if row == "n" else 3] for column in COLUMNS]
        for index, name in enumerate(names):
            for side, strip in enumerate(placed[name].strips):
                net = strip_nets[index][side]
                if net in ("VSS", "VDD"):
                    rows.extend(sheet, strip, rail_y)
            if index + 1 < len(names) and strip_nets[index][1] == strip_nets[index + 1][0]:
                left, right_strip = placed[name].strips[1], placed[names[index + 1]].strips[0]
                sheet.box("Metal1", left.x0, jumper_y - 0.1, right_strip.x1, jumper_y + 0.1)
    for name, side, net in (("MNR", 0, "MATCH"), ("MNB2", 1, "MATCH"), ("MNK", 1, "MB")):
        rows.tap_strip(sheet, n[name].strips[side], N_TRACKS[net])
    rows.tap_strip(sheet, p["MPK"].strips[1], p_tracks["MB"])

    # inverter outputs joined through the channel
    for n_name, p_name in (("MNF2", "MPF2"), ("MNK", "MPK")):
        low, high = n[n_name].strips[1], p[p_name].strips[1]
        sheet.box("Metal1", low.x0, low.y1 - 0.05, low.x1, high.y0 + 0.05)

    # gates: shared columns get one pad on a poly jog, split ones a pad each
    down_pads, up_pads = {}, {}
    for n_name, _, p_name, _ in COLUMNS:
        gate_n, gate_p = n[n_name].gates[0], p[p_name].gates[0]
        net_n, net_p = nets[n_name]["g"], nets[p_name]["g"]
        if net_n == net_p:
            sheet.box("GatPoly", gate_n.x0, gate_n.y1 - 0.02, gate_n.x1, gate_p.y0 + 0.02)
            middle = (LATCH_NMOS_TOP + pmos_y) / 2
            jog = sheet.box("GatPoly", gate_n.x0 - 0.42, middle - 0.165, gate_n.x1, middle + 0.165)
            cut = sheet.contacts(Box(jog.x0, jog.y0, jog.x0 + 0.3, jog.y1))
            pad = sheet.box("Metal1", cut.x0 - 0.1, cut.y0 - 0.07, cut.x1 + 0.1, cut.y1 + 0.07)
            down_pads[(n_name, net_n)] = pad
        else:
            down_pads[(n_name, net_n)] = rows.strap(sheet, n[n_name], "top")
            up_pads[(p_name, net_p)] = rows.strap(sheet, p[p_name], "bottom")

    # pads to their tracks on Metal3
    spans = {}
    for (name, net), pad in down_pads.items():
        y = N_TRACKS[net]
        sheet.stack("Metal1", "Metal3", pad.cx, pad.cy)
        rows.vline(sheet, pad.cx, y - 0.15, pad.cy + 0.15)
        sheet.cut("Via2", pad.cx, y)
        spans.setdefault(("n", net), []).append(pad.cx)
    for (name, net), pad in up_pads.items():
        y = p_tracks[net]
        sheet.stack("Metal1", "Metal3", pad.cx, pad.cy)
        rows.vline(sheet, pad.cx, pad.cy - 0.15, y + 0.15)
        sheet.cut("Via2", pad.cx, y)
        spans.setdefault(("p", net), []).append(pad.cx)

    # tracks
    spans[("n", "MID")].append(0.0)
    spans[("n", "MATCH")] += [n["MNR"].strips[0].cx, n["MNB2"].strips[1].cx, right]
    spans[("n", "MB")].append(n["MNK"].strips[1].cx)
    spans[("p", "MB")].append(p["MPK"].strips[1].cx)
    for net, x in PORT_LINES.items():
        spans[("n", net)].append(x)
        spans[("p", net)].append(x)
    for (row, net), xs in spans.items():
        y = N_TRACKS[net] if row == "n" else p_tracks[net]
        rows.track(sheet, min(xs) - 0.2, max(xs) + 0.2, y)

    # control lines
    for net, x in PORT_LINES.items():
        line = rows.vline(sheet, x, 0, height["height"])
        sheet.cut("Via2", x, N_TRACKS[net])
        sheet.cut("Via2", x, p_tracks[net])
        sheet.pin("Metal3", net, Box(line.x0, height["height"] - 0.5, line.x1, height["height"]))
    sheet.pin("Metal2", "MID", Box(0, N_TRACKS["MID"] - 0.13, 0.4, N_TRACKS["MID"] + 0.13))
    sheet.pin("Metal2", "MATCH", Box(right - 0.2, N_TRACKS["MATCH"] - 0.13, right + 0.2, N_TRACKS["MATCH"] + 0.13))

    # wells, taps, supplies
    pmos_row = Box(min(one.active.x0 for one in p.values()), pmos_y, max(one.active.x1 for one in p.values()), p_top)
    sheet.rect("pSD", pmos_row.grown(0.18, 0.3))
    nwell_top = tap_y + TAP_HEIGHT + NWELL_OVER
    sheet.box("NWell", 0.3, pmos_y - 0.31, right, nwell_top)
    tap = Box(0.8, tap_y, right - 0.5, tap_y + TAP_HEIGHT)
    rows.ntap(sheet, tap)
    vdd = sheet.box("Metal2", 0, tap.y0, right + 0.2, tap.y1)
    for x in range(1, int(tap.x1), 2):
        sheet.cut("Via1", x + 0.2, tap.cy)
    sheet.pin("Metal2", "VDD", Box(right - 0.2, vdd.y0, right + 0.2, vdd.y1))
    rows.ptap(sheet, Box(0.6, 0.0, right - 0.3, rows.RING_WIDTH))
    sheet.box("Metal1", 0, 0, right + 0.2, rows.RING_WIDTH)
    sheet.pin("Metal1", "VSS", Box(right - 0.2, 0, right + 0.2, rows.RING_WIDTH))
    return Box(0, 0, right + 0.2, height["height"])

