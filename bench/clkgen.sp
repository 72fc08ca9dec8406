clkgen bench: chopper timing in the interphase and chopgen reset
***********************************************************************
* clkgen.sp  chopper settling margin and reset cycles
***********************************************************************
.param vdd=1.8
.param period=244.14n high=112.07n edge=1n start=5n

* ---------------------------------------------------------------------
* supplies and enable
* ---------------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0
ven  en  0 pwl 0 0 {period} 0 {period+edge} {vdd}

* ---------------------------------------------------------------------
* phases through 1 kohm, 10 ns gaps at half swing
* ---------------------------------------------------------------------
vphi1 phi1_src 0 pulse 0 {vdd} {start} {edge} {edge} {high-edge} {period}
vphi2 phi2_src 0 pulse 0 {vdd} {start+high+10n} {edge} {edge} {high-edge} {period}
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k

* ---------------------------------------------------------------------
* chopper logic through d_cosim
* ---------------------------------------------------------------------
.include chopgen.inc

* ---------------------------------------------------------------------
* clkgen and its loads
* ---------------------------------------------------------------------
xdut vdd vss en phi1 phi2 ch p1 p1b p1d p1db p2 p2b p2d p2db clkc chclk chrst_n
+ chia chiab chib chibb choa choab chob chobb clkgen
cp1    p1    0 300f
cp1b   p1b   0 300f
cp2    p2    0 300f
cp2b   p2b   0 300f
cp1d   p1d   0 200f
cp1db  p1db  0 200f
cp2d   p2d   0 200f
cp2db  p2db  0 200f
cclkc  clkc  0 30f
cchclk chclk 0 20f
* chopper lines: gate charge of ota1's switches over 1.8 V, plus 50 fF of wire
cchia  chia  0 90f
cchiab chiab 0 55f
cchib  chib  0 90f
cchibb chibb 0 55f
cchoa  choa  0 90f
cchoab choab 0 120f
cchob  chob  0 90f
cchobb chobb 0 120f

.options method=gear
.csparam vdd={vdd}
.csparam period={period}
* Steps near the edges are set by the edges themselves, so 200 ps between
* them moves the margin by about 10 ps against a 50 ps cap, at half the CPU.
.tran 20p {16*period} 0 200p

* ---------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------
.control
run
let low  = 0.1 * vdd
let high = 0.9 * vdd
let half = 0.5 * vdd

* in transition: any chopper gate between 10% and 90%
let moving = (v(chia) gt low) * (v(chia) lt high) + (v(chiab) gt low) * (v(chiab) lt high)
let moving = moving + (v(chib) gt low) * (v(chib) lt high) + (v(chibb) gt low) * (v(chibb) lt high)
let moving = moving + (v(choa) gt low) * (v(choa) lt high) + (v(choab) gt low) * (v(choab) lt high)
let moving = moving + (v(chob) gt low) * (v(chob) lt high) + (v(chobb) gt low) * (v(chobb) lt high)

* interphase windows after en: phi2 falls, phi1 rises
let margin = 1
let windows = 0
let k = 2
while k le 15
  meas tran phi2_fall when v(phi2)=half fall=$&k
  let next = k + 1
  meas tran phi1_rise when v(phi1)=half rise=$&next
  let settled = vecmax((time gt phi2_fall) * (time lt phi1_rise) * (moving gt 0) * time)
  if settled gt phi2_fall
    let windows = windows + 1
    let gap = phi1_rise - settled
    if gap lt margin
      let margin = gap
    end
  end
  let k = k + 1
end
* No margin is printed when the chopper never moved, so the row fails.
let chop_margin_ns = margin * 1e9
echo "chop_windows = $&windows"
if windows gt 0
  echo "chop_margin_ns = $&chop_margin_ns"
end

* chclk edges met while chrst_n is low, after en rises
let count = 0
let k = 1
while k le 5
  meas tran edge when v(chclk)=half rise=$&k
  meas tran reset_level find v(chrst_n) at=$&edge
  if reset_level lt half
    let count = count + 1
  end
  let k = k + 1
end
echo "rst_cycles = $&count"
.endc
.end
