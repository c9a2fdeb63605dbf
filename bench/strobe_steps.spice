* STROBE BREAKPOINTS
* The StrongARM regenerates with a time constant of 0.4 to 0.8 ns, and a step longer than that
* flips the growing difference, so the solver could take a decision against the preamp. These
* idle sources put a corner every 200 ps from 3 to 11 ns after each falling clk edge, which
* holds every step there near 20 to 100 ps without a global cap, and every 400 ps on to 17 ns,
* where the latch and its SR stage finish at ss_cold. A window that closed at 11 ns
* let a 3 ns step there drop decisions on preamp outputs of up to 5.9 mV.
.param strobe_gap=200p strobe_from=3n strobe_late=11n
vbp0 bp0 0 pulse(0 1 {ts+strobe_from} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp1 bp1 0 pulse(0 1 {ts+strobe_from+4*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp2 bp2 0 pulse(0 1 {ts+strobe_from+8*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp3 bp3 0 pulse(0 1 {ts+strobe_from+12*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp4 bp4 0 pulse(0 1 {ts+strobe_from+16*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp5 bp5 0 pulse(0 1 {ts+strobe_from+20*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp6 bp6 0 pulse(0 1 {ts+strobe_from+24*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp7 bp7 0 pulse(0 1 {ts+strobe_from+28*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp8 bp8 0 pulse(0 1 {ts+strobe_from+32*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp9 bp9 0 pulse(0 1 {ts+strobe_from+36*strobe_gap} {strobe_gap} {strobe_gap} {strobe_gap} {ts})
vbp10 bp10 0 pulse(0 1 {ts+strobe_late} {2*strobe_gap} {2*strobe_gap} {2*strobe_gap} {ts})
vbp11 bp11 0 pulse(0 1 {ts+strobe_late+8*strobe_gap} {2*strobe_gap} {2*strobe_gap} {2*strobe_gap} {ts})
vbp12 bp12 0 pulse(0 1 {ts+strobe_late+16*strobe_gap} {2*strobe_gap} {2*strobe_gap} {2*strobe_gap} {ts})
vbp13 bp13 0 pulse(0 1 {ts+strobe_late+24*strobe_gap} {2*strobe_gap} {2*strobe_gap} {2*strobe_gap} {ts})
