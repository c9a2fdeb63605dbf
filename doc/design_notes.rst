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

The post-processing now averages each half of the window apart and prints the
largest difference of two halves referred to the input (``settle_uv``), which
the project rows ``offset_settled``, ``trim_dac_settled`` and
``trim_dac_settled_seeds`` hold to 5 uV. The check first made the post fail,
but then a planted fault that bends the DAC also stopped the post, and the
fault check read an error where ``trim_span`` had to fail. A start
error that decays over the window leaves about three times the halves'
difference in the average. Before the rescale the worst run at tt read 3.8 uV
(``trim_dac``, code 128 at -1 mV). Note that ngspice's own timestep error
moves int1 by 1 to 2 uV from one clock pair to the next early in a run, so the
bound cannot be much tighter.

The first CI run with the faster step control (20 ns cap, trtol 20) failed
the bound at ss_cold: every one of trim_dac's five runs drifted upward alike,
by 24 to 27 uV at G1's output between the halves, 5.08 uV at the input. A
drift that is the same at every code and input points at the solver's charge
error settling with int1's time constant, not at the computed start. The
settling was lengthened from 96 to 128 clocks, which brings the worst half
difference at ss_cold to 3.2 uV. Over the 20 seeds at tt the worst was still
4.73 uV (trim_dac) and 4.60 uV (offset) in the CI run, so the margin to the
5 uV bound is small. Differences of two runs (trim step and span)
do not see such a drift, but a null does: trim_dac's zero moved to 68 uV at
ss_cold. The solver settings were checked against reltol 1e-4 at tt only, so
they must be checked at ss_cold as well before a trimmed offset rests on a
null there.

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

Extracted core 17 times slower to simulate
------------------------------------------

Magic's extraction of the drawn core keeps every unit and finger as its own
transistor: 780 of them, 197 of which are shorted dummies, against 53
instance lines in the schematic. A 20 us transient of the core alone took
50.5 s on that netlist against 2.3 s on the schematic, which would have put
every whole-circuit run past CI's time. ``tools/merge_extracted.py`` merges
parallel transistors of equal model, W, L, gate and bulk into one instance
whose ``m`` and ``mult`` are the count, so each merged device keeps the
mismatch sigma of its total area, and drops the dummies. Every extracted
capacitance stays. The merged netlist ran the same transient in 3.0 s with the
output swing within 0.3%, and signoff checks it against the schematic through
the core's ``extracted`` key.

Planted circuit fault on a drawn block
--------------------------------------

The planted MSB swap first patched ``ip/core.spice`` alone. Once the core was
drawn, every run of the faulty copy stopped at the extracted netlist, which no
longer matched the patched schematic, so the fault check read an error and not
a failed ``trim_span``. The slip is now planted in the schematic and the
layout script alike, and the fault rebuilds the layout before it runs.

Noise bench kept the old Cf1 and Cf2
------------------------------------

The noise bench carried its own replicas of Cf1 and Cf2 for the switched
capacitors' equivalent resistors, and the rescale did not reach them, so the
noise row was read with Ts/Cf1 of the 0.81 pF Cf1 (5.71 uVrms worst). The bench
now includes ``bench/replicas.spice``, which ``tests/test_replicas.py`` holds
to the blocks, and reads 6.28 uVrms at ss_cold and 85 C.

Crossed corners
---------------

The locked corners move process, supply, temperature and the passives
together. Each block's shortest bench was also run once at four crossings
(``bench/crossed.toml``, ``make crossed``): ss at 0 C and 1.71 V with low R
and C (ss_cold_lowrc), ss at 85 C and 1.71 V with high R and C
(ss_hot_highrc), ff at 85 C and 1.71 V with low R and C
(ff_hot_lowrc_lowvdd), and ff at 0 C and 1.89 V with high R and C
(ff_cold_highrc). All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold_lowrc
     - ss_hot_highrc
     - ff_hot_lowrc_lowvdd
     - ff_cold_highrc
     - Needed
   * - ``phases_gap``, gap_ns
     - 4.71
     - 7.24
     - 4.22
     - 7.11
     - at least 3
   * - ``refsw_settle``, ron_series_ohm
     - 75.2
     - 22.1
     - 8.8
     - 7.6
     - at most 100
   * - ``refsw_settle``, ron_cf_ohm
     - 1427
     - 1324
     - 944
     - 1060
     - at most 2000
   * - ``g1_gain``, gain
     - 8.98
     - 10.56
     - 8.24
     - 12.15
     - near 10 (8.3 at ff_hot)
   * - ``comparator_dither``, step_rise_mv
     - 0.50
     - 0.18
     - 0.70
     - 0.40
     - near 0.5 (0.37 to 0.68 at the locked corners)
   * - ``comparator_offset``, delay_ns
     - 11.9
     - 15.8
     - 11.4
     - 7.7
     - 9.4 to 13.8 at the locked corners
   * - ``comparator_offset``, cin_pf
     - 10.3
     - 20.3
     - 9.7
     - 10.7
     - 9.6 to 10.6 at the locked corners
   * - ``comparator_offset``, kick_peak_uv
     - 41
     - 177
     - 192
     - 284
     - 180 to 209 at the locked corners
   * - ``trim_dac`` at 27 C, step_uv
     - 76.3
     - 99.2
     - 77.3
     - 104.9
     - 60 to 100
   * - ``trim_dac`` at 27 C, span_mv
     - 9.73
     - 12.65
     - 9.86
     - 13.35
     - at least 10

Every block works at the crossings, with two exceptions. With ss transistors
at 85 C, 1.71 V and high R the comparator's dither step falls to 0.18 mV and
its input capacitance doubles to 20.3 pF, which suggests that the preamp pair
is close to leaving saturation under the larger drop of its high-R loads.
That is half the step that the idle-pattern sizing assumed at ss. It is listed
in ``signoff/pending`` (``crossed_comparator_dither``) and has not been
mended. The trim window does not hold either: the span
falls to 9.73 mV with ss transistors and low R and C, and the step reaches
104.9 uV with ff transistors and high R and C. The step at the input is
(1+k1)*2*Iu/gm. R and C alone move 1+k1 from 1.75 to 2.24, a ratio of 1.28,
while the two trim rows together allow 100/78.4 = 1.275. At the locked
corners the DAC step at G1's input partly cancels this, because it is about 3%
smaller with ss transistors, which come with high R and C, and the window
closes with 0.75% to spare at each end. At the crossings the two trends add. The DAC step also falls by 2.6% from 1.89 V to
1.71 V. With a unit that is a fixed fraction of G1's tail no unit size meets
both rows at every crossing, so the case is listed in ``signoff/pending``
(``crossed_trim_window``) with these figures.

Comparator offset against the trimmed-offset budget
---------------------------------------------------

With k1 near 1 and k2 = 0.2 the comparator's offset reaches the input through
(1+k1)(1+k2)/G1 = 0.23 at tt, and the budget asks for at most 0.075 mV sigma
at int2. The comparator as built reads 0.116 mV sigma over 20 seeds at tt
(``comparator_offset``, schematic). Switching off one group's mismatch at a
time on the same seeds split it as follows: preamp pair 73 uV, StrongARM pair
59 uV, preamp loads 39 uV, and 35 uV for the rest (latch nFETs, cascodes,
dither sinks). Five changes were tried, each over 20 seeds at tt and at the
three corners, and none was kept:

- A StrongARM pair of four times the area (64/4 or 128/2) kicked the preamp
  outputs harder. The kick at int2 rose to 0.85 to 1.0 mV, the cascodes' share
  tripled and the delay reached 15 to 22 ns.
- Minimum pFET switches between the preamp outputs and the StrongARM gates,
  opened by clkb before the strobe, with the StrongARM tail reset to vdd,
  reached 0.068 mV sigma (preamp pair 1000/9.5, StrongARM 256/1, latch 8/1).
  Each held gate then loads the preamp's 225 kohm output with 2.2 pF, so the
  gates had not settled in the 97 ns between a dither change and the strobe.
  The dither step fell to 0.14 mV at ss_cold (0.37 mV as built) and the
  decision delay rose to 53 ns.
