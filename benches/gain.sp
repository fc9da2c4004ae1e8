* gain.sp    Conversion gain and supply current of the mixer

* RF source EMF per pin for prf_ss_dbm available from 100 ohm differential
.param prf_dbm = {prf_ss_dbm}
.param vemf_pk = {2 * sqrt(rs_half * 1e-3 * pwr(10, prf_dbm / 10))}
.param ccoup   = 20p

vdd  vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer

* RF, 50 ohm per pin, AC-coupled
vrfp emf_p 0 dc 0 sin(0 {vemf_pk} {f_rf})
vrfn emf_n 0 dc 0 sin(0 {-vemf_pk} {f_rf})
rrfp emf_p crf_p {rs_half}
rrfn emf_n crf_n {rs_half}
ccrp crf_p rf_p {ccoup}
ccrn crf_n rf_n {ccoup}

* LO, 50 ohm per pin, in antiphase
vlop elo_p 0 dc 0 sin(0 {lo_vpk} {f_lo})
vlon elo_n 0 dc 0 sin(0 {-lo_vpk} {f_lo})
rlop elo_p lo_p {rs_half}
rlon elo_n lo_n {rs_half}

* IF load
clp if_p 0 {cl_if}
cln if_n 0 {cl_if}

.control
* ngspice sets two OpenMP threads itself and ignores OMP_NUM_THREADS
set num_threads=1
option klu
* settling time 20 ns, then one IF period
tran 20p 120n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tran.txt i(vdd) v(if_p) v(if_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n) v(xdut.gm_p) v(xdut.gm_n) v(xdut.src_p) v(xdut.src_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.vbias) v(xdut.xgm.vloc)
.endc
.end
