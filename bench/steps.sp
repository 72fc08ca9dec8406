tupchop first integrator's large steps, open loop
* ---------------------------------------------------------------------------
* steps.sp  integ1 stepped by -6 dBFS inputs and the ideal loop's bits
* ---------------------------------------------------------------------------
* One cycle with en low, then 120 cycles. From the 40th each cycle holds its
* own differential input, drawn within +/-0.45 V (-6 dBFS), so x - y spans
* 0.45 to 1.35 V in both signs. The DAC takes the bit that the ideal loop
* gives for that input, and the chopper follows chopgen's sequence, so C1's
* bottom plates step and kick OTA1 as in the modulator. meas/steps.py writes
* the inputs, bits and chopper states into the PWL sources below and fits
* the step of v1 in every cycle from the 40th, as for the tone deck.

.param vdd=1.8 speed=1
.include sources.inc
.param tstop = {tdel + 121.2*tper}

* inputs, bits and chopper state, one value a cycle
vinp sinp 0 pwl(@INP@)
vinn sinn 0 pwl(@INN@)
rinp sinp inp 1k
rinn sinn inn 1k
vbit sbit 0 pwl(@BIT@)
vbitb sbitb 0 pwl(@BITB@)
vch ch 0 pwl(@CH@)

vrfp srefp 0 1.35
vrfn srefn 0 0.45
rrfp srefp refp 1k
rrfn srefn refn 1k

xbias vdd vss en speed ib1 ib2 vcmi vcmo vddl bias
xclk vdd vss en phi1 phi2 ch p1 p1b p1d p1db p2 p2b p2d p2db clkc chclk chrst_n
+ chia chiab chib chibb choa choab chob chobb clkgen
xdac vdd vss inp inn refp refn sbit sbitb p1d p1db p2d p2db botp botn dac
xint1 vdd vss en ib1 botp botn v1p v1n v1p v1n vcmi vcmo p1 p1b p2 p2b
+ chia chiab chib chibb choa choab chob chobb integ1

.include next_stage.inc

.save v(sphi1) v(sen) v(sinp) v(sinn) v(srefp) v(srefn) v(sbit) v(choa) v(v1p) v(v1n)
.save v(v2p) v(v2n) v(vcmo) v(chclk) v(chrst_n)

* The tone deck's settings, so that both fits read the same solver.
.options method=gear klu
.tran 2n {tstop} 0 10n
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
linearize
wrdata steps.dat v(sphi1) v(sen) v(sinp)-v(sinn) v(srefp)-v(srefn) v(sbit)
+ v(choa) v(v1p) v(v1n) v(v2p) v(v2n) v(vcmo) v(chclk) v(chrst_n)
.endc
.end