- The same without the tail reset read 0.078 mV sigma, with a kick of 34 to
  88 uV at int2 when the gates reconnect, and a dither step of 0.08 mV at
  ss_cold.
- Load resistors four times wider (w=2.85) cut the preamp's bandwidth from
  16 to 6.4 MHz at tt and the dither step to 0.41 mV.
- Doubling the preamp current to keep that bandwidth raised its input
  capacitance to 22 pF and the supply current by 9.4 uA, with a dither step of
  0.43 mV.

The dither moves 97 ns before the strobe, so every added pole at the preamp
outputs eats into the dither step. Chopping the preamp input, or a reset of
the StrongARM tail near the gates' common mode, remain to be tried. The
comparator stays as built, and the shortfall is listed in ``signoff/pending``
(``comparator_offset_budget``).

Trimmed-offset budget at tt
---------------------------

Each share is measured at tt, on the worst of ten seeds.

.. list-table::
   :header-rows: 1

   * - Share
     - uV
     - Source
   * - Search residual, exceeded by one offset in ten
     - 62.5
     - ``make sizing``, whole 8-bit search on the ideal loop over 600
       offsets within +-1.5 mV (the worst of the 600 leaves 94.5 uV)
   * - DAC step error at the final code
     - 21
     - ``trim_dac`` over 20 seeds on the extracted core, largest departure of
       the 127-to-128 step (70.5 to 109.8 uV) from the mean step (88.8 uV)
   * - Comparator share, twice its sigma
     - 53
     - 0.116 mV sigma at int2 (``comparator_offset``, 20 seeds) times
       (1+k1)(1+k2)/G1 = 1.99 x 1.20 / 10.42
   * - Linear sum
     - 136.5
     - at most 140 wanted, 150 allowed

The sum stays under 140 uV only with the residual that one offset in ten
exceeds. With the worst residual of the 600 offsets it comes to 168.5 uV.
The ``offset_trimmed`` row decides. In CI the trim bench read -44.5 to
+67.8 uV over its 10 seeds at 27 C and 1.8 V, with the code from the model's
search applied to the extracted core, so the row and the stretch row are met
although the comparator's share stays above its target.

Trim bench on one mismatch draw
-------------------------------

The trim bench needs the seed's null and DAC weights for the model's search,
and then the same seed's circuit at the code that the search returns, at
27 C and 1.8 V and again at the row's supply and temperature. ngspice draws
the mismatch of every instance in the order of the netlist, so each of the
bench's decks holds the same circuit in the same order and differs only in
its control lines and in the header's ``.temp`` and ``vdd``. We checked that
the draw does not depend on the temperature: G1's differential output at code
128, seed 1, read 227.21457645 uV in a deck parsed at 27 C and in one parsed at
85 C and analysed at 27 C. The comparator, R, C and noise come from the block decks
with the same seed, which draw their own sample. That is right for the
comparator, because the specification's offset does not include it and only
the model's search sees it.

Scripted count-window cases off by one clock
--------------------------------------------

The first cocotb run of the count-window cases failed two of four against an
RTL that was right. The scripted bitstream treated its bits as the shown
``bs``, but the bench shows each decision one clock after it is made, so the
forced bit landed one clock late. The scripted source now returns decision n
as the bit to be shown in clock n+1, and ``tests/test_trim_harness.py``
counts the ones that each forced bit leaves in the window.

Model gain at three-quarter scale
---------------------------------

The first ``model_agree`` runs read 0.78, 0.78 and 1.56 %FS at tt, ss_cold
and ff_hot against 2 %FS, the last four counts of five. At +-3/4 scale the
model's mean was larger than the transistors' at every corner, as if its k1
were 1.5 to 2.5% low. The model took Cf1 and Cf2 from an ac run of the
integrator blocks alone, without the charge that the reference switches put on
the plates. A block deck (``bench/model/share.sp``) now holds each
integrator's nodes with a source and integrates the charge of each share with
D high and low at +-40 mV, through the netlist's phases and switches. The
effective Cf1 is 0.7 to 0.8% above the ac value and Cf2 5.8 to 7.8% above it.
The deck needs reltol 1e-5 and a 5 ns step cap, because at the default reltol
the charge moved by up to 9% with the step cap. With the effective values the
agreement reads 0.78, 0.39 and 1.17 %FS, and the worst point at ss_cold and
ff_hot moved to zero input. About a third of the gap at 3/4 scale is
explained. Nothing was tuned to the transistor result.

Whole-circuit decisions against the preamp
------------------------------------------

In the whole-circuit record the comparator's decision matches the sign of int2
at the strobe in only about 85% of clocks. Replayed alone with the record's
int2 waveform and dither, the comparator follows int2 except in four clocks
where int2 is under 0.8 mV and ramping. Rerunning 176 clocks of the whole
circuit shows decisions against the preamp's own output at the strobe even
when that output is 39 to 71 mV: 6 of 167 clocks at the benches' step control
(trtol 14, 20 ns cap) and 2 of 167 at trtol 7 with a 2 ns cap. Part of the
mismatch is therefore numerical. A step at int2 within 60 ns of the strobe is
not seen at all, and one at the share (122 ns before) is seen at about half
(0.46 to 0.58 over the corners), because the preamp first swings the wrong
way and recovers over about 70 ns. Neither a delay nor a single pole
describes that, so the model still decides on int2. This is not mended. The
function rows hold bitstream means, which a few wrong decisions move by
counts, and ``model_agree`` bounds the difference.

Trimmed runs at 85 C not settled to 5 uV
----------------------------------------

The trim bench prints the largest half-window difference of its three offset
runs as ``settle_uv``. On seed 2 (-730 uV untrimmed) the run at 85 C and
1.89 V read 8.3 uV, against 2.5 to 5.0 uV at every other point of seeds 1 to
3. No row holds this figure. It is small against the 234 uV drift of that
seed and the 1 mV limit.

Swing at int1 on the transistors
--------------------------------

The ``modulator`` bench prints the peak-to-peak of int1's continuous waveform
over its 512-clock window at quarter-scale DC: 89.1, 77.7 and 84.9 mVpp at tt,
ss_cold and ff_hot in CI. The ``g1_input_swing`` row holds the model's V1,
one value a clock at the -6 dBFS tone, which reads 57.6, 49.4 and 65.0 mVpp.
The two are not the same quantity, because the continuous waveform carries
each share's step and the switching edges. We have not compared them on one
input, so the transistor figure is written here and not judged.

Comparator, core and inverters in place of stand-ins
----------------------------------------------------

The noise bench and the model's block decks had ideal parts where a block of
the macro belongs. They now carry the blocks:

- ``bench/noise.sp`` and ``bench/model/noise.sp`` load int2 with the
  comparator, held in reset with clk high and dith low and biased from the
  bias block, in place of a 10 pF capacitor and a 500 kohm resistor on
  ``ipre``. The noise is read at the preamp outputs, so the preamp and its
  load resistors enter the input-referred figure.
- ``bench/model/g1.sp`` loads int2 with the same held comparator in place of a
  100 kohm resistor on ``ipre``.
- ``bench/model/comparator.sp`` takes its 1 uA from the bias block, and int2
  is driven by the core at trim code 128 with its int1 inputs on DC sources,
  in place of a pFET mirror of its own and 70 kohm resistors from a fixed
  common mode of vdd - 0.35 V. int2's common mode is now G1's, 1.35 V at tt.
  The search still runs on the DC int2 voltage, from G1's gain read at the
  start, and each point reports int2 as the measured strobe sees it. The deck
  prints int2 at the closest points decided low and high, and
  ``model/blocks.py`` takes the threshold midway and the resolution as their
  difference. The first strobe's kick leaves under 1 uV at int2 at the
  second.
- ``bench/model/share.sp`` drives clk through two kit inverters and d and db
  through two and three, on a bench supply. The held integrator sources still
  measure the charge. Against reltol 1e-6 each charge stays within 0.11% at
  tt, ss_cold and ff_hot (0.08% with the old ideal edges at ff_hot), and the
  fitted Cf1 and Cf2 within 0.02%. Those corner checks are plain ngspice runs
  of the deck with the corner's models, not signoff runs.

