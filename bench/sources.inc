* ---------------------------------------------------------------------------
* sources.inc  modulator pins driven through 1 kohm
* ---------------------------------------------------------------------------
* en rises at ten; a deck moves it with a later .param.

.param tper  = {speed > 0.5 ? 244.140625n : 976.5625n}
.param twide = {tper/2 - 12n}
.param tdel  = 5n
.param ten   = {tdel + tper}

vdd  vdd 0 {vdd}
vss  vss 0 0

* phases, 1 ns edges, 10 ns gaps
vph1 sphi1 0 pulse(0 {vdd} {tdel} 1n 1n {twide} {tper})
vph2 sphi2 0 pulse(0 {vdd} {tdel + tper/2} 1n 1n {twide} {tper})
rph1 sphi1 phi1 1k
rph2 sphi2 phi2 1k

ven  sen 0 pwl(0 0 {ten - 1n} 0 {ten} {vdd})
ren  sen en 1k
vspd sspeed 0 {speed > 0.5 ? vdd : 0}
rspd sspeed speed 1k
