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

The last clean-clone CI run that finished was the one of the model and trim
build (SIGNOFF PASS on both configurations, 4344 s). The tree since then
resolves every decision of the whole circuit at the strobe, and a clean-clone
run of it was stopped after 57 minutes of the dsm configuration, on course for
about 140 minutes, over CI's limit. The tree was then cut to fit (model_agree
without the strobe breakpoints, the loop-filter benches without the held
comparator, a cheaper comparator deck). Its own clean-clone run (commit
48dc942) passed pytest and `signoff/core.toml` and had run 50 minutes of the
dsm configuration (the modulator, offset, trim and model_sndr runs and three of trim_dac's) when it
had to be stopped unfinished. Each figure below names the run that gave it:
"CI-final" is that run, "CI-stopped" the first one (commit 4119995), "sim" a
`signoff sim` run of the final tree, and "CI-last" the last finished CI run,
for rows whose benches did not change in a way that moves them.

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_typical | at most 2 %FS | 1.23 %FS | tt, quarter scale | CI-final | met |
| function_corners | at most 2 %FS | 1.23 %FS (0.13 ss_cold, 0.86 ff_hot) | tt | CI-final | met |
| power | at most 130 uW | 56.2 uW | tt | CI-final | met |
| decisions_against_preamp (project) | 0 | 1 at tt (1.21 mV), 1 at ff_hot (1.08 mV), 0 at ss_cold | quarter scale | CI-final | pending, the comparator's own |
| offset_untrimmed_sigma | at most 2000 uV | 360 uV sigma | tt, 20 seeds, code 128 | CI-final | met |
| offset_settled (project) | at most 5 uV | 0.87 uV | tt, 20 seeds | CI-final | met |
| offset_trimmed | within +-150 uV | -18.9 to +51.8 uV | tt, 10 seeds | CI-final | met |
| offset_trimmed_tight (stretch) | within +-100 uV | -18.9 to +51.8 uV | as above | CI-final | met |
| offset_drift | at most 1000 uV | -97.4 to +246.5 uV | 10 seeds at 0 and 85 C, 1.71 and 1.89 V | CI-final | met |
| trim_span | at least 10 mV | 10.11 mV (11.33 tt, 12.63 ss_cold) | ff_hot, 27 C | sim | met |
| trim_step | 60 to 100 uV | 79.3 to 99.1 uV (88.86 tt) | 27 C | sim | met |
| trim_carry (project) | above 0 uV | 70.5 to 109.8 uV | tt, 20 seeds | sim | met |
| trim_dac_settled, trim_dac_settled_seeds (project) | at most 5 uV | 3.15 uV at ff_hot, 1.30 uV over 20 seeds | 27 C | sim | met |
| noise | at most 8 uVrms | 5.75 uVrms at tt (6.28 ss_cold in CI-last, before the preamp's noise was read) | 85 C, .noise estimate | sim | met |
| sndr | at least 72 dB | 83.80 dB (85.48 tt, 85.90 ss_cold) | ff_hot, -6 dBFS, model | CI-final | met |
| sndr_stretch (stretch) | at least 80 dB | 83.80 dB | ff_hot, model | CI-final | met |
| g1_input_swing | at most 80 mVpp | 66.4 mVpp (58.7 tt, 50.5 ss_cold) | ff_hot, model | CI-final | met |
| model_agreement | at most 2 %FS | 1.17 %FS (CI-last, same step control) | ff_hot | CI-last | met |
| full_scale_ff (project) | at most 2 %FS | 0.78 %FS (means 0.8125 and 0.4023) | ff_hot, strobe window to 11 ns | sim | met |
| trim_bench, trim_reset, trim_routed, trim_setup, trim_hold | as before | 0, 0, 0, 17.03 ns, 0.149 ns | RTL and flow, unchanged | CI-last | met |
| core (signoff/core.toml) | DRC, LVS, G1 gain at least 8 | SIGNOFF PASS, G1 8.21 (10.23 tt) | extracted core | CI-final | SIGNOFF PASS |

The planted faults are unchanged: `tests/faults/c1_plates_short.patch`
(C1 with 23 unit plates a half in place of 33) makes `g1_input_swing` fail,
`tests/faults/trim_count_short.patch` makes `trim_bench` report failed
checks, `tests/faults/trim_msb_swapped.patch` makes `trim_span` fail, and
`tests/faults/dac_bits_swapped.patch` makes LVS of the core fail. The core's
fault was caught in the stopped run; the other three were not reached there.

### Run times

Every ngspice run that `signoff` starts already ran one thread: its start-up
file sets `num_threads=1`, and the modulator bench at tt ran at 100% of one
core (387 CPU-s in 388 s). The project's decks now set it too, so plain
ngspice runs match. In a plain run two threads had cost 37.1 CPU-s for 40
clocks of the whole circuit against 29.4 s with one, with the same decisions.

The changes below were timed with `/usr/bin/time` on runs at tt with no
mismatch unless a seed is named, on the extracted core with the other blocks
on the schematic. The machine was shared with other runs, so only runs made
side by side compare well.

| Change | Bench | Before, CPU s | After, CPU s | Figures before and after |
|---|---|---|---|---|
| Comparator held in reset as int2's load in place of 10 pF and 500 kohm | offset | 133 | 233 | offset 49.19 and 49.99 uV |
| The same | trim_dac | 269 | 544 | step 88.83 and 88.79 uV, span 11.322 and 11.317 mV |
| The same, and G1 driving the model's comparator deck | model_sndr | 164 | 229 | SNDR 85.82 and 85.48 dB |
| Shooting step at the start, settle 128 to 32 clocks (both decks side by side) | offset, seed 1 | 189.0 | 116.3 | offset -54.46 and -49.69 uV, settle 2.47 and 0.86 uV |
| The same | trim_dac | 469.6 | 246.6 | step 88.79 and 88.96 uV, span 11.32 and 11.34 mV, settle 2.94 and 0.99 uV |
| The same, three corners | trim_dac | 1480 | 868 | step 99.04 and 99.08 uV at ss_cold, span 10.11 and 10.12 mV at ff_hot |
| Search null from the drift runs and t = 0 levels, pools sized from the cores | trim, seed 1 at 85 C and 1.89 V | 860 | 569 | code 129 and 129, trimmed 35.66 and 40.48 uV, drift 21.39 and 18.02 uV |
| KLU in place of Sparse 1.3 | offset | 131.5 | 131.1 | offset within 0.001 uV; not kept |
| The same | whole circuit, 40 clocks with fine points | 61.8 | 66.9 | same decisions; not kept |
| Breakpoints at each strobe (200 ps to 11 ns, 400 ps to 17 ns) | modulator | 387 | 1262 | mean error 0.84 and 1.23 %FS; 6 of 39 decisions against the preamp in 40 clocks, then 1 of 575 (1.21 mV, the comparator's own) |
| The same | modulator, ss_cold | | 1277 | mean error 0.13 and 0.13 %FS, no decision against the preamp |
| Breakpoints in the model's comparator deck in place of a 0.2 ns cap | model_sndr, tt and ss_cold (CPU of its simulations) | 213 and 196 | 141 and 141 | the same thresholds within 0.005 uV and dither steps within 0.02 uV, the same SNDR |
| Held comparator taken out of the loop-filter benches again | trim, seeds 1 and 2 at 85 C and 1.89 V | 436 | 312 and 297 | trimmed 40.48 and 40.68 uV, drift 18.02 and 18.06 uV on seed 1 |
| Strobe breakpoints left out of model_agree's circuits | model_agree, one circuit | about 1300 | about 400 | agreement 0.39 %FS with them at ff_hot, 1.17 %FS without (CI-last) |

### CI time by bench

Every `signoff` run is single-threaded ngspice, so the CPU of a bench is close
to the sum of its runs' wall times on a machine that is not oversubscribed.
The table takes each bench's CPU seconds a run from the runs above and from
the stopped clean-clone run, times the runs that the configuration asks for.
It is an estimate, not a profile of one finished run.

| Bench | Runs | CPU s a run | CPU-minutes |
|---|---|---|---|
| trim | 50 (10 at 27 C, 40 at the drift points) | 328 on average over 40 in CI-final | 273 |
| trim_dac | 23, and 3 more for the trim_span fault | 103 at tt, about 150 at ss_cold and ff_hot | 47 |
| modulator | 3, with the strobe breakpoints | about 1270 | 64 |
| full_scale | 1, two transients with the strobe breakpoints | about 2500 | 42 |
| model_agree | 3, each with its block decks and five circuits | about 2200 | 110 |
| offset | 20 | about 90 | 30 |
| model_sndr | 3, and 3 more for the c1_plates_short fault | about 190 | 19 |
| noise, trim_bench, trim_reset, trim_flow, trim_bench fault | | | 12 |
| pytest, layout, signoff/core.toml | | | 8 |
| Sum | | | about 610 |

The stopped clean-clone runs kept 7.7 cores busy, so 610 CPU-minutes would
take about 90 minutes on 8 cores, and about 305 on two. The target of 150
CPU-minutes is missed, and so is the two-core bound of 100 minutes (`ci_time`
in `signoff/pending`). Three changes were made and timed for it: one thread in
every deck, the shooting start with a 32-clock settle, and the search's null
from short runs; together they took the loop-filter benches down by 1.3 to
1.9 times. The strobe breakpoints took the whole-circuit runs up by 3.3 times,
and the whole-circuit runs of the modulator and full_scale benches alone are
over 100 CPU-minutes. A two-core machine needs fewer whole-circuit clocks or a
cheaper comparator to simulate.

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
| `bash .ci/run` | Installs the Python packages, runs the tests (`make test`: pytest, the core's layout and extraction, then `signoff run` on each configuration in `signoff/`) and prints CI's wall and CPU time |

Other targets: `make layout` draws the core in Magic and writes its merged
extraction, `make png` redraws `doc/core_layout.png` from the layout,
`make sizing` runs the loop model's sizing script, `make blocks` runs the
block benches (G1, trim DAC steps, phases, switches, comparator offset over 20
seeds and its dither steps), `make crossed` runs them at the crossed
corners, and `make plots` redraws the datasheet's curves from the model at
each corner. `python3 bench/trim/make_cases.py` writes the trim bench's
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