Every figure below is from ``signoff sim`` at tt with no mismatch, on the
extracted core and the other blocks' schematics. The noise bench runs at
85 C and the model decks at 27 C. Before is the previous commit's decks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Run
   * - ``noise_uvrms``, 1 Hz to 4 kHz
     - 5.711 uVrms
     - 5.753 uVrms
     - ``noise``
   * - Cf1, effective
     - 1.22008 pF
     - 1.22006 pF
     - ``model_sndr``
   * - Cf2, effective
     - 77.929 fF
     - 77.917 fF
     - ``model_sndr``
   * - G1 gain (fit and small signal)
     - 10.214 and 10.259
     - 10.214 and 10.259
     - ``model_sndr``
   * - RL
     - 78.30 kohm
     - 78.30 kohm
     - ``model_sndr``
   * - Comparator input capacitance
     - 10.06 pF
     - 10.06 pF
     - ``model_sndr``
   * - Comparator threshold at int2
     - -5.9 uV
     - +5.9 uV
     - ``model_sndr``, 11.7 uV search step
   * - Dither step A
     - -0.503 mV
     - -0.514 mV
     - ``model_sndr``
   * - Model input noise, 1 Hz to 4 kHz
     - 5.036 uVrms
     - 5.066 uVrms
     - ``model_sndr``
   * - SNDR, -6 dBFS
     - 85.82 dB
     - 85.48 dB
     - ``model_sndr``, model
   * - G1 input swing
     - 57.6 mVpp
     - 58.7 mVpp
     - ``model_sndr``, model

The noise bench moved by 0.74%. Read at int2 with the comparator in place
(ngspice on the deck that signoff generated), it gives 5.711 uVrms as before,
so the gate load was already right and the whole move is the preamp's own
noise. The model's thermal and flicker terms
rose by 1.2% and 1.4% for the same reason. G1, RL and the input capacitance
did not move, because the comparator's gates carry no DC current and the
filter deck already held the real comparator. The threshold moved by one
search step, so it is still within 12 uV of zero, and A rose by 2.1%. The
comparator decks now simulate the core as well, so ``model_sndr`` took 229
CPU seconds against 164 and the noise bench 38.6 against 40.8, on a machine
shared with other runs. No other corner was run through signoff.

The offset and trim_dac benches (``bench/offset_circuit.spice``) load int2
with the same held comparator, biased from the bias block, in place of an
ideal 10 pF and a 500 kohm resistor on ``ipre``. Their figures at tt with no
mismatch, from ``signoff sim`` before and after with the 128-clock settle:

- offset 49.19 and 49.99 uV, settled to 1.97 and 1.81 uV;
- trim step 88.83 and 88.79 uV, span 11.322 and 11.317 mV, carry 88.95 and
  89.41 uV, zero 4.71 and 5.29 uV.

The comparator adds about 100 transistors to a loop filter of about 180, and
the runs took 233 against 133 CPU-s (offset) and 544 against 269 CPU-s
(trim_dac) on a machine shared with other runs. In the trim bench it cost
436 CPU-s a run against 312 and 297 s without it (seeds 1 and 2 at 85 C and
1.89 V, ``signoff sim``), and moved trimmed_uv from 40.68 and 36.27 uV to
40.48 and 35.56 uV. A clean-clone CI run with the comparator in all three
benches was on course for about 140 minutes on 8 cores, over CI's limit of
120, so these three benches went back to the 10 pF and 500 kohm. This stands
in ``signoff/pending`` as ``loop_filter_comparator_load``.

Loop-filter benches started at int1's periodic state
----------------------------------------------------

The offset, trim_dac and trim benches settled for 128 clocks ahead of their
32-clock window. To see what the computed start missed, we ran 160 clocks from
it at -1 mV and averaged int1 over each clock pair (schematic with the
extracted core, no mismatch, run ``loop_exp1``). From the fifth
clock pair on, int1 follows a single exponential within 0.2 uV rms, and its
ratio per clock pair (0.962, 0.966 and 0.954 at tt, ss_cold and ff_hot) is
within 0.001 of the one that the replicas give. Extrapolated to t = 0, the
start was 41, 53 and 44 uV low at int1, which is 82, 120 and 77 uV at the
input. Three things set it:

- The start is half a share low, and the share was computed with the ac
  value of Cf1. The charge of a real share is about 1% larger (k1 from the
  drift runs is 1.2% above the replica value at tt), which leaves about
  35 uV at int1.
- The switches' charge moves int1's mean off vdiff/(1+k1) by 6.0, 33.8 and
  2.0 uV at -1 mV. At ss_cold that is about 67 uV at the input, which is the
  68 uV zero that trim_dac reads there. It is a circuit effect and not the
  solver drift that we suspected.
- While int1's common mode settles from 0.900 to 0.903 V in the first eight
  clocks, its differential average departs by 6, 60 and 24 uV in the second
  and third clock pairs and then returns. At ss_cold a step of 8 uV stays.

``bench/loop_start.spice`` now ends with a shooting step. It runs 24 clocks
from the computed start at -1 mV and at +1 mV, averages int1 over clocks 8
to 16 and 16 to 24, and takes the start error that the drift between the two
windows implies, at the replicas' rate, out of int1's start. The correction is
linear in the input, so it also holds for the runs at zero input. The decks
set its length with ``nshot`` (0 skips it). From the corrected start int1 is
within 0.5, 2.5 and 2 uV of its periodic state at tt, ss_cold and ff_hot
(run ``loop_exp2``), so the window now starts after 32 clocks. An
offset run takes 176 clocks in place of 320, and a trim_dac run 368 in place
of 800.

The errors at the two inputs differ by 4 to 7 uV in every clean run we made.
On seed 2 at 85 C and 1.89 V they differed by 84 uV, because int1's average
jumps by 20 to 35 uV in single clock pairs there, with or without the
correction. loop_start then leaves the start as computed and the deck settles
for 128 clocks, as before. That run is unsettled either way (26.7 uV between
the halves with the old start, run ``loop_exp6``).

Readings moved by what the old start had left after 144 clocks, about
2.4 uV at int1 (``signoff sim`` runs ``loop_before_offset``,
``loop_after_offset``, ``loop_before_trim_dac`` and ``loop_after_trim_dac``,
schematic with the extracted core). The offset of seeds 1 to 3 at tt moved by
+4.5 to +5.7 uV, and trim_dac's zero by +2.9 uV at tt and +7.3 uV at ss_cold.
The largest difference of two half windows fell from 2.5 to 3.1 uV to 0.9 to
1.2 uV on those seeds, and at the corners from 2.9 and 3.3 uV to 1.0 and
1.6 uV at tt and ss_cold. The 20-seed rows were not run with the new start.

ff_hot is the exception, at 2.87 uV against 2.00 uV, and its carry step moved
from 64.6 to 77.0 uV. Two 192-clock runs at ff_hot at zero input, at codes 127
and 128 (run ``loop_exp4``), show why. From the corrected start, int1's
average wandered from -2.6 to +6.5 uV, and the two runs parted by 1.3 uV at
int1 within 32 clocks, although int1 does not see the code. That is the
solver's charge error at the benches' step control, which no start state
removes. Steps and spans agree within 0.2 uV and 0.03 mV at every corner,
but a null or a carry at ff_hot carries about 10 uV of it either way.

The trim bench no longer runs the offset method at code 128 for the search's
null. The dac deck's run of loop_start gives G1's Thevenin output at int1 = 0
and int1's mean at -1 and +1 mV from the drift runs, and the null follows from
them. On seeds 1 and 2 at tt this null is -52.1 and -724.6 uV against -49.7
and -724.4 uV from the offset bench. The null that takes int1's mean as
vdiff/(1+k1) reads -37.2 and -733.3 uV, because it misses the switches'
charge. All four nulls lead the search to the same codes (129 and 137, run
``loop_search``). With code 129, seed 1 reads a trimmed offset of 40.5 uV
against 35.7 uV with the old start, the same 4.8 uV shift as the offset bench.

We tried ``.options klu`` on the offset deck at tt (seed 1). It read the same
offset within 0.001 uV and took 131.1 CPU seconds against 131.5 with the
default solver, so it was not kept.

Decisions taken by the solver
-----------------------------

