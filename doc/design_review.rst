Design review
=============

The plan was reviewed before any circuit was drawn, by engineers who had the
requirements and the plan and nothing else. They worked concrete cases by
hand: headroom, range, stability and start-up at the worst corner, the search
sequence, and the CPU time of the longest run. A second reading of the plan
later added two range and trim cases. Each fault found is kept below with its
fix and the test or run that covers it. A case that still fails is listed in
``signoff/pending``.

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
       block bench; the ``offset_trimmed`` row (pending, trim search not built)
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
     - ``comparator_offset`` block bench over 20 seeds; carry step printed by
       ``trim_dac``; ``offset_trimmed`` row (pending)
   * - ``function_corners`` had no margin at ff_hot (gain error of G1, charge
       on Cf1's plates and the 512-cycle window together reached 2% FS).
     - medium
     - a1 = 0.010, k2 = 0.10 and RL raised to 84 kohm, so G1 is 10.25 at tt
       and 8.3 at ff_hot, r = 1.47 and eps = 2.4%. The Cf1 plate load was
       re-estimated from the drawn size (see the design notes).
     - ``function_corners`` row at all three corners
   * - The CI budget rested on a guess of the whole-circuit run time.
     - high
     - One whole-circuit run is timed: 5.2 minutes alone and about 7 while
       other benches share the cores. DAC bits are single instances, the
       offset and trim benches start int1 at its settled state and run 128
       cycles, and the planted fault goes to the ``trim_dac`` bench. The
       whole CI run took 17 minutes on 8 cores.
     - CI wall time, printed by ``.ci/run`` and recorded in the README
   * - The rule "a1 near b2/G1" read with b2 = 1 - a2 gives a1 near 0.1, a
       60 mV step at G1's input and a 25% gain error.
     - low
     - b2 is read as stage 2's feedback strength k2, as in the passive-active
       loop of Nowacki, Paulino and Goes, "A 1V 77dB-DR 72dB-SNDR 10MHz-BW
       2-1 MASH CT Delta-Sigma M", ISSCC 2016, paper 15.3 (discussion of
       Fig. 15.3.1).
     - ``make sizing`` (V1 swing); ``g1_input_swing`` row (pending)
   * - At the low-RC corner k1*dVref is about 0.46 V, so the bitstream
       clips at all ones for inputs between 0.46 V and the 0.6 V full scale.
       No row of the specification sees it, because the function rows use
       quarter scale.
     - high
     - Not fixed. The kit's R and C corners move R1*Cf1 by a factor of 1.67
       from ss to ff. Raising Cf1 until ff reaches 0.6 V puts k1 near 0.9 at
       tt, which in the model costs several dB of SQNR and drives G1's input
       toward 80 mVpp with dither, and leaves under 2% of the trim window for
       the step's own spread. Note that at tt too a 0.6 V input needs a mean
       of 1.0. A Cf1 range bit set at test would cure it but
       changes the ports. The model shows that the loop does not go unstable
       beyond full scale, it only clips.
     - ``make sizing`` (overload per RC corner); project row
       ``full_scale_ff`` in ``signoff/pending``
   * - The most-significant-first sign search ends on the last code below the
       null, so it leaves 0 to 1 LSB rather than half an LSB each way.
     - high
     - A unit current that moves to g1p only while ``test`` is high shifts the
       correction down by half a code step during the search, so the search
       ends within half a step of the null in normal mode.
     - ``g1_gain`` block bench (``test_shift_uv`` is half of ``g1_step_uv``);
       ``offset_trimmed`` row (pending, trim search not built)
