tupchop integ1 gain step at a chopper transition
* ---------------------------------------------------------------------------
* transition.sp  delta of integ1 from two output levels
* ---------------------------------------------------------------------------
* v1 is set to about +0.3 V and then -0.3 V by single-cycle steps of C1's
* bottom plates, and the chopper is flipped from straight to crossed at each
* level, just before phi1 of cycles 25 and 37. v1 is read at the end of
* phi1 in the cycles around each flip. The offset and injection steps are
* common to both flips and drop out of the differences, and the leakage of
* one cycle without a flip is divided out, so that
*   delta = gain straight / gain crossed - 1
*         = leak / flip - 1,  leak = (a24 - b36)/(a23 - b35),
*                             flip = (a25 - b37)/(a24 - b36).
* A capacitance Ca from op to sump reads delta = 2 Ca / C2.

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
+ chia chiab chib chibb choa choab chob chobb clkgen
xint1 vdd vss en ib1 botp botn v1p v1n v1p v1n vcmi vcmo p1 p1b p2 p2b
+ chia chiab chib chibb choa choab chob chobb integ1

.include next_stage.inc

* reltol 1e-4 resolves delta to 1e-6. It read -1.3233e-4 where 1e-6 read
* -1.3266e-4 on an earlier form of this deck, in a third of the time.
* Steps of up to 10 ns between edges read 2.4384e-4 against 2.4317e-4 with
* steps held to the 1 ns print step, in 15% less time. KLU reads delta
* within 7e-7 of the default solver at every corner, in 35% less time.
.options method=gear klu reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran 1n {tstop} 0 10n
.csparam tper={tper}
.csparam twide={twide}
.csparam tdel={tdel}
.control
set num_threads=1
save v(v1p) v(v1n)
run
let v1 = v(v1p) - v(v1n)
let t_a23 = tdel + 23 * tper + twide - 1n
let t_a24 = tdel + 24 * tper + twide - 1n
let t_a25 = tdel + 25 * tper + twide - 1n
let t_b35 = tdel + 35 * tper + twide - 1n
let t_b36 = tdel + 36 * tper + twide - 1n
let t_b37 = tdel + 37 * tper + twide - 1n
meas tran a23 find v1 at=$&t_a23
meas tran a24 find v1 at=$&t_a24
meas tran a25 find v1 at=$&t_a25
meas tran b35 find v1 at=$&t_b35
meas tran b36 find v1 at=$&t_b36
meas tran b37 find v1 at=$&t_b37
let leak = (a24 - b36) / (a23 - b35)
let flip = (a25 - b37) / (a24 - b36)
let delta = leak / flip - 1
let leak_per_cycle = 1 - leak
echo "leak_per_cycle = $&leak_per_cycle"
echo "delta = $&delta"
.endc
.end
