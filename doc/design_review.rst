Design review
=============

The plan was reviewed before any circuit was drawn, by engineers who had the
requirements and the plan and nothing else. They worked concrete cases by
hand: headroom, range, stability and start-up at the worst corner, the search
sequence, and the CPU time of the longest run. After the first build the plan
and the built circuits were read again, and the cases were worked on the
ideal loop model. Each fault found is kept below with its fix and the test or
run that covers it. A case that still fails is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With the input shorted the one-bit loop idles in a 1010 pattern. Every
       offset within about 170 uV of the pattern's centre gives the same ones
       count, so the sign search ties on its last bits and a small DC input
       reads as zero.
     - high
     - A first-differenced dither at the comparator, A*(p[n] - p[n-1]),
       driven from the ``dith`` port, with A = 0.5 mV at int2 (0.51 mV at tt
       in ``comparator_dither``) and C2 at 36 pF. In the model this narrows
       the flat stretch from 100 uV to 40 uV and costs the ideal loop 11 dB of
       SQNR (94.4 to 82.9 dB at -6 dBFS), short of the 85 dB sizing target.
     - ``make sizing`` (model, dead-zone sweep); the ``comparator_dither``
       block bench; the ``trim_bench`` cases whose null lies 60 and 120 uV
       from a code; the ``offset_trimmed`` row (``trim`` bench, 10 seeds)
   * - Trim span under 10 mV at the fast corner when code 128 is the exact
       zero, because 1+k1 falls to about 1.51 there.
     - high
     - Zero correction lies halfway between codes 127 and 128, which the
       differential steering DAC gives by itself. The unit is 1/3200 of G1's
       tail, mirrored from the tail's own reference, and G1's pair runs in weak
       inversion, so the step at G1's input moves only 3% from ss to ff.
     - ``trim_span`` and ``trim_step`` rows (``trim_dac`` bench) at all three
       corners; ``g1_gain`` block bench
   * - The trimmed-offset budget left out the one-sided search residual, the
       StrongARM's offset behind the preamp, the Cf2 switch charge and the
       127-to-128 carry error.
     - medium
     - Half-unit test-mode shift (below); DAC units of 100 um2, each bit one
       instance whose ``m`` and ``mult`` are its weight, with its steering
       switches scaled the same way so that every unit sees one drain voltage;
       comparator offset at most 0.15 mV sigma at int2.
     - ``comparator_offset`` block bench over 20 seeds; ``trim_carry`` row
       (``trim_dac``, 20 seeds); ``offset_trimmed`` row (``trim`` bench, whose
       model takes each seed's null from the offset method and each bit's
       weight from the seed's DAC)
   * - ``function_corners`` had no margin at ff_hot (gain error of G1, charge
       on Cf1's plates and the 512-cycle window together reached 2% FS).
     - medium
     - a1 = 0.010, k2 = 0.10 and RL raised to 84 kohm, so G1 is 10.25 at tt
       and 8.3 at ff_hot, r = 1.47 and eps = 2.4%. The Cf1 plate load was
       re-estimated from the drawn size (see the design notes).
     - ``function_corners`` row at all three corners; ``model_agreement``
       row (``model_agree``, model against transistors to 3/4 scale)
   * - The CI budget rested on a guess of the whole-circuit run time.
     - high
     - One whole-circuit run is timed: 5.2 minutes alone at first. DAC bits
       are single instances, the planted fault goes to the ``trim_dac``
       bench, and the benches now use a 20 ns step cap with a raised trtol
       (2.1 to 2.8 times faster, README). The drawn core is simulated with its
       parallel unit transistors merged, without which a run of the core was
       17 times slower. With the model and trim benches the whole CI run
       took 72 minutes (4344 s) and 512 CPU-minutes on 8 cores, over the 30
       minutes and 180 CPU-minutes aimed at (``signoff/pending``). model_agree
       runs its five points in parallel, and the trim bench feeds the search
       a block of 1024 clocks at a time.
     - CI wall time, printed by ``.ci/run`` and recorded in the README
   * - The rule "a1 near b2/G1" read with b2 = 1 - a2 gives a1 near 0.1, a
       60 mV step at G1's input and a 25% gain error.
     - low
     - b2 is read as stage 2's feedback strength k2, as in the passive-active
       loop of Nowacki, Paulino and Goes, "A 1V 77dB-DR 72dB-SNDR 10MHz-BW
       2-1 MASH CT Delta-Sigma M", ISSCC 2016, paper 15.3 (discussion of
       Fig. 15.3.1).
     - ``make sizing`` (V1 swing); ``g1_input_swing`` row (``model_sndr``)
   * - The most-significant-first sign search ends on the last code below the
       null, so it leaves 0 to 1 LSB rather than half an LSB each way.
     - high
     - A unit current that moves to g1p only while ``test`` is high shifts the
       correction down by half a code step during the search, so the search
       ends within half a step of the null in normal mode.
     - ``g1_gain`` block bench (``test_shift_uv`` is half of ``g1_step_uv``);
       the ``trim_bench`` offset cases; ``offset_trimmed`` row (``trim``)
   * - At the low-RC corner k1*dVref was 0.46 V, so a 0.6 V input clipped at
       all ones (28.4% FS on the transistors at ff_hot) and the -6 dBFS tone
       sat 3.7 dB under that corner's reference.
     - high
     - The loop was rescaled: k1 = 0.99 at tt (Cf1 1.21 pF), k2 = 0.20
       (Cf2 71 fF), C2 = 72 pF with the preamp's gates, DAC reference from 32
       to 38 units. The ideal loop converts to 1.21 of full scale at ff within
       2% FS and gives 85.3 to 89.1 dB at -6 dBFS over the RC corners.
     - ``full_scale_ff`` row (``full_scale`` bench, full scale against twice
       half scale at ff_hot); ``make sizing`` (range and tone per RC corner)
   * - Doubling Cf2 without C2 doubles the ripple that one share leaves at
       int2 (0.93 mV against the 0.5 mV dither) and reopens the dead zone,
       about +-60 uV at ss.
     - high
     - C2 doubles with Cf2, so k2*a2 stays at its built value (0.00098
       against 0.00103).
     - ``make sizing`` (shorted-input sweep per RC corner)
   * - With dither the ones count over 65536 clocks still reverses by a count
       or two between 10 uV steps and departs from ideal by up to 50 uV at the
       input, so the first covering test (a monotonic count, no flat stretch
       over 20 uV) cannot hold for a one-bit loop.
     - medium
     - The test is replaced by two figures of the shorted-input sweep: the
       largest count error referred to the input and the number of sign errors
       beyond half a trim step. The trim budget takes the residual of the whole
       search over 600 offsets, not half a step.
     - ``make sizing`` (count error and sign errors per RC corner, search
       residual); the ``trim_bench`` cases near a null; ``offset_trimmed``
       row (``trim``)
   * - With the new coefficients the comparator's gain to the input,
       (1+k1)(1+k2)/G1, rises to 0.23, and the trimmed-offset sum on the worst
       of ten seeds reaches about 160 uV against 150 uV.
     - high
     - Not fixed. The comparator reads 0.116 mV sigma at int2 over 20 seeds
       against the 0.075 mV wanted, and five sizing and switch changes broke
       the dither step or the decision delay. The budget is written at tt with
       each share measured and closes at 136.5 uV only with the search
       residual that one offset in ten exceeds (design notes). The trim
       bench then measured -44.5 to +67.8 uV over its 10 seeds in CI.
     - ``comparator_offset`` block bench over 20 seeds; the budget in
       ``doc/design_notes.rst``; ``comparator_offset_budget`` and
       ``offset_trimmed`` in ``signoff/pending``
   * - The offset and trim_dac benches started int1 from k1 = 0.667 written
       into the deck, which would move every null by 0.2 to 0.5 mV once k1
       changed and bias the trim steps by 1 to 2%.
     - high
     - Start states of both integrators are computed at each corner from
       replicas of R1, Cf1, C1, RL, R2x, Cf2 and C2, and int2's start follows
       the input and the code. Project rows fail a run whose window halves
       differ by more than 5 uV at the input. The trim steps were
       measured again with the new start before the unit was chosen (87.9,
       96.3 and 80.8 uV at tt, ss_cold and ff_hot with k1 = 0.67).
     - rows ``offset_settled``, ``trim_dac_settled`` and
       ``trim_dac_settled_seeds``; ``trim_step`` and ``trim_span`` rows at
       every corner; ``trim_carry`` over 20 seeds
   * - A search run again at each supply and temperature point reads within a
       step of no change, whatever the drift, so ``offset_drift`` could never
       fail.
     - medium
     - The trim bench searches at 27 C and 1.8 V and applies that code at the
       row's supply and temperature.
     - ``offset_drift`` row: each run of the ``trim`` bench searches at 27 C
       and 1.8 V and prints the change at the row's point with that code
