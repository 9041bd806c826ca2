# ==============================================================================
# frame.py: shared row heights of the detector and the latch
# ==============================================================================
from isearchsizer.layout import rows
from isearchsizer.layout.draw import ceil_grid, floor_grid

# ------------------------------------------------------------------------------
# Detector rows (um)
# ------------------------------------------------------------------------------
NMOS_Y           = 2.45
DETECTOR_CHANNEL = 1.2
ZONE_GAP         = 0.5    # pMOS Activ top to first pMOS track
TRACK_PITCH      = 0.5
NWELL_OVER       = 0.31
TAP_HEIGHT       = 0.36

# ------------------------------------------------------------------------------
# Latch rows (um)
# ------------------------------------------------------------------------------
LATCH_NMOS_TOP   = 3.45
LATCH_CHANNEL    = 1.4
LATCH_P_TRACKS   = {"LAT": 0.5, "LATB": 1.0, "RST": 1.5, "MB": 1.0}
TAP_CLEAR        = 0.35   # top pMOS track to the VDD tap


def tap_least(widest_p):
    """Lowest VDD tap over the latch's pMOS row and its tracks; the detector's rows stretch to it."""
    return LATCH_NMOS_TOP + LATCH_CHANNEL + rows.activ_height(widest_p) + max(LATCH_P_TRACKS.values()) + TAP_CLEAR


def plan_for(frame):
    """Heights of the detector rows, shared with the latch so that rails line up."""
    nmos_top = NMOS_Y + rows.activ_height(frame["finger_n_um"])
    pmos_y = nmos_top + DETECTOR_CHANNEL
    pmos_top = pmos_y + rows.activ_height(frame["finger_p_um"])
    track_p1 = pmos_top + ZONE_GAP
    track_mid_p = track_p1 + TRACK_PITCH
    tap_y = max(track_mid_p + 0.45, tap_least(frame["latch_p_um"]))
    nwell_top = tap_y + TAP_HEIGHT + NWELL_OVER
    ring_y = nwell_top + 0.3
    return {"nmos_top": nmos_top, "pmos_y": pmos_y, "pmos_top": pmos_top,
            "track_p1": track_p1, "track_mid_p": track_mid_p, "tap_y": tap_y, "nwell_top": nwell_top,
            "height": ring_y + rows.RING_WIDTH, "vdd_y": tap_y + TAP_HEIGHT / 2}


# ------------------------------------------------------------------------------
# TopMetal1 VSS rails above and below a word (um)
# ------------------------------------------------------------------------------
# The array mirrors adjacent rows and shares the rail on their common edge, so that no SUM faces another
# word's SUM (architecture section 5.1). A word carries a whole rail centred on each of its edges; mirrored
# neighbours draw the same rail on the same edge. The rails are tied to VSS in a column at the word's left end.
RAIL_WIDTH  = 1.64    # TopMetal1 least width
RAIL_SPACE  = 1.64    # TopMetal1 least space, SUM to the rail
TIE_WIDTH   = 1.64    # column left of the bit cells holding the Metal1 strap and the rails' via stacks
TIE_X       = -0.9    # centre of the strap and the stacks
SUM_LOWEST  = 1.22    # lowest TopMetal1 of SUM: the detector's drop from its SUM track


def rail_edges(sum_low, sum_high, top):
    """(bottom edge, top edge) of a word: the centres of its two rails, each a least space from SUM."""
    bottom = floor_grid(sum_low - RAIL_SPACE - RAIL_WIDTH / 2)
    upper = max(top, ceil_grid(sum_high + RAIL_SPACE + RAIL_WIDTH / 2))
    return bottom, upper
