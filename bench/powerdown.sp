tupchop power-down current
* ---------------------------------------------------------------------------
* powerdown.sp  supply current with en low and clocks running
* ---------------------------------------------------------------------------
* A failed operating point would leave the latch wherever it lands, so the
* current is taken from a transient after ten cycles.

.param vdd=1.8 speed=1
.include sources.inc
.param ten   = 1
.param tstop = {tdel + 14*tper}
.csparam vdd_c = {vdd}

vinp sinp 0 {0.9 + 0.2}
vinn sinn 0 {0.9 - 0.2}
rinp sinp inp 1k
rinn sinn inn 1k

.include dut.inc

.options method=gear
.tran 2n {tstop}
.meas tran ipd_avg avg i(vdd) from={tdel + 10*tper} to={tdel + 14*tper}
.meas tran ipd_na  param='-ipd_avg*1e9'
.meas tran d_level  find v(xdut.d)  at={tstop}
.meas tran db_level find v(xdut.db) at={tstop}
.control
set num_threads=1
run
let low = 0.1 * vdd_c
let high = 0.9 * vdd_c
let mid = (d_level gt low & d_level lt high) + (db_level gt low & db_level lt high)
echo "latch_midrail = $&mid"
.endc
.end
