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
* 4/0.15 and 8/0.35 give about 300 ohm at 1.0 V, ss, -40 C; C1 top plates
* settle in a few ns, and the pair's injection cancels differentially.
xsp1n topp p1  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1p topp p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn1n topn p1  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1p topn p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp2n topp p2  sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2p topp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn2n topn p2  sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2p topn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends integ1
