# dsm

dsm is a SKY130 hard macro: a second-order passive-active continuous-time
delta-sigma modulator for the DC-coupled ECG and bioimpedance channel of a
wearable patch. It converts a differential input of +-0.6 V full scale into a
one-bit stream at 4.096 MHz (OSR 512 for a 4 kHz band). Two RC integrators do
the filtering and a resistor-loaded pair G1 sits between them, so the loop has
no opamp. A preamplified StrongARM comparator supplies most of the loop gain
through its processing gain. An 8-bit current-steering trim inside G1 cancels
the input offset, a test mode shorts the input so that a search can set that
trim, and a first-differenced dither at the comparator keeps the loop out of
its idle patterns.

```
             test               G1 + trim[7:0]
 vinp -[series sw]- R1 -+- int1p -+  (core)   +- R2 -+- int2p -+      dith
                        C1        > gm, RL    |      C2        preamp > StrongARM - SR - d --+- DFF - bs
 vinn -[series sw]- R1 -+- int1n -+           +- R2 -+- int2n -+            (clk)            |
   vcm -[shunt sw, test]      Cf1 +-dVref <> C1 (p1/p2)     Cf2 +-dVref <> C2                 |
                              +------------- reference switches <----------------------------+
 clk - phases - p1, p2 and complements       ibias - bias - G1 tail, trim units, preamp tail
```

## Results

The core (R1, G1 and its trim DAC) is drawn, and every bench simulates its
extracted netlist with the other blocks on the schematic with estimated wire
loads. Model rows come from the Python model with every parameter measured by
block decks at the same corner on that netlist. Items still open are listed
in `signoff/pending`, which every run prints. Only `SIGNOFF PASS` is signed
off.

