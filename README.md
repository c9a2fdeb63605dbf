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

Every figure below is from the schematic with estimated wire loads, run by
`signoff` on `signoff/dsm.toml`. The core is not drawn yet, so no figure is
from an extracted layout, and the rows that the specification holds on the
extracted core are met here on the schematic only. Open items are listed in
`signoff/pending`, which every run prints.

Figures below come from one `signoff run signoff/dsm.toml` in a clean clone
(the CI run), worst corner shown, all on the schematic.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical | at most 2 %FS | 0.80 %FS | tt, quarter scale | met |
| function_corners | at most 2 %FS | 1.24 %FS (0.80 tt, 1.11 ss_cold) | ff_hot | met |
| power | at most 130 uW | 52.1 uW | tt | met |
| offset_untrimmed_sigma | at most 2000 uV | 417 uV sigma | tt, 20 seeds, code 128 | met |
| trim_span | at least 10 mV | 10.42 mV (11.44 tt, 11.96 ss_cold) | ff_hot, 27 C | met |
| trim_step | 60 to 100 uV | 81.7 to 93.9 uV (90.1 tt) | ss_cold worst, 27 C | met |
| noise | at most 8 uVrms | 5.72 uVrms (5.28 tt, 4.84 ff_hot) | ss_cold, 85 C, .noise estimate | met on the schematic; the row is held on the extracted core, not drawn yet |
| offset_trimmed, offset_drift | 150 uV, 1 mV | not measured | | pending: trim search and trim bench not built |
| sndr, g1_input_swing | 72 dB, 80 mVpp | not measured | | pending: model bench not built; the ideal-loop sizing run gives 82.9 dB and 50 mVpp |
| model_agreement | 2 %FS | not measured | | pending: model bench not built |
| trim_bench, trim_reset, trim_routed, trim_setup, trim_hold | | not measured | | pending: trim search RTL not built |
| full_scale_ff (project row) | at most 2 %FS | 28.4 %FS | ff_hot, 0.6 V input | missed: the bitstream clips at all ones above k1 dVref = 0.46 V |

The planted fault (`tests/faults/trim_msb_swapped.patch`, the trim MSB steered
to the wrong side) makes `trim_span` fail, as it must. The block benches
(`make blocks`) gave, at tt: G1 gain 10.25 (8.3 at ff_hot), comparator offset
0.116 mV sigma over 20 seeds, dither step +-0.51 mV, phase gap 5.6 ns (4.0 ns
at ff_hot).

## Getting started

The machine needs ngspice, the SKY130A PDK under `$PDK_ROOT`, Python 3 with
NumPy, and `signoff`, the project's sign-off tool (on the PATH). `signoff`
judges every bench against the specification's limits. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make modulator` | The main job: the whole circuit converts a quarter-scale DC input at the typical corner and prints the bitstream mean, its ideal value and the error |
| `bash .ci/run` | Installs the Python packages, runs the tests (`make test`: pytest, then `signoff run` on each configuration in `signoff/`) |

Other targets: `make sizing` runs the loop model's sizing script, and
`make blocks` runs the block benches (G1, trim DAC steps, phases, switches,
comparator offset over 20 seeds and its dither steps).

One whole-circuit run (576 clocks, about 140 us of circuit time) takes
5.2 minutes on one core of this machine, and about 7 minutes while the other
benches share the cores. The whole CI run, tests and `signoff run` with its
fault rerun, took 18 minutes (1072 s) on 8 cores, of which the `spec` check
took about 800 s and the fault 256 s. A machine with 2 cores should take about
three times as long.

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
| `bench/` | ngspice decks of the specification's rows and their post-processing, `bench/blocks/` the block benches |
| `model/` | the Python loop model and its sizing script |
| `tools/` | measurement code used by the benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, planted faults in `tests/faults/` |
| `doc/` | design review and design notes |
