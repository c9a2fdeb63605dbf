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

Figures come, except for noise, from one `signoff run` of `signoff/dsm.toml` and `signoff/core.toml`
in a clean clone (the CI run), worst corner shown. The core (R1, G1 and its
trim DAC) is drawn and every bench simulates its extracted netlist, so the
figures below are from the extracted core with the other blocks on the
schematic with estimated wire loads. Open items are listed in
`signoff/pending`, which every run prints.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical | at most 2 %FS | 0.84 %FS | tt, quarter scale | met |
| function_corners | at most 2 %FS | 0.84 %FS (0.13 ss_cold, 0.47 ff_hot) | tt | met |
| power | at most 130 uW | 54.0 uW | tt | met |
| full_scale_ff (project) | at most 2 %FS | 0.0 %FS (means 0.8125 and 0.4063) | ff_hot | met |
| offset_untrimmed_sigma | at most 2000 uV | 360 uV sigma | tt, 20 seeds, code 128 | met |
| trim_span | at least 10 mV | 10.10 mV (11.32 tt, 12.63 ss_cold) | ff_hot, 27 C | met |
| trim_step | 60 to 100 uV | 79.3 to 99.0 uV (88.8 tt) | ss_cold and ff_hot ends, 27 C | met |
| trim_carry (project) | above 0 uV | 70.5 to 109.0 uV | tt, 20 seeds | met |
| offset_settled, trim_dac_settled, trim_dac_settled_seeds (project) | at most 5 uV | 4.73 uV (trim_dac seeds), 4.60 uV (offset seeds), 3.28 uV (ss_cold) | tt seeds, every corner | met |
| noise | at most 8 uVrms | 6.28 uVrms (5.71 tt, 5.17 ff_hot) | ss_cold, 85 C, .noise estimate | met |
| offset_trimmed, offset_drift | 150 uV, 1 mV | not measured | | pending: trim search and trim bench not built |
| sndr, g1_input_swing | 72 dB, 80 mVpp | not measured | | pending: model bench not built; `make sizing` gives 85.3 to 89.1 dB and at most 73.6 mVpp on the ideal loop |
| model_agreement | 2 %FS | not measured | | pending: model bench not built |
| trim_bench, trim_reset, trim_routed, trim_setup, trim_hold | | not measured | | pending: trim search RTL not built |
| core (signoff/core.toml) | DRC, LVS, G1 gain at least 8 | DRC clean, LVS match, G1 8.21 (10.23 tt, 11.80 ss_cold) | extracted core | SIGNOFF PASS |

Also pending, with their figures in `signoff/pending`: the comparator's offset
against the trimmed-offset budget (0.116 mV sigma at int2 against 0.075 mV),
and two crossed-corner cases, the trim window and the comparator's dither step
at ss, 85 C and high R.

The noise figure is from `signoff sim signoff/dsm.toml noise` at the three
corners after the CI run, once the noise bench took Cf1 and Cf2 from the
shared replicas. Before that it still held the first build's Cf1 and Cf2 and
read 5.71 uVrms in CI.

The planted faults are caught: `tests/faults/trim_msb_swapped.patch` (the
trim MSB steered to the wrong side, in the schematic and the layout alike)
makes `trim_span` fail, and
`tests/faults/dac_bits_swapped.patch` (DAC bits 1 and 2 swapped in the layout)
makes LVS of the core fail. The block benches (`make blocks`, schematic) gave
at tt: G1 gain 10.25 (8.3 at ff_hot), comparator offset 0.116 mV sigma over 20
seeds, dither step +-0.51 mV, phase gap 5.6 ns (4.0 ns at ff_hot).
`make sizing` gives the ideal loop's SQNR, range, count error and search
residual at each RC corner. The crossed corners (`make crossed`) are tabled in
`doc/design_notes.rst`.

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
The clean-clone CI run (`bash .ci/run`, 8 cores) took 2095 s of wall time and
212 CPU-minutes, with both planted faults' reruns. That is
over the 30 minutes and the 180 CPU-minutes aimed at. Most of it is trim_dac
over 20 seeds for `trim_carry` and the offset bench over 20 seeds, and every
ngspice process runs about three times slower while eight share the machine.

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
