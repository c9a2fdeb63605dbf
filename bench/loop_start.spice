* Start state of both integrators with D alternating, computed from the corner's R and C

* Each integrator settles to a square wave of plus and minus half a share about its mean,
* and the first share adds, so both start half a share low. int1's mean is vdiff/(1+k1),
* and int2's is G1's Thevenin output at that mean over 1+k2, which moves with the input
* and the trim code.
.param k1c=1 share1=0 k2c=1 share2=0 gzero=0 ggain=0 gcode=0 v2cm={vdd-0.45}
.param code={128*b7+64*b6+32*b5+16*b4+8*b3+4*b2+2*b1+b0}
.param v1mean={vdiff/(1+k1c)}
.param v1start={v1mean-share1/2}
.param v2start={(gzero+ggain*v1mean+gcode*(code-128))/(1+k2c)-share2/2}
.ic v(int1p)={vcm+v1start/2} v(int1n)={vcm-v1start/2} v(int2p)={v2cm+v2start/2} v(int2n)={v2cm-v2start/2}

.control
* REPLICAS AT THE CORNER
op
let r1 = 0.1/(-i(vr1))
let rl = 0.1/(-i(vrl))
let r2x = 0.1/(-i(vr2))
set r1 = $&r1
set rl = $&rl
set r2x = $&r2x
ac lin 1 1meg 1meg
let cf1 = imag(-i(vcf1))/(2*pi*1e6)
let c1 = imag(-i(vc1))/(2*pi*1e6)
let cf2 = imag(-i(vcf2))/(2*pi*1e6)
let c2 = imag(-i(vc2))/(2*pi*1e6) + cprec
let k1 = 2*$r1*cf1/tsc
let share1 = dvrefc*cf1/(c1+cf1)
let k2 = 2*($rl+$r2x)*cf2/tsc
let share2 = dvrefc*cf2/(c2+cf2)
let ratio = $rl/$r2x
set k1 = $&k1
set share1 = $&share1
set k2 = $&k2
set share2 = $&share2
set ratio = $&ratio
alterparam k1c = $k1
alterparam share1 = $share1
alterparam k2c = $k2
alterparam share2 = $share2

* G1'S THEVENIN OUTPUT AT THE START
* Read at t = 0 of a short run, at int1's low and high levels and at code 0.
reset
tran 0.1n 1n
let gthev = (v(g1p)-v(g1n))*(1+$ratio) - $ratio*(v(int2p)-v(int2n))
let gcm = (v(g1p)+v(g1n))/2*(1+$ratio) - $ratio*(v(int2p)+v(int2n))/2
let glow = gthev[0]
let cmlow = gcm[0]
set glow = $&glow
set cmlow = $&cmlow
alterparam share1 = -$share1
reset
tran 0.1n 1n
let gthev = (v(g1p)-v(g1n))*(1+$ratio) - $ratio*(v(int2p)-v(int2n))
let ghigh = gthev[0]
set ghigh = $&ghigh
alterparam share1 = $share1
alterparam b7 = 0
reset
tran 0.1n 1n
let gthev = (v(g1p)-v(g1n))*(1+$ratio) - $ratio*(v(int2p)-v(int2n))
let gcodezero = gthev[0]
let ggain = ($ghigh - $glow)/$share1
let gcode = ($glow - gcodezero)/128
let gzero = ($glow + $ghigh)/2 - ggain*vdiffc/(1+$k1)
set ggain = $&ggain
set gcode = $&gcode
set gzero = $&gzero
alterparam b7 = 1
alterparam ggain = $ggain
alterparam gcode = $gcode
alterparam gzero = $gzero
alterparam v2cm = $cmlow
reset
echo "loop_start: k1 = $k1, share1 = $share1, k2 = $k2, share2 = $share2, G1 = $ggain, code step at G1 = $gcode"
.endc
