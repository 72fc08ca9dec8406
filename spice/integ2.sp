* ---------------------------------------------------------------------------
* integ2.sp  second integrator, OTA2 with C3 and C4
* ---------------------------------------------------------------------------
* C3's bottom plates go to VCMO in phi2, so C3 pulls the summing nodes back to
* VCMI every cycle and integrator 2 cannot drift off after power-down.

.subckt integ2 vdd vss en ib v1p v1n v2p v2n fbp fbn vcmi vcmo p1 p1b p1d p1db
+ p2 p2b p2d p2db

* OTA2, outputs crossed so that v2 integrates v1
xota vdd vss en ib sump sumn v2n v2p vcmo p1 p1b p2 p2b ota2

* ---------------------------------------------------------------------------
* C3 = 0.25 pF and C4 = 4 x 0.25 pF per side
* ---------------------------------------------------------------------------
* b2 = 1/4 with an adder weight of 8 keeps NTF = (1 - z^-1)^2 and halves v2,
* which at +0.7 FS reached 0.47 V per side with b2 = 1/2.
xc3p  topp botp sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc3n  topn botn sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc4p1 fbp  sump sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc4p2 fbp  sump sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc4p3 fbp  sump sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc4p4 fbp  sump sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc4n1 fbn  sumn sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc4n2 fbn  sumn sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc4n3 fbn  sumn sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc4n4 fbn  sumn sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0

* ---------------------------------------------------------------------------
* bottom-plate switches, lvt TGs over 0.45 to 1.25 V
* ---------------------------------------------------------------------------
* 2/0.15 and 4/0.35: quarter-size switches for C3 at an eighth of C1
* settle faster than C1's own.
xbp1n botp p1d  v1p  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1p botp p1db v1p  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn1n botn p1d  v1n  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1p botn p1db v1n  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp2n botp p2d  vcmo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2p botp p2db vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2n botn p2d  vcmo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2p botn p2db vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* top-plate switches at VCMI
* ---------------------------------------------------------------------------
xtp1n topp p1  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp1p topp p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn1n topn p1  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1p topn p1b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2n topp p2  sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp2p topp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn2n topn p2  sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2p topn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwsp sump vss 5f
cwsn sumn vss 5f
cwbp botp vss 5f
cwbn botn vss 5f

.ends integ2