Every figure below comes from the clean-clone CI run of commit 37051ae
("CI-9", `bash .ci/run` in a fresh clone, 8 cores, nothing else running; CI-7
ran the same way with an empty HOME). It passed: SIGNOFF PASS on `signoff/core.toml` and SIGNOFF OPEN
on `signoff/dsm.toml` with only `decisions_against_preamp` open, in 3826 s.
Every row's figure is the one that CI-5 (commit b5968a4), CI-6, CI-7 and CI-8 read. The
runs before it are recorded under CI time below. The offsets are read with
the loop-filter benches' step control, which misreads them against reltol
1e-5 by up to 31 uV at 27 C and 136 uV at the drift points (the convergence
table in the design notes; `loop_filter_step_control` in `signoff/pending`).

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical | at most 2 %FS | 1.23 %FS | tt, quarter scale | met |
| function_corners | at most 2 %FS | 1.25 %FS (1.23 tt, 0.52 ss_cold) | ff_hot | met |
| power | at most 130 uW | 56.1 uW | tt | met |
| decisions_against_preamp (project) | 0 | 1 at ff_hot (1.15 mV), 0 at tt and ss_cold | quarter scale | pending, the comparator's own |
| offset_untrimmed_sigma | at most 2000 uV | 360 uV sigma | tt, 20 seeds, code 128 | met |
| offset_settled (project) | at most 5 uV | 0.93 uV | tt, 20 seeds | met |
| offset_trimmed | within +-150 uV | -47.4 to +51.5 uV | tt, 10 seeds | met |
| offset_trimmed_tight (stretch) | within +-100 uV | -47.4 to +51.5 uV | as above | met |
| offset_drift | within +-1000 uV | -97.2 to +235.8 uV | 10 seeds, 0 and 85 C at 1.71 and 1.89 V, code held from 27 C | met |
| trim_settled (project) | at most 5 uV | 2.36 uV | tt, 10 seeds, five points each | met |
| trim_span | at least 10 mV | 10.11 mV (11.33 tt, 12.63 ss_cold) | ff_hot, 27 C | met |
| trim_step | 60 to 100 uV | 79.4 to 99.1 uV (88.86 tt) | 27 C | met |
| trim_carry (project) | above 0 uV | 70.5 to 109.8 uV | tt, 20 seeds, trim_carry bench | met |
| trim_dac_settled, trim_dac_settled_seeds (project) | at most 5 uV | 3.43 uV at ff_hot, 0.97 uV over 20 seeds | 27 C | met |
| noise | at most 8 uVrms | 6.33 uVrms (5.75 tt, 5.20 ff_hot) | ss_cold, 85 C, .noise estimate | met |
| sndr | at least 72 dB | 83.16 dB (85.65 tt, 85.56 ss_cold) (74.5 dB at ff_hot with the comparator's measured response) | ff_hot, -6 dBFS, model | met |
| sndr_stretch (stretch) | at least 80 dB | 83.16 dB | ff_hot, model | not shown for the built comparator (74.5 dB at ff_hot with its measured response) |
| g1_input_swing | at most 80 mVpp | 69.0 mVpp (56.2 tt, 50.4 ss_cold) | ff_hot, model | met |
| model_agreement | at most 2 %FS | 1.17 %FS (0.78 ss_cold, 0.78 ff_hot) | tt, circuits without strobe breakpoints | met, `model_agree_strobe_steps` pending |
| full_scale_ff (project) | at most 2 %FS | 0 %FS (means 0.8125 and 0.40625) | ff_hot | met |
| trim_bench, trim_reset, trim_routed, trim_setup, trim_hold | as before | 0, 0, 0, 17.03 ns, 0.149 ns | RTL and flow | met |
| core (signoff/core.toml) | DRC, LVS, G1 gain at least 8 | SIGNOFF PASS | extracted core | SIGNOFF PASS |

Each whole-circuit run prints the decisions taken against a preamp output
over 1 mV and the extra evaluations at the rising clk edge, over the 512
counted clocks. The modulator and full_scale runs put a breakpoint every
400 ps from 3 to 17 ns after each strobe of the counted clocks, so the solver
takes none of their decisions. model_agree's fifteen circuits run without
them in CI, and their solver took 306 to 363 of 2560 decisions a corner
against the preamp in CI-5, CI-7, CI-8 and CI-9. With the breakpoints (CI-4, commit 9fbbe07) the
agreement read 0.78 %FS at every corner, with 1, 0 and 1 decisions against
the preamp at tt, ss_cold and ff_hot (1.12 and 1.11 mV, the kick), but that
run took 4583 s.

The four planted faults were caught in CI-9: `tests/faults/c1_plates_short.patch`
(C1 with 23 unit plates a half in place of 33) makes `g1_input_swing` fail,
`tests/faults/trim_count_short.patch` makes `trim_bench` report failed
checks, `tests/faults/trim_msb_swapped.patch` makes `trim_span` fail, and
`tests/faults/dac_bits_swapped.patch` makes LVS of the core fail.

### CI time

CI-9 (commit 37051ae) took 3826 s of wall time and 494.6 CPU-minutes (the
shell's `times` over every child) on 8 cores with nothing else running,
inside the 4,200 s that a landing must keep but over the 3,600 s aim. Its
simulations printed 28,309 CPU-s, so two cores would need at least 3.9
hours. Since CI-8 (commit 362d61d, 2646 s, 336.3 CPU-minutes, 19,028
CPU-s) only the README, the datasheet and the pending list's text changed:
the same decks took 49% more CPU (model_agree 7,934 against 6,427 CPU-s, trim 8,248 against 4,783,
modulator 3,374 against 2,167) with the same figures, so the spread of the
two runs is the machine's. CI-9 is slower than CI-6 (commit d6e870d,
3807 s, 464.3 CPU-minutes, 26,408 CPU-s), whose benches were heavier; CI-7
(commit 817bf0d) took 2883 s and 366.9 CPU-minutes. CI-10 (commit 17ea8ec,
README, datasheet and pending text only after CI-9) took 2848 s and 366.5
CPU-minutes, 20,923 CPU-s in the simulations (model_agree 6,332, trim 5,691,
modulator 2,498, trim_carry 2,100, full_scale 1,750, offset 1,161, trim_dac
367, model_sndr 365; faults 152 s after the dsm rows), with the same
figures. Two things made CI-7
and CI-8 shorter than CI-6, and only the first is the project's:

- The faults took 182 and 183 s after the dsm rows, against 319 to 420 s:
  trim_dac is one start run and five transients side by side, so
  `trim_msb_swapped`'s reruns of it took at most 52 and 58 s against 145 s,
  and the trim bench's checks run in three processes (74 and 54 s against
  201 s for `trim_count_short`).
- Benches that did not change took 22 to 39% less CPU in CI-8 than in CI-6
  (model_agree 6,427 against 8,291 CPU-s, modulator 2,167 against 3,546,
  full_scale 1,411 against 1,961) with the same figures, and the loop-filter
  decks 8 to 34% less, which points to the machine, not to the project.
  CI-9 then ran this tree at 3826 s: a landing is sized for the slowest
  machine seen, not for CI-8's.

The runs before them: CI-5 (commit b5968a4) took 3870 s; CI-4 (commit
9fbbe07) carried the strobe breakpoints in model_agree's fifteen circuits as
well, with KLU: 4583 s and 562.9 CPU-minutes, model_agree alone 16,569 CPU-s
against 8,434 in CI-5. CI-2 (commit 4389455, configurations one after the
other, Sparse 1.3, full_scale in one process) took 4439 s; CI-3 (commit
3ac2c75, configurations under `make -j`) reached about 3,810 s but the trim
flow's make took the jobserver and failed.

