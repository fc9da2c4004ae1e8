* p1db.sp    Input 1 dB compression point of the mixer

* Grid of six levels around the predicted P1dB, within 4 dB of it, after a
* small-signal reference run at prf_ss_dbm (design/mixer.md, section 7)
.param pin_pred_dbm = -14.5
.param reference    = 1
.param level_db     = 0
.param prf_dbm = {reference ? prf_ss_dbm : pin_pred_dbm + level_db}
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
set wr_singlescale
set wr_vecnames
option numdgt=12
let index = 0
* the first run is the reference, whose offset is not used
foreach offset 0 -3.75 -2.25 -0.75 0.75 2.25 3.75
  if index > 0
    alterparam reference = 0
    alterparam level_db = $offset
    reset
  end
  * reset returns to the default solver, so KLU is set again for each level
  option klu
  * settling time 25 ns, then one IF period
  tran 20p 125n 0 20p
  wrdata level{$&index}.txt i(vdd) v(if_p) v(if_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n) v(xdut.gm_p) v(xdut.gm_n) v(xdut.src_p) v(xdut.src_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.vbias) v(xdut.xgm.vloc)
  let index = index + 1
  destroy tran1
end
.endc
.end
