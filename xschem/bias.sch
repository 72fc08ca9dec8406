v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch  constant-gm reference, common-mode levels, logic rail
----------------------------------------------------------------} -600 -1280 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -1100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -1070 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -1040 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -560 -1010 0 0 {name=p4 lab=speed}
C {devices/opin.sym} -560 -980 0 0 {name=p5 lab=ib1}
C {devices/opin.sym} -560 -950 0 0 {name=p6 lab=ib2}
C {devices/opin.sym} -560 -920 0 0 {name=p7 lab=vcmi}
C {devices/opin.sym} -560 -890 0 0 {name=p8 lab=vcmo}
C {devices/opin.sym} -560 -860 0 0 {name=p9 lab=vddl}
T {control inverters} -600 -780 0 0 0.35 0.35 {}
L 4 -600 -755 -150 -755 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -520 -700 0 0 {name=M20
W=1
L=0.15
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
C {devices/lab_pin.sym} -500 -670 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -540 -700 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -500 -730 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum, hvt for leakage} -540 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 -600 0 0 {name=M21
W=0.5
L=0.15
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
C {devices/lab_pin.sym} -500 -630 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -540 -600 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -500 -570 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum} -540 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -520 -460 0 0 {name=M22
W=1
L=0.15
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
C {devices/lab_pin.sym} -500 -430 0 1 {name=l9 sig_type=std_logic lab=speedb}
C {devices/lab_pin.sym} -540 -460 0 0 {name=l10 sig_type=std_logic lab=speed}
C {devices/lab_pin.sym} -500 -490 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 -460 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {minimum, hvt for leakage} -540 -415 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 -360 0 0 {name=M23
W=0.5
L=0.15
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
C {devices/lab_pin.sym} -500 -390 0 1 {name=l13 sig_type=std_logic lab=speedb}
C {devices/lab_pin.sym} -540 -360 0 0 {name=l14 sig_type=std_logic lab=speed}
C {devices/lab_pin.sym} -500 -330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 -360 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum} -540 -315 0 0 0.25 0.25 {}
T {beta multiplier} 0 -1120 0 0 0.35 0.35 {}
L 4 0 -1095 1250 -1095 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -1000 0 0 {name=M3
W=8
L=2
nf=2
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
C {devices/lab_pin.sym} 60 -970 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 60 -1030 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -1000 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {two units of 4/2, 2.5 uA} 20 -955 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -1000 0 0 {name=M4
W=8
L=2
nf=2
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
C {devices/lab_pin.sym} 360 -970 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 360 -1030 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -1000 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {two units of 4/2, 2.5 uA} 320 -955 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -820 0 0 {name=M1
W=2
L=4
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
C {devices/lab_pin.sym} 60 -850 0 1 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -820 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -790 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -820 0 1 {name=l28 sig_type=std_logic lab=vss}
T {unit 2/4, 0.2 V overdrive} 20 -775 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -820 0 0 {name=M2a
W=2
L=4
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
C {devices/lab_pin.sym} 360 -850 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 360 -790 0 1 {name=l31 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 360 -820 0 1 {name=l32 sig_type=std_logic lab=vss}
T {four units, K = 4} 320 -775 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -820 0 0 {name=M2b
W=2
L=4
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
C {devices/lab_pin.sym} 620 -850 0 1 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 -820 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 -790 0 1 {name=l35 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 620 -820 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 -820 0 0 {name=M2c
W=2
L=4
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
C {devices/lab_pin.sym} 880 -850 0 1 {name=l37 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 840 -820 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 880 -790 0 1 {name=l39 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 880 -820 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -820 0 0 {name=M2d
W=2
L=4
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
C {devices/lab_pin.sym} 1140 -850 0 1 {name=l41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1100 -820 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1140 -790 0 1 {name=l43 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 1140 -820 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 340 -680 0 0 {name=R1
W=1
L=293
model=res_generic_nd
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -710 0 1 {name=l45 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 340 -650 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -680 0 0 {name=l47 sig_type=std_logic lab=vss}
T {sets 2.6 uA per branch at tt. n-diffusion: its +1.4e-3/K and +/-10 % spread offset the MOS} 410 -690 0 0 0.25 0.25 {}
T {at ss and -40 C, where ib1 holds at 0.83 of tt (0.68 on high_po), and trim ff to 1.17 (1.47)} 410 -665 0 0 0.25 0.25 {}
T {power-down ties and start-up} 0 -540 0 0 0.35 0.35 {}
L 4 0 -515 1250 -515 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -440 0 0 {name=M5
W=1
L=0.5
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
C {devices/lab_pin.sym} 60 -410 0 1 {name=l48 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l49 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 60 -470 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -440 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {L = 0.5 for leakage} 20 -395 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -440 0 0 {name=M6
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 360 -470 0 1 {name=l52 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l53 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 360 -410 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -440 0 1 {name=l55 sig_type=std_logic lab=vss}
T {minimum, static} 320 -395 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -440 0 0 {name=M7
W=1
L=0.5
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
C {devices/lab_pin.sym} 660 -470 0 1 {name=l56 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -440 0 0 {name=l57 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 660 -410 0 1 {name=l58 sig_type=std_logic lab=kicksource}
C {devices/lab_pin.sym} 660 -440 0 1 {name=l59 sig_type=std_logic lab=vss}
T {starts the core in 0.3 us at ss} 620 -395 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -440 0 0 {name=M8
W=1
L=0.5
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
C {devices/lab_pin.sym} 960 -470 0 1 {name=l60 sig_type=std_logic lab=kicksource}
C {devices/lab_pin.sym} 920 -440 0 0 {name=l61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 960 -410 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 -440 0 1 {name=l63 sig_type=std_logic lab=vss}
T {as wide as M7} 920 -395 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -260 0 0 {name=M24
W=0.42
L=1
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
C {devices/lab_pin.sym} 660 -230 0 1 {name=l64 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l65 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 660 -290 0 1 {name=l66 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {long, only charges kick} 620 -215 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -260 0 0 {name=M25
W=0.42
L=1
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
C {devices/lab_pin.sym} 960 -290 0 1 {name=l68 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l69 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 -260 0 1 {name=l71 sig_type=std_logic lab=vss}
T {2 uA copy of M1 clears kick} 920 -215 0 0 0.25 0.25 {}
T {output mirrors, 4:1 with speed} 1300 -1120 0 0 0.35 0.35 {}
L 4 1300 -1095 2200 -1095 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1000 0 0 {name=M9
W=10
L=2
nf=2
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
C {devices/lab_pin.sym} 1360 -970 0 1 {name=l72 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1320 -1000 0 0 {name=l73 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1360 -1030 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -1000 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {two units of 5/2, always on} 1320 -955 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -1000 0 0 {name=M10
W=30
L=2
nf=6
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
C {devices/lab_pin.sym} 1660 -970 0 1 {name=l76 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1620 -1000 0 0 {name=l77 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 1660 -1030 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -1000 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {six units, fast mode} 1620 -955 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -820 0 0 {name=M11
W=4
L=2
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
C {devices/lab_pin.sym} 1360 -790 0 1 {name=l80 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1320 -820 0 0 {name=l81 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1360 -850 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -820 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {one unit, always on} 1320 -775 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -820 0 0 {name=M12
W=12
L=2
nf=3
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
C {devices/lab_pin.sym} 1660 -790 0 1 {name=l84 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1620 -820 0 0 {name=l85 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 1660 -850 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -820 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {three units, fast mode} 1620 -775 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -620 0 0 {name=M13
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1360 -650 0 1 {name=l88 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 -620 0 0 {name=l89 sig_type=std_logic lab=speed}
C {devices/lab_pin.sym} 1360 -590 0 1 {name=l90 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 1360 -620 0 1 {name=l91 sig_type=std_logic lab=vss}
T {gate node only, L = 0.5} 1320 -575 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -620 0 0 {name=M14
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1660 -590 0 1 {name=l92 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=l93 sig_type=std_logic lab=speedb}
C {devices/lab_pin.sym} 1660 -650 0 1 {name=l94 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1660 -620 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {gate node only, L = 0.5} 1620 -575 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -620 0 0 {name=M15
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 1960 -590 0 1 {name=l96 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 1920 -620 0 0 {name=l97 sig_type=std_logic lab=speed}
C {devices/lab_pin.sym} 1960 -650 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 -620 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {gate node only, L = 0.5} 1920 -575 0 0 0.25 0.25 {}
C {devices/capa.sym} 1980 -1000 0 0 {name=Cw1
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1980 -1030 0 1 {name=l100 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1980 -970 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1980 -820 0 0 {name=Cw2
m=1
value=20f
lvs_ignore=open}
C {devices/lab_pin.sym} 1980 -850 0 1 {name=l102 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1980 -790 0 1 {name=l103 sig_type=std_logic lab=vss}
T {common-mode divider} 2300 -1120 0 0 0.35 0.35 {}
L 4 2300 -1095 3300 -1095 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -1000 0 0 {name=M16
W=8
L=0.5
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
C {devices/lab_pin.sym} 2360 -970 0 1 {name=l104 sig_type=std_logic lab=divtop}
C {devices/lab_pin.sym} 2320 -1000 0 0 {name=l105 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2360 -1030 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2360 -1000 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {ron under 1 % of the chain} 2320 -955 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -1000 0 0 {name=R2
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -1030 0 1 {name=l108 sig_type=std_logic lab=divtop}
C {devices/lab_pin.sym} 2700 -970 0 1 {name=l109 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -900 0 0 {name=R3
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -930 0 1 {name=l111 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} 2700 -870 0 1 {name=l112 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -800 0 0 {name=R4
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -830 0 1 {name=l114 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 2700 -770 0 1 {name=l115 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -700 0 0 {name=R5
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -730 0 1 {name=l117 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 2700 -670 0 1 {name=l118 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -600 0 0 {name=R6
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -630 0 1 {name=l120 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 2700 -570 0 1 {name=l121 sig_type=std_logic lab=div5}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -500 0 0 {name=R7
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -530 0 1 {name=l123 sig_type=std_logic lab=div5}
C {devices/lab_pin.sym} 2700 -470 0 1 {name=l124 sig_type=std_logic lab=div6}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -400 0 0 {name=R8
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -430 0 1 {name=l126 sig_type=std_logic lab=div6}
C {devices/lab_pin.sym} 2700 -370 0 1 {name=l127 sig_type=std_logic lab=div7}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -300 0 0 {name=R9
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -330 0 1 {name=l129 sig_type=std_logic lab=div7}
C {devices/lab_pin.sym} 2700 -270 0 1 {name=l130 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -200 0 0 {name=R10
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -230 0 1 {name=l132 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 2700 -170 0 1 {name=l133 sig_type=std_logic lab=div9}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 -100 0 0 {name=R11
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l135 sig_type=std_logic lab=div9}
C {devices/lab_pin.sym} 2700 -70 0 1 {name=l136 sig_type=std_logic lab=div10}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R12
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l138 sig_type=std_logic lab=div10}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l139 sig_type=std_logic lab=div11}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 100 0 0 {name=R13
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 70 0 1 {name=l141 sig_type=std_logic lab=div11}
C {devices/lab_pin.sym} 2700 130 0 1 {name=l142 sig_type=std_logic lab=div12}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -1000 0 0 {name=R14
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -1030 0 1 {name=l144 sig_type=std_logic lab=div12}
C {devices/lab_pin.sym} 2900 -970 0 1 {name=l145 sig_type=std_logic lab=div13}
C {devices/lab_pin.sym} 2880 -1000 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -900 0 0 {name=R15
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -930 0 1 {name=l147 sig_type=std_logic lab=div13}
C {devices/lab_pin.sym} 2900 -870 0 1 {name=l148 sig_type=std_logic lab=div14}
C {devices/lab_pin.sym} 2880 -900 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -800 0 0 {name=R16
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -830 0 1 {name=l150 sig_type=std_logic lab=div14}
C {devices/lab_pin.sym} 2900 -770 0 1 {name=l151 sig_type=std_logic lab=div15}
C {devices/lab_pin.sym} 2880 -800 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -700 0 0 {name=R17
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -730 0 1 {name=l153 sig_type=std_logic lab=div15}
C {devices/lab_pin.sym} 2900 -670 0 1 {name=l154 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2880 -700 0 0 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -600 0 0 {name=R18
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -630 0 1 {name=l156 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2900 -570 0 1 {name=l157 sig_type=std_logic lab=div17}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -500 0 0 {name=R19
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -530 0 1 {name=l159 sig_type=std_logic lab=div17}
C {devices/lab_pin.sym} 2900 -470 0 1 {name=l160 sig_type=std_logic lab=div18}
C {devices/lab_pin.sym} 2880 -500 0 0 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -400 0 0 {name=R20
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -430 0 1 {name=l162 sig_type=std_logic lab=div18}
C {devices/lab_pin.sym} 2900 -370 0 1 {name=l163 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -300 0 0 {name=R21
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -330 0 1 {name=l165 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 2900 -270 0 1 {name=l166 sig_type=std_logic lab=div20}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -200 0 0 {name=R22
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -230 0 1 {name=l168 sig_type=std_logic lab=div20}
C {devices/lab_pin.sym} 2900 -170 0 1 {name=l169 sig_type=std_logic lab=div21}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 -100 0 0 {name=R23
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -130 0 1 {name=l171 sig_type=std_logic lab=div21}
C {devices/lab_pin.sym} 2900 -70 0 1 {name=l172 sig_type=std_logic lab=div22}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 0 0 0 {name=R24
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l174 sig_type=std_logic lab=div22}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l175 sig_type=std_logic lab=div23}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 100 0 0 {name=R25
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 70 0 1 {name=l177 sig_type=std_logic lab=div23}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l178 sig_type=std_logic lab=div24}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -1000 0 0 {name=R26
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -1030 0 1 {name=l180 sig_type=std_logic lab=div24}
C {devices/lab_pin.sym} 3100 -970 0 1 {name=l181 sig_type=std_logic lab=div25}
C {devices/lab_pin.sym} 3080 -1000 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -900 0 0 {name=R27
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -930 0 1 {name=l183 sig_type=std_logic lab=div25}
C {devices/lab_pin.sym} 3100 -870 0 1 {name=l184 sig_type=std_logic lab=div26}
C {devices/lab_pin.sym} 3080 -900 0 0 {name=l185 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -800 0 0 {name=R28
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -830 0 1 {name=l186 sig_type=std_logic lab=div26}
C {devices/lab_pin.sym} 3100 -770 0 1 {name=l187 sig_type=std_logic lab=div27}
C {devices/lab_pin.sym} 3080 -800 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -700 0 0 {name=R29
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -730 0 1 {name=l189 sig_type=std_logic lab=div27}
C {devices/lab_pin.sym} 3100 -670 0 1 {name=l190 sig_type=std_logic lab=div28}
C {devices/lab_pin.sym} 3080 -700 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -600 0 0 {name=R30
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -630 0 1 {name=l192 sig_type=std_logic lab=div28}
C {devices/lab_pin.sym} 3100 -570 0 1 {name=l193 sig_type=std_logic lab=div29}
C {devices/lab_pin.sym} 3080 -600 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -500 0 0 {name=R31
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -530 0 1 {name=l195 sig_type=std_logic lab=div29}
C {devices/lab_pin.sym} 3100 -470 0 1 {name=l196 sig_type=std_logic lab=div30}
C {devices/lab_pin.sym} 3080 -500 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -400 0 0 {name=R32
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -430 0 1 {name=l198 sig_type=std_logic lab=div30}
C {devices/lab_pin.sym} 3100 -370 0 1 {name=l199 sig_type=std_logic lab=div31}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -300 0 0 {name=R33
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -330 0 1 {name=l201 sig_type=std_logic lab=div31}
C {devices/lab_pin.sym} 3100 -270 0 1 {name=l202 sig_type=std_logic lab=div32}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -200 0 0 {name=R34
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -230 0 1 {name=l204 sig_type=std_logic lab=div32}
C {devices/lab_pin.sym} 3100 -170 0 1 {name=l205 sig_type=std_logic lab=div33}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -100 0 0 {name=R35
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -130 0 1 {name=l207 sig_type=std_logic lab=div33}
C {devices/lab_pin.sym} 3100 -70 0 1 {name=l208 sig_type=std_logic lab=div34}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 0 0 0 {name=R36
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -30 0 1 {name=l210 sig_type=std_logic lab=div34}
C {devices/lab_pin.sym} 3100 30 0 1 {name=l211 sig_type=std_logic lab=div35}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 100 0 0 {name=R37
W=0.69
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 70 0 1 {name=l213 sig_type=std_logic lab=div35}
C {devices/lab_pin.sym} 3100 130 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l215 sig_type=std_logic lab=vss}
T {36 units of 3.9 kohm, 13 uA at tt} 2300 -880 0 0 0.25 0.25 {}
T {vcmi at 20/36 and vcmo at 17/36 of vdd} 2300 -850 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -560 0 0 {name=C1 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -590 0 1 {name=l216 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2340 -530 0 1 {name=l217 sig_type=std_logic lab=vss}
T {3 pF, 0.3 us with the chain} 2410 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -380 0 0 {name=C2 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -410 0 1 {name=l218 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 2340 -350 0 1 {name=l219 sig_type=std_logic lab=vss}
T {3 pF, 0.3 us with the chain} 2410 -390 0 0 0.25 0.25 {}
T {logic rail header} 0 -60 0 0 0.35 0.35 {}
L 4 0 -35 750 -35 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 40 0 0 {name=M17
W=20
L=0.5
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
C {devices/lab_pin.sym} 60 70 0 1 {name=l220 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 20 40 0 0 {name=l221 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 60 10 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 40 0 1 {name=l223 sig_type=std_logic lab=vdd}
T {28 mV drop at 50 uA, ss} 20 85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 40 0 0 {name=M18
W=0.42
L=1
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
C {devices/lab_pin.sym} 360 10 0 1 {name=l224 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 320 40 0 0 {name=l225 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 360 70 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 40 0 1 {name=l227 sig_type=std_logic lab=vss}
T {weak, only drains vddl} 320 85 0 0 0.25 0.25 {}
C {devices/capa.sym} 640 40 0 0 {name=Cw3
m=1
value=10f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 10 0 1 {name=l228 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 640 70 0 1 {name=l229 sig_type=std_logic lab=vss}
T {5/2 units raise ib1 16 % above 4/2 units, for OTA1 slew at ss} 1300 -1080 0 0 0.25 0.25 {}
