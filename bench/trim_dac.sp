dsm trim DAC at codes 0, 127, 128 and 255, D alternating
.param vdiff=-1m nsettle=32 nshot=16 navg=32
.include bench/offset_circuit.spice
.include bench/trim_code.spice
.include bench/loop_start.spice

.csparam nsettlec={nsettle} navgc={navg} vdiffc={vdiff}

.control
set num_threads=1
let t0 = $settle*tsc
let tm = ($settle+navgc/2)*tsc
let t1 = ($settle+navgc)*tsc
set t0 = $&t0
set tm = $&tm
set t1 = $&t1

* CODE 128 AT TWO INPUTS
tran 0.5n $t1 0 20n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran c128lowa avg g1d from=$t0 to=$tm
meas tran c128lowb avg g1d from=$tm to=$t1
set y128lowa = $&c128lowa
set y128lowb = $&c128lowb
alterparam vdiff=1m
reset
tran 0.5n $t1 0 20n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran c128higha avg g1d from=$t0 to=$tm
meas tran c128highb avg g1d from=$tm to=$t1
set y128higha = $&c128higha
set y128highb = $&c128highb

* CODES 0, 127 AND 255 AT ZERO INPUT
alterparam vdiff=0
alterparam b7=0
reset
tran 0.5n $t1 0 20n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran c0a avg g1d from=$t0 to=$tm
meas tran c0b avg g1d from=$tm to=$t1
set y0a = $&c0a
set y0b = $&c0b
alterparam b6=1
alterparam b5=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 0.5n $t1 0 20n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran c127a avg g1d from=$t0 to=$tm
meas tran c127b avg g1d from=$tm to=$t1
set y127a = $&c127a
set y127b = $&c127b
alterparam b7=1
reset
tran 0.5n $t1 0 20n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran c255a avg g1d from=$t0 to=$tm
meas tran c255b avg g1d from=$tm to=$t1

let xlow_v = -1m
let xhigh_v = 1m
let y128low_first_v = $y128lowa
let y128low_second_v = $y128lowb
let y128high_first_v = $y128higha
let y128high_second_v = $y128highb
let y0_first_v = $y0a
let y0_second_v = $y0b
let y127_first_v = $y127a
let y127_second_v = $y127b
let y255_first_v = c255a
let y255_second_v = c255b
print xlow_v xhigh_v y128low_first_v y128low_second_v y128high_first_v y128high_second_v > values.txt
print y0_first_v y0_second_v y127_first_v y127_second_v y255_first_v y255_second_v >> values.txt
shell sh $ROOT/bench/cpu_time.sh cpu_s.txt
.endc
.end
