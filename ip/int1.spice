* First integrator capacitors
.subckt int1 int1p int1n cf1a cf1b vss

* C1, 120 pF differential, two antiparallel halves so both plates see the same bottom-plate load
xc1a int1p int1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 mult=33 ; a1 = Ts/(2 R1 (C1+Cf1)) near 0.010
xc1b int1n int1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 mult=33

* CM caps
xccmp int1p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3 ; holds the CM while Cf1 shares
xccmn int1n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3

* Cf1, 1.21 pF, antiparallel halves
xcf1a cf1a cf1b sky130_fd_pr__cap_mim_m3_1 w=17.225 l=17.225 ; k1 = 2 R1 Cf1 / Ts = 0.99 at tt, where 38 DAC reference units centre the trim window
xcf1b cf1b cf1a sky130_fd_pr__cap_mim_m3_1 w=17.225 l=17.225

* Wire and bottom-plate load (estimate, drop once drawn)
cw1p int1p vss 0.5p ; 33 met3 plates at 0.013 fF/um2 plus fringe and wiring
cw1n int1n vss 0.5p
cwfa cf1a vss 7f ; one met3 plate of 300 um2 and short wiring
cwfb cf1b vss 7f
.ends int1
