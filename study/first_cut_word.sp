* first_cut_word.sp: schematic 8-bit word, one search with D_H mismatching bits
.lib cornerMOSlv.lib mos_$mos
.lib cornerCAP.lib cap_$cap
.temp $temp

.param vdd    = $vdd
.param wn     = $wn
.param wp     = $wp
.param l      = 0.13u
.param unit   = 3.6u
.param cr_w   = $cr_w
.param cr_l   = $cr_l
.param c_wire = 5f

* ------------------------------------------------------------------------------
* Supplies, clock and reset
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Veval  eval   0  {vdd}
Vevalb evalb  0  0
Vrst   rst    0  pwl(0 {vdd} $t_reset {vdd} $t_reset_end 0)

* ------------------------------------------------------------------------------
* Search lines: 1 rises with the search, 0 stays low
* ------------------------------------------------------------------------------
Vbl0   bl0    0  pwl(0 0 $t_search 0 $t_rise {$bit0*vdd})
Vbl1   bl1    0  pwl(0 0 $t_search 0 $t_rise {$bit1*vdd})
Vbl2   bl2    0  pwl(0 0 $t_search 0 $t_rise {$bit2*vdd})
Vbl3   bl3    0  pwl(0 0 $t_search 0 $t_rise {$bit3*vdd})
Vbl4   bl4    0  pwl(0 0 $t_search 0 $t_rise {$bit4*vdd})
Vbl5   bl5    0  pwl(0 0 $t_search 0 $t_rise {$bit5*vdd})
Vbl6   bl6    0  pwl(0 0 $t_search 0 $t_rise {$bit6*vdd})
Vbl7   bl7    0  pwl(0 0 $t_search 0 $t_rise {$bit7*vdd})

* ------------------------------------------------------------------------------
* Word: bit capacitors, C_R, wiring
* ------------------------------------------------------------------------------
XC0   sum  bl0  cap_cmim  w={unit}  l={unit}
XC1   sum  bl1  cap_cmim  w={unit}  l={unit}
XC2   sum  bl2  cap_cmim  w={unit}  l={unit}
XC3   sum  bl3  cap_cmim  w={unit}  l={unit}
XC4   sum  bl4  cap_cmim  w={unit}  l={unit}
XC5   sum  bl5  cap_cmim  w={unit}  l={unit}
XC6   sum  bl6  cap_cmim  w={unit}  l={unit}
XC7   sum  bl7  cap_cmim  w={unit}  l={unit}
XCR   sum  0    cap_cmim  w={cr_w}  l={cr_l}
Cwire sum  0    {c_wire}

* ------------------------------------------------------------------------------
* Clocked inverter and reset switch
* ------------------------------------------------------------------------------
XMPC  p1   evalb  vdd  vdd  sg13_lv_pmos  w={4*wp}  l=0.13u  ng=1
XMPI  mid  sum    p1   vdd  sg13_lv_pmos  w={wp}    l={l}    ng=1
XMNI  mid  sum    n1   0    sg13_lv_nmos  w={wn}    l={l}    ng=1
XMNC  n1   eval   0    0    sg13_lv_nmos  w={4*wn}  l=0.13u  ng=1
XMSW  sum  rst    0    0    sg13_lv_nmos  w=0.3u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Search and measures
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 5p $t_stop 0 5p
meas tran sum_reset find v(sum) at=$t_search
meas tran phi_f     find v(sum) at=$t_sample
.endc

.end
