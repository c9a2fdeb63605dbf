* Bias mirrors
.subckt bias ibias ig1 ipre vdd vss

* INPUT DIODE
xn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; takes the 1 uA from the pin
xn1 pg ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS MIRROR
xp0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 ig1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 uA to the G1 reference
xp2 ipre pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 uA to the preamp

* Wire load (estimate, drop once drawn)
cwpg pg vss 20f
.ends bias
