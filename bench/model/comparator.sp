Comparator threshold at int2 for one pair of dither bits p[n-1], p[n], driven by G1 through int2
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param vcm=0.9
* KLU in place of ngspice's default Sparse 1.3: the same matrix in less CPU.
.options klu
* previous and present (the dither bits p[n-1] and p[n]), and the search window low, high
* and steps at int2, are given by model/blocks.py.

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vblock vblock 0 {vdd}
ibias vdd ibias 1u
xbias ibias ig1 ipre vdd 0 bias

* G1 INTO INT2, TRIM CODE 128
* ip and in sit half of G1's input either side of vcm, and R1 carries no current. Each
* search point sets G1's input for a DC int2 voltage from the gain read at the start.
vcm cm 0 {vcm}
vhalf ip cm dc 0
ehalf in cm ip cm -1
xcore ip in ip in g1p g1n ig1 t7 t6 t5 t4 t3 t2 t1 t0 test vdd 0 core
xint2 g1p g1n inp inn 0 0 0 int2 ; Cf2 plates grounded
v7 t7 0 {vdd}
v6 t6 0 0
v5 t5 0 0
v4 t4 0 0
v3 t3 0 0
v2 t2 0 0
v1 t1 0 0
v0 t0 0 0
vt test 0 0

* CLOCK
* Strobes at 20 ns and 264 ns see the same input; the second decision is read at 380 ns.
vclock clockraw 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 142n 0 142.5n {vdd} 264n {vdd} 264.5n 0)
xclock1n clock1 clockraw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock1p clock1 clockraw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock2n clk clock1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock2p clk clock1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STROBE BREAKPOINTS
* Corners every 200 ps from 3 to 19 ns after each strobe keep the latch's regeneration in
* steps of 20 to 100 ps; elsewhere a 5 ns cap does, in place of a 0.2 ns cap over the whole run.
vbp0 bp0 0 pulse(0 1 23.5n 200p 200p 200p 244n)
vbp1 bp1 0 pulse(0 1 24.3n 200p 200p 200p 244n)
vbp2 bp2 0 pulse(0 1 25.1n 200p 200p 200p 244n)
vbp3 bp3 0 pulse(0 1 25.9n 200p 200p 200p 244n)
vbp4 bp4 0 pulse(0 1 26.7n 200p 200p 200p 244n)
vbp5 bp5 0 pulse(0 1 27.5n 200p 200p 200p 244n)
vbp6 bp6 0 pulse(0 1 28.3n 200p 200p 200p 244n)
vbp7 bp7 0 pulse(0 1 29.1n 200p 200p 200p 244n)
vbp8 bp8 0 pulse(0 1 29.9n 200p 200p 200p 244n)
vbp9 bp9 0 pulse(0 1 30.7n 200p 200p 200p 244n)
vbp10 bp10 0 pulse(0 1 31.5n 200p 200p 200p 244n)
vbp11 bp11 0 pulse(0 1 32.3n 200p 200p 200p 244n)
vbp12 bp12 0 pulse(0 1 33.1n 200p 200p 200p 244n)
vbp13 bp13 0 pulse(0 1 33.9n 200p 200p 200p 244n)
vbp14 bp14 0 pulse(0 1 34.7n 200p 200p 200p 244n)
vbp15 bp15 0 pulse(0 1 35.5n 200p 200p 200p 244n)
vbp16 bp16 0 pulse(0 1 36.3n 200p 200p 200p 244n)
vbp17 bp17 0 pulse(0 1 37.1n 200p 200p 200p 244n)
vbp18 bp18 0 pulse(0 1 37.9n 200p 200p 200p 244n)
vbp19 bp19 0 pulse(0 1 38.7n 200p 200p 200p 244n)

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
set num_threads=1
save v(d) v(vdd) v(inp) v(inn)

* Vectors made before the first analysis live in the const plot and outlast each run.
let lo = lowc
let hi = highc
let below = lowc
let above = highc
let k = 0
let base = 0
let gain = 0
let mid = 0
let half = 0
let dval = 0
let vsup = 0
let strobe = 0
let edge = 0

* G1 AT DC, INT2 AGAINST G1'S INPUT
op
let base = v(inp) - v(inn)
alter vhalf dc = 50u
op
let gain = (v(inp) - v(inn) - base)/100u
alter vhalf dc = 0

* THRESHOLD SEARCH
* The search runs on the DC int2 voltage. Each point reports int2 as the measured strobe
* sees it, which carries the first strobe's kick through G1's RL and R2x. meas keeps about
* seven digits, so it reads the difference, not the two sides near 1.35 V.
* A 0.5 ns cap alone decided a 1.25 mV input at (0, 1) low at tt, far above the 0.51 mV
* threshold, so the strobes keep their breakpoints.
while k lt stepsc
  let mid = (lo + hi)/2
  let half = (mid - base)/gain/2
  alter vhalf dc = $&half
  tran 0.2n 380n 0 5n
  let int2 = v(inp) - v(inn)
  meas tran strobe find int2 at=264n
  let vsup = v(vdd)[0]
  let dval = v(d)[length(v(d)) - 1]
  if dval gt vsup/2
    let hi = mid
    let above = strobe
  else
    let lo = mid
    let below = strobe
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
echo "threshold_below = $&below"
echo "threshold_above = $&above"
echo "at_window_edge = $&edge"
.endc
.end
