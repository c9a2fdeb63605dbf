dsm offset, D alternating, mid trim code
.param vdiff=-1m nsettle=96 navg=32
.include bench/offset_circuit.spice
.include bench/trim_code.spice

* Start int1 where D alternating leaves it: Vin/(1+k1), half a Cf1 share (6 mV) below, since the first share adds
.ic v(int1p)={vcm+vdiff/3.33-1.5m} v(int1n)={vcm-vdiff/3.33+1.5m}

.csparam tsc={ts} nsettlec={nsettle} navgc={navg}

.control
save v(g1p) v(g1n) v(int2p) v(int2n) i(vr2) i(vrl)
op
let ratio = i(vr2)/i(vrl)
set ratio = $&ratio
let t0 = nsettlec*tsc
let t1 = (nsettlec+navgc)*tsc
set t0 = $&t0
set t1 = $&t1
tran 0.5n $t1 0 2n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran ylow avg g1d from=$t0 to=$t1
set ylow = $&ylow
alterparam vdiff=1m
reset
tran 0.5n $t1 0 2n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran yhigh avg g1d from=$t0 to=$t1
let xlow_v = -1m
let xhigh_v = 1m
let ylow_v = $ylow
let yhigh_v = yhigh
print xlow_v ylow_v xhigh_v yhigh_v > values.txt
.endc
.end
