tupchop integ1 gain step at a chopper transition
* ---------------------------------------------------------------------------
* transition.sp  delta of integ1 from two output levels
* ---------------------------------------------------------------------------
* v1 is set to about +0.3 V and then -0.3 V by single-cycle steps of C1's
* bottom plates, and the chopper is flipped from straight to crossed at each
* level. v1 is read at the end of phi1 in the cycle before each flip and in
* the cycle after it, so that the step of the feedback charge at the flip
* itself is seen. The offset and injection steps are common to both flips, so
* delta = (va_after - vb_after) / (va_before - vb_before) - 1.

.param vdd=1.8 speed=1
.include sources.inc
.param step = 0.3

.param t20 = {tdel + 21*tper}
.param t32 = {tdel + 33*tper}
.param t33 = {tdel + 34*tper}
.param tstop = {tdel + 39*tper}

* C1 bottom plates, one step up in cycle 20 and two down in cycles 32 and 33
vbp sbotp 0 pwl(0 0.9 {t20 - 5n} 0.9 {t20 - 4n} {0.9 + step} {t20 + tper/2 - 5n} {0.9 + step}
+ {t20 + tper/2 - 4n} 0.9 {t32 - 5n} 0.9 {t32 - 4n} {0.9 - step} {t32 + tper/2 - 5n} {0.9 - step}
+ {t32 + tper/2 - 4n} 0.9 {t33 - 5n} 0.9 {t33 - 4n} {0.9 - step} {t33 + tper/2 - 5n} {0.9 - step}
+ {t33 + tper/2 - 4n} 0.9)
vbn sbotn 0 pwl(0 0.9 {t20 - 5n} 0.9 {t20 - 4n} {0.9 - step} {t20 + tper/2 - 5n} {0.9 - step}
+ {t20 + tper/2 - 4n} 0.9 {t32 - 5n} 0.9 {t32 - 4n} {0.9 + step} {t32 + tper/2 - 5n} {0.9 + step}
+ {t32 + tper/2 - 4n} 0.9 {t33 - 5n} 0.9 {t33 - 4n} {0.9 + step} {t33 + tper/2 - 5n} {0.9 + step}
+ {t33 + tper/2 - 4n} 0.9)
rbp sbotp botp 1k
rbn sbotn botn 1k

* chopper state: crossed after cycles 24 and 36, straight again after 28
vch ch 0 pwl(0 {vdd} {tdel + 25*tper - 7n} {vdd} {tdel + 25*tper - 6.8n} 0
+ {tdel + 29*tper - 7n} 0 {tdel + 29*tper - 6.8n} {vdd}
+ {tdel + 37*tper - 7n} {vdd} {tdel + 37*tper - 6.8n} 0)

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

.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
.tran 0.5n {tstop}
.csparam tper={tper}
.csparam twide={twide}
.csparam tdel={tdel}
.control
set num_threads=1
run
let v1 = v(v1p) - v(v1n)
let end_a = tdel + 24 * tper + twide - 1n
let end_b = tdel + 26 * tper + twide - 1n
let end_c = tdel + 36 * tper + twide - 1n
let end_d = tdel + 38 * tper + twide - 1n
meas tran va_before find v1 at=$&end_a
meas tran va_after  find v1 at=$&end_b
meas tran vb_before find v1 at=$&end_c
meas tran vb_after  find v1 at=$&end_d
let delta = (va_after - vb_after) / (va_before - vb_before) - 1
echo "delta = $&delta"
.endc
.end
