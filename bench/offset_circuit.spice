* Loop filter with D alternating from the bench, for the offset and trim benches
.param fs=4.096meg ts={1/fs} vcm=0.9

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vbench vbd 0 {vdd}
vrefp refps 0 {vcm+dvref/2}
vrefn refns 0 {vcm-dvref/2}
rrefp refps refp 10
rrefn refns refn 10
crefp refp 0 1n
crefn refn 0 1n
ibias vdd ibias 1u
cib ibias 0 1p

* INPUT
vinp inps 0 {vcm+vdiff/2}
vinn inns 0 {vcm-vdiff/2}
rinp inps vinp 50
rinn inns vinn 50

* CLOCK
vclk ck0 0 pulse(0 {vdd} {ts/2} 1n 1n {ts/2-1n} {ts})
xck1p ck1 ck0 vbd vbd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck1n ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2p clk ck1 vbd vbd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck2n clk ck1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* D ALTERNATING, 20 ns after each falling clk edge, through two kit inverters
vd d0 0 pulse(0 {vdd} {ts+20n} 1n 1n {ts-1n} {2*ts})
xd1p d1 d0 vbd vbd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n d1 d0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p d d1 vbd vbd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n d d1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3p db d vbd vbd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n db d 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BLOCKS
xbias ibias ig1 ipre vdd 0 bias
xphases clk p1 p1b p2 p2b vdd 0 phases
xrefsw p1 p1b p2 p2b d db test refp refn vinp vinn r1p r1n int1p int1n cf1a cf1b int2p int2n cf2a cf2b vdd 0 refsw
xint1 int1p int1n cf1a cf1b 0 int1
xcore r1p r1n int1p int1n g1p g1n ig1 t7 t6 t5 t4 t3 t2 t1 t0 test vdd 0 core
xint2 g1p g1n int2p int2n cf2a cf2b 0 int2

* PREAMP AS INT2'S LOAD
* With the latch held, int2 sees the preamp alone. The whole held comparator read the offset
* at tt within 0.45 uV and the trim step within 0.01 uV of this, at 2.1 to 2.4 times the CPU.
* The sense sources read the preamp's input capacitance for the start state in loop_start.
* Only cells that a deck instantiates come with the netlist, so the file is included here.
.include ip/comparator.spice
vsensep int2p prep dc 0 ac 0.5
vsensen int2n pren dc 0 ac -0.5
xpre prep pren ipre preoutp preoutn vdd 0 comparator_preamp

* STEP CONTROL
* At the default reltol a 2 ns step cap moved the offset at tt by 73 uV from runs at reltol
* 1e-4, where 2 ns and 10 ns caps agree within 1 uV. A 20 ns cap with trtol 20 reads within
* 2 uV of them and runs 2.9 times faster.
.options trtol=20

* REPLICAS
* G1's output node also carries int2, which settles over a hundred cycles. The benches
* average G1's Thevenin voltage, v(g1) + RL/R2x*(v(g1) - v(int2)), which int2 does not move.
.include bench/replicas.spice

.csparam tsc={ts} dvrefc={dvref}
