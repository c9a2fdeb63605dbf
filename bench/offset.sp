dsm offset, D alternating, mid trim code
.param vdiff=-1m nsettle=160 navg=64
.include bench/offset_circuit.spice
.include bench/trim_code.spice

* Start int1 at the average that D alternating gives, Vin/(1+k1)
.ic v(int1p)={vcm+vdiff/3.33} v(int1n)={vcm-vdiff/3.33}

.control
save v(g1p) v(g1n)
let t0 = {nsettle}*{ts}
let t1 = ({nsettle}+{navg})*{ts}
tran 0.5n $&t1 0 2n
let g1d = v(g1p)-v(g1n)
meas tran ylow avg g1d from=$&t0 to=$&t1
set ylow = $&ylow
alterparam vdiff=1m
reset
tran 0.5n $&t1 0 2n
let g1d = v(g1p)-v(g1n)
meas tran yhigh avg g1d from=$&t0 to=$&t1
let xlow_v = -1m
let xhigh_v = 1m
let ylow_v = $ylow
let yhigh_v = yhigh
print xlow_v ylow_v xhigh_v yhigh_v > values.txt
.endc
.end
