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

After the model and trim build
------------------------------

The third reading found that the SNDR which signs off the modulator is not
quite the SNDR of the circuit, and that CI no longer fits a two-core machine.
The cases below were worked with short runs at tt on one thread. Findings 13,
15, 16, 19 to 21 and 23 wait for the comparator, the drawn macro and the MASH
mode; each of them stands in ``signoff/pending`` until its covering run exists.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The preamp answers an int2 step at the start of the share the wrong
       way first (to -0.65 of its final value at 20 ns) and shows only 0.56 of
       it at the strobe, while the model decides on int2 itself. With that
       response in the model the -6 dBFS SNDR falls to 78.5 dB at tt and
       74.5 dB on ff_hot's parameters.
     - high
     - Not built yet. The comparator is to be redesigned for at least 0.95 of
       a share-time step at the strobe and at most 0.05 the wrong way, and the
       model is to decide on the comparator's measured response.
     - To come: rows ``step_seen`` and ``wrong_way`` at every corner,
       ``model_decisions`` in ``model_agree``, and ``sndr``, ``sndr_stretch``
       and ``g1_input_swing`` on that model
   * - The whole-circuit benches let the solver take decisions. At trtol 14
       with a 20 ns cap, 6 of 39 decisions in 40 clocks at tt went against a
       preamp output of up to 14.7 mV, because the StrongARM regenerated
       across steps of up to 2 ns.
     - high
     - Idle pulse sources put a breakpoint every 200 ps from 3 to 11 ns after
       each falling clk edge, and every 400 ps on to 17 ns, in every
       whole-circuit bench, so the solver steps 20 to 100 ps through each
       regeneration without a global cap. The same 40 clocks then gave none.
       Each bench writes the preamp output, int2 and the decision at every
       strobe and prints the count against the preamp.
     - Row ``decisions_against_preamp`` (``modulator``, every corner); the
       same count printed by ``full_scale``, and by ``model_agree``, whose
       circuits keep the old step control for CI's time limit
       (``model_agree_strobe_steps`` in ``signoff/pending``)
   * - The preamp's cascodes leave saturation at every strobe at ss, 85 C,
       1.71 V with high R and C, which matches the 0.18 mV dither step listed
       at that crossed corner.
     - medium
     - Not built yet. A lower-impedance preamp, or a cascode bias that follows
       the output common mode, comes with the comparator redesign.
     - To come: the comparator's margin printed at the crossed corners and its
       dither step at every locked and crossed corner;
       ``crossed_comparator_dither`` in ``signoff/pending`` until then
   * - The trim DAC's reference mirrors see their drains follow the supply,
       so the 127-to-128 step moves 4.1% over supply at tt and the crossed
       step spread is 1.375 against the 1.28 of R and C alone.
     - medium
     - Not built yet. The mirrors get a cascode, or drains held at the
       diodes' voltage, before the macro is drawn.
     - To come: ``trim_dac`` at 1.71 and 1.89 V at each corner and
       ``make crossed``
   * - The offset, trim_dac, noise and trim benches loaded int2 with an ideal
       10 pF and the preamp's bias branch with an ideal 500 kohm, and three
       model decks used fixed ideal loads or ideal 1 ns edges.
     - medium
     - The comparator itself, held in reset with its bias from the bias block,
       now loads int2 in the noise bench and the model's decks. The model's
       comparator deck is driven by G1 through int2, and the share deck's
       clk, d and db pass kit inverters. In the offset, trim_dac and trim
       benches the held comparator moved the figures by under 1 uV but cost
       40% more CPU a run, which CI's time limit cannot carry, so they keep
       the stand-in for now. How far each figure moved is in the design
       notes.
     - ``noise`` bench; the model's block decks in ``model_sndr``,
       ``model_agree`` and ``trim``; ``loop_filter_comparator_load`` in
       ``signoff/pending``
   * - CI does not fit a two-core machine: 512 to 530 CPU-minutes on 8 cores,
       and 8,723 s when other simulations shared the machine.
     - high
     - The per-bench CPU table in the README, and the levers of the next
       finding. The decisions above cost CPU of their own.
     - The clean-clone run and its per-bench table in the README; ``ci_time``
       in ``signoff/pending`` while the two-core bound is missed
   * - Chopping the preamp at fs/2 would lock the shorted-input 1010 pattern
       over about +-220 uV at the input.
     - high
     - Not built yet. No chopping at fs/2, and any chop period at least 16
       clocks with whole periods in each half of every averaging window.
     - To come: the sizing sweep with the raw offset chopped as built, a
       cocotb case with those parameters, ``offset_trimmed``
   * - Offset cancellation that switches charge on the preamp's gates every
       clock makes them a switched capacitor on int2 (a leak of 0.41 to 0.81
       for 0.15 pF), which raises the comparator's gain to the input.
     - high
     - Not built yet. The leak kappa = 2 R2 Cswitched / Ts stays at most 0.05
       and is measured and carried by the model.
     - To come: a clocked comparator deck reading the mean current from a
       DC-biased int2; the search residual with the leak; ``offset_trimmed``
   * - Storage at the preamp's outputs with the dither sinks ahead of it keeps
       A (p[n+1] - p[n]) and part of the last decision, so the strobe would
       see a second difference of p.
     - medium
     - Not built yet. The storage sees the current bit only, or the dither
       enters after it, and the model's response comes from a clocked deck.
     - To come: that deck with dith 0, 1, 0, 0, 1, 1; ``model_decisions``
   * - The first levers do not close the CI budget: the whole-circuit runs
       alone took 83 to 106 CPU-minutes, and ngspice ran two threads in the
       project's plain decks.
     - high
     - One thread in every deck (signoff's own start-up file already set one
       for the runs it starts), a shooting step that lets the loop-filter
       benches settle in 32 clocks rather than 128, the trim search's null
       from short runs and t = 0 levels rather than two 160-clock
       transients, and thread pools sized from the cores that the run may
       use. Each change is timed in the README. The fine points at the
       strobe cost more than these levers save.
     - The per-bench table and the clean-clone run in the README
   * - One set of 2-1 MASH cancellation coefficients does not hold across
       corners (the D2-to-D1 weight moves +22% at ss and +29% at ff).
     - medium
     - Not built yet. A coefficient set chosen per corner from k1.
     - To come: a ``model_mash`` bench with the mode