The whole-circuit benches ran with trtol 14 and a 20 ns step cap. In a
40-clock run of the modulator deck at tt (ngspice on the deck that signoff
generated, one thread) 6 of 39 decisions went against the preamp's output at
the strobe, by up to 14.7 mV, and only 12 time points fell in the 10 ns after
each strobe, some of them 2 ns apart. The StrongARM regenerates with a time
constant of about 0.6 ns at tt (0.4 ns at ff_hot, 0.8 ns at ss_cold, from the
split times of its latch nodes against the preamp output), and a step longer
than that flips the growing difference.

The whole-circuit benches (``modulator``, ``full_scale`` and the circuits of
``model_agree``) now carry idle pulse sources whose corners are breakpoints
every 200 ps from 3 to 11 ns after each falling clk edge and every 400 ps on
to 17 ns. Steps there are 20 to 100 ps and up to 200 ps in the late part,
with no global cap. Each bench writes the latch's evaluate node, the preamp's
differential output, d and int2, and ``bench/decisions.py`` keeps a table of
one strobe a clock (``strobes.txt``) and prints the decisions taken against a
preamp output above 1 mV, the largest such output, and the extra evaluations
(rising edges of evaluate away from a strobe).

- A first window that closed at 11 ns left a 3 ns step at ss_cold across the
  end of the latch's regeneration and its SR stage. The full run had 7
  decisions against outputs of up to 5.9 mV, on clocks whose latch was still
  swinging at 11 ns. With 200 ps corners on to 17.4 ns the same run had none
  (1643 CPU-s), and with the 400 ps corners from 11 ns that the benches keep
  it had none either (1277 CPU-s); both are ``signoff sim`` at ss_cold.
- The decisions that remain against an output above 1 mV are the
  comparator's own. In each, the preamp output sits 1.0 to 1.4 mV from zero
  at the strobe and moves by about 1.3 mV toward and through zero within
  2 ns, resolved by 20 to 100 ps steps, and the latch follows where it ends
  up. int2 stays within a microvolt meanwhile, so the move is the
  StrongARM's kick on the preamp outputs, about 70% of a larger output (22 to
  6 mV on one strobe at ff_hot) with a part that does not follow the
  output's sign. It acts as a dynamic threshold of about 0.3 to 0.5 mV at the
  preamp output, 20 to 30 uV at int2. This belongs to the comparator
  redesign and is listed in ``signoff/pending`` under the three rows.
- Three clocks of every whole-circuit run at every corner (5, 7 and 500 in
  all of them) show a second rising edge of evaluate at the next rising clk
  edge, up to 1.9 V high, where the other clocks stay under 20 mV. In each,
  d did not change. The early-reset logic (evaluate is NOR of the buffered
  clock and done) races there. Whether this is a real glitch or the solver's
  is not settled; it is printed as ``extra_evaluations`` and left to the
  comparator redesign.

What moved on the fine runs, each a ``signoff sim`` run on the extracted core
with the other blocks on the schematic, against the figures of the last CI
run. The full_scale and model_agree figures come from runs whose window still
closed at 11 ns, which covers the whole regeneration at ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``function_typical`` (mean error, tt)
     - 0.84 %FS (mean 0.16016)
     - 1.23 %FS (mean 0.15625, two counts lower)
   * - ``function_corners`` at ss_cold
     - 0.13 %FS
     - 0.13 %FS
   * - ``power`` at tt
     - 54.0 uW
     - 56.2 uW
   * - int1's swing in the modulator run at tt
     - 89.1 mVpp
     - 55.7 mVpp
   * - ``full_scale_ff``
     - 0.0 %FS (means 0.8125 and 0.4063)
     - 0.78 %FS (means 0.8125 and 0.4023)
   * - ``model_agreement`` at ff_hot
     - 1.17 %FS
     - 0.39 %FS

The means moved by a count or two, inside the window's own scatter, but
int1's swing fell by a third and the model now agrees with the circuit at
ff_hot within one count at four of the five points: the wrong decisions had
been adding a random walk that the model does not have. Power rose by 2.2 uW
at tt because the supply current's spikes at each strobe are now resolved.
The fine points cost CPU: a run at tt took 1262 CPU-s against 387 s, and at
ss_cold 1277 CPU-s, two runs side by side on an otherwise quiet machine.

CI over its time limit
----------------------

The first clean-clone run with the strobe breakpoints in every whole-circuit
bench and the held comparator in every loop-filter bench did in 57 minutes
of the dsm configuration what the estimate put at 40% of it: the three
modulator runs (1270 CPU-s each), the 20 offset runs and 38 of the 50 trim
runs (526 CPU-s each, 436 of which a quiet rerun repeated). It was stopped,
because the rest, above all model_agree's fifteen circuits with breakpoints,
put the whole run near 140 minutes against CI's 120. Three cuts went in:

- model_agree's circuits run without the strobe breakpoints, about 400 CPU-s
  each in place of 1300. Its agreement row is therefore judged as before, on
  a quantizer that the solver can flip; the breakpoints had moved it from
  1.17 to 0.39 %FS at ff_hot.
- The offset, trim_dac and trim benches keep the 10 pF and 500 kohm in place
  of the held comparator (figures above).
- The model's comparator deck puts breakpoints through each regeneration in
  place of a 0.2 ns cap over the whole run, 141 CPU-s of simulation in
  ``model_sndr`` against 213 at tt with the same thresholds.

Each of the first two stands in ``signoff/pending``. The README estimates the
run at about 610 CPU-minutes from the runs named there.

Drift points inside the trim run
--------------------------------

Every drift point used to be a trim run of its own, which measured its seed's
blocks and DAC, searched at 27 C and 1.8 V and read the 27 C offset again
before it read the one point it was for: 169 CPU-s of repeated work on seed 1
at tt, 50 runs for 10 seeds. Each seed's run now does that work once and
holds the code it found at five points, 27 C at 1.8 V and 0 and 85 C at 1.71
and 1.89 V. Every point's deck is the run's own header with only ``.temp`` and
``.param vdd`` changed, and each log echoes the temperature and supply that
ngspice ran at, which the bench checks against the point it asked for. A run
keeps at most two ngspice processes going, block decks included, and the first
simulation that fails stops the other and fails the run. The block
measurement takes its header, netlist, temperature and dvref as arguments, so
no thread reads them from the environment that the run rewrites.

The bench prints each point's offset (``offset_0c_1v71_uv`` and so on),
``trimmed_uv``, ``drift_uv`` as the signed change of largest magnitude, and
``settle_uv`` as the largest half-window difference over the five points,
which the project row ``trim_settled`` holds at 5 uV.

Seeds 1 and 2 at tt (``signoff sim ... trim --samples 2``, schematic blocks
around the extracted core, int2 still loaded by 10 pF and 500 kohm) gave
exactly the figures of the old structure, because the decks, the header
lines, the mismatch draw and the search are the same:

.. list-table::
   :header-rows: 1

   * - Seed
     - Code
     - Trimmed
     - 0 C 1.71 V
     - 0 C 1.89 V
     - 85 C 1.71 V
     - 85 C 1.89 V
     - Drift
     - Settle
     - CPU
   * - 1
     - 129
     - +40.7 uV
     - +80.9 uV
     - +9.8 uV
     - +64.4 uV
     - +58.7 uV
     - +40.2 uV
     - 0.85 uV
     - 410 s
   * - 2
     - 137
     - +36.3 uV
     - +3.9 uV
     - +17.2 uV
     - +125.0 uV
     - +282.7 uV
     - +246.5 uV
     - 4.64 uV
     - 493 s

A point deck costs 47 to 69 CPU-s and the work that a seed's points share
130 to 155 CPU-s, so the bench falls from 50 runs (10,019 CPU-s in the last
CI run) to 10 runs of about 410 to 555 CPU-s. Seed 2's worst drift still
carries the loop-filter step control's error at 85 C and 1.89 V, about
+146 uV of the 246.5 uV (design review, finding 34), and its settle figure of
4.6 uV sits close to the row's bound for the same reason.

The preamp as int2's load
-------------------------

