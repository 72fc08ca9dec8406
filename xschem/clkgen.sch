v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch  phase buffers, comparator clock, chopper driver} -40 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=phi1}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=phi2}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=ch}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=p1}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=p1b}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=p1d}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=p1db}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=p2}
C {devices/opin.sym} -400 130 0 0 {name=p12 lab=p2b}
C {devices/opin.sym} -400 160 0 0 {name=p13 lab=p2d}
C {devices/opin.sym} -400 190 0 0 {name=p14 lab=p2db}
C {devices/opin.sym} -400 220 0 0 {name=p15 lab=clkc}
C {devices/opin.sym} -400 250 0 0 {name=p16 lab=chclk}
C {devices/opin.sym} -400 280 0 0 {name=p17 lab=chrst_n}
C {devices/opin.sym} -400 310 0 0 {name=p18 lab=cha}
C {devices/opin.sym} -400 340 0 0 {name=p19 lab=chab}
C {devices/opin.sym} -400 370 0 0 {name=p20 lab=chb}
C {devices/opin.sym} -400 400 0 0 {name=p21 lab=chbb}
T {phase inputs and drivers} 0 -260 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} 0 -150 0 0 {name=xin1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -170 0 0 {name=l22 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -60 -130 0 0 {name=l23 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l24 sig_type=std_logic lab=n1}
T {one small gate per pin} -60 -100 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 0 150 0 0 {name=xin2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 130 0 0 {name=l25 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} -60 170 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 60 150 0 1 {name=l27 sig_type=std_logic lab=n2}
C {sky130_stdcells/inv_2.sym} 200 -150 0 0 {name=xd11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -150 0 0 {name=l28 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l29 sig_type=std_logic lab=d1_1}
C {sky130_stdcells/inv_4.sym} 350 -150 0 0 {name=xd12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 -150 0 0 {name=l30 sig_type=std_logic lab=d1_1}
C {devices/lab_pin.sym} 390 -150 0 1 {name=l31 sig_type=std_logic lab=d1_2}
C {sky130_stdcells/inv_12.sym} 500 -150 0 0 {name=xd13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -150 0 0 {name=l32 sig_type=std_logic lab=d1_2}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l33 sig_type=std_logic lab=p1}
C {sky130_stdcells/inv_2.sym} 350 -50 0 0 {name=xd14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 -50 0 0 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 390 -50 0 1 {name=l35 sig_type=std_logic lab=d1_4}
C {sky130_stdcells/inv_12.sym} 500 -50 0 0 {name=xd15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -50 0 0 {name=l36 sig_type=std_logic lab=d1_4}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l37 sig_type=std_logic lab=p1b}
T {0.3 pF per line, 3 and 2 stages} 160 0 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 200 150 0 0 {name=xd21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 150 0 0 {name=l38 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 240 150 0 1 {name=l39 sig_type=std_logic lab=d2_1}
C {sky130_stdcells/inv_4.sym} 350 150 0 0 {name=xd22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 150 0 0 {name=l40 sig_type=std_logic lab=d2_1}
C {devices/lab_pin.sym} 390 150 0 1 {name=l41 sig_type=std_logic lab=d2_2}
C {sky130_stdcells/inv_12.sym} 500 150 0 0 {name=xd23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 150 0 0 {name=l42 sig_type=std_logic lab=d2_2}
C {devices/lab_pin.sym} 540 150 0 1 {name=l43 sig_type=std_logic lab=p2}
C {sky130_stdcells/inv_2.sym} 350 250 0 0 {name=xd24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 250 0 0 {name=l44 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 390 250 0 1 {name=l45 sig_type=std_logic lab=d2_4}
C {sky130_stdcells/inv_12.sym} 500 250 0 0 {name=xd25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 250 0 0 {name=l46 sig_type=std_logic lab=d2_4}
C {devices/lab_pin.sym} 540 250 0 1 {name=l47 sig_type=std_logic lab=p2b}
T {delayed phases} 800 -260 0 0 0.4 0.4 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 850 -150 0 0 {name=xdly10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -150 0 0 {name=l48 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 890 -150 0 1 {name=l49 sig_type=std_logic lab=n1d0}
T {about 1.2 ns at tt on both edges} 790 -100 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 850 150 0 0 {name=xdly20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 150 0 0 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 890 150 0 1 {name=l51 sig_type=std_logic lab=n2d0}
C {sky130_stdcells/dlygate4sd3_1.sym} 1000 -150 0 0 {name=xdly11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 -150 0 0 {name=l52 sig_type=std_logic lab=n1d0}
C {devices/lab_pin.sym} 1040 -150 0 1 {name=l53 sig_type=std_logic lab=n1d}
C {sky130_stdcells/dlygate4sd3_1.sym} 1000 150 0 0 {name=xdly21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 150 0 0 {name=l54 sig_type=std_logic lab=n2d0}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l55 sig_type=std_logic lab=n2d}
C {sky130_stdcells/inv_2.sym} 1250 -150 0 0 {name=xd31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -150 0 0 {name=l56 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 1290 -150 0 1 {name=l57 sig_type=std_logic lab=d3_1}
C {sky130_stdcells/inv_4.sym} 1400 -150 0 0 {name=xd32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -150 0 0 {name=l58 sig_type=std_logic lab=d3_1}
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l59 sig_type=std_logic lab=d3_2}
C {sky130_stdcells/inv_8.sym} 1550 -150 0 0 {name=xd33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1510 -150 0 0 {name=l60 sig_type=std_logic lab=d3_2}
C {devices/lab_pin.sym} 1590 -150 0 1 {name=l61 sig_type=std_logic lab=p1d}
C {sky130_stdcells/inv_2.sym} 1400 -50 0 0 {name=xd34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -50 0 0 {name=l62 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 1440 -50 0 1 {name=l63 sig_type=std_logic lab=d3_4}
C {sky130_stdcells/inv_8.sym} 1550 -50 0 0 {name=xd35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1510 -50 0 0 {name=l64 sig_type=std_logic lab=d3_4}
C {devices/lab_pin.sym} 1590 -50 0 1 {name=l65 sig_type=std_logic lab=p1db}
T {0.2 pF per line} 1210 0 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 1250 150 0 0 {name=xd41 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 150 0 0 {name=l66 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 1290 150 0 1 {name=l67 sig_type=std_logic lab=d4_1}
C {sky130_stdcells/inv_4.sym} 1400 150 0 0 {name=xd42 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 150 0 0 {name=l68 sig_type=std_logic lab=d4_1}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l69 sig_type=std_logic lab=d4_2}
C {sky130_stdcells/inv_8.sym} 1550 150 0 0 {name=xd43 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1510 150 0 0 {name=l70 sig_type=std_logic lab=d4_2}
C {devices/lab_pin.sym} 1590 150 0 1 {name=l71 sig_type=std_logic lab=p2d}
C {sky130_stdcells/inv_2.sym} 1400 250 0 0 {name=xd44 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 250 0 0 {name=l72 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l73 sig_type=std_logic lab=d4_4}
C {sky130_stdcells/inv_8.sym} 1550 250 0 0 {name=xd45 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1510 250 0 0 {name=l74 sig_type=std_logic lab=d4_4}
C {devices/lab_pin.sym} 1590 250 0 1 {name=l75 sig_type=std_logic lab=p2db}
T {comparator clock, chopper clock and reset} 0 400 0 0 0.4 0.4 {}
C {sky130_stdcells/and2_2.sym} 100 500 0 0 {name=xclkc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 480 0 0 {name=l76 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 520 0 0 {name=l77 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 160 500 0 1 {name=l78 sig_type=std_logic lab=clkc}
T {strobe after p1 falls} 40 550 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 800 0 0 {name=xend VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 800 0 0 {name=l79 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 140 800 0 1 {name=l80 sig_type=std_logic lab=en_d}
T {first chclk edge after the flops leave reset} 40 850 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 100 650 0 0 {name=xchclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 630 0 0 {name=l81 sig_type=std_logic lab=en_d}
C {devices/lab_pin.sym} 40 670 0 0 {name=l82 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 160 650 0 1 {name=l83 sig_type=std_logic lab=chclk}
T {rises as p2d falls} 40 700 0 0 0.25 0.25 {}
C {sky130_stdcells/conb_1.sym} 350 500 0 0 {name=xtie VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 480 0 1 {name=l84 sig_type=std_logic lab=one}
C {devices/lab_pin.sym} 410 520 0 1 {name=l85 sig_type=std_logic lab=zero}
C {sky130_stdcells/dfrtp_1.sym} 450 650 0 0 {name=xrst1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 630 0 0 {name=l86 sig_type=std_logic lab=chclk}
C {devices/lab_pin.sym} 360 650 0 0 {name=l87 sig_type=std_logic lab=one}
C {devices/lab_pin.sym} 360 670 0 0 {name=l88 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 630 0 1 {name=l89 sig_type=std_logic lab=rst1}
T {reset held for two chclk edges} 390 700 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 700 650 0 0 {name=xrst2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 630 0 0 {name=l90 sig_type=std_logic lab=chclk}
C {devices/lab_pin.sym} 610 650 0 0 {name=l91 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 610 670 0 0 {name=l92 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 790 630 0 1 {name=l93 sig_type=std_logic lab=chrst_n}
T {chopper driver, break before make} 1000 400 0 0 0.4 0.4 {}
T {ch is gated by en in a stack whose nmos en blocks any current while vddl is off.} 1000 430 0 0 0.25 0.25 {}
T {Each side closes only after the other side's gates are both off.} 1000 450 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1050 550 0 0 {name=xchg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 990 530 0 0 {name=l94 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 990 570 0 0 {name=l95 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1110 550 0 1 {name=l96 sig_type=std_logic lab=chg_n}
C {sky130_stdcells/nand3_1.sym} 1250 550 0 0 {name=xsa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 510 0 0 {name=l97 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 1190 550 0 0 {name=l98 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1190 590 0 0 {name=l99 sig_type=std_logic lab=offb}
C {devices/lab_pin.sym} 1310 550 0 1 {name=l100 sig_type=std_logic lab=sa_n}
T {straight request} 1190 600 0 0 0.25 0.25 {}
C {sky130_stdcells/nand3_1.sym} 1250 850 0 0 {name=xsb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 810 0 0 {name=l101 sig_type=std_logic lab=chg_n}
C {devices/lab_pin.sym} 1190 850 0 0 {name=l102 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1190 890 0 0 {name=l103 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 1310 850 0 1 {name=l104 sig_type=std_logic lab=sb_n}
T {crossed request} 1190 900 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1450 550 0 0 {name=xca1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 550 0 0 {name=l105 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 1490 550 0 1 {name=l106 sig_type=std_logic lab=ca_1}
C {sky130_stdcells/inv_2.sym} 1600 550 0 0 {name=xca2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 550 0 0 {name=l107 sig_type=std_logic lab=ca_1}
C {devices/lab_pin.sym} 1640 550 0 1 {name=l108 sig_type=std_logic lab=ca_2}
C {sky130_stdcells/inv_6.sym} 1750 550 0 0 {name=xca3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 550 0 0 {name=l109 sig_type=std_logic lab=ca_2}
C {devices/lab_pin.sym} 1790 550 0 1 {name=l110 sig_type=std_logic lab=cha}
C {sky130_stdcells/inv_1.sym} 1600 650 0 0 {name=xca4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 650 0 0 {name=l111 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 1640 650 0 1 {name=l112 sig_type=std_logic lab=ca_4}
C {sky130_stdcells/inv_6.sym} 1750 650 0 0 {name=xca5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 650 0 0 {name=l113 sig_type=std_logic lab=ca_4}
C {devices/lab_pin.sym} 1790 650 0 1 {name=l114 sig_type=std_logic lab=chab}
T {0.15 pF per line} 1410 700 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1450 850 0 0 {name=xcb1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 850 0 0 {name=l115 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 1490 850 0 1 {name=l116 sig_type=std_logic lab=cb_1}
C {sky130_stdcells/inv_2.sym} 1600 850 0 0 {name=xcb2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 850 0 0 {name=l117 sig_type=std_logic lab=cb_1}
C {devices/lab_pin.sym} 1640 850 0 1 {name=l118 sig_type=std_logic lab=cb_2}
C {sky130_stdcells/inv_6.sym} 1750 850 0 0 {name=xcb3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 850 0 0 {name=l119 sig_type=std_logic lab=cb_2}
C {devices/lab_pin.sym} 1790 850 0 1 {name=l120 sig_type=std_logic lab=chb}
C {sky130_stdcells/inv_1.sym} 1600 950 0 0 {name=xcb4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 950 0 0 {name=l121 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 1640 950 0 1 {name=l122 sig_type=std_logic lab=cb_4}
C {sky130_stdcells/inv_6.sym} 1750 950 0 0 {name=xcb5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 950 0 0 {name=l123 sig_type=std_logic lab=cb_4}
C {devices/lab_pin.sym} 1790 950 0 1 {name=l124 sig_type=std_logic lab=chbb}
C {sky130_stdcells/nor2b_1.sym} 1900 600 0 0 {name=xoffa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1840 580 0 0 {name=l125 sig_type=std_logic lab=cha}
C {devices/lab_pin.sym} 1840 620 0 0 {name=l126 sig_type=std_logic lab=chab}
C {devices/lab_pin.sym} 1960 600 0 1 {name=l127 sig_type=std_logic lab=offa}
T {straight fully off} 1840 650 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2b_1.sym} 1900 900 0 0 {name=xoffb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1840 880 0 0 {name=l128 sig_type=std_logic lab=chb}
C {devices/lab_pin.sym} 1840 920 0 0 {name=l129 sig_type=std_logic lab=chbb}
C {devices/lab_pin.sym} 1960 900 0 1 {name=l130 sig_type=std_logic lab=offb}
T {crossed fully off} 1840 950 0 0 0.25 0.25 {}
