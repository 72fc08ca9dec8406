v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac.sch  C1 bottom-plate switches and reference select} -40 -260 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=d}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=db}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=p1d}
C {devices/ipin.sym} -400 70 0 0 {name=p10 lab=p1db}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=p2d}
C {devices/ipin.sym} -400 130 0 0 {name=p12 lab=p2db}
C {devices/iopin.sym} -400 160 0 0 {name=p13 lab=botp}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=botn}
T {input sampling, p1d} 0 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MNINP
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 20 -180 0 1 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l16 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l17 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -150 0 0 {name=MPINP
L=0.35
W=40
nf=8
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
C {devices/lab_pin.sym} 180 -120 0 1 {name=l19 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l20 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 180 -180 0 1 {name=l21 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 180 -150 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {R < 0.45 k over 0.45..1.35 V at ss} -20 -105 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=MNINN
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 420 -180 0 1 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l24 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l25 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -150 0 0 {name=MPINN
L=0.35
W=40
nf=8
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
C {devices/lab_pin.sym} 580 -120 0 1 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l28 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l29 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {reference, p2d} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNAPP
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l31 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l32 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 20 130 0 1 {name=l33 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 20 100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 100 0 0 {name=MPAPP
L=0.35
W=40
nf=8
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
C {devices/lab_pin.sym} 180 130 0 1 {name=l35 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 140 100 0 0 {name=l36 sig_type=std_logic lab=selab}
C {devices/lab_pin.sym} 180 70 0 1 {name=l37 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 180 100 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {d = 1: straight} -20 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MNAPN
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 420 70 0 1 {name=l39 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 380 100 0 0 {name=l40 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 420 130 0 1 {name=l41 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 420 100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 100 0 0 {name=MPAPN
L=0.35
W=40
nf=8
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
C {devices/lab_pin.sym} 580 130 0 1 {name=l43 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 540 100 0 0 {name=l44 sig_type=std_logic lab=selab}
C {devices/lab_pin.sym} 580 70 0 1 {name=l45 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 580 100 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNBPP
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l47 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l48 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l49 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 300 0 0 {name=MPBPP
L=0.35
W=40
nf=8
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
C {devices/lab_pin.sym} 180 330 0 1 {name=l51 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 140 300 0 0 {name=l52 sig_type=std_logic lab=selbb}
C {devices/lab_pin.sym} 180 270 0 1 {name=l53 sig_type=std_logic lab=botp}
C {devices/lab_pin.sym} 180 300 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {d = 0: crossed} -20 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MNBPN
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l55 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l56 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 420 330 0 1 {name=l57 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 420 300 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 300 0 0 {name=MPBPN
L=0.35
W=40
nf=8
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
C {devices/lab_pin.sym} 580 330 0 1 {name=l59 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 540 300 0 0 {name=l60 sig_type=std_logic lab=selbb}
C {devices/lab_pin.sym} 580 270 0 1 {name=l61 sig_type=std_logic lab=botn}
C {devices/lab_pin.sym} 580 300 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {select} 900 0 0 0 0.4 0.4 {}
T {Each gate of a switch is one stage from p2d or p2db, so both halves turn together.} 900 30 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_4.sym} 1000 120 0 0 {name=xsela VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 100 0 0 {name=l63 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 940 140 0 0 {name=l64 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l65 sig_type=std_logic lab=sela}
T {two nfet gates} 940 170 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_4.sym} 1000 260 0 0 {name=xselab VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 240 0 0 {name=l66 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 940 280 0 0 {name=l67 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l68 sig_type=std_logic lab=selab}
T {two pfet gates, 0.3 pF} 940 310 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_4.sym} 1300 120 0 0 {name=xselb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1240 100 0 0 {name=l69 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l70 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1360 120 0 1 {name=l71 sig_type=std_logic lab=selb}
C {sky130_stdcells/nand2_4.sym} 1300 260 0 0 {name=xselbb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1240 240 0 0 {name=l72 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l73 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1360 260 0 1 {name=l74 sig_type=std_logic lab=selbb}
