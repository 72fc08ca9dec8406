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
.csparam tdel_c = {tdel}
.csparam tper_c = {tper}
.control
set num_threads=1
run
let from = tdel_c + 10 * tper_c
let to = tdel_c + 14 * tper_c
meas tran ipd_avg avg i(vdd) from=$&from to=$&to
let ipd_na = -ipd_avg * 1e9
echo "ipd_na = $&ipd_na"

* latch outputs at the end of the run
let low = 0.1 * vdd_c
let high = 0.9 * vdd_c
let last = length(time) - 1
let d_level = v(xdut.d)[last]
let db_level = v(xdut.db)[last]
let mid = (d_level gt low & d_level lt high) + (db_level gt low & db_level lt high)
echo "latch_midrail = $&mid"
.endc
.end
