* Comparator with preamplifier, StrongARM latch, dither and bitstream flop
.subckt comparator inp inn clk dith ipre d db bs vdd vss

* PREAMP
xpre inp inn ipre outp outn vdd vss comparator_preamp

* DITHER
xsinka sinka ipre vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; about 34 nA, each moves the strobed threshold by about 0.25 mV
xsinkb sinkb ipre vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsteerap outp now sinka vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteeran outn nowb sinka vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteerbn outn prev sinkb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteerbp outp prevb sinkb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdithinvn nowb dith vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdithinvp nowb dith vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdithbufn now nowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdithbufp now nowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xprevflop dith clkbuf clkb prev prevb vdd vss comparator_flop

* CLOCK
xclkinvn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclkinvp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xclkbufn clkbuf clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclkbufp clkbuf clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* STRONGARM
xstrobe armtail evaluate vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; weak tail, lower offset and crowbar current
xarmp armdrainp outp armtail vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 0.42 mV sigma each, divided by the preamp gain
xarmn armdrainn outn armtail vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xlatchnp latchp latchn armdrainp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchnn latchn latchp armdrainn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetp latchp evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xresetn latchn evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xresetdp armdrainp evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xresetdn armdrainn evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SET AND RESET
* Both latch nodes sag toward mid-rail before they split. Set rises only with latchp below
* the NOR threshold and latchn above the higher inverter threshold, which keeps set and
* reset from rising together in a slow evaluation and keeps d from glitching.
xsenseinvpn senseb_p latchp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsenseinvpp senseb_p latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsenseinvnn senseb_n latchn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsenseinvnp senseb_n latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsetgatena set latchp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsetgatenb set senseb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsetgatepa setgate_stack latchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsetgatepb set senseb_n setgate_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xresetgatena reset latchn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xresetgatenb reset senseb_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xresetgatepa resetgate_stack latchn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xresetgatepb reset senseb_p resetgate_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SR LATCH
xlatchqna q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatchqnb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatchqpa latchq_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatchqpb q qb latchq_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatchqbna qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatchqbnb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatchqbpa latchqb_stack set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlatchqbpb qb q latchqb_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoutdn d qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoutdp d qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xoutdbn db q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoutdbp db q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* EARLY RESET
* The latch is reset as soon as q or qb has taken the decision, not at the rising clock
* edge. Its kick on the preamp outputs then settles long before the next strobe.
xtakennset taken_a set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtakennq takenb q taken_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtakennreset taken_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtakennqb takenb qb taken_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtakenpset taken_p set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtakenpq taken_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtakenpreset takenb reset taken_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtakenpqb takenb qb taken_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtakeninvn taken takenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtakeninvp taken takenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdonebna doneb taken vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdonebnb doneb done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdonebpa doneb_stack taken vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdonebpb doneb done doneb_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdonena done clkbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdonenb done doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdonepa done_stack clkbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdonepb done doneb done_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xevaluatena evaluate clkbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xevaluatenb evaluate done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xevaluatepa evaluate_stack clkbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xevaluatepb evaluate done evaluate_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BITSTREAM
xbitflop d clkbuf clkb bs bsb vdd vss comparator_flop
.ends comparator

* Preamp with its own bias, cascodes and resistor loads
.subckt comparator_preamp inp inn ipre outp outn vdd vss

* BIAS
xbias ipre ipre vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 uA from the bias block
xtail tail ipre vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 6 uA preamp tail

* CASCODE BIAS
xcassink pbias ipre vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcassource vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcaslevel vcas vcas tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; vcas rides on the tail, so the pair keeps about 130 mV of Vds at every corner

* PAIR, CASCODES AND LOADS
xpairp casn inp tail vss sky130_fd_pr__nfet_01v8 w=1000 l=5 ad=290 as=290 pd=2000.58 ps=2000.58 ; 47 uV sigma each, gate cap is part of C2
xpairn casp inn tail vss sky130_fd_pr__nfet_01v8 w=1000 l=5 ad=290 as=290 pd=2000.58 ps=2000.58
xcasn outn vcas casn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; hides the pair drain cap from the output
xcasp outp vcas casp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloadn1 vdd loadn1 vss sky130_fd_pr__res_high_po w=1.41 l=107.3 ; 9 x 25 kohm a side, the 0.69 V drop sets the gain near 17
xloadn2 loadn1 loadn2 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadn3 loadn2 loadn3 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadn4 loadn3 loadn4 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadn5 loadn4 loadn5 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadn6 loadn5 loadn6 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadn7 loadn6 loadn7 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadn8 loadn7 loadn8 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadn9 loadn8 outn vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadp1 vdd loadp1 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadp2 loadp1 loadp2 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadp3 loadp2 loadp3 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadp4 loadp3 loadp4 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadp5 loadp4 loadp5 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadp6 loadp5 loadp6 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadp7 loadp6 loadp7 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadp8 loadp7 loadp8 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xloadp9 loadp8 outp vss sky130_fd_pr__res_high_po w=1.41 l=107.3

* Wire load (estimate, drop once drawn)
cwoutp outp vss 20f
cwoutn outn vss 20f
.ends comparator_preamp

* Static master-slave flop, captures on the rising clock edge
.subckt comparator_flop data clk clkb q qb vdd vss

* MASTER
xpassmn data clkb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpassmp data clk master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmasterinvn masterb master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmasterinvp masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xholdmp1 holdm_p masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdmp2 master clkb holdm_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdmn2 master clk holdm_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdmn1 holdm_n masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SLAVE
xpasssn masterb clk slaveb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpasssp masterb clkb slaveb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslaveinvn q slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslaveinvp q slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xholdsp1 holds_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdsp2 slaveb clk holds_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdsn2 slaveb clkb holds_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdsn1 holds_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoutinvn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoutinvp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends comparator_flop
