tupchop integ1 gain step at a chopper transition
* ---------------------------------------------------------------------------
* transition.sp  delta of integ1 from two output levels
* ---------------------------------------------------------------------------
* v1 is set to about +0.3 V and then -0.3 V by single-cycle steps of C1's
* bottom plates, and the chopper is flipped from straight to crossed at each
* level. The offset and injection steps are common to both flips, so
* delta = (va_after - vb_after) / (va_before - vb_before) - 1.

.param vdd=1.8 speed=1
.include sources.inc
.param step = 0.3

.param t40 = {tdel + 41*tper}
.param t52 = {tdel + 53*tper}
.param t53 = {tdel + 54*tper}
.param tstop = {tdel + 59*tper}

* C1 bottom plates, one phi1 high at cycle 40, one low at 52 and 53
vbp sbotp 0 pwl(0 0.9 {t40 - 5n} 0.9 {t40 - 4n} {0.9 + step} {t40 + tper/2 - 5n} {0.9 + step}
+ {t40 + tper/2 - 4n} 0.9 {t52 - 5n} 0.9 {t52 - 4n} {0.9 - step} {t53 + tper/2 - 5n} {0.9 - step}
+ {t53 + tper/2 - 4n} 0.9)
vbn sbotn 0 pwl(0 0.9 {t40 - 5n} 0.9 {t40 - 4n} {0.9 - step} {t40 + tper/2 - 5n} {0.9 - step}
+ {t40 + tper/2 - 4n} 0.9 {t52 - 5n} 0.9 {t52 - 4n} {0.9 + step} {t53 + tper/2 - 5n} {0.9 + step}
+ {t53 + tper/2 - 4n} 0.9)
rbp sbotp botp 1k
rbn sbotn botn 1k

* chopper state: crossed after cycles 44 and 56, straight again after 48
vch ch 0 pwl(0 {vdd} {tdel + 45*tper - 7n} {vdd} {tdel + 45*tper - 6.8n} 0
+ {tdel + 49*tper - 7n} 0 {tdel + 49*tper - 6.8n} {vdd}
+ {tdel + 57*tper - 7n} {vdd} {tdel + 57*tper - 6.8n} 0)

xbias vdd vss en speed ib1 ib2 vcmi vcmo vddl bias
xclk vdd vss en phi1 phi2 ch p1 p1b p1d p1db p2 p2b p2d p2db clkc chclk chrst_n
+ cha chab chb chbb clkgen
xint1 vdd vss en ib1 botp botn v1p v1n v1p v1n vcmi vcmo p1 p1b p2 p2b
+ cha chab chb chbb integ1

* next-stage load on v1: C3 and the adder
cl1p v1p 0 0.7p
cl1n v1n 0 0.7p
* OTA2 input diode on ib2
xmd2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18
.tran 0.5n {tstop}
.meas tran va_before find v(v1p,v1n) at={tdel + 45*tper + twide - 1n}
.meas tran va_after  find v(v1p,v1n) at={tdel + 46*tper + twide - 1n}
.meas tran vb_before find v(v1p,v1n) at={tdel + 57*tper + twide - 1n}
.meas tran vb_after  find v(v1p,v1n) at={tdel + 58*tper + twide - 1n}
.meas tran delta param='(va_after - vb_after)/(va_before - vb_before) - 1'
.control
set num_threads=1
run
.endc
.end
