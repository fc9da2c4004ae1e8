* noise.sp    Input-referred noise of the transconductor at 10 MHz

* Bench-side stand-in for Cc, RB, Cp and the switch input until the quad exists
.param ccoup = 1n
.param cc_load = 2p  rb_load = 500  cp_load = 100f  rsw_load = 100

vdd  vdd 0 {vdd}
xdut vdd 0 rf_p rf_n out_p out_n mixer_gm

* ideal differential source, coupled so the self-bias holds
vin  vd 0 dc 0 ac 1
ep   sp 0 vd 0 0.5
en   sn 0 vd 0 -0.5
ccp  sp rf_p {ccoup}
ccn  sn rf_n {ccoup}

* load of the mixer at each output
ccl_p out_p sw_p {cc_load}
rbl_p sw_p 0 {rb_load}
cpl_p sw_p 0 {cp_load}
rsl_p sw_p 0 {rsw_load}
ccl_n out_n sw_n {cc_load}
rbl_n sw_n 0 {rb_load}
cpl_n sw_n 0 {cp_load}
rsl_n sw_n 0 {rsw_load}

.control
* ngspice sets two OpenMP threads itself and ignores OMP_NUM_THREADS
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
noise v(out_p, out_n) vin lin 1 10meg 10meg
setplot noise1
let vn_in_nv = inoise_spectrum * 1e9
print vn_in_nv
.endc
.end