The offset, trim_dac, trim_carry and trim benches load int2 with the
comparator's own preamp in place of an ideal 10 pF and 500 kohm, since while
the latch is held the preamp is all that int2 sees. ``comparator_preamp`` in
``ip/comparator.spice`` holds the preamp's bias diode, tail, cascode bias,
pair, cascodes, loads and wire loads, and the comparator instantiates it ahead
of its other devices, so no size and no mismatch draw changed:
``comparator_offset`` gave identical figures with the old and new file on
seeds 1 and 2 at tt. In the benches the preamp is biased from the bias block's
ipre. The start state takes C2's extra load from the preamp itself, read in
loop_start's AC run through 0 V sense sources in series with its gates
(9.96 pF at tt).

Each bench ran at tt without mismatch with each load (``signoff sim``, CPU of
the ngspice run on a shared machine):

.. list-table::
   :header-rows: 1

   * - int2's load
     - Offset
     - CPU
     - Trim step
     - Span
     - Carry
     - CPU
   * - 10 pF and 500 kohm
     - 52.56 uV
     - 57 s
     - 88.861 uV
     - 11.329 mV
     - 88.94 uV
     - 122 s
   * - preamp
     - 52.34 uV
     - 66 s
     - 88.857 uV
     - 11.329 mV
     - 88.93 uV
     - 126 s
   * - whole comparator held in reset
     - 51.89 uV
     - 134 s
     - 88.850 uV
     - 11.327 mV
     - 87.81 uV
     - 306 s

The preamp reads the offset 0.45 uV and the trim step 0.007 uV from the held
comparator, inside the 1 uV and 0.1 uV that the stand-in may cost, at half
the CPU or less. Side by side under the same load it costs 12% over the ideal
elements in the offset bench (55 against 49 CPU-s) and 7% in trim_dac (114
against 106 CPU-s). In the trim bench seed 1 trims to code 129 with either
load (40.50 and 40.48 uV). Seed 2 lands on neighbouring codes, 137 with the
preamp and 136 with the held comparator, because its model residuals of +52
and -32 uV lie either side of the null.

Note that the benches include the preamp from the schematic file, because a
deck only receives the cells it instantiates by name. Once the comparator is
drawn, its extracted preamp must be what loads int2 here.

Carry and settling over seeds
-----------------------------

The project rows ``trim_carry`` and ``trim_dac_settled_seeds`` ran trim_dac
at 20 mismatch seeds, each at codes 0, 127, 128 and 255, while the carry needs
only 127 and 128. They now read ``trim_carry``, which runs code 128 at -1 and
+1 mV and code 127 at zero input with trim_dac's windows. On seed 1 at tt it
gave the same carry as trim_dac (70.469 uV) in 78 CPU-s against 117 s, and on
seed 2 82.757 against 82.756 uV in 94 against 147 CPU-s. Its settle figure
covers its own three windows (0.86 against 1.13 uV over trim_dac's five on
seed 1). Codes 0 and 255 stay held settled by ``trim_dac_settled`` at every
corner, and ``trim_span`` and ``trim_step`` keep trim_dac's four codes at
every corner. The swapped-MSB fault still reads a span of 0.07 mV at tt.

Strobe breakpoint gap
---------------------

We chose the gap of the strobe breakpoints at ss_cold, where the latch is
slowest. Two full modulator runs at quarter scale (576 clocks, ``signoff
sim``, no mismatch, breakpoints from clock 1, window closing at 17 ns) ran
side by side on a shared machine:

.. list-table::
   :header-rows: 1

   * - Breakpoints
     - CPU
     - Against the preamp
     - Extra evaluations
     - Mean
     - Mean error
   * - every 200 ps from 3 to 11 ns, then 400 ps to 17.4 ns
     - 1495 s
     - 0
     - 1 (clock 500)
     - 0.13281
     - 0.127 %FS
   * - every 400 ps from 3 to 17 ns
     - 1203 s
     - 0
     - 1 (clock 500)
     - 0.13281
     - 0.127 %FS

The two bitstreams are equal clock by clock (0 of 575 bits differ), int1's
swing is 54.38 mVpp in both and power differs by 5 nW. The 400 ps gap saves
20% of the CPU, so every whole-circuit bench now uses it, model_agree's
circuits included. The 400 ps run also showed extra evaluations at clocks 5
and 7, both in the settling clocks. The window's end stays at 17 ns until the
comparator redesign sets it from its own slowest decision.

Settling clocks without breakpoints
-----------------------------------

The 64 settling clocks enter no figure, so the breakpoints start at the
strobe of clock ``nskip``, and decisions against the preamp and extra
evaluations are counted over clocks 64 to 575 only. A counted clock without a
strobe now fails the bench, where the last strobe of a short record used to
be dropped. Two modulator runs at tt, quarter scale, side by side:

.. list-table::
   :header-rows: 1

   * - Breakpoints from
     - CPU
     - Against the preamp
     - Extra evaluations
     - Mean
     - Mean error
   * - clock 1
     - 1167 s
     - 1 (1.11 mV, the kick)
     - 0
     - 0.16406
     - 0.45 %FS
   * - clock 64
     - 1104 s
     - 0
     - 0
     - 0.16797
     - 0.06 %FS

Without breakpoints the solver takes 10 decisions against the preamp (up to
38.4 mV) in the settling clocks. They change the state at clock 64, so the
counted bitstreams differ in 187 of 512 bits while the means differ by one
count. The saving, about 5%, is small against the scatter of CPU time on a
shared machine.

full_scale as two processes
---------------------------

The full_scale bench is a command bench (``bench/full_scale.py``) that runs
the 0.6 and 0.3 of full scale transients as two ngspice processes at once,
and the first failure stops the other. At ff_hot both took 790 s of wall
time and 1582 CPU-s together, with means of 0.80859 and 0.39844,
``full_scale_error_pct`` 1.17 %FS (0.78 %FS before), no decision against the
preamp and one extra evaluation. Three things changed at once: the 400 ps
gap, no breakpoints while settling, and the half-scale run starting fresh in
its own process rather than after a reset of the full-scale run. They were
not run apart, so which one moved the figure is open. The half-scale mean
moved by one count in 512.

model_agree with every decision resolved
----------------------------------------

model_agree's fifteen circuits now carry the strobe breakpoints. At ss_cold,
four circuits at a time, it gave an agreement of 0.78 %FS (worst point
+0.25 of full scale, circuit 0.13281 against model 0.12500), no decision
against the preamp and 4 extra evaluations over its five circuits. Each
circuit took 1019 to 1221 CPU-s against about 400 s without breakpoints, and
the run 5436 CPU-s. Its means, circuit against model:

.. list-table::
   :header-rows: 1

   * - Point
     - Circuit
     - Model
   * - -0.75
     - -0.38281
     - -0.38281
   * - -0.25
     - -0.12500
     - -0.12891
   * - 0
     - 0
     - 0
   * - +0.25
     - +0.13281
     - +0.12500
   * - +0.75
     - +0.37891
     - +0.37891

CI time with every decision resolved
------------------------------------

The first clean-clone run of this tree carried the strobe breakpoints in
model_agree's fifteen circuits too. It was stopped 48 minutes into the dsm
configuration, because its course put the whole run near 80 minutes on
8 cores, over the 4,200 s that a landing must keep. By then the runs that had
finished had used, by their own CPU lines:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
   * - trim
     - 10
     - 6469 (592 to 863 a run)
   * - modulator
     - 3
     - 3704 (1188 to 1278 a run)
   * - offset
     - 20
     - 1348
   * - model_sndr
     - 3
     - 475
   * - trim_dac
     - 3
     - 462
   * - trim_carry
     - 7 of 20
     - 841

model_agree's fifteen circuits had then run 17 minutes of wall time each,
sharing the machine with about twenty other processes, and had used 6.0 to
6.7 CPU-minutes each, about a third of the 1100 CPU-s that one circuit takes
with breakpoints (1019 to 1221 CPU-s at ss_cold in a run of its own, against
about 360 without). With them model_agree alone is about 275 CPU-minutes of a
run near 560, so the circuits went back to the solver's own steps at the
strobe for CI. ``make agree_resolved`` runs them with the breakpoints, and
``model_agree_strobe_steps`` stands in ``signoff/pending`` with these figures.

