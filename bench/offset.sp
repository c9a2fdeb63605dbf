dsm offset, D alternating, mid trim code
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

* The window's two halves are kept apart so that the post-processing can tell a settled run.
tran 0.5n $t1 0 20n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran ylowa avg g1d from=$t0 to=$tm
meas tran ylowb avg g1d from=$tm to=$t1
set ylowa = $&ylowa
set ylowb = $&ylowb
alterparam vdiff=1m
reset
tran 0.5n $t1 0 20n
let g1d = v(g1p)-v(g1n) + $ratio*(v(g1p)-v(g1n)-v(int2p)+v(int2n))
meas tran yhigha avg g1d from=$t0 to=$tm
meas tran yhighb avg g1d from=$tm to=$t1
let xlow_v = -1m
let xhigh_v = 1m
let ylow_first_v = $ylowa
let ylow_second_v = $ylowb
let yhigh_first_v = yhigha
let yhigh_second_v = yhighb
print xlow_v xhigh_v ylow_first_v ylow_second_v yhigh_first_v yhigh_second_v > values.txt
shell sh $ROOT/bench/cpu_time.sh cpu_s.txt
.endc
.end
