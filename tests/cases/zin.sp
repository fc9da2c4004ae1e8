* zin.sp    Input impedance of the mixer at f_rf with the LO static

.param ccoup = 20p
.csparam f_ac = {f_rf}

vdd  vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer

* differential RF, 50 ohm per pin, AC-coupled as in drive.inc
vrfp emf_p 0 dc 0 ac 1
vrfn emf_n 0 dc 0 ac 1 180
rrfp emf_p crf_p {rs_half}
rrfn emf_n crf_n {rs_half}
ccrp crf_p rf_p {ccoup}
ccrn crf_n rf_n {ccoup}

* LO sources at their DC level, so the switch gates sit at the replica bias
rlop lo_p 0 {rs_half}
rlon lo_n 0 {rs_half}

* IF load
clp if_p 0 {cl_if}
cln if_n 0 {cl_if}

.control
* ngspice sets two OpenMP threads itself and ignores OMP_NUM_THREADS
set num_threads=1
ac lin 1 $&f_ac $&f_ac
* the current into each pin is the current out of its source
let zin_p = v(rf_p) / (-i(vrfp))
let zin_n = v(rf_n) / (-i(vrfn))
let f_run = real(frequency)
let zin_p_re = real(zin_p)
let zin_p_im = imag(zin_p)
let zin_n_re = real(zin_n)
let zin_n_im = imag(zin_n)
print f_run zin_p_re zin_p_im zin_n_re zin_n_im
.endc
.end
