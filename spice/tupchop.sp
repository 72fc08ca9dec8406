* ---------------------------------------------------------------------------
* tupchop.sp  modulator top level
* ---------------------------------------------------------------------------
* The chopper generator is logic outside this macro. It is clocked by chclk,
* reset by chrst_n, supplied from vddl and returns ch.

.subckt tupchop vdd vss inp inn refp refn phi1 phi2 speed en bs chclk chrst_n
+ vddl ch

xbias vdd vss en speed ib1 ib2 vcmi vcmo vddl bias

xclk vdd vss en phi1 phi2 ch p1 p1b p1d p1db p2 p2b p2d p2db clkc chclk
+ chrst_n chia chiab chib chibb choa choab chob chobb clkgen

xdac vdd vss inp inn refp refn d db p1d p1db p2d p2db botp botn dac

xint1 vdd vss en ib1 botp botn v1p v1n v1p v1n vcmi vcmo p1 p1b p2 p2b
+ chia chiab chib chibb choa choab chob chobb integ1

xint2 vdd vss en ib2 v1p v1n v2p v2n v2p v2n vcmi vcmo p1 p1b p1d p1db
+ p2 p2b p2d p2db integ2

xcomp vdd vss en inp inn v1p v1n v2p v2n vcmo p1 p1b p2 p2b clkc d db bs
+ comp

.ends tupchop
