dsm input noise, .noise with the switched capacitors replaced by their noiseless equivalents
.param fs=4.096meg ts={1/fs} vcm=0.9

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vbench vbd 0 {vdd}
vrefp refp 0 {vcm+dvref/2}
vrefn refn 0 {vcm-dvref/2}
ibias vdd ibias 1u

* INPUT
vcmn inns 0 {vcm}
vd inps inns dc 0 ac 1
rinp inps vinp 10
rinn inns vinn 10

* Switches held open in normal mode: no phase runs during .noise
vp1 p1 0 0
vp2 p2 0 0
vp1b p1b 0 {vdd}
vp2b p2b 0 {vdd}
vdd1 d 0 {vdd}
vdb db 0 0
.include bench/trim_code.spice

* BLOCKS
xbias ibias ig1 ipre vdd 0 bias
xrefsw p1 p1b p2 p2b d db test refp refn vinp vinn r1p r1n int1p int1n cf1a cf1b int2p int2n cf2a cf2b vdd 0 refsw
xint1 int1p int1n cf1a cf1b 0 int1
xcore r1p r1n int1p int1n g1p g1n ig1 t7 t6 t5 t4 t3 t2 t1 t0 test vdd 0 core
xint2 g1p g1n int2p int2n cf2a cf2b 0 int2

* COMPARATOR
* Held in reset with clk high and no dither. The noise is read at the preamp outputs, which
* the latch samples, so the preamp and its loads enter the input-referred figure.
xcomp int2p int2n vbd 0 ipre dcomp dbcomp bscomp vdd 0 comparator
cdcomp dcomp 0 50f
cdbcomp dbcomp 0 50f
cbscomp bscomp 0 20f

* SWITCHED CAPACITOR EQUIVALENTS, noiseless
rsc1 int1p int1n 300k noisy=0
rsc2 int2p int2n 6.6meg noisy=0

* REPLICAS for the corner's Ts/Cf
.include bench/replicas.spice

.csparam tsc={ts}

.control
set num_threads=1
alter vcf1 acmag = 1
alter vcf2 acmag = 1
alter vd acmag = 0
alter vc1 acmag = 0
alter vc2 acmag = 0
ac lin 1 1meg 1meg
let cf1 = imag(-i(vcf1))/(2*pi*1e6)
let cf2 = imag(-i(vcf2))/(2*pi*1e6)
let rsc1 = tsc/cf1
let rsc2 = tsc/cf2
alter rsc1 resistance = $&rsc1
alter rsc2 resistance = $&rsc2
alter vcf1 acmag = 0
alter vcf2 acmag = 0
alter vd acmag = 1
noise v(xcomp.outp,xcomp.outn) vd dec 20 1 5k
setplot noise1
wrdata inoise.txt inoise_spectrum
shell sh $ROOT/bench/cpu_time.sh cpu_s.txt
.endc
.end
