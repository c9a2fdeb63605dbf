G1 differential DC gain of the core alone
.param vcm=0.9

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref pgate 0 1u
xbiasdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pfet mirror as in the bias block
xbiasout ig1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT AND LOADS
vip ip 0 {vcm}
vin in 0 {vcm}
xcore ip in int1p int1n g1p g1n ig1 t7 t6 t5 t4 t3 t2 t1 t0 test vdd 0 core
rlp g1p 0 100meg
rln g1n 0 100meg

* TRIM CODE 128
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
op
let cm = (v(g1p)+v(g1n))/2
echo "g1_cm_v = $&cm"
alter vip = 0.9005
alter vin = 0.8995
op
let tmp = v(g1p)-v(g1n)
set vplus = $&tmp
alter vip = 0.8995
alter vin = 0.9005
op
let gain = ($vplus - v(g1p) + v(g1n))/2e-3
echo "gain = $&gain"
.endc
.end
