* p1db.sp    Input 1 dB compression point of the mixer

* Small-signal reference at prf_ss_dbm, then six levels 0.75 dB to 3.75 dB
* either side of centre_dbm
.param centre_dbm = -14.5
.param reference  = 1
.param level_db   = 0
.param prf_dbm    = {reference ? prf_ss_dbm : centre_dbm + level_db}

vdd  vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer

.include drive.inc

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
  wrdata level{$&index}.txt $waves
  let index = index + 1
  destroy tran1
end
.endc
.end
