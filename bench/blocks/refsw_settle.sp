Reference switch settling
.param tck=244.140625n
.param tdf={10n+tck/2+20n}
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

* DECISION, 20 NS AFTER THE FALLING CLOCK EDGE
* Pattern 1 1 0 1 0 0 1 1 0 1, seven changes in ten cycles.
vd dsrc 0 pwl(0 0 {tdf} 0 {tdf+0.5n} {vdd} {tdf+2*tck} {vdd} {tdf+2*tck+0.5n} 0 {tdf+3*tck} 0 {tdf+3*tck+0.5n} {vdd}
+ {tdf+4*tck} {vdd} {tdf+4*tck+0.5n} 0 {tdf+6*tck} 0 {tdf+6*tck+0.5n} {vdd} {tdf+8*tck} {vdd} {tdf+8*tck+0.5n} 0
+ {tdf+9*tck} 0 {tdf+9*tck+0.5n} {vdd})
vdb dbsrc 0 pwl(0 {vdd} {tdf} {vdd} {tdf+0.5n} 0 {tdf+2*tck} 0 {tdf+2*tck+0.5n} {vdd} {tdf+3*tck} {vdd} {tdf+3*tck+0.5n} 0
+ {tdf+4*tck} 0 {tdf+4*tck+0.5n} {vdd} {tdf+6*tck} {vdd} {tdf+6*tck+0.5n} 0 {tdf+8*tck} 0 {tdf+8*tck+0.5n} {vdd}
+ {tdf+9*tck} {vdd} {tdf+9*tck+0.5n} 0)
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

* STATIC COPY FOR SWITCH RESISTANCE
* Every switch node sits on an ideal source, so a 1 A AC current into a plate or r1 node reads the on resistance.
vsdd sdd 0 {vdd}
vsp1 sp1 0 0
vsp1b sp1b 0 {vdd}
vsp2 sp2 0 {vdd}
vsp2b sp2b 0 0
vsd sd 0 {vdd}
vsdb sdb 0 0
vstest stest 0 0
vsrefp srefp 0 1.35
vsrefn srefn 0 0.45
vsin sinp 0 0.9
vsinn sinn sinp 0
vsi1p si1p 0 0.9
vsi1n si1n 0 0.9
vsi2p si2p 0 {vcm2}
vsi2n si2n 0 {vcm2}
xsw sp1 sp1b sp2 sp2b sd sdb stest srefp srefn sinp sinn sr1p sr1n si1p si1n scf1a scf1b si2p si2n scf2a scf2b sdd 0 refsw
iar1p 0 sr1p dc 0 ac 1
iar1n 0 sr1n dc 0 ac 1
iacf1a 0 scf1a dc 0 ac 1
iacf1b 0 scf1b dc 0 ac 1
iacf2a 0 scf2a dc 0 ac 1
iacf2b 0 scf2b dc 0 ac 1

.option reltol=1e-4
.csparam vsup={vdd}
.csparam period={tck}
.csparam dv={dvref}
.control
save clk d p2b cf1a cf1b cf2a cf2b i(vdd) i(vrefp) i(vsrefp) sr1p sr1n scf1a scf1b scf2a scf2b
tran 20p 2.5u 0 50p

* PRECHARGE AT THE END OF PHASE 1
* Read 0.1 ns before p2b crosses vdd/2, after the precharge switches have opened, so the charge injection is included.
let vh = vsup/2
let dcf1 = v(cf1a) - v(cf1b)
let dcf2 = v(cf2a) - v(cf2b)
let err1 = 0
let err2 = 0
let nbad = 0
foreach n 3 4 5 6 7 8 9 10 11
  let ton = -1
  meas tran ton when v(p2b)=$&vh fall=$n
  if ton < 0
    let nbad = nbad + 1
  end
  let tm = ton - 0.1n
  let dk = -1
  let v1 = 10
  let v2 = 10
  meas tran dk find v(d) at=$&tm
  meas tran v1 find dcf1 at=$&tm
  meas tran v2 find dcf2 at=$&tm
  let want = dv
  if dk > vh
    let want = -dv
  end
  let e1 = abs(v1 - want)
  let e2 = abs(v2 - want)
  if e1 > err1
    let err1 = e1
  end
  if e2 > err2
    let err2 = e2
  end
end

* MEAN CURRENTS, CYCLES 2 TO 9
let t1 = 10n + period
let t2 = t1 + 8*period
meas tran ivdd avg i(vdd) from=$&t1 to=$&t2
meas tran iref avg i(vrefp) from=$&t1 to=$&t2
let precharge_error_mv = err1*1e3
let precharge_cf2_error_mv = err2*1e3
let ivdd_ua = -ivdd*1e6
let iref_ua = -iref*1e6
set out_pre = "$&precharge_error_mv"
set out_pre2 = "$&precharge_cf2_error_mv"
set out_ivdd = "$&ivdd_ua"
set out_iref = "$&iref_ua"
set out_bad = "$&nbad"

* SERIES SWITCHES, 0.6 TO 1.2 V
set rser = 0
foreach vin 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  alter vsin dc = $vin
  ac lin 1 1 1
  let rp = mag(v(sr1p))
  let rn = mag(v(sr1n))
  if rp > $rser
    set rser = "$&rp"
  end
  if rn > $rser
    set rser = "$&rn"
  end
  destroy
end
alter vsin dc = 0.9

* CF SWITCHES, PHASE 1 WITH D = 1 AND D = 0, THEN PHASE 2
set rcf = 0
foreach state 1 0 2
  if $state = 2
    alter vsp1 dc = 0
    alter vsp1b dc = $&vsup
    alter vsp2 dc = $&vsup
    alter vsp2b dc = 0
  else
    alter vsp1 dc = $&vsup
    alter vsp1b dc = 0
    alter vsp2 dc = 0
    alter vsp2b dc = $&vsup
    if $state = 1
      alter vsd dc = $&vsup
      alter vsdb dc = 0
    else
      alter vsd dc = 0
      alter vsdb dc = $&vsup
    end
  end
  ac lin 1 1 1
  let r = vector(4)
  let r[0] = mag(v(scf1a))
  let r[1] = mag(v(scf1b))
  let r[2] = mag(v(scf2a))
  let r[3] = mag(v(scf2b))
  let rworst = vecmax(r)
  if rworst > $rcf
    set rcf = "$&rworst"
  end
  destroy
end

* TEST MODE, INPUTS AT 1.2 V
alter vstest dc = $&vsup
alter vsin dc = 1.2
op
let test_vcm_v = (v(sr1p) + v(sr1n))/2
let iref_test_ua = -i(vsrefp)*1e6
set out_vcm = "$&test_vcm_v"
set out_iref_test = "$&iref_test_ua"

if $out_bad > 0
  echo "precharge_measure_failures = $out_bad"
  set out_pre = -1
end
echo "precharge_error_mv = $out_pre"
echo "precharge_cf2_error_mv = $out_pre2"
echo "ron_series_ohm = $rser"
echo "ron_cf_ohm = $rcf"
echo "iref_ua = $out_iref"
echo "ivdd_ua = $out_ivdd"
echo "test_vcm_v = $out_vcm"
echo "iref_test_ua = $out_iref_test"
.endc
.end
