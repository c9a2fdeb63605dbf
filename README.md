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

Every figure comes from one clean-clone CI run (`bash .ci/run`), which gave
SIGNOFF PASS on `signoff/dsm.toml` and on `signoff/core.toml`. The worst corner
is shown. The core (R1, G1 and its trim DAC) is drawn, and every bench
simulates its extracted netlist with the other blocks on the schematic with
estimated wire loads. Model rows come from the Python model with every
parameter measured by block decks at the same corner on that netlist. Items
still open are listed in `signoff/pending`, which every run prints.

| Row | Limit | Figure | Where, source | Status |
|---|---|---|---|---|
| function_typical | at most 2 %FS | 0.84 %FS | tt, quarter scale, transistors | met |
| function_corners | at most 2 %FS | 0.84 %FS (0.13 ss_cold, 0.47 ff_hot) | tt, transistors | met |
| power | at most 130 uW | 54.0 uW | tt, transistors | met |
| offset_untrimmed_sigma | at most 2000 uV | 360 uV sigma | tt, 20 seeds, code 128, transistors | met |
| offset_trimmed | within +-150 uV | -44.5 to +67.8 uV | tt, 10 seeds, trim bench, transistors | met |
| offset_trimmed_tight (stretch) | within +-100 uV | -44.5 to +67.8 uV | as above | met |
| offset_drift | at most 1000 uV | -81.3 to +234.3 uV | 10 seeds at 0 and 85 C, 1.71 and 1.89 V, code from 27 C | met |
| trim_span | at least 10 mV | 10.10 mV (11.32 tt, 12.63 ss_cold) | ff_hot, 27 C, transistors | met |
| trim_step | 60 to 100 uV | 79.3 to 99.0 uV (88.8 tt) | 27 C, transistors | met |
| noise | at most 8 uVrms | 6.28 uVrms (5.71 tt, 5.17 ff_hot) | ss_cold, 85 C, .noise estimate | met |
| sndr | at least 72 dB | 82.8 dB (85.8 tt, 86.7 ss_cold) | ff_hot, model | met |
| sndr_stretch (stretch) | at least 80 dB | 82.8 dB | ff_hot, model | met |
| g1_input_swing | at most 80 mVpp | 65.0 mVpp (57.6 tt, 49.4 ss_cold) | ff_hot, model | met |
| model_agreement | at most 2 %FS | 1.17 %FS (0.78 tt, 0.39 ss_cold) | ff_hot, model against transistors | met |
| trim_bench | 0 failed checks | 0 | cocotb around the model | met |
| trim_reset | 0 unknown outputs | 0 | Icarus | met |
| trim_routed | 0 violations | 0 | stock flow, sky130hd | met |
| trim_setup | at least 0 ns | 17.03 ns | slow and fast Liberty, 5% derate | met |
| trim_hold | at least 0 ns | 0.149 ns | as above | met |
| full_scale_ff (project) | at most 2 %FS | 0.0 %FS (means 0.8125 and 0.4063) | ff_hot, transistors | met |
| trim_carry (project) | above 0 uV | 70.5 to 109.0 uV | tt, 20 seeds, transistors | met |
| offset_settled, trim_dac_settled, trim_dac_settled_seeds (project) | at most 5 uV | 4.60, 3.28 and 4.73 uV | tt seeds, every corner | met |
| core (signoff/core.toml) | DRC, LVS, G1 gain at least 8 | DRC clean, LVS match, G1 8.21 (10.23 tt, 11.80 ss_cold) | extracted core | SIGNOFF PASS |

The planted faults are caught in the same run: `tests/faults/c1_plates_short.patch`
(C1 placed with 23 unit plates a half in place of 33) makes `g1_input_swing`
fail at two corners (103.95 mVpp at ff_hot), `tests/faults/trim_count_short.patch`
(the search's decision one counted clock short) makes `trim_bench` report 37
failed checks, `tests/faults/trim_msb_swapped.patch` (the trim MSB steered to
the wrong side, in the schematic and the layout alike) makes `trim_span` fail,
and `tests/faults/dac_bits_swapped.patch` (DAC bits 1 and 2 swapped in the
layout) makes LVS of the core fail.

Still open in `signoff/pending`, with their figures: the comparator's offset
against the trimmed-offset budget (0.116 mV sigma at int2 against 0.075 mV),
two crossed-corner cases (the trim window, and the comparator's dither step at
ss, 85 C and high R), and CI's run time.

The trim search is 306 cells after routing (3786 um2 at 44% utilisation); its
flow takes about 2.5 minutes. The trim bench's runs print the model's residual
beside the transistors' trimmed offset: on seeds 1 to 3 they read 29.8, 27.2
and 29.9 uV (model) against 35.6, 29.2 and 14.2 uV (transistors).

### Run times

The transient benches run with a 20 ns step cap and a raised trtol. At the
default reltol the old 2 ns cap made many short steps that added error: the
offset at tt read 125 uV against 52 uV from runs at reltol 1e-4, and the new
setting reads 54 uV. Times below are from runs at tt on the schematic of the
first build, on a machine shared with other runs. All are `signoff sim` runs
except the modulator's after row, which is ngspice on the deck that signoff
generated, with the one change.

| Bench | Before, CPU s | After, CPU s | Gain | Figures before and after |
|---|---|---|---|---|
| modulator | 1101 | 391 | 2.8 | mean error 0.80 and 0.80 %FS, power 52.1 and 51.5 uW |
| offset | 202 | 70 | 2.9 | offset 125.1 and 54.0 uV (52.0 uV at reltol 1e-4) |
| trim_dac | 487 | 188 | 2.6 | step 90.1 and 88.1 uV, span 11.44 and 11.24 mV |

The offset and trim_dac benches settle for 128 clocks, not 96. With 48 the
halves of the window differed by 7 uV at the input, and with 96 the first CI
run on these settings failed the 5 uV bound at ss_cold by 0.08 uV. With 128
the worst half difference at ss_cold is 3.2 uV, so both benches run about 2.3
and 2.1 times faster than before rather than 2.9 and 2.6 times.
On the rescaled loop with the extracted core, one whole-circuit run at tt took
457 s (0.84 %FS, 54.0 uW) and the full_scale bench's two runs at ff_hot took
800 s, both with other runs sharing the machine.
The clean-clone CI run (`bash .ci/run`, 8 cores) took 4344 s of wall time and
512 CPU-minutes, with the three planted faults' reruns, against 2095 s and 212
CPU-minutes before the model and trim benches. That is over the 30 minutes and
the 180 CPU-minutes aimed at, and under the 120-minute limit. The trim bench
takes most of the new time: 50 runs (10 seeds at 27 C and 10 seeds at each of
four supply and temperature points) of 4 to 5 CPU-minutes each (15 runs took 77.5 CPU-minutes in
a `signoff sim` run), most of it in three offset runs of the loop filter.
model_agree runs five whole circuits at each corner, each 170 to 250 s at one
thread when three ran at once outside CI.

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
