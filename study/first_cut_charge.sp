* first_cut_charge.sp: gate charge on SUM, enabled inverter and reset switch
.lib cornerMOSlv.lib mos_$mos
.temp $temp

.param vdd = $vdd
.param wn  = $wn
.param wp  = $wp
.param l   = 0.13u

* ------------------------------------------------------------------------------
* Supplies, clock and SUM drive
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Veval  eval   0  {vdd}
Vevalb evalb  0  0
Vrst   rst    0  0
* Vsum's dc value sets the op and ac point only; the ramp still starts at 0 V.
Vsum   sum    0  dc $v_point  ac 1  pwl(0 0 $t_ramp $v_ramp)

* ------------------------------------------------------------------------------
* Clocked inverter and reset switch
* ------------------------------------------------------------------------------
XMPC  p1   evalb  vdd  vdd  sg13_lv_pmos  w={4*wp}  l=0.13u  ng=1
XMPI  mid  sum    p1   vdd  sg13_lv_pmos  w={wp}    l={l}    ng=1
XMNI  mid  sum    n1   0    sg13_lv_nmos  w={wn}    l={l}    ng=1
XMNC  n1   eval   0    0    sg13_lv_nmos  w={4*wn}  l=0.13u  ng=1
XMSW  sum  rst    0    0    sg13_lv_nmos  w=0.3u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Ramp, small signal and measures
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 20p $t_ramp 0 20p
let charge  = -integ(i(Vsum))
let current = -i(Vsum)
meas tran q_g find charge  when v(sum)=$v_point
meas tran i_g find current when v(sum)=$v_point

op
let sum_op = v(sum)
print sum_op

ac lin 1 $f_ac $f_ac
let c_ac = imag(-i(Vsum))/(2*pi*$f_ac)
print c_ac
.endc

.end
