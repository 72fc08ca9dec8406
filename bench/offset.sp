tupchop integ1 residual offset
* ---------------------------------------------------------------------------
* offset.sp  integ1 drift at zero input, unchopped then chopped
* ---------------------------------------------------------------------------
* The chopper logic is held in reset (ch = 1, straight) for the unchopped
* window, cycles 13 to 21. Its release in cycle 22 starts the first block at
* cycle 24, and the chopped window is cycles 24 to 88. With integ2 and comp
* on v1 the drift per cycle has a bump in cycles 10 to 12 and settles from
* cycle 13, so the unchopped window starts there (failure note 4.9). The run
* stops just after the end of phi1 in cycle 88.

.param vdd=1.8 speed=1
.include sources.inc
.param trel  = {tdel + 23*tper + 50n}
.param tstop = {tdel + 89.6*tper}

* zero input on C1's bottom plates
vbot sbot 0 0.9
rbp sbot botp 1k
rbn sbot botn 1k

* logic reset from the bench
vrst chrst_n 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
.include chopgen.inc

xbias vdd vss en speed ib1 ib2 vcmi vcmo vddl bias
xclk vdd vss en phi1 phi2 ch p1 p1b p1d p1db p2 p2b p2d p2db clkc chclk chrst_int
+ chia chiab chib chibb choa choab chob chobb clkgen
xint1 vdd vss en ib1 botp botn v1p v1n v1p v1n vcmi vcmo p1 p1b p2 p2b
+ chia chiab chib chibb choa choab chob chobb integ1

.include next_stage.inc

* Only the recorded nodes are kept. Without a maximum step ngspice held every
* step to the 1 ns print step. Bypass stays off, because it moved the residual
* of one mismatch sample from -34.9 to +0.2 uV. ngspice holds trtol at 1 once
* the XSPICE logic is in. xtrtol 5 reads the residual within 3.9 uV of
* reltol 1e-4 runs on seven seeds, in about a quarter of their time.
* xtrtol 7 and a raised chgtol were up to 19 uV off (failure note 4.10).
.save v(sphi1) v(sen) v(v1p) v(v1n) v(choa)
.options method=gear klu
.tran 1n {tstop} 0 10n
.control
set num_threads=1
set xtrtol=5
set wr_singlescale
set wr_vecnames
run
linearize
wrdata offset.dat v(sphi1) v(sen) v(v1p)-v(v1n) v(choa)
.endc
.end
