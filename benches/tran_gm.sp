* tran_gm.sp    Transient of the transconductor for the run-time measurement

.param ccoup = 1n
.param cc_load = 2p  rb_load = 500  cp_load = 100f  rsw_load = 100
.param vrf_pk = 4.47m

vdd  vdd 0 {vdd}
xdut vdd 0 rf_p rf_n out_p out_n mixer_gm

* RF source, 50 ohm per pin, -40 dBm available
vsp  sp 0 dc 0 sin(0 {vrf_pk} {f_rf})
vsn  sn 0 dc 0 sin(0 {-vrf_pk} {f_rf})
rsp  sp cp {rs_half}
rsn  sn cn {rs_half}
ccp  cp rf_p {ccoup}
ccn  cn rf_n {ccoup}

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
tran 10p 150n 0 10p
let vout_pp_mv = (maximum(v(out_p) - v(out_n)) - minimum(v(out_p) - v(out_n))) * 1e3
print vout_pp_mv
.endc
.end
