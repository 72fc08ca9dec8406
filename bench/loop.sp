tupchop OTA1 and OTA2 loop stability in the integrators
* ---------------------------------------------------------------------------
* loop.sp  differential and common-mode loops of both OTAs
* ---------------------------------------------------------------------------
* The Castello CMFB leaves its control node on capacitors only, so no DC
* operating point exists with the phases held. The deck therefore clocks the
* integrators until the CMFB has converged, then holds phi2 and later phi1
* and injects short pulses, each a series voltage and then a shunt current:
* at the fb break of each integrator (differential loop) and between each
* CMFB node and its sink gates (common-mode loop).
*
* meas.loop_bench runs this deck. It moves the sink gates of both OTAs onto
* a net of their own in a copy of the netlist and fills in the marked names
* of the two sides of that break.

.param vdd=1.8 speed=1
.include @ROOT@/spice/integ2.sp

.param tper  = {speed > 0.5 ? 244.140625n : 976.5625n}
.param twide = {tper/2 - 12n}
.param scale = {tper/244.140625n}
.param ten   = {5n + tper}
.param tclk  = {ten + 20n}
.param ncyc  = {speed > 0.5 ? 36 : 24}
.param thold = {tclk + (ncyc - 1)*tper + tper/2 + 5n}
.param tswap = {thold + 1.9u*scale}
.param tstop = {tswap + 1.9u*scale}
.param tv2 = {thold + 0.3u*scale}  ti2 = {thold + 0.7u*scale}
.param tw2 = {thold + 1.1u*scale}  tj2 = {thold + 1.5u*scale}
.param tv1 = {tswap + 0.3u*scale}  ti1 = {tswap + 0.7u*scale}
.param tw1 = {tswap + 1.1u*scale}  tj1 = {tswap + 1.5u*scale}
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

* both choppers straight once enabled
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
+ cha chab chb chbb cha chab chb chbb integ1
xint2 vdd vss en ib2 v1p v1n v2p v2n f2p f2n vcmi vcmo p1 p1b p1 p1b
+ p2 p2b p2 p2b integ2

* comparator adder on v1 and v2, input at mid-scale, clock held low
xcomp vdd vss en xmid xmid v1p v1n v2p v2n vcmo p1 p1b p2 p2b clkc d db bs
+ comp
vxm   sxmid 0 0.9
rxm   sxmid xmid 1k
vclkc clkc 0 0

* ---------------------------------------------------------------------------
* injections: 1 ns triangles (4 ns in slow mode)
* ---------------------------------------------------------------------------
vexv exv 0 pwl(0 0 {tv2} 0 {tv2 + tpulse} 1 {tv2 + 2*tpulse} 0
+ {tv1} 0 {tv1 + tpulse} 1 {tv1 + 2*tpulse} 0)
.param ipk = {10/scale}
vexi exi 0 pwl(0 0 {ti2} 0 {ti2 + tpulse} {ipk} {ti2 + 2*tpulse} 0
+ {ti1} 0 {ti1 + tpulse} {ipk} {ti1 + 2*tpulse} 0)
vexw exw 0 pwl(0 0 {tw2} 0 {tw2 + tpulse} 1 {tw2 + 2*tpulse} 0
+ {tw1} 0 {tw1 + tpulse} 1 {tw1 + 2*tpulse} 0)
vexj exj 0 pwl(0 0 {tj2} 0 {tj2 + tpulse} {ipk} {tj2 + 2*tpulse} 0
+ {tj1} 0 {tj1 + tpulse} {ipk} {tj1 + 2*tpulse} 0)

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

* common-mode loops: 5 mV series, and shunt current in tenths of a uA into
* the sink gates, whose node sees only about 0.2 pF
ec1 c1g c1s exw 0 5m
ec2 c2g c2s exw 0 5m
gc1 0 c1g exj 0 50n
gc2 0 c2g exj 0 50n
vc1s @CM1_SENSE@ c1s 0
vc1g c1g @CM1_GATE@ 0
vc2s @CM2_SENSE@ c2s 0
vc2g c2g @CM2_GATE@ 0

.options method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13
.tran {0.1n*scale} {tstop} {thold} {0.2n*scale}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(exv) v(exi) v(exw) v(exj) v(v1p) v(v1n) v(f1p) v(f1n) v(v2p) v(v2n) v(f2p) v(f2n)
+ i(e1p) i(e1n) i(e2p) i(e2n) v(c1s) v(c1g) v(c2s) v(c2g) i(ec1) i(ec2)
run
let vy1 = v(v1p) - v(v1n)
let vx1 = v(f1p) - v(f1n)
let iy1 = (i(e1n) - i(e1p))/2
let ix1 = iy1 + v(exi)*1u
let cy1 = v(c1s)
let cx1 = v(c1g)
let jy1 = -i(ec1)
let jx1 = jy1 + v(exj)*50n
let vy2 = v(v2p) - v(v2n)
let vx2 = v(f2p) - v(f2n)
let iy2 = (i(e2n) - i(e2p))/2
let ix2 = iy2 + v(exi)*0.25u
let cy2 = v(c2s)
let cx2 = v(c2g)
let jy2 = -i(ec2)
let jx2 = jy2 + v(exj)*50n
let ph1 = v(p1)
linearize ph1 exv exi exw exj vy1 vx1 iy1 ix1 cy1 cx1 jy1 jx1 vy2 vx2 iy2 ix2 cy2 cx2 jy2 jx2
wrdata loop.dat ph1 exv exi exw exj vy1 vx1 iy1 ix1 cy1 cx1 jy1 jx1
+ vy2 vx2 iy2 ix2 cy2 cx2 jy2 jx2
.endc
.end
