Core at the model's corner: R1, G1 transfer and output resistance, trim weights, test shift
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param vcm=0.9
.option reltol=1e-6 vntol=1e-10 abstol=1e-16
* KLU in place of ngspice's default Sparse 1.3: the same matrix in less CPU.
.options klu

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vbench vbd 0 {vdd}
ibias vdd ibias 1u
xbias ibias ig1 ipre vdd 0 bias

* INPUT
* ip and in sit half the sweep either side of vcm; R1's outer ends follow them through vr1p and vr1n.
vcm cm 0 {vcm}
vhalf ip cm dc 0
ehalf in cm ip cm -1
vr1p r1p ip dc 0
vr1n r1n in dc 0

* CORE, LOADED BY INT2 AND THE COMPARATOR AS IN THE MODULATOR
xcore r1p r1n ip in g1p g1n ig1 t7 t6 t5 t4 t3 t2 t1 t0 test vdd 0 core
xint2 g1p g1n int2p int2n 0 0 0 int2 ; Cf2 plates grounded
xcomp int2p int2n vbd 0 ipre dcomp dbcomp bscomp vdd 0 comparator ; held in reset, clk high and no dither
itestp g1p 0 dc 0
itestn 0 g1n dc 0

* TRIM CODE 128, NORMAL MODE
v7 t7 0 {vdd}
v6 t6 0 0
v5 t5 0 0
v4 t4 0 0
v3 t3 0 0
v2 t2 0 0
v1 t1 0 0
v0 t0 0 0
vt test 0 0

.control
set num_threads=1
* Vectors made before the first analysis live in the const plot and outlast each run.
let vsup = 0
let base = 0
let r1 = 0
let plus = 0
let gain = 0
let loaded = 0
let rl = 0
let shift = 0
let weights = vector(8)*0

op
let vsup = v(vdd)
let base = v(g1p) - v(g1n)

* R1, 50 MV ACROSS EACH SIDE
alter vr1p dc = 0.05
alter vr1n dc = 0.05
op
let r1 = (0.05/(-i(vr1p)) + 0.05/(-i(vr1n)))/2
alter vr1p dc = 0
alter vr1n dc = 0

* SMALL-SIGNAL GAIN AT THE MID CODE
alter vhalf dc = 0.25e-3
op
let plus = v(g1p) - v(g1n)
alter vhalf dc = -0.25e-3
op
let gain = (plus - (v(g1p) - v(g1n)))/1e-3
alter vhalf dc = 0

* OUTPUT RESISTANCE, 50 NA OUT OF G1P AND INTO G1N
alter itestp dc = 50n
alter itestn dc = 50n
op
let loaded = v(g1p) - v(g1n)
alter itestp dc = -50n
alter itestn dc = -50n
op
let rl = ((v(g1p) - v(g1n)) - loaded)/200n
alter itestp dc = 0
alter itestn dc = 0

* TRIM WEIGHTS
* Bits 0 to 6 are set on top of code 128, bit 7 is read from code 0.
alter v0 dc = $&vsup
op
let weights[0] = (v(g1p) - v(g1n) - base)/gain
alter v0 dc = 0
alter v1 dc = $&vsup
op
let weights[1] = (v(g1p) - v(g1n) - base)/gain
alter v1 dc = 0
alter v2 dc = $&vsup
op
let weights[2] = (v(g1p) - v(g1n) - base)/gain
alter v2 dc = 0
alter v3 dc = $&vsup
op
let weights[3] = (v(g1p) - v(g1n) - base)/gain
alter v3 dc = 0
alter v4 dc = $&vsup
op
let weights[4] = (v(g1p) - v(g1n) - base)/gain
alter v4 dc = 0
alter v5 dc = $&vsup
op
let weights[5] = (v(g1p) - v(g1n) - base)/gain
alter v5 dc = 0
alter v6 dc = $&vsup
op
let weights[6] = (v(g1p) - v(g1n) - base)/gain
alter v6 dc = 0
alter v7 dc = 0
op
let weights[7] = (base - (v(g1p) - v(g1n)))/gain
alter v7 dc = $&vsup

* TEST SHIFT AT THE MID CODE
alter vt dc = $&vsup
op
let shift = (v(g1p) - v(g1n) - base)/gain
alter vt dc = 0

* TRANSFER, 60 MV EITHER SIDE
dc vhalf -30m 30m 1m
let transfer = v(g1p) - v(g1n)
wrdata g1_transfer.txt transfer

let w0 = weights[0]
let w1 = weights[1]
let w2 = weights[2]
let w3 = weights[3]
let w4 = weights[4]
let w5 = weights[5]
let w6 = weights[6]
let w7 = weights[7]
echo "r1 = $&r1"
echo "rl = $&rl"
echo "g1_small = $&gain"
echo "trim_weight_0 = $&w0"
echo "trim_weight_1 = $&w1"
echo "trim_weight_2 = $&w2"
echo "trim_weight_3 = $&w3"
echo "trim_weight_4 = $&w4"
echo "trim_weight_5 = $&w5"
echo "trim_weight_6 = $&w6"
echo "trim_weight_7 = $&w7"
echo "test_shift = $&shift"
.endc
.end
