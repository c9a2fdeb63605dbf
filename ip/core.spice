* Input resistors, G1 and its trim DAC
.subckt core r1p r1n int1p int1n g1p g1n ig1 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 test vdd vss

* R1
xr1p1 r1p r1p1 vss sky130_fd_pr__res_high_po w=1.41 l=107.3 ; four 25 kohm segments, 2 R1 sets 4 uV rms in band at 85 C
xr1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xr1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xr1p4 r1p3 int1p vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xr1n1 r1n r1n1 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xr1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xr1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po w=1.41 l=107.3
xr1n4 r1n3 int1n vss sky130_fd_pr__res_high_po w=1.41 l=107.3

* G1 PAIR
xm1 g1n int1p tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=3.2 ad=92.8 as=92.8 pd=640.58 ps=640.58 ; weak inversion, gm/Id near 1/(n UT); 1000 um2 for 0.24 mV pair sigma
xm2 g1p int1n tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=3.2 ad=92.8 as=92.8 pd=640.58 ps=640.58

* RL
xrlp1 vdd g1pl1 vss sky130_fd_pr__res_high_po w=1.41 l=120.3 ; 84 kohm, 0.42 V drop, gain 10.4 with gm/Id near 1/(1.57 UT)
xrlp2 g1pl1 g1pl2 vss sky130_fd_pr__res_high_po w=1.41 l=120.3
xrlp3 g1pl2 g1p vss sky130_fd_pr__res_high_po w=1.41 l=120.3
xrln1 vdd g1nl1 vss sky130_fd_pr__res_high_po w=1.41 l=120.3
xrln2 g1nl1 g1nl2 vss sky130_fd_pr__res_high_po w=1.41 l=120.3
xrln3 g1nl2 g1n vss sky130_fd_pr__res_high_po w=1.41 l=120.3

* TAIL AND DAC REFERENCE
xb0 ig1 ig1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 ; ten 100 nA units
xb1 tail ig1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=100 mult=100 ; 10 uA tail
xb2 dref ig1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 100 nA, a hundredth of the tail
xb3 dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4 dacg dref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5 dacg dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=38 mult=38 ; 38 units, so a unit is 1/3800 of the tail and a code near 89 uV at the input

* TRIM DAC
* A set bit pulls its units from g1n, which reads as a positive input; zero lies between 127 and 128.
xi7p trimb7 trim7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi7n trimb7 trim7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu7 s7 dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=128 mult=128 ; one instance a bit, m and mult equal the weight
xs7n g1n trim7 s7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128 ; scaled with the bit so every steering node sits at one voltage
xs7p g1p trimb7 s7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128

xi6p trimb6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi6n trimb6 trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu6 s6 dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64
xs6n g1n trim6 s6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
xs6p g1p trimb6 s6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64

xi5p trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi5n trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5 s5 dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32 mult=32
xs5n g1n trim5 s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xs5p g1p trimb5 s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

xi4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4 s4 dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xs4n g1n trim4 s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xs4p g1p trimb4 s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16

xi3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3 s3 dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
xs3n g1n trim3 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xs3p g1p trimb3 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

xi2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2 s2 dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xs2n g1n trim2 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xs2p g1p trimb2 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

xi1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1 s1 dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
xs1n g1n trim1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xs1p g1p trimb1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

xi0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu0 s0 dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs0n g1n trim0 s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0p g1p trimb0 s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TEST HALF STEP
* One unit moves to g1p in test mode, half a code step lower, so the sign search ends within half a step of the null.
xitp testb test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xitn testb test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xut st dacg vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstp g1p test st vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstd vdd testb st vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core
