tupchop modulator at three DC inputs
* ---------------------------------------------------------------------------
* modulator.sp  whole modulator, bitstream density
* ---------------------------------------------------------------------------
* One cycle with en low, 48 settling cycles, then three 128-cycle windows at
* +0.70, +0.13 and -0.37 FS, each after 8 cycles at its new input.

.param vdd=1.8 speed=1
.param x1 = 0.70  x2 = 0.13  x3 = -0.37
.param vfs = 0.9
.include sources.inc

.param tsw1  = {tdel + 176.75*tper}
.param tsw2  = {tdel + 312.75*tper}
.param tstop = {tdel + 449.2*tper}

* stepped DC input
vinp sinp 0 pwl(0 {0.9 + x1*vfs/2} {tsw1} {0.9 + x1*vfs/2} {tsw1 + 1n} {0.9 + x2*vfs/2}
+ {tsw2} {0.9 + x2*vfs/2} {tsw2 + 1n} {0.9 + x3*vfs/2})
vinn sinn 0 pwl(0 {0.9 - x1*vfs/2} {tsw1} {0.9 - x1*vfs/2} {tsw1 + 1n} {0.9 - x2*vfs/2}
+ {tsw2} {0.9 - x2*vfs/2} {tsw2 + 1n} {0.9 - x3*vfs/2})
rinp sinp inp 1k
rinn sinn inn 1k

.include dut.inc

* Only the recorded nodes are kept, to hold memory near 100 MB.
.save v(sphi1) v(sen) v(sinp) v(sinn) v(srefp) v(srefn) v(bs) v(chclk) v(chrst_n)
.save v(xdut.choa) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcmo)

* ngspice drops trtol from 7 to 1 for the whole circuit once an XSPICE
* device is present, which doubled the time points at every clock edge.
* xtrtol keeps the analog default. Bypass skips idle devices, and steps
* between edges may reach 10 ns.
.options method=gear klu bypass=1
.tran 2n {tstop} 0 10n
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
linearize
wrdata modulator.dat v(sphi1) v(sen) v(sinp)-v(sinn) v(srefp)-v(srefn) v(bs)
+ v(xdut.choa) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcmo)
+ v(chclk) v(chrst_n)
.endc
.end
