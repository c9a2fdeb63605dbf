* dsm top
.subckt dsm vdd vss clk vinp vinn refp refn ibias trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 test dith bs

* BIAS AND PHASES
xbias ibias ig1 ipre vdd vss bias
xphases clk p1 p1b p2 p2b vdd vss phases

* SWITCHES
xrefsw p1 p1b p2 p2b d db test refp refn vinp vinn r1p r1n int1p int1n cf1a cf1b int2p int2n cf2a cf2b vdd vss refsw

* LOOP FILTER
xint1 int1p int1n cf1a cf1b vss int1
xcore r1p r1n int1p int1n g1p g1n ig1 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 test vdd vss core
xint2 g1p g1n int2p int2n cf2a cf2b vss int2

* QUANTIZER
xcomp int2p int2n clk dith ipre d db bs vdd vss comparator
.ends dsm
