Comparator threshold at int2 for one pair of dither bits p[n-1], p[n]
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* previous and present (the dither bits p[n-1] and p[n]), and the search window low, high
* and steps, are given by model/blocks.py.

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
* Strobes at 20 ns and 264 ns see the same input; the second decision is read at 380 ns.
vclock clockraw 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 142n 0 142.5n {vdd} 264n {vdd} 264.5n 0)
xclock1n clock1 clockraw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock1p clock1 clockraw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock2n clk clock1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock2p clk clock1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DITHER
* dith holds p[n-1] through the rising edge at 142 ns, where the previous-bit flop takes it,
* and moves to p[n] 25 ns later, 97 ns ahead of the measured strobe.
vdither ditherraw 0 pwl(0 {previous*vdd} 167n {previous*vdd} 167.5n {present*vdd})
xdither1n dither1 ditherraw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdither1p dither1 ditherraw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdither2n dith dither1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdither2p dith dither1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR AND LOADS
xdut inp inn clk dith ipre d db bs vblock 0 comparator
cd d 0 50f ; reference-switch gates
cdb db 0 50f
cbs bs 0 20f

* The SR latch and the previous-bit flop start defined, the flop at p[n-1].
.ic v(xdut.q)=0 v(xdut.xprevflop.master)={previous*vdd}

.csparam lowc={low}
.csparam highc={high}
.csparam stepsc={steps}
.control
save v(d) v(vdd)

* Vectors made before the first analysis live in the const plot and outlast each run.
let lo = lowc
let hi = highc
let k = 0
let mid = 0
let half = 0
let nhalf = 0
let dval = 0
let vsup = 0
let edge = 0

* THRESHOLD SEARCH
* Keep the 0.2 ns step cap. At 0.5 ns a 1.25 mV input at (0, 1) was decided low at tt,
* far above the 0.51 mV threshold.
while k lt stepsc
  let mid = (lo + hi)/2
  let half = mid/2
  let nhalf = -half
  alter vdrivep dc = $&half
  alter vdriven dc = $&nhalf
  tran 0.2n 380n
  let vsup = v(vdd)[0]
  let dval = v(d)[length(v(d)) - 1]
  if dval gt vsup/2
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end

* A threshold that never left the window is not measured.
if lo eq lowc
  let edge = 1
end
if hi eq highc
  let edge = 1
end
let threshold = (lo + hi)/2
let resolution = hi - lo
echo "threshold = $&threshold"
echo "resolution = $&resolution"
echo "at_window_edge = $&edge"
.endc
.end
