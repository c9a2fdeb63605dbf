Design notes
============

Failures met while designing, each with its cause and the fix that went in.
Figures are from the schematic unless a note says otherwise.

Trim DAC carry step a third of a code
-------------------------------------

The first ``g1_gain`` run gave a 127-to-128 step of 20 uV at G1's input where
67 uV was expected. Each bit's steering switch was one minimum device, so the
MSB's switch carried 128 times the current of the LSB's and its source sat
0.17 V lower. The 100 um2 units then saw different drain voltages, and their
drain-induced change of about 1.8% across the bits ate most of a code at the
carry. The steering switches now scale with the bit (``m`` and ``mult`` equal
to the weight), so every unit sees one drain voltage. ``trim_dac`` now reads a
carry step of 87 uV against a mean step of 88 uV at tt.

G1 gain of 8.6, not 10
----------------------

The lvt pair's source sits about 0.55 V above the substrate, so its
weak-inversion slope factor is near 1.57 and gm is 123 uS at a 10 uA tail
(``g1_gain``, tt). We kept the pair and re-sized the loop around G1 = 8.6:
r becomes 1.75 and eps 2.9%. The DAC unit was set to 1/3200 of the tail to
bring the code step to 88 uV at the input.

Dither cost 9 dB of SQNR
------------------------

With the planned A = 2 mV at int2 and C2 = 18 pF the ideal loop gave 76.4 dB
at -6 dBFS, against 85 dB. The dither spreads the comparator's input and
lowers its effective gain. C2 was doubled to 36 pF (a2 = 0.0103) and A cut to
0.5 mV. ``make sizing`` then gives 85.4 dB with dither, and the dead zone near
zero stays one count wide (30 uV), against 140 uV without dither.

Offset bench biased by its own start
------------------------------------

The first offset run read 1.0 mV at tt. With D alternating, int1 settles to a
square wave of plus and minus half a Cf1 share (about 3 mV), but it was
started at zero ahead of a positive share, so the whole wave sat 3 mV high and
decayed with a 60-cycle time constant. int1 now starts half a share low.

The reading was still 0.2 mV off, because G1's output node also carries int2
through RL and R2x, and int2 took its start from G1's output at that shifted
state and settles over about 90 cycles. The offset and trim benches now
average G1's Thevenin voltage, v(g1) + RL/R2x (v(g1) - v(int2)), with RL/R2x
taken from replica resistors at the corner, which int2's state does not move.
Settling for 224 cycles in place of 96 changes the tt offset by 5.5 uV.

Braces in control sections
--------------------------

ngspice does not expand ``{param}`` inside ``.control``. A ``tran`` stop time
written that way became zero and the run failed. Parameters reach the control
section through ``.csparam``.

Noise grid short of the band edge
---------------------------------

``.noise ... dec 20 1 4k`` ends at 3981 Hz, and the integration refused the
grid. The analysis now runs to 5 kHz and is integrated to 4 kHz.

Output range at full scale
--------------------------

With k1*dVref equal to the 0.6 V full scale at tt, a 0.6 V input needed a
mean of 1.0 and the bitstream clipped (4.4% FS error at tt, 28.4% at ff_hot,
where k1*dVref was 0.46 V). The loop was rescaled: Cf1 to 1.21 pF (k1 = 0.99
at tt, 0.75 at ff), Cf2 to 71 fF (k2 = 0.20) and the MIM part of C2 to 62 pF,
so that C2 with the preamp's gates is 72 pF and k2*a2, the ripple that one
share leaves at int2, stays where the dither was sized. Doubling Cf2 alone
would double that ripple and reopen the dead zone. The DAC reference went from
32 to 38 units to hold the trim step. ``make sizing`` gives the range per RC
corner.

Full-scale row against half scale
---------------------------------

``full_scale_ff`` first compared the mean at 0.6 V with R1*Cf1's ideal. That
mean also carries the loop's static gain error, which grows with the input
(0.8% FS at quarter scale and 2.9% at 0.61 of full scale at tt, 3 to 6% of
the reading), so the row failed on gain error whether or not the loop clipped.
The ``full_scale`` bench now runs the whole circuit at 0.6 V and at 0.3 V at
ff_hot and compares the full-scale mean with twice the half-scale mean. The
static gain error scales both alike and cancels, so the figure shows clipping,
and the 512-cycle window's own error (about 0.3% FS a run) is doubled rather
than quadrupled as it would be against quarter scale.

Offset benches started for one k1
---------------------------------

The offset and trim_dac decks started int1 at Vin/(2(1+k1)) a side, half a
6 mV share low, with k1 = 0.667 written in. About 11% of a start error was
still there after 96 clocks, and with k1 near 1 every null would have moved by
0.2 to 0.5 mV. ``bench/loop_start.spice`` now reads R1, Cf1, C1, RL, R2x, Cf2
and C2 from replicas at the corner (``bench/replicas.spice``, held to the
blocks' sizes by ``tests/test_replicas.py``), starts int1 from them, and
starts int2 at G1's Thevenin output over 1+k2, read at t = 0 at int1's two
levels and at code 0, so that int2's start follows the input and the code.
int2's start mattered more than expected: G1's Thevenin measure cancels int2
only to about 0.4%, because G1's output resistance is not RL alone, and with
int2 started at code 128 the far codes drifted by 40 uV at G1's output.

The post-processing now averages each half of the window apart and fails the
run when the halves differ by more than 5 uV referred to the input. A start
error that decays over the window leaves about three times the halves'
difference in the average. Before the rescale the worst run at tt read 3.8 uV
(``trim_dac``, code 128 at -1 mV). Note that ngspice's own timestep error
moves int1 by 1 to 2 uV from one clock pair to the next early in a run, so the
bound cannot be much tighter.

Dither step against SQNR and convergence
----------------------------------------

The comparator first came with a 2 mV dither step, which the model says costs
about 9 dB. Its dither sinks were cut to 0.6/20 devices, which gives 0.51 mV
at tt, 0.37 mV at ss_cold and 0.68 mV at ff_hot (``comparator_dither``).
Smaller sinks (0.42/20, or a stacked pair for a longer L) left the
``comparator_dither`` bench without an operating point at ss_cold, so we
stopped at 0.6/20. With A = 0.5 mV and G1 = 10.25 the ideal loop gives
82.9 dB with dither, short of the 85 dB sizing target and 94.4 dB without.
The specification's 72 dB row is held on the model with noise, which is not
built yet.

Systematic gain error at quarter scale
--------------------------------------

The first whole-circuit runs read 1.6% FS at tt and 2.8% at ff_hot against
the 2% limit, about 6% to 9% low in relative terms. Finite G1 accounted for
3% to 4% of it (G1 = 8.6 at tt, 7.0 at ff_hot), and 30 fF of estimated wire
load on each Cf1 plate plus 14 fF of switch junctions added another 2.7%,
because the plates' parasitic charge adds to Cf1's. The plate estimate was
redone from the drawn size (one met3 plate of 200 um2 at about 0.013 fF/um2
plus short wiring, 6 fF), and RL was raised to 84 kohm, which sets G1 to
10.25 at tt and 8.3 at ff_hot. The error became 0.8% FS at tt and 1.6% at
ff_hot.
