* finger_charge.sp: gate charge on SUM of sizing/m16.toml's inverter, its input pair written as one
* device a type with ng (as data/charge.csv was characterised) against one device a finger (as extraction
* writes the drawn word), and a third with the fingers of equal junctions grouped with the kit device's m (as
* data/charge.csv is characterised since the agreement-as-drawn issue). Run: PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b study/finger_charge.sp
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
Vdd vdd 0 {vdd}
Ve eval 0 {vdd}
Veb evalb 0 0
Va sa 0 pwl(0 0 100n 0.6)
Vb sb 0 pwl(0 0 100n 0.6)
* A: one device per transistor with ng
XPCa pa evalb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 pre_layout=0
XPIa mida sa pa vdd sg13_lv_pmos w=10u l=0.18u ng=5 pre_layout=0
XNIa mida sa na 0 sg13_lv_nmos w=4u l=0.18u ng=2 pre_layout=0
XNCa na eval 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 pre_layout=0
Cma mida 0 10f
* B: input pair as one device a finger, as extraction writes it (junction areas left out: they moved q by 0.01 fC)
XPCb pb evalb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 pre_layout=0
XPIb1 midb sb pb vdd sg13_lv_pmos w=2u l=0.18u pre_layout=0
XPIb2 midb sb pb vdd sg13_lv_pmos w=2u l=0.18u pre_layout=0
XPIb3 midb sb pb vdd sg13_lv_pmos w=2u l=0.18u pre_layout=0
XPIb4 midb sb pb vdd sg13_lv_pmos w=2u l=0.18u pre_layout=0
XPIb5 midb sb pb vdd sg13_lv_pmos w=2u l=0.18u pre_layout=0
XNIb1 midb sb nb 0 sg13_lv_nmos w=2u l=0.18u pre_layout=0
XNIb2 midb sb nb 0 sg13_lv_nmos w=2u l=0.18u pre_layout=0
XNCb nb eval 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 pre_layout=0
Cmb midb 0 10f
* C: fingers with their junctions as extraction gives them, equal ones grouped with m
Vc sc 0 pwl(0 0 100n 0.6)
XPCc pc evalb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 pre_layout=0
XPIc1 midc sc pc vdd sg13_lv_pmos w=2u l=0.18u ad=0.38p pd=2.38u as=0.68p ps=4.68u m=1 pre_layout=0
XPIc2 midc sc pc vdd sg13_lv_pmos w=2u l=0.18u ad=0.38p pd=2.38u as=0.38p ps=2.38u m=3 pre_layout=0
XPIc3 midc sc pc vdd sg13_lv_pmos w=2u l=0.18u ad=0.68p pd=4.68u as=0.38p ps=2.38u m=1 pre_layout=0
XNIc1 midc sc nc 0 sg13_lv_nmos w=2u l=0.18u ad=0.38p pd=2.38u as=0.68p ps=4.68u m=2 pre_layout=0
XNCc nc eval 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 pre_layout=0
Cmc midc 0 10f
* D: as C, written one finger a device
Vd sd 0 pwl(0 0 100n 0.6)
XPCd pd evalb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 pre_layout=0
XPId1 midd sd pd vdd sg13_lv_pmos w=2u l=0.18u ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
XPId2 midd sd pd vdd sg13_lv_pmos w=2u l=0.18u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
XPId3 midd sd pd vdd sg13_lv_pmos w=2u l=0.18u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
XPId4 midd sd pd vdd sg13_lv_pmos w=2u l=0.18u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0
XPId5 midd sd pd vdd sg13_lv_pmos w=2u l=0.18u ad=0.68p pd=4.68u as=0.38p ps=2.38u pre_layout=0
XNId1 midd sd nd 0 sg13_lv_nmos w=2u l=0.18u ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
XNId2 midd sd nd 0 sg13_lv_nmos w=2u l=0.18u ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0
XNCd nd eval 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 pre_layout=0
Cmd midd 0 10f
.control
tran 0.1n 100n
let qa = -integ(i(Va))*1e15
let qb = -integ(i(Vb))*1e15
meas tran qa_fc find qa at=100n
meas tran qb_fc find qb at=100n
let qc = -integ(i(Vc))*1e15
let qd = -integ(i(Vd))*1e15
meas tran qc_fc find qc at=100n
meas tran qd_fc find qd at=100n
meas tran qa_half find qa at=50n
meas tran qb_half find qb at=50n
.endc
.end