The stopped run also showed how far the 512-cycle window's start moves the
quarter-scale mean at ss_cold: with no breakpoints in the 64 settling clocks
the mean read 0.11719 (1.69 %FS from ideal) where a run with breakpoints from
clock 1 read 0.13281 (0.13 %FS). The settling clocks' own decisions are
partly the solver's, which leaves int1 elsewhere at clock 64, and int1 swung
69.7 mVpp in that run against 54.4 mVpp. Eight counts in 512 is the window's
own scatter, C1 dV1/(N Cf1 dVref), at that swing, not a change of the
circuit. The row holds at 2 %FS, but the window term of the budget (0.3 %FS
for a 15 mVpp ripple) is too small for the swing that the loop shows.

Trimmed offset and drift on the new structure
---------------------------------------------

With the preamp as int2's load and the five points in one run, the trim bench
over seeds 1 to 10 at tt (clean-clone run, extracted core) read a trimmed
offset of -47.4 to +51.5 uV and a drift of -97.2 to +235.8 uV, against
-18.9 to +51.8 uV and -97.4 to +246.5 uV in the last CI run. Seed 6 now
trims to -47.4 uV at code 125, below the old range. Its run was not repeated
with the old load, so whether its code moved is not known; a residual near
half a step either side of the null lets the search land on the neighbouring
code, as seed 2 did between the preamp and the held comparator. The worst
drift is still seed 2 at 85 C and 1.89 V, where the loop-filter benches' step
control reads the offset at +271.9 uV against +136.3 uV at reltol 1e-5
(``loop_filter_step_control`` in
``signoff/pending``). Its drift runs disagreed there, so the point settles
from an uncorrected start for 256 clocks (1.0 uV between the window's
halves). With 128 clocks it had read 26 uV between the halves, which the
``trim_settled`` row would have failed.

Configurations side by side broke the trim flow
-----------------------------------------------

To take the core configuration and pytest off the front of the run, ``make
test`` ran pytest and both configurations side by side from a ``make -j 2``.
The clean-clone run reached the end of the dsm configuration in about
3,810 s, against 4,439 s one after the other, but the trim flow's own make
inherited the jobserver and stopped on a missing floorplan target, so the
three flow rows gave no value. The configurations run one after the other
again. Running them side by side needs the flow's make kept out of the
outer make's jobserver, and a clean-clone run to show it.

Strobe gap, solver and gating for model_agree, timed
----------------------------------------------------

To give model_agree's fifteen circuits the strobe breakpoints inside CI's
time, one circuit at xin 0 (and one at +0.75) was run with each setting,
six to eight plain ngspice runs side by side on 8 cores, each from the deck
that the clean-clone run CI-2 wrote, with signoff's start-up file. Counts are
over clocks 64 to 575; "against" is a decision against a preamp output above
1 mV at the strobe. CPU-s are ngspice's user and system time.

.. list-table::
   :header-rows: 1

   * - Corner, point
     - Step control at the strobe
     - CPU s
     - Time points
     - Against (largest)
   * - ff_hot, 0
     - none
     - 513
     - 37,041
     - 65 (72.7 mV)
   * - ff_hot, 0
     - 1.6 ns gap, 3 to 22 ns
     - 638
     - 61,613
     - 28 (18.8 mV)
   * - ff_hot, 0
     - 1 ns gap, 3 to 19 ns
     - 704
     - 70,655
     - 17 (31.5 mV)
   * - ff_hot, 0
     - 0.8 ns gap, KLU
     - 573
     - 81,571
     - 30 (22.7 mV)
   * - ff_hot, 0
     - 0.6 ns gap, KLU
     - 692
     - 89,444
     - 7 (10.8 mV)
   * - ff_hot, 0
     - 0.4 ns gap
     - 890
     - 117,390
     - 2 (1.35 mV)
   * - ff_hot, 0
     - 0.4 ns gap, KLU
     - 789
     - 117,265
     - 1 (1.11 mV)
   * - ff_hot, 0
     - sine on two idle capacitors, 1.2 GHz, 3 to 17 ns
     - 895
     - 96,984
     - 1 (1.03 mV)
   * - ff_hot, +0.75
     - 1 ns gap
     - 717
     - 70,841
     - 17 (34.2 mV)
   * - ff_hot, +0.75
     - 0.4 ns gap
     - 950
     - 117,257
     - 0
   * - tt, 0
     - 1 ns gap
     - 642
     - 72,232
     - 5 (3.8 mV)
   * - tt, 0
     - 0.8 ns gap, KLU
     - 618
     - 81,745
     - 1 (22.3 mV)
   * - tt, 0
     - 0.6 ns gap, KLU
     - 682
     - 89,998
     - 0
   * - tt, 0
     - 0.4 ns gap
     - 964
     - 117,830
     - 0
   * - tt, 0
     - 0.4 ns gap, KLU
     - 806
     - 117,751
     - 0
   * - ss_cold, 0
     - 1.6 ns gap
     - 650
     - 61,293
     - 19 (28.2 mV)
   * - ss_cold, 0
     - 1 ns gap
     - 720
     - 71,302
     - 0
   * - ss_cold, 0
     - 0.4 ns gap
     - 920
     - 117,433
     - 0
   * - ss_cold, 0
     - sine, 1.2 GHz
     - 945
     - 96,632
     - 0

The gap is set by ff_hot, where the latch is fastest: 0.6 ns still let the
solver take 7 decisions on up to 10.8 mV, so the 400 ps gap stays for every
whole-circuit run. The bitstreams of two settings part within 0 to 6 clocks
of the first counted one and then differ in 100 to 250 of 512 bits with
equal means: past the first different decision the two runs are different
samples of the same loop, so the count against the preamp, not the bitstream,
compares them.

Two other ways to hold the step were tried and dropped:

- A sine of 1.2 GHz on two idle capacitors, switched on from 3 to 17 ns,
  holds the truncation-error step near 140 ps with no breakpoint resets
  (99 points in the window against 140), but each point took more iterations
  and the run took as long as the breakpoints.
- An XSPICE ``d_osc`` gated by the latch's evaluate node, through a
  ``dac_bridge``, put corners every 0.4 ns only while the latch evaluates
  (mean 7.0 ns at ff_hot, 8.1 ns at tt and 11.0 ns at ss_cold from the
  strobe, against the fixed 14.4 ns). Over 80 clocks at tt the run took
  247 s and 122,637 iterations against 90 s and 56,902 with the fixed grid:
  the event-driven models add iterations at every point.

ngspice's default solver here is Sparse 1.3. ``.options klu`` solves the same
equations: over 80 clocks at tt with the 400 ps grid, four runs side by side,
117.8 CPU-s with Sparse and 103.5 with KLU (57,001 and 56,902 iterations).
The modulator bench at tt took 705 CPU-s with KLU against 825, with the power
at 56.06 against 56.14 uW and the quarter-scale mean at 0.15625 against
0.16797 (1.23 against 0.06 %FS), three decisions in 512 apart: the loop is
the same and the window's scatter (section "CI time with every decision
resolved") covers it. ``model_sndr`` at tt took 163 against 181 CPU-s; its
block decks moved Cf2 by 0.01% and the comparator offset by 0.03%. The
offset bench at tt read every seed's offset to six digits alike with KLU and
used no less CPU (1,335 against 1,353 CPU-s over 20 seeds), so the
loop-filter benches keep Sparse. KLU breaks ``.noise``, so the noise decks
keep Sparse too. ``.options bypass=1`` took 81 against 100 CPU-s over the
same 80 clocks, but it skips a device's evaluation while its terminal
voltages move less than reltol, which is the regime of a latch deciding on
microvolts; it is not used.

With KLU and the 400 ps grid one circuit took about 800 CPU-s in runs of six
side by side. To make room, ``make test`` now runs pytest (74 s) and the
core configuration beside the dsm configuration, from one recipe without a
jobserver, so that the trim flow's make starts as it did before.

