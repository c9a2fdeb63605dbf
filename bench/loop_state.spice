* Start state of both integrators with D alternating, as parameters that loop_start.spice sets

* Each integrator settles to a square wave of plus and minus half a share about its mean,
* and the first share adds, so both start half a share low. int1's mean is vdiff/(1+k1),
* and int2's is G1's Thevenin output at that mean over 1+k2, which moves with the input
* and the trim code. Short runs in loop_start.spice then correct int1's start for the share's real
* charge and the switches' charge, and the decks settle for $settle clocks.
.param k1c=1 share1=0 k2c=1 share2=0 gzero=0 ggain=0 gcode=0 v2cm={vdd-0.45}
.param fixzero=0 fixslope=0
.param code={128*b7+64*b6+32*b5+16*b4+8*b3+4*b2+2*b1+b0}
.param v1mean={vdiff/(1+k1c)}
.param v1start={v1mean-share1/2-fixzero-fixslope*vdiff}
.param v2start={(gzero+ggain*v1mean+gcode*(code-128))/(1+k2c)-share2/2}
.csparam nshotc={nshot}
.ic v(int1p)={vcm+v1start/2} v(int1n)={vcm-v1start/2} v(int2p)={v2cm+v2start/2} v(int2n)={v2cm-v2start/2}
