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
C {devices/opin.sym} -400 310 0 0 {name=p18 lab=chia}
C {devices/opin.sym} -400 340 0 0 {name=p19 lab=chiab}
C {devices/opin.sym} -400 370 0 0 {name=p20 lab=chib}
C {devices/opin.sym} -400 400 0 0 {name=p21 lab=chibb}
C {devices/opin.sym} -400 430 0 0 {name=p22 lab=choa}
C {devices/opin.sym} -400 460 0 0 {name=p23 lab=choab}
C {devices/opin.sym} -400 490 0 0 {name=p24 lab=chob}
C {devices/opin.sym} -400 520 0 0 {name=p25 lab=chobb}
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
C {sky130_stdcells/inv_2.sym} 350 -50 0 0 {name=xd14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 -50 0 0 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 390 -50 0 1 {name=l35 sig_type=std_logic lab=d1_4}
T {0.3 pF per line, 3 and 2 stages} 160 0 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 200 150 0 0 {name=xd21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 150 0 0 {name=l38 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 240 150 0 1 {name=l39 sig_type=std_logic lab=d2_1}
C {sky130_stdcells/inv_2.sym} 350 250 0 0 {name=xd24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 250 0 0 {name=l44 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 390 250 0 1 {name=l45 sig_type=std_logic lab=d2_4}
T {delayed phases} 800 -260 0 0 0.4 0.4 {}
T {clkdlybuf4s50, not dlygate4sd3: the latter's 0.42/0.5 hvt PMOS model bin is invalid at ss, -40 C} 790 -230 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 850 -150 0 0 {name=xdly10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -150 0 0 {name=l48 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 890 -150 0 1 {name=l49 sig_type=std_logic lab=n1d0}
T {about 1.2 ns at tt on both edges} 790 -100 0 0 0.25 0.25 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 850 150 0 0 {name=xdly20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 150 0 0 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 890 150 0 1 {name=l51 sig_type=std_logic lab=n2d0}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1000 -150 0 0 {name=xdly11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 -150 0 0 {name=l52 sig_type=std_logic lab=n1d0}
C {devices/lab_pin.sym} 1040 -150 0 1 {name=l53 sig_type=std_logic lab=n1d}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1000 150 0 0 {name=xdly21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 150 0 0 {name=l54 sig_type=std_logic lab=n2d0}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l55 sig_type=std_logic lab=n2d}
C {sky130_stdcells/inv_2.sym} 1250 -150 0 0 {name=xd31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -150 0 0 {name=l56 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 1290 -150 0 1 {name=l57 sig_type=std_logic lab=d3_1}
C {sky130_stdcells/inv_2.sym} 1400 -50 0 0 {name=xd34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -50 0 0 {name=l62 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 1440 -50 0 1 {name=l63 sig_type=std_logic lab=d3_4}
T {0.2 pF per line} 1210 0 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 1250 150 0 0 {name=xd41 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 150 0 0 {name=l66 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 1290 150 0 1 {name=l67 sig_type=std_logic lab=d4_1}
C {sky130_stdcells/inv_2.sym} 1400 250 0 0 {name=xd44 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 250 0 0 {name=l72 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l73 sig_type=std_logic lab=d4_4}
T {comparator clock, chopper clock and reset} 0 400 0 0 0.4 0.4 {}
C {sky130_stdcells/and2_2.sym} 100 500 0 0 {name=xclkc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 480 0 0 {name=l76 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 520 0 0 {name=l77 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 160 500 0 1 {name=l78 sig_type=std_logic lab=clkc}
T {strobe after p1 falls} 40 550 0 0 0.25 0.25 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 800 0 0 {name=xend VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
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
T {chopper driver, input chopper open around the output flip} 1000 400 0 0 0.4 0.4 {}
T {A flip opens the old input side, then the old output side, closes the new output side, then the new input side.} 1000 430 0 0 0.25 0.25 {}
T {Each step waits for the gates of the one before to pass the logic threshold.} 1000 450 0 0 0.25 0.25 {}
T {ch enters only stacks whose nmos en blocks, directly or through the off output gates, while vddl is off.} 1000 470 0 0 0.25 0.25 {}
T {The request gates are drive 2, which gains 0.3 ns of settling at ss.} 1000 490 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1050 550 0 0 {name=xchg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 990 530 0 0 {name=l1101 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 990 570 0 0 {name=l1102 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1110 550 0 1 {name=l1103 sig_type=std_logic lab=chg_n}
C {sky130_stdcells/nand3b_2.sym} 1250 550 0 0 {name=xia VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 510 0 0 {name=l1104 sig_type=std_logic lab=choab}
C {devices/lab_pin.sym} 1190 550 0 0 {name=l1105 sig_type=std_logic lab=choa}
C {devices/lab_pin.sym} 1190 590 0 0 {name=l1106 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 1310 550 0 1 {name=l1107 sig_type=std_logic lab=ia_n}
T {input A: straight, output A on} 1190 600 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2b_1.sym} 1250 700 0 0 {name=xnia VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 680 0 0 {name=l1108 sig_type=std_logic lab=chia}
C {devices/lab_pin.sym} 1190 720 0 0 {name=l1109 sig_type=std_logic lab=chiab}
C {devices/lab_pin.sym} 1310 700 0 1 {name=l1110 sig_type=std_logic lab=nia}
T {input A not off} 1190 730 0 0 0.25 0.25 {}
C {sky130_stdcells/o21bai_2.sym} 1270 850 0 0 {name=xoa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 810 0 0 {name=l1111 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 1190 850 0 0 {name=l1112 sig_type=std_logic lab=nia}
C {devices/lab_pin.sym} 1190 890 0 0 {name=l1113 sig_type=std_logic lab=nob}
C {devices/lab_pin.sym} 1350 850 0 1 {name=l1114 sig_type=std_logic lab=oa_n}
T {output A: straight or input A not off, output B off} 1190 900 0 0 0.25 0.25 {}
C {sky130_stdcells/nand3b_1.sym} 1250 1000 0 0 {name=xnoa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 960 0 0 {name=l1115 sig_type=std_logic lab=choa}
C {devices/lab_pin.sym} 1190 1000 0 0 {name=l1116 sig_type=std_logic lab=choab}
C {devices/lab_pin.sym} 1190 1040 0 0 {name=l1117 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1310 1000 0 1 {name=l1118 sig_type=std_logic lab=noa}
T {output A not off, or disabled} 1190 1050 0 0 0.25 0.25 {}
C {sky130_stdcells/nand3b_2.sym} 1750 550 0 0 {name=xib VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1690 510 0 0 {name=l1119 sig_type=std_logic lab=chobb}
C {devices/lab_pin.sym} 1690 550 0 0 {name=l1120 sig_type=std_logic lab=chob}
C {devices/lab_pin.sym} 1690 590 0 0 {name=l1121 sig_type=std_logic lab=chg_n}
C {devices/lab_pin.sym} 1810 550 0 1 {name=l1122 sig_type=std_logic lab=ib_n}
T {input B: crossed, output B on} 1690 600 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2b_1.sym} 1750 700 0 0 {name=xnib VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1690 680 0 0 {name=l1123 sig_type=std_logic lab=chib}
C {devices/lab_pin.sym} 1690 720 0 0 {name=l1124 sig_type=std_logic lab=chibb}
C {devices/lab_pin.sym} 1810 700 0 1 {name=l1125 sig_type=std_logic lab=nib}
T {input B not off} 1690 730 0 0 0.25 0.25 {}
C {sky130_stdcells/o21bai_2.sym} 1770 850 0 0 {name=xob VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1690 810 0 0 {name=l1126 sig_type=std_logic lab=chg_n}
C {devices/lab_pin.sym} 1690 850 0 0 {name=l1127 sig_type=std_logic lab=nib}
C {devices/lab_pin.sym} 1690 890 0 0 {name=l1128 sig_type=std_logic lab=noa}
C {devices/lab_pin.sym} 1850 850 0 1 {name=l1129 sig_type=std_logic lab=ob_n}
T {output B: crossed or input B not off, output A off} 1690 900 0 0 0.25 0.25 {}
C {sky130_stdcells/nand3b_1.sym} 1750 1000 0 0 {name=xnob VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1690 960 0 0 {name=l1130 sig_type=std_logic lab=chob}
C {devices/lab_pin.sym} 1690 1000 0 0 {name=l1131 sig_type=std_logic lab=chobb}
C {devices/lab_pin.sym} 1690 1040 0 0 {name=l1132 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1810 1000 0 1 {name=l1133 sig_type=std_logic lab=nob}
T {output B not off, or disabled} 1690 1050 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 2250 550 0 0 {name=xia1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2210 550 0 0 {name=l1134 sig_type=std_logic lab=ia_n}
C {devices/lab_pin.sym} 2290 550 0 1 {name=l1135 sig_type=std_logic lab=ia_1}
C {sky130_stdcells/inv_1.sym} 2250 650 0 0 {name=xib1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2210 650 0 0 {name=l1136 sig_type=std_logic lab=ib_n}
C {devices/lab_pin.sym} 2290 650 0 1 {name=l1137 sig_type=std_logic lab=ib_1}
C {sky130_stdcells/inv_2.sym} 2250 850 0 0 {name=xoa1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2210 850 0 0 {name=l1138 sig_type=std_logic lab=oa_n}
C {devices/lab_pin.sym} 2290 850 0 1 {name=l1139 sig_type=std_logic lab=oa_1}
C {sky130_stdcells/inv_2.sym} 2250 950 0 0 {name=xob1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2210 950 0 0 {name=l1140 sig_type=std_logic lab=ob_n}
C {devices/lab_pin.sym} 2290 950 0 1 {name=l1141 sig_type=std_logic lab=ob_1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -140 0 0 {name=MD12N
L=0.15
W=2.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 -140 0 0 {name=l901 sig_type=std_logic lab=d1_1}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l902 sig_type=std_logic lab=d1_2}
C {devices/lab_pin.sym} 3020 -110 0 1 {name=l903 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -140 0 1 {name=l904 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -260 0 0 {name=MD12P
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 -260 0 0 {name=l905 sig_type=std_logic lab=d1_1}
C {devices/lab_pin.sym} 3020 -290 0 1 {name=l906 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l907 sig_type=std_logic lab=d1_2}
C {devices/lab_pin.sym} 3020 -260 0 1 {name=l908 sig_type=std_logic lab=vdd}
T {clock drivers: each N-unit library inverter is one nfet/pfet pair of N x 0.65 and N x 1.0 um, one finger, to keep in the good model bins and cut the device count} 2940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -140 0 0 {name=MD13N
L=0.15
W=7.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -140 0 0 {name=l909 sig_type=std_logic lab=d1_2}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l910 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 3320 -110 0 1 {name=l911 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -140 0 1 {name=l912 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3300 -260 0 0 {name=MD13P
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -260 0 0 {name=l913 sig_type=std_logic lab=d1_2}
C {devices/lab_pin.sym} 3320 -290 0 1 {name=l914 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l915 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 3320 -260 0 1 {name=l916 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -140 0 0 {name=MD15N
L=0.15
W=7.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -140 0 0 {name=l917 sig_type=std_logic lab=d1_4}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l918 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 3620 -110 0 1 {name=l919 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -140 0 1 {name=l920 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 -260 0 0 {name=MD15P
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -260 0 0 {name=l921 sig_type=std_logic lab=d1_4}
C {devices/lab_pin.sym} 3620 -290 0 1 {name=l922 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l923 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 3620 -260 0 1 {name=l924 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -140 0 0 {name=MD22N
L=0.15
W=2.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 -140 0 0 {name=l925 sig_type=std_logic lab=d2_1}
C {devices/lab_pin.sym} 3920 -170 0 1 {name=l926 sig_type=std_logic lab=d2_2}
C {devices/lab_pin.sym} 3920 -110 0 1 {name=l927 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -140 0 1 {name=l928 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3900 -260 0 0 {name=MD22P
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 -260 0 0 {name=l929 sig_type=std_logic lab=d2_1}
C {devices/lab_pin.sym} 3920 -290 0 1 {name=l930 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 -230 0 1 {name=l931 sig_type=std_logic lab=d2_2}
C {devices/lab_pin.sym} 3920 -260 0 1 {name=l932 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -140 0 0 {name=MD23N
L=0.15
W=7.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 -140 0 0 {name=l933 sig_type=std_logic lab=d2_2}
C {devices/lab_pin.sym} 4220 -170 0 1 {name=l934 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4220 -110 0 1 {name=l935 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 -140 0 1 {name=l936 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 -260 0 0 {name=MD23P
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 -260 0 0 {name=l937 sig_type=std_logic lab=d2_2}
C {devices/lab_pin.sym} 4220 -290 0 1 {name=l938 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 -230 0 1 {name=l939 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4220 -260 0 1 {name=l940 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -140 0 0 {name=MD25N
L=0.15
W=7.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 -140 0 0 {name=l941 sig_type=std_logic lab=d2_4}
C {devices/lab_pin.sym} 4520 -170 0 1 {name=l942 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 4520 -110 0 1 {name=l943 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 -140 0 1 {name=l944 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4500 -260 0 0 {name=MD25P
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 -260 0 0 {name=l945 sig_type=std_logic lab=d2_4}
C {devices/lab_pin.sym} 4520 -290 0 1 {name=l946 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 -230 0 1 {name=l947 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 4520 -260 0 1 {name=l948 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MD32N
L=0.15
W=2.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l949 sig_type=std_logic lab=d3_1}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l950 sig_type=std_logic lab=d3_2}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l951 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l952 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 40 0 0 {name=MD32P
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 40 0 0 {name=l953 sig_type=std_logic lab=d3_1}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l954 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l955 sig_type=std_logic lab=d3_2}
C {devices/lab_pin.sym} 3020 40 0 1 {name=l956 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 160 0 0 {name=MD33N
L=0.15
W=5.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 160 0 0 {name=l957 sig_type=std_logic lab=d3_2}
C {devices/lab_pin.sym} 3320 130 0 1 {name=l958 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 3320 190 0 1 {name=l959 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 160 0 1 {name=l960 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3300 40 0 0 {name=MD33P
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 40 0 0 {name=l961 sig_type=std_logic lab=d3_2}
C {devices/lab_pin.sym} 3320 10 0 1 {name=l962 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 70 0 1 {name=l963 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 3320 40 0 1 {name=l964 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 160 0 0 {name=MD35N
L=0.15
W=5.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l965 sig_type=std_logic lab=d3_4}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l966 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l967 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 160 0 1 {name=l968 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 40 0 0 {name=MD35P
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 40 0 0 {name=l969 sig_type=std_logic lab=d3_4}
C {devices/lab_pin.sym} 3620 10 0 1 {name=l970 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l971 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 3620 40 0 1 {name=l972 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 160 0 0 {name=MD42N
L=0.15
W=2.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 160 0 0 {name=l973 sig_type=std_logic lab=d4_1}
C {devices/lab_pin.sym} 3920 130 0 1 {name=l974 sig_type=std_logic lab=d4_2}
C {devices/lab_pin.sym} 3920 190 0 1 {name=l975 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 160 0 1 {name=l976 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3900 40 0 0 {name=MD42P
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 40 0 0 {name=l977 sig_type=std_logic lab=d4_1}
C {devices/lab_pin.sym} 3920 10 0 1 {name=l978 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 70 0 1 {name=l979 sig_type=std_logic lab=d4_2}
C {devices/lab_pin.sym} 3920 40 0 1 {name=l980 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 160 0 0 {name=MD43N
L=0.15
W=5.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 160 0 0 {name=l981 sig_type=std_logic lab=d4_2}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l982 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l983 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 160 0 1 {name=l984 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 40 0 0 {name=MD43P
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 40 0 0 {name=l985 sig_type=std_logic lab=d4_2}
C {devices/lab_pin.sym} 4220 10 0 1 {name=l986 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 70 0 1 {name=l987 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 4220 40 0 1 {name=l988 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 160 0 0 {name=MD45N
L=0.15
W=5.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 160 0 0 {name=l989 sig_type=std_logic lab=d4_4}
C {devices/lab_pin.sym} 4520 130 0 1 {name=l990 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 4520 190 0 1 {name=l991 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 160 0 1 {name=l992 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4500 40 0 0 {name=MD45P
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 40 0 0 {name=l993 sig_type=std_logic lab=d4_4}
C {devices/lab_pin.sym} 4520 10 0 1 {name=l994 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 70 0 1 {name=l995 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 4520 40 0 1 {name=l996 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 460 0 0 {name=MIAN
L=0.15
W=2.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 460 0 0 {name=l1201 sig_type=std_logic lab=ia_n}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l1202 sig_type=std_logic lab=chia}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l1203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 460 0 1 {name=l1204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 340 0 0 {name=MIAP
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 340 0 0 {name=l1205 sig_type=std_logic lab=ia_n}
C {devices/lab_pin.sym} 3020 310 0 1 {name=l1206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l1207 sig_type=std_logic lab=chia}
C {devices/lab_pin.sym} 3020 340 0 1 {name=l1208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 460 0 0 {name=MIABN
L=0.15
W=3.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 460 0 0 {name=l1209 sig_type=std_logic lab=ia_1}
C {devices/lab_pin.sym} 3320 430 0 1 {name=l1210 sig_type=std_logic lab=chiab}
C {devices/lab_pin.sym} 3320 490 0 1 {name=l1211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 460 0 1 {name=l1212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3300 340 0 0 {name=MIABP
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 340 0 0 {name=l1213 sig_type=std_logic lab=ia_1}
C {devices/lab_pin.sym} 3320 310 0 1 {name=l1214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 370 0 1 {name=l1215 sig_type=std_logic lab=chiab}
C {devices/lab_pin.sym} 3320 340 0 1 {name=l1216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 460 0 0 {name=MIBN
L=0.15
W=2.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 460 0 0 {name=l1217 sig_type=std_logic lab=ib_n}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l1218 sig_type=std_logic lab=chib}
C {devices/lab_pin.sym} 3620 490 0 1 {name=l1219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 460 0 1 {name=l1220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 340 0 0 {name=MIBP
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 340 0 0 {name=l1221 sig_type=std_logic lab=ib_n}
C {devices/lab_pin.sym} 3620 310 0 1 {name=l1222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l1223 sig_type=std_logic lab=chib}
C {devices/lab_pin.sym} 3620 340 0 1 {name=l1224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 460 0 0 {name=MIBBN
L=0.15
W=3.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 460 0 0 {name=l1225 sig_type=std_logic lab=ib_1}
C {devices/lab_pin.sym} 3920 430 0 1 {name=l1226 sig_type=std_logic lab=chibb}
C {devices/lab_pin.sym} 3920 490 0 1 {name=l1227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 460 0 1 {name=l1228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3900 340 0 0 {name=MIBBP
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 340 0 0 {name=l1229 sig_type=std_logic lab=ib_1}
C {devices/lab_pin.sym} 3920 310 0 1 {name=l1230 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 370 0 1 {name=l1231 sig_type=std_logic lab=chibb}
C {devices/lab_pin.sym} 3920 340 0 1 {name=l1232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 460 0 0 {name=MOAN
L=0.15
W=3.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 460 0 0 {name=l1233 sig_type=std_logic lab=oa_n}
C {devices/lab_pin.sym} 4220 430 0 1 {name=l1234 sig_type=std_logic lab=choa}
C {devices/lab_pin.sym} 4220 490 0 1 {name=l1235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 460 0 1 {name=l1236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 340 0 0 {name=MOAP
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 340 0 0 {name=l1237 sig_type=std_logic lab=oa_n}
C {devices/lab_pin.sym} 4220 310 0 1 {name=l1238 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l1239 sig_type=std_logic lab=choa}
C {devices/lab_pin.sym} 4220 340 0 1 {name=l1240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 460 0 0 {name=MOABN
L=0.15
W=7.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 460 0 0 {name=l1241 sig_type=std_logic lab=oa_1}
C {devices/lab_pin.sym} 4520 430 0 1 {name=l1242 sig_type=std_logic lab=choab}
C {devices/lab_pin.sym} 4520 490 0 1 {name=l1243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 460 0 1 {name=l1244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4500 340 0 0 {name=MOABP
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 340 0 0 {name=l1245 sig_type=std_logic lab=oa_1}
C {devices/lab_pin.sym} 4520 310 0 1 {name=l1246 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 370 0 1 {name=l1247 sig_type=std_logic lab=choab}
C {devices/lab_pin.sym} 4520 340 0 1 {name=l1248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 460 0 0 {name=MOBN
L=0.15
W=3.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4780 460 0 0 {name=l1249 sig_type=std_logic lab=ob_n}
C {devices/lab_pin.sym} 4820 430 0 1 {name=l1250 sig_type=std_logic lab=chob}
C {devices/lab_pin.sym} 4820 490 0 1 {name=l1251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 460 0 1 {name=l1252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4800 340 0 0 {name=MOBP
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4780 340 0 0 {name=l1253 sig_type=std_logic lab=ob_n}
C {devices/lab_pin.sym} 4820 310 0 1 {name=l1254 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 370 0 1 {name=l1255 sig_type=std_logic lab=chob}
C {devices/lab_pin.sym} 4820 340 0 1 {name=l1256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 460 0 0 {name=MOBBN
L=0.15
W=7.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 460 0 0 {name=l1257 sig_type=std_logic lab=ob_1}
C {devices/lab_pin.sym} 5120 430 0 1 {name=l1258 sig_type=std_logic lab=chobb}
C {devices/lab_pin.sym} 5120 490 0 1 {name=l1259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 460 0 1 {name=l1260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5100 340 0 0 {name=MOBBP
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 340 0 0 {name=l1261 sig_type=std_logic lab=ob_1}
C {devices/lab_pin.sym} 5120 310 0 1 {name=l1262 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5120 370 0 1 {name=l1263 sig_type=std_logic lab=chobb}
C {devices/lab_pin.sym} 5120 340 0 1 {name=l1264 sig_type=std_logic lab=vdd}
T {sized by gate charge: 4 units for the nmos input gates (13 fF), 6 for the pmos input and nmos output gates (34 fF), 12 for the pmos output gates (61 fF)} 2940 520 0 0 0.2 0.2 {}
