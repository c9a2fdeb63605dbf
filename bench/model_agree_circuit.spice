* Whole circuit at a DC input, for the model_agree bench

* The deck that includes this file turns the random source vrnd of modulator_circuit.spice
* into a PWL of the LFSR bits by alter, ahead of this control section. The dither then
* still passes through the bench's real-edge driver.
.param vdiff={xin*fullscale}
.include bench/modulator_circuit.spice

* The strobe breakpoints, as in the modulator and full_scale benches. Without them the solver
* took 292 to 380 of a corner's 2560 decisions against the preamp in a clean-clone CI run, on
* preamp outputs of up to 141 mV. With gaps of 0.6 and 1 ns in place of 0.4 ns, one circuit at
* xin 0 took 7 and 17 decisions against at ff_hot (up to 31 mV) and 0 and 5 at tt, where
* 0.4 ns took 1 (1.1 mV, the kick) and 0; design notes, "model_agree with every decision
* resolved".
.include bench/strobe_steps.spice
.csparam vdiffc={vdiff}

.control
set num_threads=1
save v(bs) v(dith) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n)
save v(xdut.xcomp.evaluate) v(xdut.xcomp.outp) v(xdut.xcomp.outn) v(xdut.d)
let tstop = ncycc*tsc
tran 0.2n $&tstop 0 20n
wrdata bs.txt v(bs) v(xdut.int1p)-v(xdut.int1n) v(xdut.int2p)-v(xdut.int2n) v(dith)
wrdata strobe.txt v(xdut.xcomp.evaluate) v(xdut.xcomp.outp)-v(xdut.xcomp.outn) v(xdut.d) v(xdut.int2p)-v(xdut.int2n)
let vin_v = vdiffc
let ts_s = tsc
let dvref_v = dvrefc
let nskip = nskipc
let ncyc = ncycc
let supply_v = vddc
print vin_v ts_s dvref_v nskip ncyc supply_v > values.txt
.endc
