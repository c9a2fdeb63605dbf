* Second integrator
.subckt int2 g1p g1n int2p int2n cf2a cf2b vss

* R2x, 260 kohm a side, with G1's RL of 70 kohm makes R2 = 330 kohm
xr2p1 g1p r2p1 vss sky130_fd_pr__res_high_po w=0.69 l=137 ; four 65 kohm segments a side
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr2p4 r2p3 int2p vss sky130_fd_pr__res_high_po w=0.69 l=137
xr2n1 g1n r2n1 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr2n4 r2n3 int2n vss sky130_fd_pr__res_high_po w=0.69 l=137

* C2, 72 pF differential with the preamp gates
xc2a int2p int2n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17 mult=17 ; 62 pF, the preamp's 10 pF brings C2 to 72 pF, so k2 a2 and the share's ripple stay as with Cf2 at 37 fF
xc2b int2n int2p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17 mult=17

* Cf2, 71 fF, antiparallel halves
xcf2a cf2a cf2b sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05 ; k2 = 2 R2 Cf2 / Ts = 0.20, r near 2
xcf2b cf2b cf2a sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05

* Wire and bottom-plate load (estimate, drop once drawn)
cw2p int2p vss 350f ; 17 met3 plates a side and wiring
cw2n int2n vss 350f
cwfa cf2a vss 5f
cwfb cf2b vss 5f
.ends int2
