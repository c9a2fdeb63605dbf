G1 gain, gm and trim step, DC
.param vcm=0.9

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 1u
xbias ibias ig1 ipre vdd 0 bias
rpre ipre 0 100k

* INPUT
vip ip 0 {vcm}
vin in 0 {vcm}
xcore ip in int1p int1n g1p g1n ig1 t7 t6 t5 t4 t3 t2 t1 t0 test vdd 0 core
rlp g1p 0 100meg
rln g1n 0 100meg

* TRIM CODE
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
let tmp = v(g1p)-v(g1n)
set vo0 = $&tmp
let cm = (v(g1p)+v(g1n))/2
echo "g1_cm_v = $&cm"
alter vip = 0.9005
alter vin = 0.8995
op
let gain = (v(g1p)-v(g1n)- $vo0)/1e-3
set gain = $&gain
let offset_uv = -$vo0/$gain*1e6
echo "gain = $gain"
echo "offset128_uv = $&offset_uv"
alter vip = 0.9
alter vin = 0.9
alter v7 = 0
alter v6 = 'vdd'
alter v5 = 'vdd'
alter v4 = 'vdd'
alter v3 = 'vdd'
alter v2 = 'vdd'
alter v1 = 'vdd'
alter v0 = 'vdd'
op
let tmp = v(g1p)-v(g1n)
set vo127 = $&tmp
let step_uv = ($vo0 - $vo127)/$gain*1e6
echo "g1_step_uv = $&step_uv"
alter vt = 'vdd'
op
let half_uv = (v(g1p)-v(g1n)- $vo127)/$gain*1e6
echo "test_shift_uv = $&half_uv"
.endc
.end
