* ---------------------------------------------------------------------------
* next_stage.inc  integ2 and the comparator as the load on v1
* ---------------------------------------------------------------------------
* C3 and the adder's inputs sample v1 in phi1 through their own switches, and
* the latch kicks back through the adder's tracking switches, as in the
* modulator. integ2 feeds back from its own output, since there is no DAC, and
* the comparator's x inputs sit at mid-rail.
xint2 vdd vss en ib2 v1p v1n v2p v2n v2p v2n vcmi vcmo p1 p1b p1d p1db
+ p2 p2b p2d p2db integ2
xcomp vdd vss en xmid xmid v1p v1n v2p v2n vcmo p1 p1b p2 p2b clkc d db bs
+ comp
vxm sxmid 0 0.9
rxm sxmid xmid 1k
.include ../spice/integ2.sp