The clean-clone run CI-4 (commit 9fbbe07) carried all of this: the 400 ps
grid in model_agree's fifteen circuits, KLU in the whole-circuit and model
block decks, and the side-by-side recipe. It took 4583 s on 8 cores and
562.9 CPU-minutes, over the 4,200 s that a landing must keep, and ended as
CI-2 did: SIGNOFF PASS on the core, SIGNOFF OPEN on dsm with only
``decisions_against_preamp`` open, and the trim flow's rows met. Beside the
rest of the run the fifteen circuits took 16,569 CPU-s, about 1,070 each
against 790 to 810 in runs of six side by side: with fifteen circuits, two
full_scale processes and signoff's own runs on 8 cores, each ngspice run
pays about a third more CPU for the same work. model_agree's runs start
about 1,400 s into the configuration, after the trim runs, by the locked
rows' order, and its circuits held the machine until 4,176 s, when the
faults began (another 400 s). The CPU line of each bench, CI-4 against CI-2:

.. list-table::
   :header-rows: 1

   * - Bench
     - CI-2, CPU s
     - CI-4, CPU s
   * - model_agree
     - 9,498 (no grid)
     - 16,569 (400 ps grid)
   * - trim
     - 6,293
     - 6,200
   * - modulator
     - 3,646
     - 2,902
   * - trim_carry
     - 2,333
     - 1,807
   * - full_scale
     - 2,272
     - 1,680
   * - offset
     - 1,429
     - 1,358
   * - all simulations
     - 27,348
     - 32,373

With the grid in model_agree's circuits CI-4 read ``model_agreement``
0.78 %FS at tt, ss_cold and ff_hot (three counts in 512 at the worst point
of each), with 1, 0 and 1 decisions against the preamp (1.12 and 1.11 mV,
the kick of finding 25) and 1, 2 and 3 extra evaluations. The circuits went
back to the solver's own steps at the strobe for CI, ``make agree_resolved``
runs them with the grid, and ``model_agree_strobe_steps`` stands in
``signoff/pending`` with these figures. KLU and the side-by-side recipe
stay.

The clean-clone run CI-5 (commit b5968a4), the same tree without the grid
in model_agree's circuits, took 3870 s and 467.4 CPU-minutes: inside
4,200 s, over the 3,600 s aim. The dsm rows ended at 3,406 s and the three
faults then took 420 s with few processes running. Its quarter-scale means
read 1.23 %FS at tt (0.06 in CI-2), 0.52 at ss_cold (1.69) and 1.25 at
ff_hot (1.65), each within the window's scatter; the modulator bench took
3,305 CPU-s against 3,646 in CI-2 and full_scale 1,908 against 2,272, while
trim and offset, which keep Sparse, took 13% more than in CI-2 on the same
decks and trim_carry 12% less: beside the other runs a run's CPU moves by
that much. The recipe that runs pytest and both configurations
side by side without a jobserver met the trim flow's rows in CI-4 and CI-5,
which settles the open point of the section "Configurations side by side
broke the trim flow".

The model rows moved between CI-2 and CI-5 with nothing in the model
changed: at ff_hot the SNDR read 83.16 against 83.80 dB and the swing at
G1's input 69.0 against 66.4 mVpp, and at ss_cold 85.56 against 85.90 dB.
The block decks under KLU give parameters within 0.01 to 0.03% of Sparse's
(Cf2 and the comparator offset at tt), and that is enough to send the model's
noisy run down another path, so these two figures carry a scatter of about
0.6 dB and 4% of their own, which their rows' margins (11 dB and 11 mVpp)
hold.

The faults' tail
----------------

