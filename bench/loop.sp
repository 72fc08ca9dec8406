tupchop OTA1 and OTA2 loop stability in the integrators
* ---------------------------------------------------------------------------
* loop.sp  differential and common-mode loops of both OTAs
* ---------------------------------------------------------------------------
* The Castello CMFB leaves its control node on capacitors only, so no DC
* operating point exists with the phases held. The deck therefore clocks the
* integrators until the CMFB has converged, then holds phi2 and later phi1
* and injects short pulses: a series voltage and a shunt current at the fb
* break of each integrator (differential loop gain, post script), and a
* charge into both outputs (common-mode overshoot).

.param vdd=1.8 speed=1
.include ../spice/integ1.sp
.include ../spice/integ2.sp

.param tper  = {speed > 0.5 ? 244.140625n : 976.5625n}
.param twide = {tper/2 - 12n}
.param scale = {tper/244.140625n}
.param ten   = {5n + tper}
.param tclk  = {ten + 20n}
.param ncyc  = {speed > 0.5 ? 36 : 24}
.param thold = {tclk + (ncyc - 1)*tper + tper/2 + 5n}
.param tswap = {thold + 1.5u*scale}
.param tstop = {tswap + 1.5u*scale}
.param tv2 = {thold + 0.3u*scale}  ti2 = {thold + 0.7u*scale}  tc2 = {thold + 1.1u*scale}
.param tv1 = {tswap + 0.3u*scale}  ti1 = {tswap + 0.7u*scale}  tc1 = {tswap + 1.1u*scale}
.param tpulse = {1n*scale}

* ---------------------------------------------------------------------------
* supplies, enable, bias
* ---------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vss   vss 0 0
ven   en 0 pwl(0 0 {ten - 1n} 0 {ten} {vdd})
vspd  speed 0 {speed > 0.5 ? vdd : 0}
xbias vdd vss en speed ib1 ib2 vcmi vcmo vddl bias

* ---------------------------------------------------------------------------
* phases: clocked, then phi2 held, then phi1 held
* ---------------------------------------------------------------------------
vck1 ck1 0 pulse(0 {vdd} {tclk} 1n 1n {twide} {tper})
vck2 ck2 0 pulse(0 {vdd} {tclk + tper/2} 1n 1n {twide} {tper})
bp1  p1  0 v = time < thold ? v(ck1) : {vdd}*min(1, max(0, (time - tswap - 10n)/1n))
bp2  p2  0 v = time < thold ? v(ck2) : {vdd}*min(1, max(0, 1 - (time - tswap)/1n))
bp1b p1b 0 v = {vdd} - v(p1)
bp2b p2b 0 v = {vdd} - v(p2)

* chopper straight once enabled
vcha  cha  0 pwl(0 0 {ten - 1n} 0 {ten} {vdd})
vchab chab 0 pwl(0 {vdd} {ten - 1n} {vdd} {ten} 0)
vchb  chb  0 0
vchbb chbb 0 {vdd}

* C1 bottom plates at mid-scale through the pin resistor and the dac TG
vbot  bot 0 0.9
rbotp bot botp 1.3k
rbotn bot botn 1.3k

* ---------------------------------------------------------------------------
* integrators, feedback broken at fb
* ---------------------------------------------------------------------------
xint1 vdd vss en ib1 botp botn v1p v1n f1p f1n vcmi vcmo p1 p1b p2 p2b
+ cha chab chb chbb integ1
xint2 vdd vss en ib2 v1p v1n v2p v2n f2p f2n vcmi vcmo p1 p1b p1 p1b
+ p2 p2b p2 p2b integ2

* adder inputs load v1 and v2 in phi1 only
.model sadd sw vt={vdd/2} vh=0.1 ron=1 roff=1e12
sa1p v1p a1p p1 0 sadd
sa1n v1n a1n p1 0 sadd
sa2p v2p a2p p1 0 sadd
sa2n v2n a2n p1 0 sadd
ca1p a1p 0 0.2p
ca1n a1n 0 0.2p
ca2p a2p 0 0.1p
ca2n a2n 0 0.1p

* ---------------------------------------------------------------------------
* injections: 1 ns triangles (4 ns in slow mode)
* ---------------------------------------------------------------------------
vexv exv 0 pwl(0 0 {tv2} 0 {tv2 + tpulse} 1 {tv2 + 2*tpulse} 0
+ {tv1} 0 {tv1 + tpulse} 1 {tv1 + 2*tpulse} 0)
.param ipk = {10/scale}
vexi exi 0 pwl(0 0 {ti2} 0 {ti2 + tpulse} {ipk} {ti2 + 2*tpulse} 0
+ {ti1} 0 {ti1 + tpulse} {ipk} {ti1 + 2*tpulse} 0)
vexc exc 0 pwl(0 0 {tc2} 0 {tc2 + tpulse} {ipk} {tc2 + 2*tpulse} 0
+ {tc1} 0 {tc1 + tpulse} {ipk} {tc1 + 2*tpulse} 0)

* series voltage, 10 mV differential peak
e1p f1p v1p exv 0 5m
e1n f1n v1n exv 0 -5m
e2p f2p v2p exv 0 5m
e2n f2n v2n exv 0 -5m

* shunt current into the fb side, exi in uA for OTA1, a quarter for OTA2
g1p 0 f1p exi 0 1u
g1n f1n 0 exi 0 1u
g2p 0 f2p exi 0 0.25u
g2n f2n 0 exi 0 0.25u

* common-mode charge into both outputs
gc1p 0 v1p exc 0 1u
gc1n 0 v1n exc 0 1u
gc2p 0 v2p exc 0 0.25u
gc2n 0 v2n exc 0 0.25u

.options method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13
.tran {0.1n*scale} {tstop} {thold} {0.2n*scale}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(exv) v(exi) v(exc) v(v1p) v(v1n) v(f1p) v(f1n) v(v2p) v(v2n) v(f2p) v(f2n) i(e1p) i(e1n) i(e2p) i(e2n)
run
let vy1 = v(v1p) - v(v1n)
let vx1 = v(f1p) - v(f1n)
let iy1 = (i(e1n) - i(e1p))/2
let ix1 = iy1 + v(exi)*1u
let cm1 = (v(v1p) + v(v1n))/2
let vy2 = v(v2p) - v(v2n)
let vx2 = v(f2p) - v(f2n)
let iy2 = (i(e2n) - i(e2p))/2
let ix2 = iy2 + v(exi)*0.25u
let cm2 = (v(v2p) + v(v2n))/2
let ph1 = v(p1)
linearize ph1 exv exi exc vy1 vx1 iy1 ix1 cm1 vy2 vx2 iy2 ix2 cm2
wrdata loop.dat ph1 exv exi exc vy1 vx1 iy1 ix1 cm1 vy2 vx2 iy2 ix2 cm2
.endc
.end
