* gain.sp    Conversion gain and supply current of the mixer

.param prf_dbm = {prf_ss_dbm}

vdd  vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer

.include drive.inc

.control
* ngspice sets two OpenMP threads itself and ignores OMP_NUM_THREADS
set num_threads=1
option klu
* settling time 20 ns, then one IF period
tran 20p 120n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tran.txt $waves
.endc
.end
