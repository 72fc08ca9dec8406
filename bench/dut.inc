* ---------------------------------------------------------------------------
* dut.inc  modulator with its chopper logic and pin loads
* ---------------------------------------------------------------------------
* reference
vrfp srefp 0 1.35
vrfn srefn 0 0.45
rrfp srefp refp 1k
rrfn srefn refn 1k

xdut vdd vss inp inn refp refn phi1 phi2 speed en bs chclk chrst_n vddl ch
+ tupchop
.include ../spice/tupchop.sp
.include ../spice/integ2.sp
.include chopgen.inc

cbs bs 0 50f

* logic leakage on vddl: about 0.36 uA at ff, 100 C, 1.95 V from the Liberty
* leakage of chopgen's cells (16 flip-flops, 8 gates), 5.3 Mohm of res_high_po
xrlg vddl 0 0 sky130_fd_pr__res_high_po_0p35 l=5000
