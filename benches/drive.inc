* drive.inc    RF and LO drive, IF load and waveforms of the mixer

* RF source EMF per pin for prf_dbm available from 100 ohm differential
.param vemf_pk = {2 * sqrt(rs_half * 1e-3 * pwr(10, prf_dbm / 10))}
.param ccoup   = 20p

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

* Waveforms that the post script reads, written by each deck as wrdata FILE $waves
.control
set waves = ( i(vdd) v(if_p) v(if_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n) v(xdut.gm_p) v(xdut.gm_n) v(xdut.src_p) v(xdut.src_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.vbias) v(xdut.xgm.vloc) )
.endc