The tables below are `tools/run_times.py` on CI-9's own folders: CPU is what
each run's simulations printed, wall is summed over the runs of a bench, and
runs without ngspice print no CPU line.

`build/signoff/core`:

| Bench | Runs | CPU s of the simulations | Wall s, summed over runs | Longest run, s |
|---|---|---|---|---|
| spec/core_gain | 3 | 0 (3 runs print none) | 62 | 22 |
| faults | 1 | 0 (1 runs print none) | 52 | 52 |
| all | 4 | 0 | 114 | |

`build/signoff/dsm`:

| Bench | Runs | CPU s of the simulations | Wall s, summed over runs | Longest run, s |
|---|---|---|---|---|
| spec/trim | 10 | 8248 | 7651 | 884 |
| spec/model_agree | 3 | 7934 | 5113 | 1722 |
| spec/modulator | 3 | 3374 | 4540 | 1559 |
| spec/trim_carry | 20 | 2470 | 2540 | 161 |
| spec/offset | 20 | 2018 | 2196 | 136 |
| spec/full_scale | 1 | 2123 | 1110 | 1110 |
| spec/trim_dac | 3 | 656 | 497 | 192 |
| spec/model_sndr | 3 | 606 | 504 | 191 |
| faults/trim_msb_swapped/run/spec/trim_dac | 3 | 467 | 178 | 70 |
| faults/c1_plates_short/run/spec/model_sndr | 3 | 404 | 187 | 81 |
| faults | 3 | 0 (3 runs print none) | 383 | 163 |
| spec/trim_flow | 1 | 0 (1 runs print none) | 280 | 280 |
| spec/trim_bench | 1 | 0 (1 runs print none) | 109 | 109 |
| faults/trim_count_short/run/spec/trim_bench | 1 | 0 (1 runs print none) | 71 | 71 |
| spec/noise | 3 | 9 | 22 | 8 |
| spec/trim_reset | 1 | 0 (1 runs print none) | 0 | 0 |
| all | 79 | 28309 | 25382 | |

### Changes timed for CI

Each change below was timed on runs at tt (no mismatch unless a seed is
named) on a shared machine, so only runs made side by side compare well. The
design notes give the full runs.

| Change | Bench | Before, CPU s | After, CPU s | Figures before and after |
|---|---|---|---|---|
| Five points in one trim run, code found once (was a run a point) | trim, seeds 1 and 2 | 50 runs, 10,019 in CI | 410 and 493 a seed | the same figures to the printed digit |
| Preamp in place of 10 pF and 500 kohm at int2 | offset | 49 | 55 | offset 52.56 and 52.34 uV (held comparator 51.89 uV, 134 CPU-s) |
| The same | trim_dac | 106 | 114 | step 88.861 and 88.857 uV (held comparator 88.850 uV, 306 CPU-s) |
| Carry rows from codes 127 and 128 only | trim_carry against trim_dac, seed 1 | 117 | 78 | carry 70.469 uV in both |
| 400 ps breakpoints throughout in place of 200 ps to 11 ns | modulator, ss_cold | 1495 | 1203 | the same bitstream, 0 decisions against the preamp in both |
| No breakpoints in the 64 settling clocks | modulator, tt | 1167 | 1104 | mean 0.16406 and 0.16797; 1 and 0 decisions against the preamp |
| Strobe breakpoints in model_agree's circuits | model_agree, one circuit | about 360 | 1019 to 1221 | 0.78 %FS at ss_cold with them; not kept for CI |
| Full and half scale as two processes | full_scale, ff_hot | two transients in one process | 790 s wall each, side by side | 0.78 and 1.17 %FS (three changes at once, design notes) |
| KLU in place of Sparse 1.3 (whole-circuit and model block decks) | one model_agree circuit with the strobe grid, 80 clocks, four runs side by side | 117.8 | 103.5 | modulator at tt: 825 and 705 CPU-s, mean 3 counts apart in 512 (0.06 and 1.23 %FS), power 56.14 and 56.06 uW |
| The same | offset, 20 seeds | 1353 | 1335 | every seed's offset alike to six digits; the loop-filter benches keep Sparse |
| Strobe grid of 0.6 or 1 ns in place of 0.4 ns | one model_agree circuit, ff_hot | 789 (KLU) and 890 | 692 (KLU) and 704 | 7 and 17 decisions against the preamp (up to 31.5 mV) against 1 (1.1 mV); not kept |
| Strobe grid in model_agree's fifteen circuits, with KLU (CI-4) | model_agree, whole run | 9,498 (CI-2) | 16,569 | 0.78 %FS at every corner; CI 4583 s; not kept for CI |
| pytest and the core configuration beside the dsm configuration | make test | one after the other | side by side, no jobserver | the trim flow's rows met in CI-4 and CI-5 |
| trim_dac as one start run and its five transients side by side (was one deck) | trim_dac, tt, alone | 177 in CI-6, 279 s wall | 134, 49 s wall | CI-6's step, span and settling to the printed digit |
| The trim bench's six cocotb tests in three Icarus processes | trim_bench | 224 s wall | 73 s wall | no miss in either |
| Each corner's strobe grid (0.6 ns at tt, 1 ns at ss_cold, 0.4 ns at ff_hot) in place of 400 ps everywhere | model_agree, ss_cold | 5,365 (CI-4) | 3,355 | 0 decisions against the preamp, 0.78 %FS; not in CI yet |
| reltol 1e-4 with trtol 7 in the loop-filter decks (convergence table) | offset, trim points, trim_dac, trim_carry | 61 to 129 a deck | 266 to 606 a deck | every figure within 3.5 uV of reltol 1e-5 against up to 136 uV; not kept for CI's time |

