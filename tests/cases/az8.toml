# ==============================================================================
# az8.toml: provisional autozeroed sizing for the generator tests
# ==============================================================================
# The first-cut values that the autozero sizer replaces in sizing/az8.toml.
status   = "test case"
detector = "autozero"
bits     = 8
vdd      = 1.08
target   = 4

[unit_cap]
side_um = 1.87

[zero_cap]
w_um = 1.4
l_um = 1.4

[inverter]
wn_um       = 1
wp_um       = 2.5
l_um        = 0.18
fingers_n   = 1
fingers_p   = 2
clock_ratio = 4
clock_l_um  = 0.13

[gate]
wn_um = 0.5
wp_um = 0.5
l_um  = 0.13

[hold]
w_um = 0.3
l_um = 0.13

[latch]
forward_wn_um = 0.5
forward_wp_um = 1
keeper_wn_um  = 0.3
keeper_wp_um  = 0.5
l_um          = 0.13
