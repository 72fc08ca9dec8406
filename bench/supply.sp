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

* Settings of the modulator deck: xtrtol keeps the analog trtol with the
* XSPICE logic present, idle devices are bypassed, and steps between edges
* may reach 10 ns.
.save i(vdd)
.options method=gear klu bypass=1
.tran 2n {tstop} 0 10n
.csparam tdel_c = {tdel}
.csparam tper_c = {tper}
.control
set num_threads=1
set xtrtol=7
run
let from = tdel_c + 49 * tper_c
let to = tdel_c + 65 * tper_c
meas tran idd_avg avg i(vdd) from=$&from to=$&to
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
