# thumbtrim chopper

thumbtrim chopper is a chopper-stabilised current-sense amplifier, built as a SKY130 hard macro
at 1.8 V for on-die power telemetry. It amplifies the voltage across an on-die shunt by
20 V/V with at least 1 MHz of bandwidth after its ripple filter, and a 6-bit production trim
holds its offset at the shunt within 150 uV over 1.71 to 1.89 V, -20 to 110 C, a shunt common
mode of 0.8 to 1.0 V and mismatch.

The core is a fully differential folded-cascode OTA with an nfet_01v8_lvt input pair and
Miller-compensated class-A second stages. Transmission-gate choppers at 10 MHz sit at the
input and at the folding nodes, so the pair's and the folding sources' offset and flicker
noise move to the clock frequency. The input switches are low-threshold on both halves, so
they conduct over the whole common-mode range at 1.71 V and -20 C. The pair is small (34 um2 a
side) because the input chopper swaps its gate capacitance between the summing nodes at every
edge, which would otherwise raise the running noise gain and lower the running bandwidth. The
larger chopped offset that follows is held by a two-section ripple filter. What chopping leaves
(the sinks after the output chopper, charge injection, the second stage) is cancelled by a
binary current DAC that injects on the demodulated side of the folding nodes. Every circuit is
hand-written SPICE on the kit's devices, except the trim DAC and the clock generator, whose
netlists are typed out by sizing/trim_dac.py and sizing/clkgen.py.

```
                 line   Rin 4x4 x 20k       Rf 402k (Cf across)
 shunt+ o--100R--/\/\--20k--+------------------/\/\------------+
                            |                                 |             ripple filter
                          sump  +-------------------------+   |
                            +-->| chop   lvt    fold chop  |  outn_ota --6.4k--+--13k-- outn (3 pF)
                            +-->| in  -> pair -> cascode ->|  outp_ota --6.4k--+--13k-- outp (3 pF)
                          sumn  |        CMFB   2nd stage  |   |             4.1 pF MIM
                            |   +----^-------------^-------+   |
 shunt- o--100R--/\/\--20k--+--------|-------------|-----------+
                                     | phases      | dacp, dacn
   clk o-------------------------- clkgen        trim_dac <----o trim[5:0]
                                     bias --> ota, trim_dac
```

## Results

Figures are from one run of .ci/run on a clean clone (commit c3d1d3b), read from
build/signoff/thumbtrim/spec/values.csv of its `signoff run signoff/thumbtrim.toml`. They are
schematic figures: every block as transistors with junction areas and estimated wire loads, kit
models, no layout extracted yet. A worst figure is over the 8 mismatch samples at that corner.
slow_cold_high_cm is slow_cold with a 1.0 V shunt common mode.

| Row | Limit | typical | slow_cold | slow_cold_high_cm | fast_hot |
|---|---|---|---|---|---|
| gain error, choppers running (function) | 1.5% | 0.019% | 0.027% | 0.026% | 0.076% |
| gain error, held, lines included (ac) | 1.5% | 0.006% | 0.040% | 0.040% | 0.061% |
| bandwidth after the filter, held (ac) | 1 MHz | 1.84 MHz | 1.56 MHz | 1.59 MHz | 2.16 MHz |
| bandwidth after the filter, running, six tones (sine) | 1 MHz | 1.66 MHz | 1.36 MHz | 1.35 MHz | 2.01 MHz |
| phase margin, differential loop | 55 deg | 81 deg | 82 deg | 80 deg | 80 deg |
| phase margin, common-mode loop | 55 deg | 68 deg | 69 deg | 68 deg | 67 deg |
| loop gain at +-0.4 V a side | 80 dB | 84.5 dB | 85.3 dB | 85.4 dB | 80.9 dB |
| offset after trim, worst of 8 samples | 150 uV | 22 uV | 37 uV | 56 uV | 42 uV |
| offset after trim at 50.3% and 49.7% clock duty, worst of 8 | 150 uV | 40 uV | 44 uV | 58 uV | 50 uV |
| offset before trim, worst of 8 (reported) | | 0.96 mV | 1.02 mV | 0.96 mV | 0.89 mV |
| DAC range at the shunt, running, smallest of 8 | 1 mV | 1.51 mV | 1.51 mV | 1.45 mV | 1.57 mV |
| codes from the trimmed code to the nearer end, least of 8 | 1 | 12 | 10 | 10 | 13 |
| DAC full-scale weight, held, -20 and 110 C against 27 C | 10% | 1.7% | 1.1% | 0.9% | 2.0% |
| untrimmed offset against codes 31 and 32, 2 samples | 30 uV | | | | 1.7 uV |
| ripple after the filter, worst of 8 samples | 10 mV pp | 4.8 mV | 3.0 mV | 3.1 mV | 7.4 mV |
| residual of a trimmed 500 uV offset, nominal sample | 1.1 half steps | 0.62 | | | |
| settling of a 0.8 V step to 1%, running | 1.2 us | 0.42 us | 0.50 us | 0.51 us | 0.35 us |
| supply current | 2 mA | 0.46 mA | | | |
| start-up after 1 us and 100 us ramps | 20 us | 2.4 us | 3.3 us | 3.2 us | 1.5 us |
| noise at 10 MHz, held, .noise estimate (stretch) | 35 nV/rtHz | 32.6 | 32.6 | 34.0 | 34.7 |
| DC CMRR, worst of 8 samples (stretch) | 80 dB | 74.1 dB | | | |
| held input-referred offset, sigma of 8 (stretch, budget) | 0.8 mV | 1.26 mV | | | |
| gm/ID of four sized stages, worst, table against ngspice (gmid) | 2% | 0.68% | 0.86% | 0.86% | 0.35% |
| fu of those stages, worst (gmid) | 10% | 0.99% | 1.23% | 1.23% | 1.52% |

