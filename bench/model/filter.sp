Loop filter at the model's corner: C1, Cf1, R2x, C2 with the comparator's input, Cf2
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param vcm=0.9
.param frequency=10k

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 1u
xbias ibias ig1 ipre vdd 0 bias

* INT1 AND G1, TRIM CODE 128
* R1's outer ends sit on vcm. Each test source spans a differential pair of nodes; 1 Gohm
* defines the DC level of plates that have no other path.
vcm cm 0 {vcm}
xcore cm cm int1p int1n g1p g1n ig1 vdd 0 0 0 0 0 0 0 0 vdd 0 core
xint1 int1p int1n cf1a cf1b 0 int1
vc1 int1p int1n dc 0 ac 0
vcf1 cf1a cf1b dc 0 ac 0
rcf1a cf1a 0 1g
rcf1b cf1b 0 1g

* INT2 AND COMPARATOR, CLOCK HIGH
xint2 g1p g1n int2p int2n cf2a cf2b 0 int2
vc2 int2p int2n dc 0 ac 0
vcf2 cf2a cf2b dc 0 ac 0
rcf2a cf2a 0 1g
rcf2b cf2b 0 1g
xcomp int2p int2n clk dith ipre d db bs vdd 0 comparator
vclk clk 0 {vdd}
vdith dith 0 0

* INT2 ALONE
* Its G1 side sits on the core's output common mode, so the difference to C2 is the comparator.
vg1cm g1cm 0 {vdd-0.42}
xint2c g1cm g1cm int2cp int2cn 0 0 0 int2
vc2c int2cp int2cn dc 0 ac 0

* R2X, 50 MV ACROSS EACH SIDE
vr2cm r2cm 0 {vdd-0.35}
vr2p r2p r2cm dc 0.05
vr2n r2n r2cm dc 0.05
xint2r r2p r2n r2cm r2cm 0 0 0 int2

.csparam fc={frequency}
.control
* Vectors made before the first analysis live in the const plot and outlast each run.
let r2x = 0
let c1 = 0
let cf1 = 0
let c2 = 0
let cf2 = 0
let c2alone = 0
let w = 2*pi*fc

op
let r2x = (0.05/(-i(vr2p)) + 0.05/(-i(vr2n)))/2

alter vc1 acmag = 1
ac lin 1 $&fc $&fc
let c1 = imag(-i(vc1))/w
alter vc1 acmag = 0

alter vcf1 acmag = 1
ac lin 1 $&fc $&fc
let cf1 = imag(-i(vcf1))/w
alter vcf1 acmag = 0

alter vc2 acmag = 1
ac lin 1 $&fc $&fc
let c2 = imag(-i(vc2))/w
alter vc2 acmag = 0

alter vcf2 acmag = 1
ac lin 1 $&fc $&fc
let cf2 = imag(-i(vcf2))/w
alter vcf2 acmag = 0

alter vc2c acmag = 1
ac lin 1 $&fc $&fc
let c2alone = imag(-i(vc2c))/w
let cin = c2 - c2alone

echo "r2x = $&r2x"
echo "c1 = $&c1"
echo "cf1 = $&cf1"
echo "c2 = $&c2"
echo "cf2 = $&cf2"
echo "comparator_cin = $&cin"
.endc
.end
