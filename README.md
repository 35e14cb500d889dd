# thumbtrim chopper

thumbtrim chopper is a chopper-stabilised current-sense amplifier, built as a SKY130 hard macro
at 1.8 V for on-die power telemetry. It amplifies the voltage across an on-die shunt by
20 V/V with at least 1 MHz of bandwidth after its ripple filter, and a 6-bit production trim
holds its offset at the shunt within 150 uV over 1.71 to 1.89 V, -20 to 110 C, a shunt common
mode of 0.8 to 1.0 V and mismatch.

The core is a fully differential folded-cascode OTA with an nfet_01v8_lvt input pair and
Miller-compensated class-A second stages. Transmission-gate choppers at 10 MHz sit at the
input and at the folding nodes, so the pair's and the folding sources' offset and flicker
noise move to the clock frequency. What chopping leaves (the sinks after the output chopper,
charge injection, the second stage) is cancelled by a binary current DAC that injects on the
demodulated side of the folding nodes. Every circuit is hand-written SPICE on the kit's
devices, except the trim DAC and the clock generator, whose netlists are typed out by
sizing/trim_dac.py and sizing/clkgen.py.

```
                 line   Rin 4x4 x 20k       Rf 402k (Cf across)
 shunt+ o--100R--/\/\--20k--+------------------/\/\------------+
                            |                                 |
                          sump  +-------------------------+   |      ripple filter
                            +-->| chop   lvt    fold chop  |  outn_ota --10k--+-- outn  (3 pF)
                            +-->| in  -> pair -> cascode ->|  outp_ota --10k--+-- outp  (3 pF)
                          sumn  |        CMFB   2nd stage  |   |              4.1 pF MIM
                            |   +----^-------------^-------+   |
 shunt- o--100R--/\/\--20k--+--------|-------------|-----------+
                                     | phases      | dacp, dacn
   clk o-------------------------- clkgen        trim_dac <----o trim[5:0]
                                     bias --> ota, trim_dac
```

## Results

Figures are from `signoff run signoff/thumbtrim.toml`, as .ci/run runs it, on the schematics
(every block as transistors with junction areas and estimated wire loads, kit models, no layout
extracted yet), read from build/signoff/thumbtrim/spec/values.csv. A worst figure is over the
8 mismatch samples at that corner.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| gain error, choppers running (function) | 1.5% | 0.09% | 0.15% | 0.17% |
| gain error, held, lines included (ac) | 1.5% | 0.012% | 0.037% | 0.073% |
| bandwidth after the filter, held (ac) | 1 MHz | 1.92 MHz | 1.60 MHz | 2.33 MHz |
| phase margin, differential loop | 55 deg | 77 deg | 77 deg | 76 deg |
| phase margin, common-mode loop | 55 deg | 70 deg | 70 deg | 69 deg |
| offset after trim, worst of 8 samples | 150 uV | 34 uV | 97 uV | 31 uV |
| offset after trim at 50.3% and 49.7% clock duty, worst of 8 | 150 uV | 58 uV | 119 uV | 48 uV |
| offset before trim, worst of 8 (reported) | | 1.80 mV | 2.23 mV | 1.47 mV |
| DAC range at the shunt, running, smallest of 8 | 1 mV | 2.20 mV | 2.58 mV | 2.00 mV |
| ripple after the filter, worst of 8 samples | 10 mV pp | 5.2 mV | 3.7 mV | 7.9 mV |
| residual of a trimmed 500 uV offset, nominal sample | 1.1 half steps | 0.91 | | |
| settling of a 0.8 V step to 1%, running | 1.2 us | 0.65 us | 1.01 us | 0.46 us |
| supply current | 2 mA | 0.45 mA | | |
| start-up after 1 us and 100 us ramps | 20 us | 1.5 us | 1.9 us | 1.3 us |
| noise at 10 MHz, held, .noise estimate (stretch) | 35 nV/rtHz | 37 | 38 | 37 |
| DC CMRR, worst of 8 samples (stretch) | 80 dB | 74.5 dB | | |
| held input-referred offset, sigma of 8 (stretch, budget) | 0.8 mV | 1.16 mV | | |
| gm/ID of a sized stage, table against ngspice (gmid) | 2% | 0.05% | 0.03% | 0.02% |
| fu of that stage, table against ngspice (gmid) | 10% | 0.71% | 0.63% | 0.10% |

That run ended SIGNOFF OPEN. The model row (model_bandwidth) has no bench yet, the stretch
rows noise, CMRR and held offset are missed, and the ota is not drawn, so no figure above comes
from an extracted layout. signoff/pending lists these and every part not built yet, and CI
prints it. That run took 46 CPU minutes (user and system time of signoff and its children),
of which the trim bench took about 38 (24 samples, five running transients each), estimated
from the spans of its runs.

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
(benches/blocks/, schematic). The ota's is the function bench's supply current at typical
(0.46 mA) less those three.
| thumbtrim_open | the blocks, input arrays, feedback strings, Cf and the ripple filter, with both loops brought out | |
| thumbtrim | thumbtrim_open with each loop joined | |

## Use

The set-up and the main job (the gm/ID tables, then the whole macro at the typical corner with
the choppers running):

    make tables sim

The tests:

    make test

`make sizing` prints every block's sizes from the gm/ID tables, `make blocks` runs the block
benches at the three corners, and `make signoff` runs every sign-off row. `.ci/run` installs
what it uses and runs all of it.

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
| doc/ | design review and design failures |
| tests/ | tests of the tool, the measurements and the trim |