That run ended SIGNOFF OPEN. The model row (model_bandwidth) has no bench yet, the stretch
rows CMRR and held offset are missed, and the ota is not drawn, so no figure above comes from
an extracted layout. signoff/pending lists these and every part not built yet, and CI prints
it. The held offset row is missed by design now: the pair is 34 um2 a side to keep the running
bandwidth, and its chopped offset shows only as ripple.

The signoff run took 137 CPU minutes (user and system time of signoff and its children), of
which the trim bench took about 111 (32 samples, five running transients each, estimated from
the spans of its runs). The run was on an 8-core machine of this project's kind (Debian 13,
ngspice 45) shared with two other long runs, so every core was loaded about twice over; the
gm/ID tables and the tests add about 12 CPU minutes. .ci/run prints the total and fails above
200 CPU minutes, which keeps a 2-core run inside CI's 120-minute limit.

The records outside CI (doc/yield.rst, doc/crossings.rst) were made with the circuit of commit
0797e1d, which differs from the one above only in the PMOS cascode bias diode (5 um against
4.5 um). The yield run met the offset, offset_duty and code-margin limits on all 72 samples
(worst trimmed offset 107 uV at slow_cold_high_cm), but one sample of 24 at fast_hot had
13.8 mV of ripple, which stands in signoff/pending. Every block bench passed at every crossing,
and every row printed there was met, with a running bandwidth of 1.28 MHz with the passives
slow against fast transistors and a worst ripple of 8.4 mV with the passives fast against slow
ones.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | analog input | shunt terminals, common mode 0.8 to 1.0 V, full scale +-50 mV differential |
| outp, outn | analog output | 20 x (inp - inn) around vdd/2, after the ripple filter, 3 pF load each |
| clk | digital input | 10 MHz chopping clock, duty 50% +-0.3%; held low, the choppers stay in phase 1 |
| trim0 to trim5 | digital input | offset trim, offset binary; zero DAC current lies between codes 31 and 32 |

The clock duty tolerance matters because a chopped offset Vos leaves Vos x (2D - 1) after
demodulation. A divide-by-two flip-flop meets it. The trim bench repeats its final run at
50.3% and 49.7% duty (row offset_duty).

## Blocks

| Cell | Contents | Typical current |
|---|---|---|
| ota | input chopper, folded cascode, output chopper, second stages, CMFB with res_high_po sense divider, MIM Miller capacitors | 0.40 mA |
| bias | beta multiplier on res_high_po with start-up, PTAT and VGS/R mix for the DAC reference | 39 uA |
| trim_dac | 63 unit sinks in binary groups, differential steering | 1.3 uA |
| clkgen | non-overlapping phases for the input chopper, overlapping phases for the output chopper | 14 uA at 10 MHz |

The bias, trim_dac and clkgen currents are from their block benches at typical
(benches/blocks/, schematic) in the first build; the trim DAC's units have since gone from 7.7
to 10.4 nA, which that bench has not been rerun for. The ota's is the function bench's supply
current at typical (0.46 mA) less those three.
| thumbtrim_open | the blocks, input arrays, feedback strings, Cf and the ripple filter, with both loops brought out | |
| thumbtrim | thumbtrim_open with each loop joined | |

## Use

The set-up and the main job (the gm/ID tables, then the whole macro at the typical corner with
the choppers running):

    make tables sim

The tests:

    make test

`make sizing` prints every block's sizes from the gm/ID tables, `make blocks` runs the block
benches at the four corners, and `make signoff` runs every sign-off row. `.ci/run` installs
what it uses and runs all of it, and prints the CPU time of each bench and of the whole run.

Two records are too long for CI and are make targets whose results, failures included, are
written to doc/ with the commands that made them:

| Target | Runs | Record |
|---|---|---|
| `make yield` | the trim bench on mismatch samples 1 to 24 at slow_cold, slow_cold_high_cm and fast_hot | doc/yield.rst |
| `make crossings` | each block's shortest bench at the crossings of the ranges that no locked corner covers, the sine, loop and trim benches with the passives against the transistors, and the trimmed offset at 1.89 V with 0.8 V and at 1.71 V with 1.0 V | doc/crossings.rst |

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs the
benches in benches/ at the corners and mismatch samples of signoff/thumbtrim.limits.toml and
holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failed only rows that stand in signoff/pending with their reasons.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file, SPICE subcircuits |
| sizing/ | one script a block, printing W, L, gm/ID and current from the gm/ID tables |
| gmid/ | gm/ID sweep, tables, lookups and sizing (Jespers and Murmann, Systematic Design of Analog CMOS Circuits, chapter 3) |
| benches/ | sign-off benches; benches/blocks/ holds block benches run outside sign-off |
| measure/ | measurements that the benches' post scripts run |
| trim/, model/ | the production trim and its offset-against-code model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, and the yield and crossing records |
| records/ | the writers of the records and the crossing corners |
| tests/ | tests of the tool, the measurements and the trim |
