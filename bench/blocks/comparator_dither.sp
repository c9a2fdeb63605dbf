Comparator dither steps

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vblock vblock 0 {vdd}
iref pgate 0 1u
xbiasdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pFET mirror as in the bias block
xbiasout ipre pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT THROUGH G1 LOAD AND INT2
vcm cm 0 {vdd-0.35}
vdrivep drivep cm 0
vdriven driven cm 0
rg1p drivep g1p 70k ; G1 load, int2 adds 260 kohm
rg1n driven g1n 70k
xint2 g1p g1n inp inn 0 0 0 int2 ; Cf2 plates grounded

* CLOCK
vclock clockraw 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 142n 0 142.5n {vdd} 264n {vdd} 264.5n 0 386n 0 386.5n {vdd} 508n {vdd} 508.5n 0)
xclock1n clock1 clockraw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock1p clock1 clockraw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock2n clk clock1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock2p clk clock1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DITHER
* dith holds p[n-1] through the rising edges at 142 ns and 386 ns, then moves to p[n] 25 ns
* after the second one. The strobe at 508 ns is the one measured.
vdither ditherraw 0 pwl(0 0 411n 0 411.5n 0)
xdither1n dither1 ditherraw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdither1p dither1 ditherraw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdither2n dith dither1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdither2p dith dither1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR AND LOADS
xdut inp inn clk dith ipre d db bs vblock 0 comparator
cd d 0 50f ; reference-switch gates
cdb db 0 50f
cbs bs 0 20f

* The SR latch and the p[n-1] flop get a defined start, the flop at the p[n-1] of each case.
.param prevstart=0
.ic v(xdut.q)=0 v(xdut.xprevflop.master)={prevstart*vdd}

.control
save v(d) v(vdd)

* Vectors made before the first analysis live in the const plot and outlast each run.
let previous = vector(4)*0
let present = vector(4)*0
let previous[2] = 1
let previous[3] = 1
let present[1] = 1
let present[3] = 1
let thresholds = vector(4)*0
let lo = 0
let hi = 0
let k = 0
let case = 0
let vsup = 0
let level1 = 0
let level2 = 0
let prevbit = 0
let mid = 0
let half = 0
let nhalf = 0
let dval = 0

op
let vsup = v(vdd)

* THRESHOLD SEARCH FOR EACH (p[n-1], p[n])
while case lt 4
  let level1 = previous[case]*vsup
  let level2 = present[case]*vsup
  let prevbit = previous[case]
  alterparam prevstart = $&prevbit
  reset
  alter @vdither[pwl] = [ 0 $&level1 411n $&level1 411.5n $&level2 ]
  let lo = -6e-3
  let hi = 6e-3
  let k = 0
  while k lt 13
    let mid = (lo + hi)/2
    let half = mid/2
    let nhalf = -half
    alter vdrivep dc = $&half
    alter vdriven dc = $&nhalf
    tran 0.2n 620n
    let dval = v(d)[length(v(d)) - 1]
    if dval gt vsup/2
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let thresholds[case] = (lo + hi)/2*1e3
  let case = case + 1
end

let rise = thresholds[1] - thresholds[0]
let fall = thresholds[2] - thresholds[0]
let hold = thresholds[3] - thresholds[0]
let base = thresholds[0]
echo "threshold_mv = $&base"
echo "step_rise_mv = $&rise"
echo "step_fall_mv = $&fall"
echo "step_hold_mv = $&hold"
.endc

.end
