Comparator offset, kickback, delay and supply current

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vblock vblock 0 {vdd}
iref pgate 0 1u
xbiasdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pFET mirror as in the bias block
xbiasout ipre pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT THROUGH G1 LOAD AND INT2
vcm cm 0 {vdd-0.35}
vdrivep drivep cm 0
vdriven driven cm 0
rg1p drivep g1p 70k ; G1 load, int2 adds 260 kohm
rg1n driven g1n 70k
xint2 g1p g1n int2p int2n 0 0 0 int2 ; Cf2 plates grounded
vsensep int2p inp dc 0 ac 0
vsensen int2n inn dc 0 ac 0

* CLOCK
vclock clockraw 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 142n 0 142.5n {vdd} 264n {vdd} 264.5n 0 386n 0 386.5n {vdd})
xclock1n clock1 clockraw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock1p clock1 clockraw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock2n clk clock1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock2p clk clock1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DITHER HELD LOW
vdither ditherraw 0 0
xdither1n dither1 ditherraw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdither1p dither1 ditherraw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdither2n dith dither1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdither2p dith dither1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR AND LOADS
xdut inp inn clk dith ipre d db bs vblock 0 comparator
cd d 0 50f ; reference-switch gates
cdb db 0 50f
cbs bs 0 20f

* The SR latch and the master of the p[n-1] flop get a defined start.
.ic v(xdut.q)=0 v(xdut.xprevflop.master)=0

.control
save v(d) v(clk) v(inp) v(inn) v(vdd) i(vblock) i(vsensep)

* Vectors made before the first analysis live in the const plot and outlast each run.
let lo = -2e-3
let hi = 2e-3
let k = 0
let threshold = 0
let offset = 0
let vsup = 0
let kick = 0
let kickpeak = 0
let drives = vector(4)*0
let drives[0] = 1e-4
let drives[1] = -1e-4
let drives[2] = 20e-3
let drives[3] = -20e-3
let case = 0
let delay = 0
let ivdd = 0
let cinpf = 0

* THRESHOLD SEARCH
* Strobes at 20 ns and 264 ns see the same input, and the second decision is read at 380 ns.
while k lt 12
  let mid = (lo + hi)/2
  let half = mid/2
  let nhalf = -half
  alter vdrivep dc = $&half
  alter vdriven dc = $&nhalf
  tran 0.2n 380n
  let vsup = v(vdd)[0]
  let dval = v(d)[length(v(d)) - 1]
  if dval gt vsup/2
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let threshold = (lo + hi)/2
let offset = threshold*1e3

* DELAY, KICKBACK AND CURRENT
* The first falling edge is the strobe and q starts low. The input is 0.1 mV above threshold
* for the delay, then 0.1 mV below and 20 mV either side for the kickback of each decision.
* Waveforms are resampled every 50 ps, so sample n is at n*50 ps. The kickback is read up to
* 260 ns, just ahead of the next strobe, so that it includes the StrongARM gates reconnecting
* to the preamp at the rising edge.
while case lt 4
  let half = (threshold + drives[case])/2
  let nhalf = -half
  alter vdrivep dc = $&half
  alter vdriven dc = $&nhalf
  tran 0.05n 390n
  linearize v(d) v(clk) v(inp) v(inn) i(vblock)
  let vdiff = v(inp) - v(inn)
  let before = vdiff[380]
  let after = vdiff[5200]
  let step = abs(after - before)*1e6
  let peak = abs(vecmax(vdiff[400,5200]) - before)*1e6
  let peaklow = abs(vecmin(vdiff[400,5200]) - before)*1e6
  if peaklow gt peak
    let peak = peaklow
  end
  if step gt kick
    let kick = step
  end
  if peak gt kickpeak
    let kickpeak = peak
  end
  if case eq 0
    let clockhigh = v(clk)[0,2600] gt vsup/2
    let dlow = v(d)[0,2600] lt 0.9*vsup
    let delay = (mean(dlow) - mean(clockhigh))*length(dlow)*0.05
    let ivdd = -mean(i(vblock)[2840,7720])*1e6
  end
  let case = case + 1
end

* INPUT CAPACITANCE
let half = threshold/2
let nhalf = -half
alter vdrivep dc = $&half
alter vdriven dc = $&nhalf
alter vsensep ac = 0.5
alter vsensen ac = -0.5
ac lin 1 10k 10k
let cin = imag(i(vsensep)/(v(inp) - v(inn)))/(2*pi*10e3)*1e12
let cinpf = abs(cin)

echo "offset_mv = $&offset"
echo "kick_uv = $&kick"
echo "kick_peak_uv = $&kickpeak"
echo "delay_ns = $&delay"
echo "ivdd_ua = $&ivdd"
echo "cin_pf = $&cinpf"
.endc

.end
