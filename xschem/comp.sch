v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comp.sch  adder, StrongARM comparator and bit latch} -40 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=xp}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=xn}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=v1p}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=v1n}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=v2p}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=v2n}
C {devices/ipin.sym} -400 70 0 0 {name=p10 lab=vcm}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=p1}
C {devices/ipin.sym} -400 130 0 0 {name=p12 lab=p1b}
C {devices/ipin.sym} -400 160 0 0 {name=p13 lab=p2}
C {devices/ipin.sym} -400 190 0 0 {name=p14 lab=p2b}
C {devices/ipin.sym} -400 220 0 0 {name=p15 lab=clkc}
C {devices/opin.sym} -400 250 0 0 {name=p16 lab=d}
C {devices/opin.sym} -400 280 0 0 {name=p17 lab=db}
C {devices/opin.sym} -400 310 0 0 {name=p18 lab=bs}
T {adder (Cx : Cv1 : Cv2 = 1 : 4 : 8)} 0 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MNTXP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l19 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l20 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l21 sig_type=std_logic lab=bxp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 130 -200 0 0 {name=MPTXP
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 150 -170 0 1 {name=l23 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 110 -200 0 0 {name=l24 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 150 -230 0 1 {name=l25 sig_type=std_logic lab=bxp}
C {devices/lab_pin.sym} 150 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {tracks in p1 and until the decision} -20 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MNRXP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l28 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l29 sig_type=std_logic lab=bxp}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 430 -200 0 0 {name=MPRXP
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 450 -170 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 410 -200 0 0 {name=l32 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 450 -230 0 1 {name=l33 sig_type=std_logic lab=bxp}
C {devices/lab_pin.sym} 450 -200 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {reset in p2} 280 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -200 0 0 {name=CXP model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l35 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l36 sig_type=std_logic lab=bxp}
T {unit 4.8 x 4.8 um, 50 fF, matched} 540 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MNT1P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l37 sig_type=std_logic lab=v1p}
C {devices/lab_pin.sym} -20 60 0 0 {name=l38 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 90 0 1 {name=l39 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 20 60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 130 60 0 0 {name=MPT1P
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 150 90 0 1 {name=l41 sig_type=std_logic lab=v1p}
C {devices/lab_pin.sym} 110 60 0 0 {name=l42 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 150 30 0 1 {name=l43 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 150 60 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MNR1P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l45 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 60 0 0 {name=l46 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 320 90 0 1 {name=l47 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 320 60 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 430 60 0 0 {name=MPR1P
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 450 90 0 1 {name=l49 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 410 60 0 0 {name=l50 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 450 30 0 1 {name=l51 sig_type=std_logic lab=b1p}
C {devices/lab_pin.sym} 450 60 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 60 0 0 {name=C1P1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 30 0 0 {name=l53 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 560 90 0 0 {name=l54 sig_type=std_logic lab=b1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 60 0 0 {name=C1P2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 630 30 0 0 {name=l55 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 630 90 0 0 {name=l56 sig_type=std_logic lab=b1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 60 0 0 {name=C1P3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 0 {name=l57 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 700 90 0 0 {name=l58 sig_type=std_logic lab=b1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 60 0 0 {name=C1P4 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 770 30 0 0 {name=l59 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 770 90 0 0 {name=l60 sig_type=std_logic lab=b1p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNT2P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=l61 sig_type=std_logic lab=v2p}
C {devices/lab_pin.sym} -20 320 0 0 {name=l62 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 350 0 1 {name=l63 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 20 320 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 130 320 0 0 {name=MPT2P
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 150 350 0 1 {name=l65 sig_type=std_logic lab=v2p}
C {devices/lab_pin.sym} 110 320 0 0 {name=l66 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 150 290 0 1 {name=l67 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 150 320 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 320 0 0 {name=MNR2P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 290 0 1 {name=l69 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 320 0 0 {name=l70 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 320 350 0 1 {name=l71 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 320 320 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 430 320 0 0 {name=MPR2P
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 450 350 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 410 320 0 0 {name=l74 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 450 290 0 1 {name=l75 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 450 320 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 320 0 0 {name=C2P1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 560 290 0 0 {name=l77 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 560 350 0 0 {name=l78 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 320 0 0 {name=C2P2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 630 290 0 0 {name=l79 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 630 350 0 0 {name=l80 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 320 0 0 {name=C2P3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 700 290 0 0 {name=l81 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 700 350 0 0 {name=l82 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 320 0 0 {name=C2P4 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 770 290 0 0 {name=l83 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 770 350 0 0 {name=l84 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 580 0 0 {name=MNRTP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 1 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 580 0 0 {name=l86 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 610 0 1 {name=l87 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 20 580 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 130 580 0 0 {name=MPRTP
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 150 610 0 1 {name=l89 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 110 580 0 0 {name=l90 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 150 550 0 1 {name=l91 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 150 580 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {top node reset in p2, floats in p1} -20 625 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 580 0 0 {name=Cwp
m=1
value=3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 600 550 0 0 {name=l93 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 600 610 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 580 0 0 {name=CPP1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 550 0 0 {name=l95 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 300 610 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 370 580 0 0 {name=CPP2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 370 550 0 0 {name=l97 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 370 610 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 580 0 0 {name=CPP3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 550 0 0 {name=l99 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 440 610 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 510 580 0 0 {name=CPP4 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 510 550 0 0 {name=l101 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 510 610 0 0 {name=l102 sig_type=std_logic lab=vss}
T {4 units to vss hold the top node against kickback} 280 625 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MNTXN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l103 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l104 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l105 sig_type=std_logic lab=bxn}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1030 -200 0 0 {name=MPTXN
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 -170 0 1 {name=l107 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1010 -200 0 0 {name=l108 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1050 -230 0 1 {name=l109 sig_type=std_logic lab=bxn}
C {devices/lab_pin.sym} 1050 -200 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {tracks in p1 and until the decision} 880 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MNRXN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l111 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l112 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l113 sig_type=std_logic lab=bxn}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1330 -200 0 0 {name=MPRXN
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 -170 0 1 {name=l115 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1310 -200 0 0 {name=l116 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1350 -230 0 1 {name=l117 sig_type=std_logic lab=bxn}
C {devices/lab_pin.sym} 1350 -200 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {reset in p2} 1180 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -200 0 0 {name=CXN model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l119 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l120 sig_type=std_logic lab=bxn}
T {unit 4.8 x 4.8 um, 50 fF, matched} 1440 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 60 0 0 {name=MNT1N
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l121 sig_type=std_logic lab=v1n}
C {devices/lab_pin.sym} 880 60 0 0 {name=l122 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 920 90 0 1 {name=l123 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 920 60 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1030 60 0 0 {name=MPT1N
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 90 0 1 {name=l125 sig_type=std_logic lab=v1n}
C {devices/lab_pin.sym} 1010 60 0 0 {name=l126 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1050 30 0 1 {name=l127 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1050 60 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 60 0 0 {name=MNR1N
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l129 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l130 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l131 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1330 60 0 0 {name=MPR1N
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 90 0 1 {name=l133 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1310 60 0 0 {name=l134 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1350 30 0 1 {name=l135 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1350 60 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 60 0 0 {name=C1N1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l137 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1460 90 0 0 {name=l138 sig_type=std_logic lab=b1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1530 60 0 0 {name=C1N2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1530 30 0 0 {name=l139 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1530 90 0 0 {name=l140 sig_type=std_logic lab=b1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 60 0 0 {name=C1N3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l141 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1600 90 0 0 {name=l142 sig_type=std_logic lab=b1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1670 60 0 0 {name=C1N4 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1670 30 0 0 {name=l143 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1670 90 0 0 {name=l144 sig_type=std_logic lab=b1n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 320 0 0 {name=MNT2N
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 290 0 1 {name=l145 sig_type=std_logic lab=v2n}
C {devices/lab_pin.sym} 880 320 0 0 {name=l146 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 920 350 0 1 {name=l147 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 920 320 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1030 320 0 0 {name=MPT2N
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 350 0 1 {name=l149 sig_type=std_logic lab=v2n}
C {devices/lab_pin.sym} 1010 320 0 0 {name=l150 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1050 290 0 1 {name=l151 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1050 320 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 320 0 0 {name=MNR2N
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l153 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l154 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l155 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1330 320 0 0 {name=MPR2N
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 350 0 1 {name=l157 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1310 320 0 0 {name=l158 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1350 290 0 1 {name=l159 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1350 320 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 320 0 0 {name=C2N1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l161 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l162 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1530 320 0 0 {name=C2N2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1530 290 0 0 {name=l163 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1530 350 0 0 {name=l164 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 320 0 0 {name=C2N3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l165 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l166 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1670 320 0 0 {name=C2N4 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1670 290 0 0 {name=l167 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1670 350 0 0 {name=l168 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 580 0 0 {name=MNRTN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 550 0 1 {name=l169 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 880 580 0 0 {name=l170 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 920 610 0 1 {name=l171 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 920 580 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1030 580 0 0 {name=MPRTN
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 610 0 1 {name=l173 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1010 580 0 0 {name=l174 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1050 550 0 1 {name=l175 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1050 580 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {top node reset in p2, floats in p1} 880 625 0 0 0.25 0.25 {}
C {devices/capa.sym} 1500 580 0 0 {name=Cwn
m=1
value=3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l177 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1500 610 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 580 0 0 {name=CPN1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l179 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1270 580 0 0 {name=CPN2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1270 550 0 0 {name=l181 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1270 610 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 580 0 0 {name=CPN3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 550 0 0 {name=l183 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1340 610 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1410 580 0 0 {name=CPN4 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1410 550 0 0 {name=l185 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1410 610 0 0 {name=l186 sig_type=std_logic lab=vss}
T {4 units to vss hold the top node against kickback} 1180 625 0 0 0.25 0.25 {}
T {StrongARM, clkc high evaluates} 0 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MTAIL
L=0.15
W=4
nf=2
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
C {devices/lab_pin.sym} 420 1270 0 1 {name=l187 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l188 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l190 sig_type=std_logic lab=vss}
T {tail, fast at ss with 0.85 V CM} 380 1345 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1150 0 0 {name=MINP
L=0.15
W=4
nf=2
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
C {devices/lab_pin.sym} 220 1120 0 1 {name=l191 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 180 1150 0 0 {name=l192 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l193 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l194 sig_type=std_logic lab=vss}
T {input pair, gm for 0.1 mV} 180 1195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=MINN
L=0.15
W=4
nf=2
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
C {devices/lab_pin.sym} 620 1120 0 1 {name=l195 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l196 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 620 1180 0 1 {name=l197 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MLNA
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 970 0 1 {name=l199 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l200 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l201 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l202 sig_type=std_logic lab=vss}
T {latch nmos} 180 1045 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MLNB
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 970 0 1 {name=l203 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l204 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l205 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 850 0 0 {name=MLPA
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 880 0 1 {name=l207 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 180 850 0 0 {name=l208 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 220 820 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 850 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {latch pmos} 180 895 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=MLPB
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 880 0 1 {name=l211 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 580 850 0 0 {name=l212 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 620 820 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 850 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MRA
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 880 0 1 {name=l215 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} -20 850 0 0 {name=l216 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 20 820 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 850 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {precharge, no VDS when idle} -20 895 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 850 0 0 {name=MRB
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 880 0 1 {name=l219 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 780 850 0 0 {name=l220 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 820 820 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 850 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=MRXA
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l223 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l224 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1150 0 0 {name=MRXB
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1180 0 1 {name=l227 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l228 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {SR latch, en low forces d = 0} 1100 760 0 0 0.4 0.4 {}
C {sky130_stdcells/buf_1.sym} 1150 900 0 0 {name=xbufa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 900 0 0 {name=l231 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1190 900 0 1 {name=l232 sig_type=std_logic lab=seta}
T {equal loads whatever the latch holds} 1090 950 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 1150 1100 0 0 {name=xbufb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 1100 0 0 {name=l233 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1190 1100 0 1 {name=l234 sig_type=std_logic lab=setb}
C {sky130_stdcells/nand3_1.sym} 1400 900 0 0 {name=xsetd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 860 0 0 {name=l235 sig_type=std_logic lab=seta}
C {devices/lab_pin.sym} 1340 900 0 0 {name=l236 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1340 940 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 900 0 1 {name=l238 sig_type=std_logic lab=d}
T {seta low sets d} 1340 950 0 0 0.25 0.25 {}
C {sky130_stdcells/nand3_1.sym} 1400 1100 0 0 {name=xsetdb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 1060 0 0 {name=l239 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l240 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1340 1140 0 0 {name=l241 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1460 1100 0 1 {name=l242 sig_type=std_logic lab=db}
T {en in one gate only} 1340 1150 0 0 0.25 0.25 {}
T {track control} 1100 1260 0 0 0.4 0.4 {}
T {The bottom plates stay driven after p1 falls until the comparator has decided.} 1100 1300 0 0 0.25 0.25 {}
T {With floating bottom plates the kickback and the switch charge set the decision.} 1100 1320 0 0 0.25 0.25 {}
C {sky130_stdcells/and3_1.sym} 1250 1450 0 0 {name=xund VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 1410 0 0 {name=l243 sig_type=std_logic lab=seta}
C {devices/lab_pin.sym} 1190 1450 0 0 {name=l244 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1190 1490 0 0 {name=l245 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1310 1450 0 1 {name=l246 sig_type=std_logic lab=und}
T {high until decided} 1190 1500 0 0 0.25 0.25 {}
C {sky130_stdcells/o21ai_1.sym} 1550 1450 0 0 {name=xtrkb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1470 1410 0 0 {name=l247 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1470 1450 0 0 {name=l248 sig_type=std_logic lab=und}
C {devices/lab_pin.sym} 1470 1490 0 0 {name=l249 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1630 1450 0 1 {name=l250 sig_type=std_logic lab=trkb}
T {p2 ends a metastable hold} 1490 1500 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1850 1450 0 0 {name=xtrk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1810 1450 0 0 {name=l251 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1890 1450 0 1 {name=l252 sig_type=std_logic lab=trk}
C {sky130_stdcells/buf_2.sym} 1700 900 0 0 {name=xbs VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1660 900 0 0 {name=l253 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1740 900 0 1 {name=l254 sig_type=std_logic lab=bs}
T {drives 50 fF pin} 1640 950 0 0 0.25 0.25 {}
