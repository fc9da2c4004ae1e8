* noise.sp    Input-referred noise of the transconductor at 10 MHz

.param ccoup = 1n

vdd   vdd 0 {vdd}
xdut  vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer

* ideal differential source, coupled so the self-bias holds
vin  vd 0 dc 0 ac 1
ep   sp 0 vd 0 0.5
en   sn 0 vd 0 -0.5
ccp  sp rf_p {ccoup}
ccn  sn rf_n {ccoup}

* LO pins at their DC bias through the 50 ohm source, IF load
rlop lo_p 0 {rs_half}
rlon lo_n 0 {rs_half}
clp  if_p 0 {cl_if}
cln  if_n 0 {cl_if}

.control
* ngspice sets two OpenMP threads itself and ignores OMP_NUM_THREADS
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
noise v(xdut.gm_p, xdut.gm_n) vin lin 1 10meg 10meg
setplot noise1
let vn_in_nv = inoise_spectrum * 1e9
print vn_in_nv
.endc
.end