After the first bench pass
--------------------------

The fourth reading ran a clean-clone CI of the bench pass and 80-clock
whole-circuit runs at tt on one thread with the extracted core, and read
evaluate and the preamp's outputs around each strobe. One reviewer then read
the changed plan against its own budgets. Findings 24, 25, 32 and 33 wait for
the comparator redesign and stand in ``signoff/pending`` until its runs
exist.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The comparator evaluates again at the rising clk edge: evaluate is
       NOR(clkbuf, done) and done is NOR(clkbuf, doneb), so as clkbuf rises
       through its weak buffer done falls first and evaluate pulses to 1.28
       and 1.44 V at clocks 5 and 7 of an 80-clock run at tt, at the edge
       where the bitstream flop captures d.
     - high
     - Not built yet. done is to be released from a clock that arrives after
       evaluate is held low, with no pulse above 0.2 V at either clk edge.
     - ``extra_evaluations``, now printed by every whole-circuit bench over
       the counted clocks; a row at zero comes with the redesign
       (``comparator_extra_evaluations`` in ``signoff/pending``)
   * - The StrongARM's kick decides small inputs: within 2 ns of the strobe
       the preamp's outputs move by about 1.3 mV toward and through zero,
       because the 64/1 latch pair's charge lands on 225 kohm loads, so one
       decision at tt (1.21 mV) and one at ff_hot (1.08 mV) went against the
       preamp in CI with every step resolved.
     - medium
     - Not built yet. Lower-impedance preamp outputs, a smaller latch pair or
       neutralisation in the redesign, with the kick printed by the block deck
       and carried by the model.
     - ``decisions_against_preamp`` at every corner (listed in
       ``signoff/pending`` while the kick decides); ``model_decisions`` with
       the redesign
   * - Every drift run repeated its seed's block decks, DAC deck, search and
       27 C offset, 169 CPU-s on seed 1 at tt, so the trim bench was about
       45% of CI's CPU.
     - high
     - Each trim run finds its code once at 27 C and 1.8 V and holds it at
       27 C and 1.8 V and at 0 and 85 C at 1.71 and 1.89 V, two ngspice
       processes at a time; a point that fails to simulate fails the run. 10
       runs in place of 50, each 529 to 757 CPU-s at tt with the machine
       loaded.
     - ``offset_trimmed``, ``offset_drift`` and ``trim_settled`` on the
       ``trim`` bench; ``tests/test_trim_points.py`` (the five decks differ
       only in their temperature and supply, the worst point in either
       order, a failing point)
   * - Step control at the strobe: breakpoints every 200 ps to 11 ns and
       400 ps to 17 ns resolve every decision, 400 ps throughout gave the same
       bitstream at tt, no breakpoints took 9 of 79 decisions against the
       preamp, and copies of the latch's difference on capacitors do not
       replace breakpoints. model_agree's circuits ran without them.
     - medium
     - The gap was chosen at ss_cold, where the latch is slowest: 400 ps
       throughout gave the same bitstream as the old window, 0 of 575 bits
       apart, for 20% less CPU. The modulator and full_scale benches carry
       it from the first counted clock. At ff_hot gaps of 0.6 and 1 ns let
       the solver take 7 and 17 decisions on up to 31 mV, so 400 ps stays.
       model_agree's fifteen circuits carry it only in ``make
       agree_resolved``: the clean-clone run CI-4 with it took 4583 s, over
       the 4,200 s bound, and read 0.78 %FS at every corner with 1, 0 and 1
       decisions against the preamp (the kick). Each corner now has its own
       grid for ``make agree_resolved`` (0.6 ns at tt, 1 ns at ss_cold,
       0.4 ns at ff_hot, each window 3 to 6 ns past the corner's slowest
       decision); at ss_cold it took no decision against the preamp in 2560
       and 3,355 CPU-s against 5,365 with the 400 ps grid. It is not in CI.
     - ``decisions_against_preamp`` and ``extra_evaluations`` printed by
       ``modulator``, ``full_scale`` and ``model_agree``; the ss_cold pair,
       the gap table and CI-4 in the design notes;
       ``model_agree_strobe_steps`` in ``signoff/pending``
   * - CI sat at 6,776 s of its 7,200 s limit after model_agree's
       breakpoints and the loop-filter benches' comparator were cut, and no
       bench structure with the specification's whole-circuit runs fits two
       cores.
     - high
     - Every landing's clean-clone run must end inside 4,200 s on 8 cores
       and aims at 3,600 s. The trim restructure, the 400 ps gap, settling
       clocks without breakpoints, full_scale's two transients as two
       processes and a carry bench at two codes pay for the preamp load and
       for the breakpoints of the modulator and full_scale benches. With KLU
       and pytest and the core configuration beside the dsm configuration
       they do not pay for model_agree's as well: the clean-clone run CI-4
       took 4583 s with them. The two-core figure is recorded from the CPU
       time, with no bound.
     - The per-bench table of the clean-clone run in the README, written by
       ``tools/run_times.py`` from the run's own folders; ``ci_time`` in
       ``signoff/pending`` while 3,600 s is missed
   * - Sixty minutes does not hold with the levers named: the project's
       576-clock runs with 200 ps breakpoints took 2.2 CPU-s a clock, and the
       held comparator cost 75 to 102% a run, not 40%.
     - high
     - The budget is measured, not estimated: every deck prints its own
       simulation's CPU, and the README's table comes from the final run's
       folders. The loop-filter benches carry the preamp alone, which is what
       loads int2 while the latch is held (12% over the ideal elements, half
       the held comparator's cost). full_scale starts its transients together.
     - The README's per-bench table; the held-comparator comparison in the
       design notes
   * - The later work is bounded by a run that may not exist: the bench work
       could land near 100 minutes, after which the comparator and the drawn
       blocks could never land.
     - high
     - One fixed bound for every landing, 4,200 s on a clean clone measured
       by its developers, with each work item's share stated.
     - The clean-clone run recorded in the README at each landing
   * - Five parallel points in each trim run fight signoff's own parallelism,
       a failed point fails the run only after the others finish, the block
       measurement reads a header from an environment that the run rewrites,
       and no row holds trim.settle_uv.
     - medium
     - At most two ngspice processes a trim run, the first failure stops the
       other, each point's deck is the run's own header with only its
       ``.temp`` and ``.param vdd`` lines changed and its log echoes what
       ngspice ran at, the block measurement takes its header as an argument,
       and the trim bench's time limit comes from a run under load.
     - Project row ``trim_settled`` (5 uV, 10 seeds);
       ``tests/test_trim_points.py``
   * - The strobe window was fixed before the comparator that it must
       resolve: a decision slower than 17 ns at ss_cold would regenerate past
       it, and extra evaluations at the rising clk edge are counted on steps
       that the solver chooses.
     - medium
     - Not built yet. The redesign sets the window's end from its own
       slowest decision at ss_cold and the crossed corners, reads the kick
       over the same window and adds breakpoints across the rising clk edge.
     - To come with the comparator's rows
   * - A clocked deck as short as the six-bit dither sequence holds zero or
       one chop edge, so it cannot read the leak or the offset of a chopped
       preamp.
     - medium
     - Not built yet. The clocked deck runs at least one whole chop period
       after it settles, with the dither sequence repeated, and takes the
       leak and the offset as means over whole periods.
     - To come: the clocked comparator deck
       (``comparator_cancellation_bounds`` in ``signoff/pending``)
   * - The loop-filter benches' step control (reltol 1e-3, trtol 20, a 20 ns
       cap), checked at tt only, misreads the offset at seed 2, 85 C and
       1.89 V by about 136 uV, and settings between it and reltol 1e-5 err
       by tens of uV either way; the halves' difference does not show it.
     - high
     - Partly built. ``make convergence`` runs every loop-filter deck that CI
       runs at the benches' setting, at reltol 1e-5 and at reltol 1e-4 with
       trtol 7, with signoff's start-up file, and writes each figure's error
       and each run's CPU. The error is a standing offset of int1 (6 to
       8 uV at 27 C), a charge error near 8 aC a clock; fine points across
       the p1 and p2 edges did not remove it, and only the truncation
       tolerance does. reltol 1e-4 with trtol 7 holds the decks measured so
       far within 2.2 uV but costs about five times the CPU, which CI's
       4,200 s cannot hold, so the benches keep their setting and the
       convergence row is not built.
     - ``make convergence`` and its table in the design notes ("Loop-filter
       figures against reltol 1e-5"); ``loop_filter_step_control`` in
       ``signoff/pending``