Faults run after every specification run, and in CI-6 their three reruns
took 319 s (``trim_msb_swapped``: the core's layout and extraction, then
trim_dac at three corners, two at a time, each run one ngspice process with
its five transients one after another), 201 s (``trim_count_short``: the
trim bench's six cocotb tests one after another) and 157 s
(``c1_plates_short``), with few cores busy.

- trim_dac is now a command bench (``bench/trim_dac.py``): one start run
  does ``bench/loop_start.spice`` at code 128 and -1 mV, as the deck did,
  and echoes the state that it leaves; the five transients then run side by
  side, each from that state (``bench/loop_state.spice`` holds the state's
  parameters and the integrators' initial conditions). At tt it gave
  CI-6's figures to the printed digit (step 88.8569 uV, span 11.3289 mV,
  settling 1.22012 uV; carry 88.9299 against 88.9298 uV) in 49 s wall and
  134 CPU-s run alone, against 279 s wall and 177 CPU-s for the deck in
  CI-6 beside the other runs.
- The trim bench runs its checks in three groups of cocotb tests, each in
  its own Icarus process: 73 s wall at tt against 224 s, with no miss.

model_agree's strobe grid by corner
-----------------------------------

The 400 ps grid was set by ff_hot, whose latch is fastest, and carried to
every corner; the gap table above shows tt and ss_cold taking no decision
against the preamp at 0.6 and 1 ns. ``bench/model_agree.py`` now holds a grid
for each corner (``STROBE``): 0.4 ns to 17 ns at ff_hot, 0.6 ns to 21.6 ns
at tt and 1 ns to 30 ns at ss_cold, each window ending 3 to 6 ns past the
slowest decision of its corner in CI-4 (13.8, 18.6 and 24.3 ns; the old
window ended at 17.4 ns and left the slowest decisions at tt and ss_cold on
the solver's steps). ``make agree_resolved`` runs it; CI does not yet.

At ss_cold (``signoff sim`` of model_agree with the grid, schematic blocks
and extracted core, beside eight other ngspice runs for most of its half
hour) the five circuits took no decision against the preamp in 2560, with
4 extra evaluations, and read 0.78 %FS, in 3,355 CPU-s, against 5,365 CPU-s
for the same corner's circuits with the 400 ps grid in CI-4 and 2,680 with
no grid in CI-6. tt and ff_hot were not run with their grids here; ff_hot
keeps the 400 ps grid, whose circuits took 5,406 CPU-s in CI-4. From CI-4
less this saving, and from CI-6 plus the grids' cost, a clean-clone run with
every corner's grid would end near 4,000 to 4,250 s, too close to the
4,200 s bound to land on one run, so ``model_agree_strobe_steps`` stays
pending with these figures.

Loop-filter figures against reltol 1e-5
---------------------------------------

The offset, trim_dac, trim_carry and trim decks read G1's cycle-averaged
output, so the solver's error over a clock lands in the offset. Their step
control (reltol 1e-3, trtol 20, a 20 ns cap) was set from runs at tt only.
``bench/convergence.py`` runs a loop-filter deck that signoff wrote again,
with signoff's start-up file, under other settings, and reads each figure
with the benches' own post-processing; ``make convergence`` does so for the
decks that CI runs (see the table below).

Settings tried. Three decks that the clean-clone run CI-6 wrote (the offset
bench's seeds 1 and 2 at tt, and seed 2 of the trim run at 85 C and 1.89 V
with its code 137, the drift row's worst point), each under each setting,
run with ``bench/convergence.py`` eight at a time beside up to five other
ngspice runs on 8 cores, so the CPU seconds carry that load. Errors are
offsets at the input against reltol 1e-5 (trtol 7, the default). The
benches' own setting reproduced CI-6's figures exactly (-49.67 and
+271.88 uV).

.. list-table::
   :header-rows: 1

   * - Setting
     - Seed 1, 27 C
     - Seed 2, 27 C
     - Seed 2, 85 C, 1.89 V
     - CPU s
   * - reltol 1e-5 (reference)
     - -33.5 uV
     - -736.5 uV
     - 136.0 uV
     - 545 + 524 + 553
   * - benches' own: reltol 1e-3, trtol 20
     - -16.1
     - +12.9
     - +135.9
     - 91 + 83 + 359
   * - reltol 1e-4, trtol 7
     - -1.8
     - +2.2
     - +2.0
     - 418 + 426 + 444
   * - Gear, trtol 7
     - -5.6
     - +8.4
     - +13.3
     - 249 + 281 + 308
   * - reltol 3e-4, trtol 7
     - -11.1
     - +21.2
     - +5.3
     - 340 + 315 + 301
   * - trtol 7
     - -20.8
     - +64.7
     - -108.9
     - 137 + 108 + 143
   * - reltol 1e-4, trtol 50
     - -16.0
     - -67.7
     - -92.1
     - 141 + 127 + 138
   * - reltol 1e-4, trtol 200
     - -16.7
     - +13.0
     - +73.3
     - 73 + 72 + 81
   * - reltol 1e-5, trtol 2000
     - -15.8
     - +13.4
     - +48.8
     - 78 + 64 + 87
   * - fine points every 0.5 ns, 5 to 14.5 ns after each clk edge
     - -15.6
     - +15.3
     - +55.4
     - 181 + 178 + 186
   * - reltol 1e-4, trtol 200 and the fine points
     - -16.4
     - +15.2
     - +55.3
     - 183 + 179 + 191

What the error is. p2 closes 6.2 ns after clk rises and p1 6.3 ns after it
falls (tt, 27 C), away from the clock source's own corners. Fine points
across both edges, at the benches' tolerances, left the 27 C errors where
they were (-15.6 and +15.3 uV) and halved the worst point's, at twice the
CPU; so the edges are not the cause. A tighter Newton test alone (reltol
1e-4 or 1e-5 with trtol raised so that the truncation tolerance stays the
benches') left the 27 C errors too. Only the truncation tolerance brings the
figures in, and not monotonically: between the benches' setting and
reltol 1e-4 with trtol 7 the errors wander by tens of uV either way.

The waveforms of seed 2 at 27 C, at the benches' setting and at reltol
1e-5, both written over the measured window: at the benches' time points
(2,145 in the window against 15,444), the reference's waveform averages to
-8.933 and -8.928 mV over the two halves at -1 mV, against the reference's
own -8.928 and -8.926 mV and the benches' -8.845 and -8.842 mV. So the
average's sampling is not the error; the benches' state is. Read at the same
instant of each clock (2 ns before the falling clk edge), int1 stands
7.6 uV above the reference at -1 mV and 5.7 uV at +1 mV, every clock of the
window, and G1's output 81 and 69 uV. int1's mean is set by the balance of
R1's charge and Cf1's share over a clock, so a standing 6 to 8 uV is a charge
error of about Cf1 times that, near 8 aC a clock: a thousandth of the
switches' channel charge, which is what reltol 1e-3 allows on each device's
charge. This is numerical, not a real overshoot through a switch: the
reference settles to another value, so no switch or edge is resized.

The table. ``make convergence``'s signoff runs at commit 5769a9b (trim_dac
run again in its command form) and its reruns with ``bench/convergence.py``
as committed in ff4af74, eight ngspice runs at a time on 8 cores with
model_agree's five circuits at ss_cold beside it for its last half hour,
so the CPU seconds carry that load. The decks are those that signoff wrote
for trim_dac at its three corners, the offset and trim_carry benches' seeds
1 to 3 at tt, and the trim run's seeds 1 and 2 (its DAC deck's null, from
which the search starts, and its five points with the code held: 129 and
137). Errors are against reltol 1e-5.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - reltol 1e-5
     - Benches' setting, error
     - reltol 1e-4, trtol 7, error
     - CPU s: reltol 1e-5, benches', reltol 1e-4
   * - trim_dac/ff_hot
     - step, uV
     - 79.11
     - +0.24
     - -0.03
     - 803, 119, 598
   * - trim_dac/ff_hot
     - span, mV
     - 10.087
     - +0.028
     - -0.004
     - 803, 119, 598
   * - trim_dac/ss_cold
     - step, uV
     - 99.37
     - -0.29
     - +0.13
     - 858, 112, 606
   * - trim_dac/ss_cold
     - span, mV
     - 12.668
     - -0.037
     - +0.016
     - 858, 112, 606
   * - trim_dac/tt
     - step, uV
     - 88.64
     - +0.21
     - +0.08
     - 824, 129, 584
   * - trim_dac/tt
     - span, mV
     - 11.302
     - +0.027
     - +0.010
     - 824, 129, 584
   * - offset/tt_sample_1
     - offset, uV
     - -33.52
     - -16.15
     - -1.80
     - 396, 73, 266
   * - offset/tt_sample_2
     - offset, uV
     - -736.48
     - +12.93
     - +2.18
     - 396, 66, 305
   * - offset/tt_sample_3
     - offset, uV
     - -104.53
     - +30.59
     - -1.28
     - 405, 69, 287
   * - trim_carry/tt_sample_1
     - carry, uV
     - 70.31
     - +0.16
     - +0.17
     - 570, 87, 410
   * - trim_carry/tt_sample_2
     - carry, uV
     - 82.46
     - +0.30
     - -0.67
     - 577, 93, 395
   * - trim_carry/tt_sample_3
     - carry, uV
     - 83.35
     - +0.09
     - +0.18
     - 538, 91, 384
   * - trim/tt_sample_1/dac
     - null, uV
     - -35.61
     - -16.43
     - -1.47
     - 131, 31, 106
   * - trim/tt_sample_1/offset_0c_1v71
     - offset, uV
     - 31.60
     - +49.12
     - -0.44
     - 434, 69, 312
   * - trim/tt_sample_1/offset_0c_1v89
     - offset, uV
     - 61.43
     - -51.82
     - -2.87
     - 449, 70, 311
   * - trim/tt_sample_1/offset_27c_1v8
     - offset, uV
     - 56.46
     - -15.96
     - -1.72
     - 443, 61, 311
   * - trim/tt_sample_1/offset_85c_1v71
     - offset, uV
     - 55.13
     - +9.16
     - -0.75
     - 423, 73, 319
   * - trim/tt_sample_1/offset_85c_1v89
     - offset, uV
     - 81.11
     - -22.58
     - +0.18
     - 439, 77, 332
   * - trim/tt_sample_2/dac
     - null, uV
     - -736.88
     - +12.18
     - +2.32
     - 132, 32, 92
   * - trim/tt_sample_2/offset_0c_1v71
     - offset, uV
     - -4.21
     - +8.37
     - -2.23
     - 430, 70, 336
   * - trim/tt_sample_2/offset_0c_1v89
     - offset, uV
     - -37.27
     - +54.20
     - -1.50
     - 463, 72, 326
   * - trim/tt_sample_2/offset_27c_1v8
     - offset, uV
     - 21.70
     - +14.35
     - +3.51
     - 440, 67, 317
   * - trim/tt_sample_2/offset_85c_1v71
     - offset, uV
     - 169.68
     - -44.96
     - +1.65
     - 423, 66, 313
   * - trim/tt_sample_2/offset_85c_1v89
     - offset, uV
     - 135.97
     - +135.91
     - +2.01
     - 456, 209, 309

What the table shows:

- trim_dac's step and span and trim_carry's carry are differences of two
  runs at the same conditions, and the error cancels in them: within
  0.30 uV and 0.04 mV at the benches' setting. Those rows are read on a
  converged figure now.
- Every offset is not. At 27 C the benches' error is -16.2 to +30.6 uV (the
  offset bench's seed 3 reads 30.6 uV high), at the drift points -52 to
  +54 uV, and at seed 2, 85 C, 1.89 V +136 uV. The DAC deck's null, where
  the search starts, is off by -16 and +12 uV; the search then finds the
  code on the model, so the code itself may move by a step.
- On reltol 1e-5, seed 1 trims to +56.5 uV and drifts by at most -24.9 uV
  (the benches read +40.5 and +40.2), seed 2 trims to +21.7 uV and drifts
  by at most +148.0 uV at 85 C and 1.71 V (the benches read +36.0 and
  +235.8 at 85 C and 1.89 V). Both stay far inside the rows' 150 uV and
  1 mV, but the benches' figures are not the circuit's to better than
  about 50 uV at the drift points.
- reltol 1e-4 with trtol 7 holds every figure of the table within 3.5 uV.

Cost. That setting took 4.1 to 4.9 times the benches' CPU on every deck
(1.5 times at the worst point, where the benches' own run is slow). Only the
offsets need it: in CI-5 the offset bench took 1,615 CPU-s and the trim
runs' points about 4,800 of the trim bench's 7,134, so at 4.1 and 4.5 times
CI would need about 21,700 more CPU-s, near 2,700 s more on 8 cores,
against a run of about 3,800 s and a bound of 4,200 s. Gear with trtol 7,
the cheapest setting within 15 uV on the three decks tried first, took about
three times the CPU. The benches therefore keep their setting for now,
the convergence row is not built, and ``loop_filter_step_control`` stays in
``signoff/pending`` with this table's worst error.