The model's block decks, which every model_sndr, model_agree and trim run
repeats, took 150 CPU-s of a model_sndr run at tt (the three comparator
threshold decks 117 s, the G1 deck 39 s). They were not made cheaper: the
threshold decks' bisections set the model's comparator offset and dither to
about 10 uV at int2, and fewer steps would coarsen that.

## Getting started

The machine needs ngspice, Magic, the SKY130A PDK under `$PDK_ROOT`, Python 3
with NumPy, and `signoff`, the project's sign-off tool (on the PATH). `signoff`
judges every bench against the specification's limits. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make modulator` | The main job: the whole circuit converts a quarter-scale DC input at the typical corner and prints the bitstream mean, its ideal value and the error |
| `bash .ci/run` | Installs the Python packages, runs the tests (`make test`: the core's layout and extraction, then pytest and `signoff run` on each configuration in `signoff/` side by side) and prints CI's wall and CPU time and the time of every bench from the run's own folders (`tools/run_times.py`) |

Other targets: `make layout` draws the core in Magic and writes its merged
extraction, `make png` redraws `doc/core_layout.png` from the layout,
`make sizing` runs the loop model's sizing script, `make blocks` runs the
block benches (G1, trim DAC steps, phases, switches, comparator offset over 20
seeds and its dither steps), `make crossed` runs them at the crossed
corners, `make agree_resolved` runs model_agree with each corner's strobe grid
(a 400 ps grid at every corner took 16,569 CPU-s in CI-4, too long for CI),
`make convergence` runs every loop-filter deck that CI runs again at
reltol 1e-5 and writes the convergence table
(`build/convergence/table/table.rst`, about an hour on 8 cores), and
`make plots` redraws the datasheet's curves from the model at each corner. `python3 bench/trim/make_cases.py` writes the trim bench's
parameter sets (`tests/cases/trim_params.json`) from the trim command's block
runs.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | analog supply |
| clk | in | CMOS | 4.096 MHz clock, share while high, precharge while low |
| vinp, vinn | in | CM 0.9 V | input, +-0.6 V differential full scale |
| refp, refn | in | 1.35 V, 0.45 V | dVref = refp - refn = 0.9 V |
| ibias | in | 1 uA into the pin | bias current |
| trim7 ... trim0 | in | CMOS, static | trim code, offset binary; zero correction lies between 127 and 128 |
| test | in | CMOS | high: input disconnected, R1 tied to VCM, trim shifted down half a code |
| dith | in | CMOS, one bit a clock | dither bit, changed after the rising edge of clk; low means no dither |
| bs | out | CMOS | bitstream, changes after the rising edge of clk; high reads positive |

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: int1, core (R1, G1, trim DAC), int2, comparator, refsw, phases, bias, and the top `dsm` |
| `rtl/` | the trim search with its dither LFSR, SystemVerilog |
| `layout/` | the Magic script that draws the core, and the script that renders its PNG |
| `flow/` | the trim search through the stock OpenROAD flow (sky130hd) and its timing script |
| `bench/` | ngspice decks of the specification's rows and their post-processing, their shared circuit, replicas and start states; `bench/model/` the model's block decks, `bench/trim/` the trim bench, the cocotb bench of the search and its reset test, `bench/blocks/` the block benches, `bench/crossed.toml` the crossed corners |
| `model/` | the modulator model, its parameters from block decks, the ideal loop and its sizing script |
| `tools/` | measurement code used by the benches, the merge of the core's extracted netlist, the flow's report reader and the datasheet's curves |
| `signoff/` | the configurations (`dsm.toml`, `core.toml`), the locked limits and the pending list |
| `tests/` | pytest, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, the datasheet's curves and the drawn core |
