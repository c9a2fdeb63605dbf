dsm modulator, DC input, whole circuit
.param vdiff={xin*fullscale}
.include bench/modulator_circuit.spice
.include bench/strobe_steps.spice
.csparam vdiffc={vdiff}

.control
set num_threads=1
save v(bs) v(clk) v(xdut.int1p) v(xdut.int1n) i(vdd) i(vrefp) i(vrefn) i(vr1) i(vcf1)
save v(xdut.xcomp.evaluate) v(xdut.xcomp.outp) v(xdut.xcomp.outn) v(xdut.d) v(xdut.int2p) v(xdut.int2n)
op
let r1 = 0.1/(-i(vr1))
set r1 = $&r1
ac lin 1 1meg 1meg
let cf1 = imag(-i(vcf1))/(2*pi*1e6)
set cf1 = $&cf1
let tstop = ncycc*tsc
tran 0.2n $&tstop 0 20n
let t0 = nskipc*tsc
let t1 = ncycc*tsc
meas tran idd avg i(vdd) from=$&t0 to=$&t1
meas tran irefp avg i(vrefp) from=$&t0 to=$&t1
meas tran irefn avg i(vrefn) from=$&t0 to=$&t1
let power = (abs(idd)*vddc + abs(irefp*refpc) + abs(irefn*refnc))*1e6
echo "power_uw = $&power"
let v1 = v(xdut.int1p)-v(xdut.int1n)
meas tran v1max max v1 from=$&t0 to=$&t1
meas tran v1min min v1 from=$&t0 to=$&t1
let swing = (v1max-v1min)*1e3
echo "g1_in_pp_mv = $&swing"
wrdata bs.txt v(bs)
wrdata strobe.txt v(xdut.xcomp.evaluate) v(xdut.xcomp.outp)-v(xdut.xcomp.outn) v(xdut.d) v(xdut.int2p)-v(xdut.int2n)
let r1_ohm = $r1
let cf1_f = $cf1
let vin_v = vdiffc
let ts_s = tsc
let dvref_v = dvrefc
let nskip = nskipc
let ncyc = ncycc
let supply_v = vddc
print r1_ohm cf1_f vin_v ts_s dvref_v nskip ncyc supply_v > values.txt
shell sh $ROOT/bench/cpu_time.sh cpu_s.txt
.endc
.end
