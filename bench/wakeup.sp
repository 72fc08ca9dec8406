tupchop wake-up from enable
* ---------------------------------------------------------------------------
* wakeup.sp  en to bias and output common modes settled
* ---------------------------------------------------------------------------
* Clocks run from the start. Levels are read at the end of every cycle, just
* before phi1 rises, so switching spikes do not count as unsettled.

.param vdd=1.8 speed=1
.include sources.inc
.param tstop = {ten + 30u}

vinp sinp 0 {0.9 + 0.05}
vinn sinn 0 {0.9 - 0.05}
rinp sinp inp 1k
rinn sinn inn 1k

.include dut.inc

* Settings of the modulator deck: xtrtol keeps the analog trtol with the
* XSPICE logic present, idle devices are bypassed, and steps between edges
* may reach 10 ns.
.save v(sphi1) v(sen) v(xdut.ib1) v(xdut.ib2) v(xdut.vcmi) v(xdut.vcmo)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.options method=gear klu bypass=1
.tran 2n {tstop} 0 10n
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
linearize
wrdata wakeup.dat v(sphi1) v(sen) v(xdut.ib1) v(xdut.ib2) v(xdut.vcmi) v(xdut.vcmo)
+ v(xdut.v1p)+v(xdut.v1n) v(xdut.v2p)+v(xdut.v2n)
.endc
.end
