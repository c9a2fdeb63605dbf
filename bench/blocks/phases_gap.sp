Phases non-overlap gap
.param tck=244.140625n
.param vcm2={vdd-0.35}

.subckt benchinv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends benchinv

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefp refpsrc 0 1.35
rrefp refpsrc refp 10
vrefn refnsrc 0 0.45
rrefn refnsrc refn 10

* CLOCK, RISING AT 10 NS
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n {tck/2-0.5n} {tck})
xck1 clksrc clkm vdrv 0 benchinv
xck2 clkm clk vdrv 0 benchinv

* DECISION, TOGGLING 20 NS AFTER EVERY FALLING CLOCK EDGE
vd dsrc 0 pulse(0 {vdd} {10n+tck/2+20n} 0.5n 0.5n {tck-0.5n} {2*tck})
vdb dbsrc 0 pulse({vdd} 0 {10n+tck/2+20n} 0.5n 0.5n {tck-0.5n} {2*tck})
xd1 dsrc dm vdrv 0 benchinv
xd2 dm d vdrv 0 benchinv
xdb1 dbsrc dbm vdrv 0 benchinv
xdb2 dbm db vdrv 0 benchinv

* INPUT, R1 AND G1 STAND-INS
vinp vinpsrc 0 0.9
rinp vinpsrc vinp 100
vinn vinnsrc 0 0.9
rinn vinnsrc vinn 100
vtest test 0 0
r1p r1p int1p 100k
r1n r1n int1n 100k
vg1 g1 0 {vcm2}
rg1p g1 g1p 70k
rg1n g1 g1n 70k

* DEVICE UNDER TEST
xph clk p1 p1b p2 p2b vdd 0 phases
xrs p1 p1b p2 p2b d db test refp refn vinp vinn r1p r1n int1p int1n cf1a cf1b int2p int2n cf2a cf2b vdd 0 refsw
xi1 int1p int1n cf1a cf1b 0 int1
xi2 g1p g1n int2p int2n cf2a cf2b 0 int2

.option reltol=1e-4
.csparam vsup={vdd}
.csparam period={tck}
.control
save clk p1 p1b p2 p2b xrs.g1n xrs.g1p xrs.g0n xrs.g0p i(vdd)
tran 20p 2.5u 0 50p

* PHASE ACTIVITY
* The highest of a phase's gate drives (pfet gates inverted) crosses vdd/2 when its first switch turns on and its last one off.
let vh = vsup/2
let a1 = v(xrs.g1n)
let b1 = vsup - v(xrs.g1p)
let a0 = v(xrs.g0n)
let b0 = vsup - v(xrs.g0p)
let on1d = (a1 + b1 + abs(a1 - b1))/2
let on0d = (a0 + b0 + abs(a0 - b0))/2
let on1 = (on1d + on0d + abs(on1d - on0d))/2
let a2 = v(p2)
let b2 = vsup - v(p2b)
let on2 = (a2 + b2 + abs(a2 - b2))/2

* GAPS, CYCLES 2 TO 9
let gmin = 1
let gmax = 0
let nbad = 0
foreach k 2 3 4 5 6 7 8 9
  let tr = 10n + ($k - 1)*period
  let tf = tr + period/2
  let w1 = tr - 30n
  let w2 = tr + 15n
  let w3 = tf - 30n
  let w4 = tf + 15n
  let toff1 = -1
  let ton2 = -1
  let toff2 = -1
  let ton1 = -1
  meas tran toff1 when on1=$&vh fall=last from=$&w1 to=$&w2
  meas tran ton2 when on2=$&vh rise=1 from=$&w1 to=$&w2
  meas tran toff2 when on2=$&vh fall=last from=$&w3 to=$&w4
  meas tran ton1 when on1=$&vh rise=1 from=$&w3 to=$&w4
  if (toff1 < 0) or (ton2 < 0) or (toff2 < 0) or (ton1 < 0)
    let nbad = nbad + 1
  end
  let ga = ton2 - toff1
  let gb = ton1 - toff2
  if ga < gmin
    let gmin = ga
  end
  if gb < gmin
    let gmin = gb
  end
  if ga > gmax
    let gmax = ga
  end
  if gb > gmax
    let gmax = gb
  end
end

* SUPPLY, CYCLES 2 TO 9
let t1 = 10n + period
let t2 = t1 + 8*period
meas tran ivdd avg i(vdd) from=$&t1 to=$&t2

let gap_ns = gmin*1e9
let gap_max_ns = gmax*1e9
let ivdd_ua = -ivdd*1e6
if nbad > 0
  echo "gap_measure_failures = $&nbad"
  let gap_ns = -1
end
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "ivdd_ua = $&ivdd_ua"
.endc
.end
