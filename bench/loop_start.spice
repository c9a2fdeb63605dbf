* Start state of both integrators with D alternating, computed from the corner's R and C

* bench/loop_state.spice holds the state's parameters and the integrators' .ic; this file's runs
* set them for the corner and leave $settle and $ratio for the deck. bench/trim_dac.py starts its
* transients from the values that one run of this file echoed.
.include bench/loop_state.spice

.control
set num_threads=1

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
let cpre = imag(i(vsensep)/(v(prep)-v(pren)))/(2*pi*1e6)
let c2 = imag(-i(vc2))/(2*pi*1e6) + cpre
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
set cpre = $&cpre
let rate = 1/(2*$r1*c1) + cf1/(c1+cf1)/tsc
set rate = $&rate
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
echo "loop_start: k1 = $k1, share1 = $share1, k2 = $k2, share2 = $share2, G1 = $ggain, code step at G1 = $gcode, preamp input $cpre F"

* SHOT TO INT1'S PERIODIC STATE
* int1 decays to its periodic state at one rate, which the replicas give to 0.1%, so the drift
* of its average between two windows of a short run gives its start error, which is taken out.
* The windows begin 8 clocks in, because int1's common mode settles over the first clocks and
* moves the differential average by up to 60 uV for two clock pairs.
set settle = $&nsettlec
if nshotc > 0
  let ta = 8*tsc
  let tm = (8+nshotc/2)*tsc
  let tb = (8+nshotc)*tsc
  let wa = (exp(-$rate*ta)-exp(-$rate*tm))/($rate*(tm-ta))
  let wb = (exp(-$rate*tm)-exp(-$rate*tb))/($rate*(tb-tm))
  set ta = $&ta
  set tm = $&tm
  set tb = $&tb
  set wa = $&wa
  set wb = $&wb
  set vdiffstart = $&vdiffc
  alterparam vdiff = -1m
  reset
  tran 0.5n $tb 0 20n
  let v1 = v(int1p)-v(int1n)
  meas tran v1lowa avg v1 from=$ta to=$tm
  meas tran v1lowb avg v1 from=$tm to=$tb
  let errlow = (v1lowa-v1lowb)/($wa - $wb)
  let meanlow = v1lowb-errlow*$wb
  set errlow = $&errlow
  set meanlow = $&meanlow
  alterparam vdiff = 1m
  reset
  tran 0.5n $tb 0 20n
  let v1 = v(int1p)-v(int1n)
  meas tran v1higha avg v1 from=$ta to=$tm
  meas tran v1highb avg v1 from=$tm to=$tb
  let errhigh = (v1higha-v1highb)/($wa - $wb)
  let meanhigh = v1highb-errhigh*$wb
  set errhigh = $&errhigh
  set meanhigh = $&meanhigh
  let fixzero = ($errlow + $errhigh)/2
  let fixslope = ($errhigh - $errlow)/2e-3
  set fixzero = $&fixzero
  set fixslope = $&fixslope
  echo "loop_start: int1 start error $errlow V at -1 mV and $errhigh V at 1 mV, mean $meanlow V and $meanhigh V"

  * The two errors differ by a few uV in a clean run. A solver glitch in a window shows as a
  * larger spread (84 uV at 85 C on one seed), and then int1 starts uncorrected and settles long.
  * 128 clocks, about two of int1's time constants, left 26 uV between the window's halves on
  * seed 2 at 85 C and 1.89 V with the preamp as int2's load; 256 left 0.8 uV.
  let spread = abs($errhigh - $errlow)
  if spread > 15e-6
    set settle = 256
    echo "loop_start: the drift runs disagree, int1 starts uncorrected and settles for 256 clocks"
  else
    alterparam fixzero = $fixzero
    alterparam fixslope = $fixslope
  end
  alterparam vdiff = $vdiffstart
  reset
end
.endc
