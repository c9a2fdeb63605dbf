* Replicas of the loop's resistors and capacitors, read at the corner by the decks

* R1, one side
vr1 r1s 0 0.1
xrr1 r1s r1a 0 sky130_fd_pr__res_high_po w=1.41 l=107.3
xrr2 r1a r1b 0 sky130_fd_pr__res_high_po w=1.41 l=107.3
xrr3 r1b r1c 0 sky130_fd_pr__res_high_po w=1.41 l=107.3
xrr4 r1c 0 0 sky130_fd_pr__res_high_po w=1.41 l=107.3

* RL AND R2X, one side
vrl rls 0 0.1
xrl1 rls rla 0 sky130_fd_pr__res_high_po w=1.41 l=120.3
xrl2 rla rlb 0 sky130_fd_pr__res_high_po w=1.41 l=120.3
xrl3 rlb 0 0 sky130_fd_pr__res_high_po w=1.41 l=120.3
vr2 r2s 0 0.1
xr2a r2s r2a 0 sky130_fd_pr__res_high_po w=0.69 l=137
xr2b r2a r2b 0 sky130_fd_pr__res_high_po w=0.69 l=137
xr2c r2b r2c 0 sky130_fd_pr__res_high_po w=0.69 l=137
xr2d r2c 0 0 sky130_fd_pr__res_high_po w=0.69 l=137

* CF1 AND CF2
vcf1 cf1s 0 dc 0 ac 1
xcf1a cf1s 0 sky130_fd_pr__cap_mim_m3_1 w=17.225 l=17.225
xcf1b 0 cf1s sky130_fd_pr__cap_mim_m3_1 w=17.225 l=17.225
vcf2 cf2s 0 dc 0 ac 1
xcf2a cf2s 0 sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05
xcf2b 0 cf2s sky130_fd_pr__cap_mim_m3_1 w=4.05 l=4.05

* C1 AND C2, differential with the CM caps in series
vc1 c1p c1n dc 0 ac 1
rc1p c1p 0 1g
rc1n c1n 0 1g
xc1a c1p c1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 mult=33
xc1b c1n c1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 mult=33
xccmp c1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3
xccmn c1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3
vc2 c2p c2n dc 0 ac 1
rc2p c2p 0 1g
rc2n c2n 0 1g
xc2a c2p c2n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17 mult=17
xc2b c2n c2p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17 mult=17
