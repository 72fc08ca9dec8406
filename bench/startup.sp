* tupchop bias start-up from enable and from a supply ramp
**********************************************************************
* startup.sp  bias start-up time from enable and supply ramp
**********************************************************************

.param vdd=1.8 speed=1

* ---------------------------------------------------------------------
* case a: supply steady, en rises at 1 us
* ---------------------------------------------------------------------
vsupa  supa   0  {vdd}
vena   ena    0  pulse(0 {vdd} 1u 10n 10n 100u 200u)
vspda  spda   0  {speed*vdd}
xa     supa 0 ena spda ib1a ib2a vcmia vcmoa vddla  bias
vma    ib1a   da   0
xda    da   da   0 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xea    ib2a ib2a 0 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cia    vcmia  0  2p
coa    vcmoa  0  2p
rla    vddla  0  100k

* ---------------------------------------------------------------------
* case b: en tied to the supply, supply ramps 0 to vdd in 10 us from 1 us
* ---------------------------------------------------------------------
vsupb  supb   0  pwl(0 0 1u 0 11u {vdd})
espdb  spdb   0  supb 0 {speed}
xb     supb 0 supb spdb ib1b ib2b vcmib vcmob vddlb  bias
vmb    ib1b   db   0
xdb    db   db   0 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xeb    ib2b ib2b 0 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cib    vcmib  0  2p
cob    vcmob  0  2p
rlb    vddlb  0  100k

* Trapezoidal integration leaves a slowly decaying 2 % error in i(vma) with the
* nodes already steady, so gear is used.
.option method=gear
.tran 10n 20u

.control
save i(vma) i(vmb) v(spda) v(supa)
run

* settled value and last excursion outside +/-2 %
meas tran ib1_final_a avg i(vma) from=19u to=20u
meas tran ib1_final_b avg i(vmb) from=19u to=20u
let fast = v(spda)[0] / v(supa)[0]
let least = 2u * (0.25 + 0.75 * fast)

* A current that never arrives reads 1e3 us, so the row fails instead of the measure.
let outside_a = abs(i(vma) - ib1_final_a) gt 0.02 * ib1_final_a
let outside_b = abs(i(vmb) - ib1_final_b) gt 0.02 * ib1_final_b
let startup_en_us = (vecmax(time * outside_a) - 1.005u) * 1e6
let startup_ramp_us = (vecmax(time * outside_b) - 10u) * 1e6
if ib1_final_a < least
  let startup_en_us = 1e3
end
if ib1_final_b < least
  let startup_ramp_us = 1e3
end
if startup_ramp_us < 0
  let startup_ramp_us = 0
end
let bias_us = startup_en_us
if startup_ramp_us > startup_en_us
  let bias_us = startup_ramp_us
end
let ib1_ua = ib1_final_a * 1e6

print startup_en_us
print startup_ramp_us
print bias_us
print ib1_ua
.endc

.end
