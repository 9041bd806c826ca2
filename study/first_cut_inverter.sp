* first_cut_inverter.sp: enabled clocked neuron inverter, DC transfer
.lib cornerMOSlv.lib mos_$mos
.temp $temp

.param vdd = $vdd
.param wn  = $wn
.param wp  = $wp
.param l   = 0.13u

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Veval  eval   0  {vdd}
Vevalb evalb  0  0
Vsum   sum    0  0

* ------------------------------------------------------------------------------
* Clocked inverter
* ------------------------------------------------------------------------------
XMPC  p1   evalb  vdd  vdd  sg13_lv_pmos  w={4*wp}  l=0.13u  ng=1
XMPI  mid  sum    p1   vdd  sg13_lv_pmos  w={wp}    l={l}    ng=1
XMNI  mid  sum    n1   0    sg13_lv_nmos  w={wn}    l={l}    ng=1
XMNC  n1   eval   0    0    sg13_lv_nmos  w={4*wn}  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Sweep and measures
* ------------------------------------------------------------------------------
.control
set num_threads=1
dc Vsum 0 $vdd 0.25m
meas dc trip when v(mid)=$half
let gain = -deriv(v(mid))
meas dc gain_peak max gain
.endc

.end
