* Whole circuit at a DC input, for the full_scale bench
.param vdiff={xin*fullscale}
.include bench/modulator_circuit.spice
.include bench/strobe_steps.spice
.csparam vdiffc={vdiff}

.control
set num_threads=1
save v(bs) v(xdut.xcomp.evaluate) v(xdut.xcomp.outp) v(xdut.xcomp.outn) v(xdut.d) v(xdut.int2p) v(xdut.int2n)
let tstop = ncycc*tsc
tran 0.2n $&tstop 0 20n
wrdata bs.txt v(bs)
wrdata strobe.txt v(xdut.xcomp.evaluate) v(xdut.xcomp.outp)-v(xdut.xcomp.outn) v(xdut.d) v(xdut.int2p)-v(xdut.int2n)
let vin_v = vdiffc
let fullscale_v = fullscalec
let ts_s = tsc
let nskip = nskipc
let ncyc = ncycc
let supply_v = vddc
print vin_v fullscale_v ts_s nskip ncyc supply_v > values.txt
.endc
