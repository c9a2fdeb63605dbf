* Whole circuit at a DC input, for the model_agree bench

* The deck that includes this file turns the random source vrnd of modulator_circuit.spice
* into a PWL of the LFSR bits by alter, ahead of this control section. The dither then
* still passes through the bench's real-edge driver.
.param vdiff={xin*fullscale}
.include bench/modulator_circuit.spice

* These circuits run without strobe breakpoints unless model_agree.py adds its corner's grid
* (make agree_resolved; STROBE in bench/model_agree.py). With a 400 ps grid at every corner,
* and KLU, the clean-clone run CI-4 took 4583 s on 8 cores, over the 4,200 s that a landing
* must keep: the fifteen circuits took 16,569 CPU-s, about 1,070 each beside the rest of the run. Without it the solver took 292 to 380 of a corner's 2560
* decisions against the preamp in CI-2; they are counted and printed. With it CI-4 read
* 0.78 %FS at every corner, with 1, 1 and 0 decisions against at tt, ff_hot and ss_cold.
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
