Feedback charge of each share at the model's corner: refsw and phases into Cf1 and Cf2, integrators held
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param fs=4.096meg ts={1/fs} vcm=0.9 cm2={vdd-0.45}
.param settle=1 clocks=2 level=0.04
.param span={(settle+clocks)*ts} edge=1n

* At the default reltol the charge per share moved by up to 9% as the step cap changed. With
* reltol 1e-5 and a 5 ns cap each point stays within 0.11% of reltol 1e-6 at every corner, and
* the fitted Cf1 and Cf2 within 0.02%.
.option reltol=1e-5
* KLU in place of ngspice's default Sparse 1.3: the same matrix in less CPU.
.options klu

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vbench vbd 0 {vdd}
vrefp refp 0 {vcm+dvref/2}
vrefn refn 0 {vcm-dvref/2}

* CLOCK AND MODE
* Phase 1 runs while clk is low, so the share of clock k falls in the second half of [k ts, (k+1) ts].
* Two kit inverters on the bench supply drive clk.
vclk ck0 0 pulse(0 {vdd} {ts/2} 1n 1n {ts/2-1n} {ts})
xck1p ck1 ck0 vbd vbd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck1n ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2p clk ck1 vbd vbd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck2n clk ck1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtest test 0 0
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}

* FOUR POINTS, ONE SPAN EACH
* D = +1 at -level and +level, then D = -1 at -level and +level. D and the levels change 0.3 ts
* into a span, in phase 1 and after the previous window has closed; each span has settle
* clocks and then the measured ones. A single transient avoids a fresh operating point with D
* flipped, where dynamic gmin stepping failed at ff_hot.
* D passes two kit inverters on the bench supply and db a third.
vd d0 0 pwl(0 {vdd} {2*span+0.3*ts-edge/2} {vdd} {2*span+0.3*ts+edge/2} 0)
xd1p d1 d0 vbd vbd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n d1 d0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p d d1 vbd vbd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n d d1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3p db d vbd vbd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n db d 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vstep step 0 pwl(0 -1 {span+0.3*ts-edge/2} -1 {span+0.3*ts+edge/2} 1 {2*span+0.3*ts-edge/2} 1
+ {2*span+0.3*ts+edge/2} -1 {3*span+0.3*ts-edge/2} -1 {3*span+0.3*ts+edge/2} 1)

* HELD INTEGRATORS
* Each source takes the charge that the switches deliver into its node. int1 sits at vcm, int2
* at G1's output common mode (0.45 V under vdd at tt). Moving int1 by 20 mV or int2 by 50 mV
* changed the charge by under 0.1%. int2's G1 side is on the same source, so R2x carries no
* current.
vint1p int1p step1p {vcm}
vint1n int1n step1n {vcm}
vint2p int2p step2p {cm2}
vint2n int2n step2n {cm2}
estep1p step1p 0 step 0 {level/2}
estep1n step1n 0 step 0 {-level/2}
estep2p step2p 0 step 0 {level/2}
estep2n step2n 0 step 0 {-level/2}

* BLOCKS
* clk is low at the start, so the phase generator's gates start in phase 1. Without the hint
* the operating point at reltol 1e-5 needed true gmin stepping at ff_hot.
xphases clk p1 p1b p2 p2b vdd 0 phases
.nodeset v(xphases.req1)={vdd} v(xphases.hold1)={vdd} v(xphases.dly1)={vdd}
+ v(xphases.req2)=0 v(xphases.hold2)=0 v(xphases.dly2)=0
xrefsw p1 p1b p2 p2b d db test refp refn vinp vinn r1p r1n int1p int1n cf1a cf1b int2p int2n cf2a cf2b vdd 0 refsw
xint1 int1p int1n cf1a cf1b 0 int1
xint2 int2p int2n int2p int2n cf2a cf2b 0 int2

.csparam tsc={ts}
.csparam vddc={vdd}
.csparam settlec={settle}
.csparam clocksc={clocks}
.csparam spanc={span}
.control
set num_threads=1
* Vectors made before the first analysis live in the const plot and outlast each run.
let decisions = vector(4)*0
let levels1 = vector(4)*0
let levels2 = vector(4)*0
let charge1 = vector(4)*0
let charge2 = vector(4)*0
let k = 0
let start = 0
let stop = 0
let tstop = 4*spanc + 0.3*tsc

tran 0.2n $&tstop 0 5n
let level1 = v(int1p) - v(int1n)
let level2 = v(int2p) - v(int2n)

* CHARGE OF EACH POINT
* The window opens and closes a quarter clock into phase 1, where both share switches are off.
* D and the levels are read back from the sources inside it.
while k lt 4
  let start = k*spanc + (settlec + 0.25)*tsc
  let stop = start + clocksc*tsc
  meas tran q1p integ i(vint1p) from=$&start to=$&stop
  meas tran q1n integ i(vint1n) from=$&start to=$&stop
  meas tran q2p integ i(vint2p) from=$&start to=$&stop
  meas tran q2n integ i(vint2n) from=$&start to=$&stop
  meas tran dlevel avg v(d) from=$&start to=$&stop
  meas tran mean1 avg level1 from=$&start to=$&stop
  meas tran mean2 avg level2 from=$&start to=$&stop
  let decisions[k] = 2*(dlevel gt vddc/2) - 1
  let levels1[k] = mean1
  let levels2[k] = mean2
  let charge1[k] = (q1p - q1n)/2/clocksc
  let charge2[k] = (q2p - q2n)/2/clocksc
  let k = k + 1
end

let d0 = decisions[0]
let d1 = decisions[1]
let d2 = decisions[2]
let d3 = decisions[3]
let l0 = levels1[0]
let l1 = levels1[1]
let l2 = levels1[2]
let l3 = levels1[3]
let m0 = levels2[0]
let m1 = levels2[1]
let m2 = levels2[2]
let m3 = levels2[3]
let a0 = charge1[0]
let a1 = charge1[1]
let a2 = charge1[2]
let a3 = charge1[3]
let b0 = charge2[0]
let b1 = charge2[1]
let b2 = charge2[2]
let b3 = charge2[3]
echo "share_decision_0 = $&d0"
echo "share_decision_1 = $&d1"
echo "share_decision_2 = $&d2"
echo "share_decision_3 = $&d3"
echo "share_level1_0 = $&l0"
echo "share_level1_1 = $&l1"
echo "share_level1_2 = $&l2"
echo "share_level1_3 = $&l3"
echo "share_level2_0 = $&m0"
echo "share_level2_1 = $&m1"
echo "share_level2_2 = $&m2"
echo "share_level2_3 = $&m3"
echo "share_charge1_0 = $&a0"
echo "share_charge1_1 = $&a1"
echo "share_charge1_2 = $&a2"
echo "share_charge1_3 = $&a3"
echo "share_charge2_0 = $&b0"
echo "share_charge2_1 = $&b1"
echo "share_charge2_2 = $&b2"
echo "share_charge2_3 = $&b3"
.endc
.end
