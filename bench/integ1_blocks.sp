tupchop integ1 block runs for the model's parameters
* ---------------------------------------------------------------------------
* integ1_blocks.sp  offset, injection, steps and ramp of integ1
* ---------------------------------------------------------------------------
* meas.modulator_bench fills in the bottom-plate and chopper waveforms from
* meas.blocks.SCHEDULE: zero input with the chopper straight (unchopped
* offset), three [+1,+1,-1,-1] blocks at zero input (injection per
* transition), four phi2 steps of 0.675 V per side of C1's bottom plates
* (slew and settling of OTA1, and of OTA2 one cycle later), then a ramp of
* v1 over OTA1's range and past it, which drives v2 into OTA2's limit
* (gain and output range of both OTAs).

.param vdd=1.8 speed=1
.include @ROOT@/bench/sources.inc

.param tstop = {tdel + (@CYCLES@ + 0.6)*tper}

* C1 bottom plates through the pin resistors
vbp sbotp 0 pwl(@BOTP@)
vbn sbotn 0 pwl(@BOTN@)
rbp sbotp botp 1k
rbn sbotn botn 1k

* chopper state, moved in the interphase as chopgen moves it
vch ch 0 pwl(@CH@)

xbias vdd vss en speed ib1 ib2 vcmi vcmo vddl bias
xclk vdd vss en phi1 phi2 ch p1 p1b p1d p1db p2 p2b p2d p2db clkc chclk chrst_n
+ chia chiab chib chibb choa choab chob chobb clkgen
xint1 vdd vss en ib1 botp botn v1p v1n v1p v1n vcmi vcmo p1 p1b p2 p2b
+ chia chiab chib chibb choa choab chob chobb integ1

.include @ROOT@/bench/next_stage.inc

* The summing nodes move by about 50 uV a ramp cycle, so the deck runs at
* the transition deck's tolerances.
.options method=gear klu reltol=1e-4 abstol=1e-13 vntol=1e-7
.tran 0.25n {tstop} 0 10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sphi1) v(sen) v(v1p) v(v1n) v(v2p) v(v2n) v(xint1.sump) v(xint1.sumn)
+ v(xint2.sump) v(xint2.sumn) v(choa)
run
linearize
wrdata blocks.dat v(sphi1) v(sen) v(v1p)-v(v1n) v(v2p)-v(v2n)
+ v(xint1.sump)-v(xint1.sumn) v(xint2.sump)-v(xint2.sumn) v(choa)
.endc
.end
