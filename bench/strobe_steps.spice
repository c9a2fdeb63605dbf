* STROBE BREAKPOINTS
* The StrongARM regenerates with a time constant of 0.4 to 0.8 ns, and a step longer than that
* flips the growing difference, so the solver could take a decision against the preamp. These
* idle sources put a corner every 400 ps from 3 to 17 ns after each falling clk edge, which
* holds every step there under the gap without a global cap. The slowest decisions run past the
* window: in a clean-clone run evaluate fell up to 23.7 ns after the strobe at ss_cold and
* 17.5 ns at tt, so their last steps are the solver's. A window that closed at 11 ns let a 3 ns step there drop decisions on preamp
* outputs of up to 5.9 mV.
* The corners start at the strobe of the first counted clock (nskip), because the settling
* clocks enter no figure.
.param strobe_gap=400p strobe_from=3n strobe_start={nskip*ts}
vbp0 bp0 0 pulse(0 1 {strobe_start+strobe_from} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp1 bp1 0 pulse(0 1 {strobe_start+strobe_from+4*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp2 bp2 0 pulse(0 1 {strobe_start+strobe_from+8*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp3 bp3 0 pulse(0 1 {strobe_start+strobe_from+12*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp4 bp4 0 pulse(0 1 {strobe_start+strobe_from+16*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp5 bp5 0 pulse(0 1 {strobe_start+strobe_from+20*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp6 bp6 0 pulse(0 1 {strobe_start+strobe_from+24*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp7 bp7 0 pulse(0 1 {strobe_start+strobe_from+28*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp8 bp8 0 pulse(0 1 {strobe_start+strobe_from+32*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
