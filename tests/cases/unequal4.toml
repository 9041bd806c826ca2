# ==============================================================================
# unequal4.toml: detector for the unequal-capacitor checks of the sizer
# ==============================================================================
# Inverter on the characterisation grid (Wn 2 um, Wp/Wn 1.75, L 0.13 um); C_R
# puts phi_F of the 10/20/30/40 fF set near mid-rail.
status = "test case"
bits   = 4

[reference_cap]
w_um = 6.0
l_um = 6.0

[inverter]
wn_um       = 2.0
wp_um       = 3.5
l_um        = 0.13
fingers_n   = 1
fingers_p   = 2
clock_ratio = 4
clock_l_um  = 0.13

[switch]
w_um = 0.3
l_um = 0.13

[latch]
forward_wn_um = 0.5
forward_wp_um = 1.0
keeper_wn_um  = 0.3
keeper_wp_um  = 0.5
l_um          = 0.13

[bit_caps_ff]
forward  = [10.0, 20.0, 30.0, 40.0]
backward = [40.0, 30.0, 20.0, 10.0]
