dsm full scale against half scale, DC input, whole circuit
.param xin=1 vdiff={xin*fullscale}
.include bench/modulator_circuit.spice
.include bench/strobe_steps.spice

.control
set num_threads=1
save v(bs) v(xdut.xcomp.evaluate) v(xdut.xcomp.outp) v(xdut.xcomp.outn) v(xdut.d) v(xdut.int2p) v(xdut.int2n)
let tstop = ncycc*tsc
tran 0.2n $&tstop 0 20n
wrdata bs_full.txt v(bs)
wrdata strobe_full.txt v(xdut.xcomp.evaluate) v(xdut.xcomp.outp)-v(xdut.xcomp.outn) v(xdut.d) v(xdut.int2p)-v(xdut.int2n)
alterparam xin=0.5
reset
tran 0.2n $&tstop 0 20n
wrdata bs_half.txt v(bs)
wrdata strobe_half.txt v(xdut.xcomp.evaluate) v(xdut.xcomp.outp)-v(xdut.xcomp.outn) v(xdut.d) v(xdut.int2p)-v(xdut.int2n)
let full_v = fullscalec
let half_v = fullscalec/2
let ts_s = tsc
let nskip = nskipc
let ncyc = ncycc
let supply_v = vddc
print full_v half_v ts_s nskip ncyc supply_v > values.txt
.endc
.end
