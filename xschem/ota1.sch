v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch  chopped folded-cascode OTA} -200 -300 0 0 0.6 0.6 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=inn}
C {opin.sym} -400 -80 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -60 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=vcmo}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=p1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=p1b}
C {ipin.sym} -400 20 0 0 {name=p12 lab=p2}
C {ipin.sym} -400 40 0 0 {name=p13 lab=p2b}
C {ipin.sym} -400 60 0 0 {name=p14 lab=chia}
C {ipin.sym} -400 80 0 0 {name=p15 lab=chiab}
C {ipin.sym} -400 100 0 0 {name=p16 lab=chib}
C {ipin.sym} -400 120 0 0 {name=p17 lab=chibb}
C {ipin.sym} -400 140 0 0 {name=p18 lab=choa}
C {ipin.sym} -400 160 0 0 {name=p19 lab=choab}
C {ipin.sym} -400 180 0 0 {name=p20 lab=chob}
C {ipin.sym} -400 200 0 0 {name=p21 lab=chobb}
T {enable} -40 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=Mien
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {hvt: low leakage in power-down} 50 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=Mienb
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 40 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 70 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 70 0 1 {name=l8 sig_type=std_logic lab=vss}
T {bias} 380 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -60 0 0 {name=Mbias
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -90 0 1 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 -30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -60 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ib diode, unit 4/1 at 10 uA} 470 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 70 0 0 {name=Mpref
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 40 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 70 0 0 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 70 0 1 {name=l16 sig_type=std_logic lab=vss}
T {one unit, feeds the vbp diode} 470 108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=Mpdio
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 230 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 200 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {vbp diode, 10 uA} 470 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 330 0 0 {name=Mbcpi
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 300 0 1 {name=l21 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 440 360 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 330 0 0 {name=l23 sig_type=std_logic lab=ib}
C {lab_pin.sym} 440 330 0 1 {name=l24 sig_type=std_logic lab=vss}
T {quarter unit for vbcp} 470 368 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 460 0 0 {name=Mbcpd
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 490 0 1 {name=l26 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 400 460 0 0 {name=l27 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 440 460 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {long diode: vbcp about 0.34 V} 470 498 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 590 0 0 {name=Mbcni
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 560 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 620 0 1 {name=l30 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 400 590 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 590 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {1/8 of vbp diode} 470 628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=Mbcnd
W=0.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 690 0 1 {name=l33 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 440 750 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 720 0 0 {name=l35 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 440 720 0 1 {name=l36 sig_type=std_logic lab=vss}
T {long diode: vbcn about 1.07 V} 470 758 0 0 0.2 0.2 {}
T {power-down clamps} 800 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -60 0 0 {name=Moffn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -90 0 1 {name=l37 sig_type=std_logic lab=ib}
C {lab_pin.sym} 860 -30 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -60 0 0 {name=l39 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 -60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 70 0 0 {name=Moffc
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 40 0 1 {name=l41 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 860 100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 70 0 0 {name=l43 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 70 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=Moffb
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 170 0 1 {name=l45 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 860 230 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l47 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 330 0 0 {name=Moffp
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 300 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 360 0 1 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 330 0 0 {name=l51 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 330 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {L 0.5: leakage rule} 890 368 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 460 0 0 {name=Moffq
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 430 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 490 0 1 {name=l54 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 820 460 0 0 {name=l55 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 460 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {L 0.5: leakage rule} 890 498 0 0 0.2 0.2 {}
T {input pair and folded cascode} 1220 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -60 0 0 {name=Mtail
W=40
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -90 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 -30 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -60 0 0 {name=l59 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1280 -60 0 1 {name=l60 sig_type=std_logic lab=vss}
T {10 units: >= 70 uA at ss} 1310 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 70 0 0 {name=Min1
W=48
L=0.6
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 40 0 1 {name=l61 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1280 100 0 1 {name=l62 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 70 0 0 {name=l63 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1280 70 0 1 {name=l64 sig_type=std_logic lab=vss}
T {WL 28.8: offset, weak inversion} 1310 108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=Min2
W=48
L=0.6
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 170 0 1 {name=l65 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1280 230 0 1 {name=l66 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 200 0 0 {name=l67 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1280 200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {WL 28.8: offset, weak inversion} 1310 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 330 0 0 {name=Mtop1
W=110
L=1.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 300 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 360 0 1 {name=l70 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1240 330 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 330 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {77 uA, WL 165 for offset} 1310 368 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 460 0 0 {name=Mtop2
W=110
L=1.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 430 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 490 0 1 {name=l74 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1240 460 0 0 {name=l75 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 460 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {77 uA, WL 165 for offset} 1310 498 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 590 0 0 {name=Mpc1
W=16
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 560 0 1 {name=l77 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1280 620 0 1 {name=l78 sig_type=std_logic lab=on}
C {lab_pin.sym} 1240 590 0 0 {name=l79 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1280 590 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {27 uA: fold pole at ss} 1310 628 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 720 0 0 {name=Mpc2
W=16
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 690 0 1 {name=l81 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1280 750 0 1 {name=l82 sig_type=std_logic lab=op}
C {lab_pin.sym} 1240 720 0 0 {name=l83 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1280 720 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {27 uA: fold pole at ss} 1310 758 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 850 0 0 {name=Mnc1
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 820 0 1 {name=l85 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 880 0 1 {name=l86 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1240 850 0 0 {name=l87 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1280 850 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 980 0 0 {name=Mnc2
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 950 0 1 {name=l89 sig_type=std_logic lab=op}
C {lab_pin.sym} 1280 1010 0 1 {name=l90 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1240 980 0 0 {name=l91 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1280 980 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1110 0 0 {name=Msink1
W=22
L=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1080 0 1 {name=l93 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1280 1140 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1110 0 0 {name=l95 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 1110 0 1 {name=l96 sig_type=std_logic lab=vss}
T {31 uA at the ib gate, WL 66 for offset} 1310 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1240 0 0 {name=Msink2
W=22
L=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1210 0 1 {name=l97 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1280 1270 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1240 0 0 {name=l99 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 1240 0 1 {name=l100 sig_type=std_logic lab=vss}
T {31 uA at the ib gate, WL 66 for offset} 1310 1278 0 0 0.2 0.2 {}
T {switched-capacitor CMFB} 1640 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -60 0 0 {name=Ccp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -90 0 0 {name=l101 sig_type=std_logic lab=op}
C {lab_pin.sym} 1680 -30 0 0 {name=l102 sig_type=std_logic lab=cmfb}
T {Cc about 100 fF} 1730 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 70 0 0 {name=Csp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 40 0 0 {name=l103 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 1680 100 0 0 {name=l104 sig_type=std_logic lab=cbp}
T {Cs/Cc about 1/2} 1730 108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 200 0 0 {name=Ms1np
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 170 0 1 {name=l105 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 1700 230 0 1 {name=l106 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1660 200 0 0 {name=l107 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1700 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 330 0 0 {name=Ms1pp
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 300 0 1 {name=l109 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1700 360 0 1 {name=l110 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 1660 330 0 0 {name=l111 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1700 330 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 460 0 0 {name=Ms2p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 430 0 1 {name=l113 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1700 490 0 1 {name=l114 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1660 460 0 0 {name=l115 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1700 460 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 590 0 0 {name=Ms3np
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 560 0 1 {name=l117 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 1700 620 0 1 {name=l118 sig_type=std_logic lab=op}
C {lab_pin.sym} 1660 590 0 0 {name=l119 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1700 590 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 720 0 0 {name=Ms3pp
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 690 0 1 {name=l121 sig_type=std_logic lab=op}
C {lab_pin.sym} 1700 750 0 1 {name=l122 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 1660 720 0 0 {name=l123 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1700 720 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 850 0 0 {name=Ms4p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 820 0 1 {name=l125 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1700 880 0 1 {name=l126 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1660 850 0 0 {name=l127 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1700 850 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 980 0 0 {name=Ccn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 950 0 0 {name=l129 sig_type=std_logic lab=on}
C {lab_pin.sym} 1680 1010 0 0 {name=l130 sig_type=std_logic lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1110 0 0 {name=Csn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1080 0 0 {name=l131 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 1680 1140 0 0 {name=l132 sig_type=std_logic lab=cbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1240 0 0 {name=Ms1nn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 1210 0 1 {name=l133 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 1700 1270 0 1 {name=l134 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1660 1240 0 0 {name=l135 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1700 1240 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1370 0 0 {name=Ms1pn
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 1340 0 1 {name=l137 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1700 1400 0 1 {name=l138 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 1660 1370 0 0 {name=l139 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1700 1370 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1500 0 0 {name=Ms2n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1470 0 1 {name=l141 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1700 1530 0 1 {name=l142 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1660 1500 0 0 {name=l143 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1700 1500 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1630 0 0 {name=Ms3nn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 1600 0 1 {name=l145 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 1700 1660 0 1 {name=l146 sig_type=std_logic lab=on}
C {lab_pin.sym} 1660 1630 0 0 {name=l147 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1700 1630 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -60 0 0 {name=Ms3pn
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2080 -90 0 1 {name=l149 sig_type=std_logic lab=on}
C {lab_pin.sym} 2080 -30 0 1 {name=l150 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 2040 -60 0 0 {name=l151 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2080 -60 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2060 70 0 0 {name=Ms4n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2080 40 0 1 {name=l153 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 2080 100 0 1 {name=l154 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2040 70 0 0 {name=l155 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2080 70 0 1 {name=l156 sig_type=std_logic lab=vss}
T {input chopper} 2440 -160 0 0 0.4 0.4 {}
T {own phases: open before the output chopper moves, closed after it} 2440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 -60 0 0 {name=Mia1n
W=24
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2500 -90 0 1 {name=l157 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2500 -30 0 1 {name=l158 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2460 -60 0 0 {name=l159 sig_type=std_logic lab=chia}
C {lab_pin.sym} 2500 -60 0 1 {name=l160 sig_type=std_logic lab=vss}
T {nfet-heavy for less injection spread, 1.9 kohm at ss} 2530 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 70 0 0 {name=Mia1p
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2500 40 0 1 {name=l161 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2500 100 0 1 {name=l162 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2460 70 0 0 {name=l163 sig_type=std_logic lab=chiab}
C {lab_pin.sym} 2500 70 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 200 0 0 {name=Mia2n
W=24
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2500 170 0 1 {name=l165 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2500 230 0 1 {name=l166 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2460 200 0 0 {name=l167 sig_type=std_logic lab=chia}
C {lab_pin.sym} 2500 200 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 330 0 0 {name=Mia2p
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2500 300 0 1 {name=l169 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2500 360 0 1 {name=l170 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2460 330 0 0 {name=l171 sig_type=std_logic lab=chiab}
C {lab_pin.sym} 2500 330 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 460 0 0 {name=Mib1n
W=24
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2500 430 0 1 {name=l173 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2500 490 0 1 {name=l174 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2460 460 0 0 {name=l175 sig_type=std_logic lab=chib}
C {lab_pin.sym} 2500 460 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 590 0 0 {name=Mib1p
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2500 560 0 1 {name=l177 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2500 620 0 1 {name=l178 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2460 590 0 0 {name=l179 sig_type=std_logic lab=chibb}
C {lab_pin.sym} 2500 590 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 720 0 0 {name=Mib2n
W=24
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2500 690 0 1 {name=l181 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2500 750 0 1 {name=l182 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2460 720 0 0 {name=l183 sig_type=std_logic lab=chib}
C {lab_pin.sym} 2500 720 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 850 0 0 {name=Mib2p
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2500 820 0 1 {name=l185 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2500 880 0 1 {name=l186 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2460 850 0 0 {name=l187 sig_type=std_logic lab=chibb}
C {lab_pin.sym} 2500 850 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {output chopper} 2860 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -60 0 0 {name=Moa1n
W=18
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 -90 0 1 {name=l189 sig_type=std_logic lab=op}
C {lab_pin.sym} 2920 -30 0 1 {name=l190 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2880 -60 0 0 {name=l191 sig_type=std_logic lab=choa}
C {lab_pin.sym} 2920 -60 0 1 {name=l192 sig_type=std_logic lab=vss}
T {< 460 ohm over 0.4-1.3 V at ss} 2950 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 70 0 0 {name=Moa1p
W=36
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 40 0 1 {name=l193 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2920 100 0 1 {name=l194 sig_type=std_logic lab=op}
C {lab_pin.sym} 2880 70 0 0 {name=l195 sig_type=std_logic lab=choab}
C {lab_pin.sym} 2920 70 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 200 0 0 {name=Moa2n
W=18
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 170 0 1 {name=l197 sig_type=std_logic lab=on}
C {lab_pin.sym} 2920 230 0 1 {name=l198 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2880 200 0 0 {name=l199 sig_type=std_logic lab=choa}
C {lab_pin.sym} 2920 200 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 330 0 0 {name=Moa2p
W=36
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 300 0 1 {name=l201 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2920 360 0 1 {name=l202 sig_type=std_logic lab=on}
C {lab_pin.sym} 2880 330 0 0 {name=l203 sig_type=std_logic lab=choab}
C {lab_pin.sym} 2920 330 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 460 0 0 {name=Mob1n
W=18
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 430 0 1 {name=l205 sig_type=std_logic lab=op}
C {lab_pin.sym} 2920 490 0 1 {name=l206 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2880 460 0 0 {name=l207 sig_type=std_logic lab=chob}
C {lab_pin.sym} 2920 460 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 590 0 0 {name=Mob1p
W=36
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 560 0 1 {name=l209 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2920 620 0 1 {name=l210 sig_type=std_logic lab=op}
C {lab_pin.sym} 2880 590 0 0 {name=l211 sig_type=std_logic lab=chobb}
C {lab_pin.sym} 2920 590 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 720 0 0 {name=Mob2n
W=18
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 690 0 1 {name=l213 sig_type=std_logic lab=on}
C {lab_pin.sym} 2920 750 0 1 {name=l214 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2880 720 0 0 {name=l215 sig_type=std_logic lab=chob}
C {lab_pin.sym} 2920 720 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 850 0 0 {name=Mob2p
W=36
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2920 820 0 1 {name=l217 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2920 880 0 1 {name=l218 sig_type=std_logic lab=on}
C {lab_pin.sym} 2880 850 0 0 {name=l219 sig_type=std_logic lab=chobb}
C {lab_pin.sym} 2920 850 0 1 {name=l220 sig_type=std_logic lab=vdd}
