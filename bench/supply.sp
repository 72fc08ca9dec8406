tupchop supply current
* ---------------------------------------------------------------------------
* supply.sp  average vdd current over whole cycles
* ---------------------------------------------------------------------------

.param vdd=1.8 speed=1
.include sources.inc
.param tstop = {tdel + 66*tper}

* small DC input
vinp sinp 0 {0.9 + 0.05}
vinn sinn 0 {0.9 - 0.05}
rinp sinp inp 1k
rinn sinn inn 1k

.include dut.inc

.options method=gear
.tran 2n {tstop}
.meas tran idd_avg avg i(vdd) from={tdel + 49*tper} to={tdel + 65*tper}
.meas tran idd_ua  param='-idd_avg*1e6'
.control
set num_threads=1
run
.endc
.end
