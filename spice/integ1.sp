* ---------------------------------------------------------------------------
* integ1.sp  first integrator, chopped OTA1 with C1 and C2
* ---------------------------------------------------------------------------
* C1 and C2 are built from one 1 pF unit (2 and 4 units) so that b1 = 1/2 is a
* unit ratio. The summing nodes sit on the top plates of C1 and C2, so no
* bottom-plate area or wire under it couples into them. fbp/fbn are C2's
* bottom plates; the level above ties them to v1p/v1n, and the loop bench
* breaks the feedback there.

.subckt integ1 vdd vss en ib botp botn v1p v1n fbp fbn vcmi vcmo p1 p1b p2 p2b
+ chia chiab chib chibb choa choab chob chobb

* OTA1, outputs crossed so that v1 integrates x - y
xota vdd vss en ib sump sumn v1n v1p vcmo p1 p1b p2 p2b chia chiab chib chibb choa choab chob chobb
+ ota1

* ---------------------------------------------------------------------------
* C1, 2 x 1 pF per side
* ---------------------------------------------------------------------------
xc1p1 topp botp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1p2 topp botp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1n1 topn botn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1n2 topn botn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---------------------------------------------------------------------------
* C2, 4 x 1 pF per side
* ---------------------------------------------------------------------------
xc2p1 sump fbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2p2 sump fbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2p3 sump fbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2p4 sump fbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2n1 sumn fbn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2n2 sumn fbn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2n3 sumn fbn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2n4 sumn fbn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---------------------------------------------------------------------------
* top-plate switches, lvt TGs at VCMI
* ---------------------------------------------------------------------------
* Their injected charge is never chopped, so its mismatch between the two
* sides is a residual offset. The nfet carries most of the conduction,
* because at 0.94 V and ss it gives about twice the pfet's conductance for
* the same spread of charge. The phi1 switches are 3.3 kohm at ss, -40 C
* and 1.7 V, and the phi2 switches 1.9 kohm, which keeps C1's pole in phi2
* above OTA1's crossover.
xsp1n topp p1  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsp1p topp p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1n topn p1  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsn1p topn p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2n topp p2  sump vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsp2p topp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2n topn p2  sumn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsn2p topn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* crossed dummies of the phi2 switches
* ---------------------------------------------------------------------------
* When the DAC opens after phi2, its channel charge kicks the floating plates
* of C1 by about 0.13 V per side, with opposite signs set by the bit. Through
* the phi2 switch's own stripes the kick reached its summing node, and the
* chopper then moved gate charge while the summing nodes were still upset,
* which stepped v1 by 4.2e-4 of b1 y at each transition at tt. These off
* switches couple each top plate to the other summing node as well, so the
* kick is common-mode there. The nfet has five fingers against three, to
* balance the buses as well (layout/integ1.tcl).
xsx2n topn vss sump vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xsx2p topn vdd sump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsy2n topp vss sumn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xsy2p topp vdd sumn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* phi1 load, one 1 pF unit per side
* ---------------------------------------------------------------------------
* In phi1 only C2 closes OTA1's loop (feedback factor near 0.93), so with
* resistors and capacitors low at ss the crossover reached 100 MHz at 56 deg.
* The unit tracks the capacitor corner of the load it adds to and needs no
* clocked bias. It is off in phi2, where the settling is slew-limited.
xslp1n v1p p1  clp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslp1p v1p p1b clp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsln1n v1n p1  cln vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsln1p v1n p1b cln vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclp clp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln cln vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends integ1
