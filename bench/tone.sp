tupchop modulator at a -6 dBFS tone
* ---------------------------------------------------------------------------
* tone.sp  whole modulator, half a period of a -6 dBFS tone
* ---------------------------------------------------------------------------
* One cycle with en low, then 196 cycles of a band-edge tone of 0.45 V peak
* differential. Its crest falls in cycle 56 and its trough in cycle 184, so
* that after 40 cycles of wake-up x - y sweeps its whole -6 dBFS range of
* +/-1.35 V.

.param vdd=1.8 speed=1
.param vtone = 0.45
.param ftone = {speed > 0.5 ? 16e3 : 4e3}
.include sources.inc

.param tcrest = {tdel + 56.45*tper}
.param tstop  = {tdel + 197.2*tper}

vinp sinp 0 sin(0.9 {vtone/2} {ftone} 0 0 {90 - 360*ftone*tcrest})
vinn sinn 0 sin(0.9 {-vtone/2} {ftone} 0 0 {90 - 360*ftone*tcrest})
rinp sinp inp 1k
rinn sinn inn 1k

.include dut.inc

.save v(sphi1) v(sen) v(sinp) v(sinn) v(srefp) v(srefn) v(bs) v(chclk) v(chrst_n)
.save v(xdut.choa) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcmo)

* The modulator deck's settings without bypass, which moved the fitted
* transition step by 15 % in a 110-cycle run at tt.
.options method=gear klu
.tran 2n {tstop} 0 10n
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
linearize
wrdata tone.dat v(sphi1) v(sen) v(sinp)-v(sinn) v(srefp)-v(srefn) v(bs)
+ v(xdut.choa) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcmo)
+ v(chclk) v(chrst_n)
.endc
.end
