* Reference, feedback and input switches
.subckt refsw p1 p1b p2 p2b d db test refp refn vinp vinn r1p r1n int1p int1n cf1a cf1b int2p int2n cf2a cf2b vdd vss

* TEST BUFFER
xm1 testb test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 testb test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 testd testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 testd testb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT SERIES SWITCHES
xm5 vinp testb r1p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=25 mult=25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide pfet covers 0.95 to 1.05 V, where the lvt nfet is off at ss_cold
xm6 vinp testd r1p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=100 mult=100 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7 vinn testb r1n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=25 mult=25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8 vinn testd r1n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=100 mult=100 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VCM DIVIDER
* The divider is cut off outside test mode to save reference current.
xm9 vcmtop testb refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 vcmbot testd refn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr1 vcmtop vt1 vss sky130_fd_pr__res_high_po w=0.69 l=137 ; 16 x 65 kohm a side
xr2 vt1 vt2 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr3 vt2 vt3 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr4 vt3 vt4 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr5 vt4 vt5 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr6 vt5 vt6 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr7 vt6 vt7 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr8 vt7 vt8 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr9 vt8 vt9 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr10 vt9 vt10 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr11 vt10 vt11 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr12 vt11 vt12 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr13 vt12 vt13 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr14 vt13 vt14 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr15 vt14 vt15 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr16 vt15 vcm vss sky130_fd_pr__res_high_po w=0.69 l=137
xr17 vcm vb1 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr18 vb1 vb2 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr19 vb2 vb3 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr20 vb3 vb4 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr21 vb4 vb5 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr22 vb5 vb6 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr23 vb6 vb7 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr24 vb7 vb8 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr25 vb8 vb9 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr26 vb9 vb10 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr27 vb10 vb11 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr28 vb11 vb12 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr29 vb12 vb13 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr30 vb13 vb14 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr31 vb14 vb15 vss sky130_fd_pr__res_high_po w=0.69 l=137
xr32 vb15 vcmbot vss sky130_fd_pr__res_high_po w=0.69 l=137
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF, holds vcm against the shunt kicks

* TEST SHUNTS
xm11 r1p testd vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm12 r1p testb vcm vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm13 r1n testd vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm14 r1n testb vcm vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DECISION NON-OVERLAP
* d can change 20 ns into phase 1. The two decision paths never overlap, to keep refp and refn apart while the precharge switches change over.
xm15 dhi db vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm16 dhi dlolate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm17 nor1 dlolate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm18 dhi db nor1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm19 dlo d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm20 dlo dhilate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm21 nor2 dhilate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm22 dlo d nor2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm23 dhib dhi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm24 dhib dhi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm25 dhilate dhib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow, about 0.5 ns of changeover gap
xm26 dhilate dhib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm27 dlob dlo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm28 dlob dlo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm29 dlolate dlob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm30 dlolate dlob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 1 GATING
* d = 1: cf1a, cf2a to refn (g1n) and cf1b, cf2b to refp (g1p)
xm31 g1n p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm32 g1n dhib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm33 nor3 dhib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm34 g1n p1b nor3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm35 g1p p1 nand1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm36 nand1 dhi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm37 g1p p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm38 g1p dhi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* d = 0: cf1a, cf2a to refp (g0p) and cf1b, cf2b to refn (g0n)
xm39 g0n p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm40 g0n dlob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm41 nor4 dlob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm42 g0n p1b nor4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm43 g0p p1 nand2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm44 nand2 dlo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm45 g0p p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm46 g0p dlo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CF1 PRECHARGE
xm47 cf1a g1n refn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; Ron close to the refp pfet's, so both plates move together when d flips
xm48 cf1b g1p refp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm49 cf1a g0p refp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm50 cf1b g0n refn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CF1 SHARE
xm51 cf1a p2 int1p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; lvt, under 2 kohm over 0.9 V +-40 mV at ss_cold
xm52 cf1a p2b int1p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm53 cf1b p2 int1n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm54 cf1b p2b int1n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CF2 PRECHARGE
xm55 cf2a g1n refn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm56 cf2b g1p refp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm57 cf2a g0p refp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm58 cf2b g0n refn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CF2 SHARE
xm59 cf2a p2b int2p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; int2 sits 0.35 V below vdd, pfet alone
xm60 cf2b p2b int2n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Wire load (estimate, drop once drawn)
cwp1 p1 vss 10f
cwp1b p1b vss 10f
cwp2 p2 vss 10f
cwp2b p2b vss 10f
cwg1n g1n vss 5f
cwg1p g1p vss 5f
cwg0n g0n vss 5f
cwg0p g0p vss 5f
.ends refsw
