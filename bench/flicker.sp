tupchop OTA1 input noise for the chopped flicker estimate
* ---------------------------------------------------------------------------
* flicker.sp  OTA1 input-referred noise, phases held in phi2
* ---------------------------------------------------------------------------
* The switched-capacitor CMFB node has no DC path, so a bench-only CM loop
* (1 Gohm from a high-gain CM error source) gives .noise an operating point.
* It acts below a few Hz and leaves the differential noise alone.

.param vdd=1.8 speed=1

vdd  vdd 0 {vdd}
vss  vss 0 0
ven  en 0 {vdd}
vspd speed 0 {speed > 0.5 ? vdd : 0}
vp1  p1 0 0
vp1b p1b 0 {vdd}
vp2  p2 0 {vdd}
vp2b p2b 0 0
vcha cha 0 {vdd}
vchab chab 0 0
vchb chb 0 0
vchbb chbb 0 {vdd}

xbias vdd vss en speed ib1 ib2 vcmi vcmo vddl bias
xmd2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input at VCMI
vin inp vcmi dc 0 ac 1
vinn inn vcmi 0
xota vdd vss en ib1 inp inn outp outn vcmo p1 p1b p2 p2b cha chab chb chbb
+ cha chab chb chbb ota1
cl1p outp 0 1.5p
cl1n outn 0 1.5p

* bench CM loop
ecm cmerr 0 value={1e4*((v(outp) + v(outn))/2 - v(vcmo))}
rcm cmerr xota.cmfb 1g

.options klu=0
.noise v(outp,outn) vin dec 20 1 100meg
.control
set num_threads=1
set sparse
set wr_singlescale
set wr_vecnames
run
setplot noise1
wrdata flicker.dat inoise_spectrum
.endc
.end
