dsm trim DAC at codes 0, 127, 128 and 255, D alternating
.param vdiff=-1m nsettle=96 navg=32
.include bench/offset_circuit.spice
.include bench/trim_code.spice

* Start int1 where D alternating leaves it, as in the offset bench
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

* CODE 128 AT TWO INPUTS
tran 0.5n $t1 0 2n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran y128low avg g1d from=$t0 to=$t1
set y128low = $&y128low
alterparam vdiff=1m
reset
tran 0.5n $t1 0 2n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran y128high avg g1d from=$t0 to=$t1
set y128high = $&y128high

* CODES 0, 127 AND 255 AT ZERO INPUT
alterparam vdiff=0
alterparam b7=0
reset
tran 0.5n $t1 0 2n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran y0 avg g1d from=$t0 to=$t1
set y0 = $&y0
alterparam b6=1
alterparam b5=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 0.5n $t1 0 2n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran y127 avg g1d from=$t0 to=$t1
set y127 = $&y127
alterparam b7=1
reset
tran 0.5n $t1 0 2n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran y255 avg g1d from=$t0 to=$t1

let xlow_v = -1m
let xhigh_v = 1m
let y128low_v = $y128low
let y128high_v = $y128high
let y0_v = $y0
let y127_v = $y127
let y255_v = y255
print xlow_v xhigh_v y128low_v y128high_v y0_v y127_v y255_v > values.txt
.endc
.end
